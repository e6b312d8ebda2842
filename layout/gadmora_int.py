# ============================================================================
# gadmora_int.py           Integrator core layout, drawn with gdstk
# ============================================================================
import sys

import gdstk

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
POLYRES, LI, MCON, MET1, VIA1 = (66, 13), (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, RPM, NSDM, PSDM, NPC, LVTN = (89, 44), (86, 20), (93, 44), (94, 20), (95, 20), (125, 44)
MET3_LABEL = (70, 5)

SD = 0.34          # source/drain strip width
TRACK = 0.8        # channel track pitch
SPINE = 1.5        # spine pitch
RES_PITCH = 1.2    # resistor run pitch

cell = gdstk.Cell("gadmora_int")


def snap(v):
    return round(v / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def cuts(layer, x, y0, y1, size, pitch, margin):
    """A column of square cuts centred on x between y0 and y1."""
    count = max(1, int((y1 - y0 - 2 * margin - size) / pitch) + 1)
    start = (y0 + y1) / 2 - ((count - 1) * pitch + size) / 2
    for k in range(count):
        y = start + k * pitch
        rect(layer, x - size / 2, y, x + size / 2, y + size)


# ----------------------------------------------------------------------------
# Devices; each returns its pins as (x, y, net, "up" or "down", metal)
# ----------------------------------------------------------------------------
def mos(x0, w, l, strips, gates, flip=False):
    """Fingers in one diffusion, bottom edge at y = 0, gates contacted below;
    flipped, the gates are contacted above and the strips leave downwards."""
    def r(layer, xa, ya, xb, yb):
        if flip:
            ya, yb = w - yb, w - ya
        rect(layer, xa, ya, xb, yb)

    n = len(gates)
    pitch = SD + l
    x1 = x0 + (n + 1) * SD + n * l
    rect(DIFF, x0, 0, x1, w)
    pins = []
    for i, net in enumerate(strips):
        cx = x0 + i * pitch + SD / 2
        cuts(LICON, cx, 0, w, 0.17, 0.34, 0.08)
        rect(LI, cx - 0.085, 0, cx + 0.085, w)
        cuts(MCON, cx, 0, w, 0.17, 0.36, 0.06)
        rect(MET1, cx - 0.13, 0, cx + 0.13, w)
        pins.append((cx, 0, net, "down", 1) if flip else (cx, w, net, "up", 1))
    for i, net in enumerate(gates):
        gx = x0 + SD + i * pitch
        cx = gx + l / 2
        r(POLY, gx, -0.51, gx + l, w + 0.13)
        if l < 0.27:
            r(POLY, cx - 0.135, -0.51, cx + 0.135, -0.12)
        r(LICON, cx - 0.085, -0.43, cx + 0.085, -0.26)
        if l < 0.27:
            # short gates sit 0.49 apart: li only as wide as the cut,
            # enclosing it above and below instead
            r(LI, cx - 0.085, -0.51, cx + 0.085, -0.18)
        else:
            r(LI, cx - 0.175, -0.43, cx + 0.175, -0.26)
        r(MCON, cx - 0.085, -0.43, cx + 0.085, -0.26)
        pins.append((cx, w + 0.2, net, "up", 1) if flip else (cx, -0.2, net, "down", 1))
    r(NPC, x0, -0.53, x1, -0.16)
    return x1, pins


def resistor(x, l, w):
    """One straight res_high_po run; body from y = 0 to l, heads beyond."""
    head = 2.08
    rect(POLY, x - w / 2, -head, x + w / 2, l + head)
    rect(POLYRES, x - w / 2, 0, x + w / 2, l)
    rect(PSDM, x - w / 2 - 0.11, -head - 0.11, x + w / 2 + 0.11, l + head + 0.11)
    rect(NPC, x - w / 2 - 0.095, -head - 0.095, x + w / 2 + 0.095, l + head + 0.095)
    columns = [x] if w < 0.6 else [x - 0.25, x + 0.25]
    for y0, y1 in ((-2.0, 0), (l, l + 2.0)):
        for cx in columns:
            rect(LICON, cx - 0.095, y0, cx + 0.095, y1)
            cuts(MCON, cx, y0, y1, 0.17, 0.36, 0.0)
        rect(LI, x - w / 2, y0 - 0.08, x + w / 2, y1 + 0.08)
        half = max(w / 2 - 0.05, 0.125)
        rect(MET1, x - half, y0 - 0.05, x + half, y1 + 0.05)


def mim(x0, size, height, top, bottom):
    """cap_mim_m3_1, size wide and height tall: top plate on via3 to met4,
    bottom plate is met3."""
    rect(CAPM, x0, 0, x0 + size, height)
    rect(MET3, x0 - 0.2, -0.2, x0 + size + 0.2, height + 0.2)
    # Magic counts met4 over met3 as well as the MIM itself, so the top
    # plate is met4 only on a centre strip of two via3 columns
    cx = x0 + size / 2
    rect(MET4, cx - 0.6, 0.195, cx + 0.6, height - 0.195)
    for vx in (cx - 0.3, cx + 0.1):
        for j in range(int((height - 0.8) / 0.4) + 1):
            rect(VIA3, vx, 0.3 + j * 0.4, vx + 0.2, 0.5 + j * 0.4)
    # top plate lead: met4 up to a via3 on a met3 pad 1.3 um clear of the plate
    pad = height + 1.5
    rect(MET4, cx - 0.4, height - 0.5, cx + 0.4, pad + 0.6)
    rect(VIA3, cx - 0.1, pad + 0.09, cx + 0.1, pad + 0.29)
    rect(MET3, cx - 0.25, pad, cx + 0.25, pad + 0.38)
    return [(cx, pad, top, "up", 3), (cx - size / 4, -0.2, bottom, "down", 3)]


# ----------------------------------------------------------------------------
# Rows, left to right; stacks are (model, finger width, l, strips, gates)
# ----------------------------------------------------------------------------
def pairs(source, drains, single=None):
    """Finger pairs sharing a drain, sources shared between pairs."""
    strips = [source]
    for d in drains:
        strips += [d, source]
    if single:
        strips.append(single)
    return strips


def dummy(w, l, rail):
    return ("nfet_01v8_lvt", w, l, [rail, rail], [rail])


# mirrors in two rows each, the branch sinks SA, SB and the folding sources
# FA, FB interdigitated
NMIRROR_LOWER = ["PD", "TAIL", "TAIL", "SA", "SB", "SB", "SA", "TAIL", "TAIL", "VBPC"]
NMIRROR_UPPER = ["VBP", "TAIL", "TAIL", "SB", "SA", "VBN", "SA", "SB", "TAIL", "TAIL", "VABP"]
PMIRROR_LOWER = ["FA", "FB", "FB", "FA", "FA", "FB", "FB", "FA", "FA", "VBP", "VBIC"]
PMIRROR_UPPER = ["FB", "FA", "FA", "FB", "FB", "FA", "FA", "FB", "FB", "VABN"]


def mirror(rail, drains, gate, w, l, single):
    strips = pairs(rail, drains, single)
    return (w, l, strips, [gate] * (len(strips) - 1))


ROW_N_MIRROR_LOWER = [("nfet_01v8",) + mirror("VSS", NMIRROR_LOWER, "VBN", 0.9, 2, None)]
ROW_N_MIRROR_UPPER = [("nfet_01v8",) + mirror("VSS", NMIRROR_UPPER, "VBN", 0.9, 2, "VABP")]
# common-centroid quads: upper row ABBA, lower row BAAB, dummies at the ends;
# the CMFB devices sit in short rows beside their own PMOS row, so their
# nodes stay light
ROW_N_CMFB_LOWER = [
    dummy(1, 0.5, "VSS"),
    ("nfet_01v8_lvt", 1, 0.5, ["DCM", "TCM", "DCM1", "TCM", "DCM"], ["VCMI", "CMG", "CMG", "VCMI"]),
    dummy(1, 0.5, "VSS"),
    ("nfet_01v8", 0.9, 2, ["VSS", "TCM", "VSS", "TCM", "VSS"], ["VBN"] * 4),
    ("nfet_01v8", 0.5, 1, ["VSS", "SA", "VSS", "VCMFB", "VSS", "SB", "VSS"], ["VCMFB"] * 6),
]
ROW_N_CMFB_UPPER = [
    dummy(1, 0.5, "VSS"),
    ("nfet_01v8_lvt", 1, 0.5, ["DCM1", "TCM", "DCM", "TCM", "DCM1"], ["CMG", "VCMI", "VCMI", "CMG"]),
    dummy(1, 0.5, "VSS"),
]
ROW_P_CMFB = [
    ("pfet_01v8_lvt", 1.25, 0.5, ["DCM", "VDD", "VCMFB"], ["DCM", "DCM"]),
    ("pfet_01v8_lvt", 1.25, 0.5, ["DCM1", "VDD"], ["DCM1"]),
    ("pfet_01v8", 0.5, 1, ["PDB", "VDD"], ["PD"]),
    ("pfet_01v8", 0.5, 20, ["PD", "VDD"], ["VSS"]),
]
ROW_N_INPUT_LOWER = [
    dummy(16, 1, "VSS"),
    ("nfet_01v8_lvt", 16, 1, ["DA", "TAIL", "DB", "TAIL", "DA", "TAIL", "DB", "TAIL", "DA"],
     ["VCMI", "INN", "INN", "VCMI"] * 2),
    dummy(16, 1, "VSS"),
]
ROW_N_INPUT_UPPER = [
    dummy(16, 1, "VSS"),
    ("nfet_01v8_lvt", 16, 1, ["DB", "TAIL", "DA", "TAIL", "DB", "TAIL", "DA", "TAIL", "DB"],
     ["INN", "VCMI", "VCMI", "INN"] * 2),
    dummy(16, 1, "VSS"),
    ("nfet_01v8_lvt", 4, 0.5, ["DA", "FA", "DA"], ["VBIC", "VBIC"]),
    ("nfet_01v8_lvt", 4, 0.5, ["DB", "FB", "DB", "FB", "DB"], ["VBIC"] * 4),
    ("nfet_01v8_lvt", 4, 0.5, ["DA", "FA", "DA"], ["VBIC", "VBIC"]),
]
# the class AB nodes GPP, GNP, GPN and GNN set the output pole: every pin on
# them faces the one channel between these two rows, so their wires stay
# a few microns long (FLIP: gates contacted above, strips leave below)
FLIP = "flip"
ROW_N_OUTPUT = [
    ("nfet_01v8", 0.5, 0.15, ["VSS", "GNP"], ["PD"]),
    ("nfet_01v8", 2.5, 0.5, ["SA", "GNP", "SA"], ["IB", "IB"]),
    ("nfet_01v8_lvt", 0.75, 0.15, ["GPP", "GNP"], ["VABN"]),
    ("nfet_01v8_lvt", 2.1, 0.15, ["VSS", "OUTP", "VSS"], ["GNP", "GNP"], FLIP),
    ("nfet_01v8", 0.5, 0.15, ["PDB", "VSS"], ["PD"]),
    ("nfet_01v8_lvt", 0.45, 0.15, ["VABN", "SN"], ["VABN"]),
    ("nfet_01v8_lvt", 0.42, 0.15, ["SN", "VSS"], ["SN"]),
    ("nfet_01v8_lvt", 0.47, 0.15, ["VSS", "OUTN"], ["GNN"], FLIP),
    ("nfet_01v8_lvt", 0.75, 0.15, ["GPN", "GNN"], ["VABN"]),
    ("nfet_01v8", 2.5, 0.5, ["SB", "GNN", "SB"], ["IB", "IB"]),
    ("nfet_01v8", 0.5, 0.15, ["VSS", "GNN"], ["PD"]),
]
ROW_P_LVT = [
    ("pfet_01v8", 0.5, 0.5, ["GPP", "VDD"], ["PDB"], FLIP),
    ("pfet_01v8_lvt", 5, 0.75, ["FA", "GPP", "FA", "GPP", "FA"], ["VBPC"] * 4, FLIP),
    ("pfet_01v8_lvt", 3.85, 0.35, ["GPP", "GNP", "GPP"], ["VABP", "VABP"], FLIP),
    ("pfet_01v8_lvt", 2.8, 0.35, ["VDD", "OUTP", "VDD"], ["GPP", "GPP"]),
    ("pfet_01v8_lvt", 0.56, 0.35, ["SP", "VDD"], ["SP"]),
    ("pfet_01v8_lvt", 4.62, 0.35, ["VABP", "SP"], ["VABP"]),
    ("pfet_01v8_lvt", 0.62, 0.35, ["VDD", "OUTN"], ["GPN"]),
    ("pfet_01v8_lvt", 3.85, 0.35, ["GPN", "GNN", "GPN"], ["VABP", "VABP"], FLIP),
    ("pfet_01v8_lvt", 5, 0.75, ["FB", "GPN", "FB", "GPN", "FB"], ["VBPC"] * 4, FLIP),
    ("pfet_01v8", 0.5, 0.5, ["VDD", "GPN"], ["PDB"], FLIP),
    ("pfet_01v8_lvt", 4, 0.75, ["VBPC", "YPC"], ["VBPC"]),
    ("pfet_01v8_lvt", 4, 1, ["VSS", "VBIC"], ["VCMI"]),
]
ROW_P_MIRROR_LOWER = [("pfet_01v8",) + mirror("VDD", PMIRROR_LOWER, "VBP", 4.6, 2, None)]
ROW_P_MIRROR_UPPER = [("pfet_01v8",) + mirror("VDD", PMIRROR_UPPER, "VBP", 4.6, 2, "VABN")]

# sense resistors in ten runs each, mirrored about the gate stopper
SENSE = 101.82
RESISTORS = [
    ("XRbp", "VDD", "YPC", 0.35, [64.51] * 2),
    ("XRbn", "IB", "VBN", 0.35, [79.51] * 2),
    ("XRsp", "OUTP", "VSNS", 0.35, [SENSE] * 10),
    ("XRcmg", "VSNS", "CMS", 1.0, [30.0]),
    ("XRsn", "OUTN", "VSNS", 0.35, [SENSE] * 10),
    ("XRza", "FA", "FZA", 1.0, [12.0]),
    ("XRzb", "FB", "FZB", 1.0, [12.0]),
]
CAPS = [("XCsp", 10, 10, "VSNS", "OUTP"), ("XCcp", 10.6, 10.6, "SA", "OUTP"),
        ("XCcn", 10.6, 10.6, "SB", "OUTN"), ("XCsn", 10, 10, "VSNS", "OUTN")]
# the lag capacitors, 40 x 160 so that both fit the core's width
LAG_CAPS = [("XCza", 40, 160, "FZA", "VSS"), ("XCzb", 40, 160, "FZB", "VSS")]
PORTS = ["VDD", "VSS", "IB", "VCMI", "INN", "OUTP", "OUTN", "CMS", "CMG", "DA", "DB"]

# track and spine order: the two signal halves at opposite ends, and each
# output and INN between quiet nets, since any capacitance from an output
# into the folding path adds to Cc
FIRST = ["FA", "DA", "SA", "GNP", "GPP", "VBN", "OUTP", "VSS", "INN", "VCMI"]
LAST = ["CMG", "CMS", "VSNS", "VBP", "OUTN", "VDD", "GPN", "GNN", "SB", "DB", "FB"]
SHIELDED = ["OUTP", "OUTN", "INN"]
QUIET = ["VSS", "VDD", "VBN", "VBP", "VCMI"]


def order(net):
    if net in FIRST:
        return (0, FIRST.index(net), net)
    if net in LAST:
        return (2, LAST.index(net), net)
    return (1, 0, net)


def with_shields(nets):
    """Put a VSS track beside a shielded net wherever its neighbour is not quiet."""
    tracks = []
    for net in nets:
        before = tracks[-1] if tracks else None
        if net in SHIELDED and before not in QUIET + [None]:
            tracks.append("VSS")
        elif before in SHIELDED and net not in QUIET:
            tracks.append("VSS")
        tracks.append(net)
    return tracks


# ----------------------------------------------------------------------------
# Rows: devices at y = 0 in their own cell, pins in the row's coordinates
# ----------------------------------------------------------------------------
def in_cell(name, draw):
    global cell
    outer, cell = cell, gdstk.Cell(name)
    result = draw()
    inner, cell = cell, outer
    return inner, result


def mos_row(stacks):
    x, pins, height, top = 1.5, [], 0, 0
    for model, w, l, strips, gates, *flip in stacks:
        start = x
        x, stack_pins = mos(x, w, l, strips, gates, bool(flip))
        pins += stack_pins
        height = max(height, w)
        top = max(top, w + (0.53 if flip else 0.13))
        if "lvt" in model:
            rect(LVTN, start - 0.18, -0.18, x + 0.18, w + 0.18)
        x += 1.0
    implant = NSDM if stacks[0][0].startswith("n") else PSDM
    rect(implant, 1.375, -0.125, x - 0.875, height + 0.125)
    return pins, -0.53, top, x


def cap_row(caps):
    x, pins = 1.5, []
    for _, size, height, top, bottom in caps:
        pins += mim(x, size, height, top, bottom)
        x += size + 3.0
    return pins, -0.2, max(c[2] for c in caps) + 1.2, x


def res_row():
    x, pins, top = 1.5, [], 0
    for _, a, b, w, runs in RESISTORS:
        xs = [x + k * RES_PITCH for k in range(len(runs))]
        for rx, l in zip(xs, runs):
            resistor(rx, l, w)
        l = runs[0]
        top = max(top, l)
        rect(RPM, xs[0] - w / 2 - 0.46, -2.28, xs[-1] + w / 2 + 0.46, l + 2.28)
        half = max(w / 2 - 0.05, 0.125)
        for k in range(len(runs) - 1):
            y0, y1 = (l, l + 2.0) if k % 2 == 0 else (-2.0, 0)
            rect(MET1, xs[k] - half, y0 - 0.05, xs[k + 1] + half, y1 + 0.05)
        pins.append((xs[0], -2.05, a, "down", 1))
        if len(runs) % 2:
            pins.append((xs[-1], l + 2.05, b, "up", 1))
        else:
            pins.append((xs[-1], -2.05, b, "down", 1))
        x = xs[-1] + RES_PITCH + 2.0
    return pins, -2.28, top + 2.28, x


# ----------------------------------------------------------------------------
# Tap rings
# ----------------------------------------------------------------------------
def ring(x0, y0, x1, y1, implant):
    """Tap ring on li, 0.5 wide, outer corners at (x0, y0) and (x1, y1)."""
    for a, b, c, d in ((x0, y0, x1, y0 + 0.5), (x0, y1 - 0.5, x1, y1),
                       (x0, y0, x0 + 0.5, y1), (x1 - 0.5, y0, x1, y1)):
        rect(TAP, a, b, c, d)
        rect(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
    for y in (y0 + 0.25, y1 - 0.25):
        rect(LI, x0 + 0.085, y - 0.165, x1 - 0.085, y + 0.165)
        for i in range(int((x1 - x0 - 1.2) / 0.5) + 1):
            cx = x0 + 0.6 + i * 0.5
            rect(LICON, cx - 0.085, y - 0.085, cx + 0.085, y + 0.085)
    for x in (x0 + 0.25, x1 - 0.25):
        rect(LI, x - 0.165, y0 + 0.085, x + 0.165, y1 - 0.085)
        for i in range(int((y1 - y0 - 1.2) / 0.5) + 1):
            cy = y0 + 0.6 + i * 0.5
            rect(LICON, x - 0.085, cy - 0.085, x + 0.085, cy + 0.085)


def ring_pin(x, y, net, side):
    rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    if side == "up":
        rect(MET1, x - 0.13, y - 0.145, x + 0.13, y + 0.1)
        return (x, y + 0.1, net, "up", 1)
    rect(MET1, x - 0.13, y - 0.1, x + 0.13, y + 0.145)
    return (x, y - 0.1, net, "down", 1)


# ----------------------------------------------------------------------------
# Channels: one met2 track per net and band, met1 or met3 drops to the pins
# ----------------------------------------------------------------------------
def band_tracks(pins):
    return len(with_shields(sorted({p[2] for p in pins}, key=order)))


def channel_height(lower, upper):
    return 0.8 + (band_tracks(lower) + band_tracks(upper)) * TRACK + 0.8 + 0.8


def plan(bands):
    """Track heights of every band, as (pins, [(net, y), ...])."""
    planned = []
    for pins, y0 in bands:
        tracks = with_shields(sorted({p[2] for p in pins}, key=order))
        planned.append((pins, [(net, y0 + k * TRACK) for k, net in enumerate(tracks)]))
    return planned


def route(planned, spine_x):
    spans = {}
    for pins, tracks in planned:
        xs_all = [p[0] for p in pins]
        track = {}
        for net, y in tracks:
            xs = [p[0] for p in pins if p[2] == net and net not in track]
            if not xs:
                xs = [min(xs_all), max(xs_all)]
            track.setdefault(net, y)
            if net in spine_x:
                xs.append(spine_x[net])
                spans.setdefault(net, []).append(y)
                sx = spine_x[net]
                rect(VIA2, sx - 0.1, y - 0.1, sx + 0.1, y + 0.1)
            rect(MET2, min(xs) - 0.2, y - 0.15, max(xs) + 0.25, y + 0.15)
        for x, y, net, side, metal in pins:
            t = track[net]
            if metal == 1:
                lo, hi = (y, t + 0.16) if side == "up" else (t - 0.16, y)
                rect(MET1, x - 0.13, lo, x + 0.13, hi)
                rect(VIA1, x - 0.075, t - 0.075, x + 0.075, t + 0.075)
            else:
                lo, hi = (y, t + 0.165) if side == "up" else (t - 0.165, y)
                rect(MET3, x - 0.25, lo, x + 0.25, hi)
                rect(VIA2, x - 0.1, t - 0.1, x + 0.1, t + 0.1)
    return spans


def place_spines(planned, nets, local_bands, right_edge):
    """Spines over the device rows where a net stays below the capacitors,
    at the right of the core otherwise; a short spine keeps the CMFB and
    folding nodes light."""
    spine_x, taken = {}, []
    reach = {}
    for index, (pins, tracks) in enumerate(planned):
        for net, y in tracks:
            lo, hi, last, xs = reach.get(net, (y, y, index, []))
            xs = xs + [p[0] for p in pins if p[2] == net]
            reach[net] = (min(lo, y), max(hi, y), max(last, index), xs)
    right = [n for n in nets if n in ("VSS", "VDD") or reach[n][2] >= local_bands]
    for net in sorted(set(nets) - set(right), key=lambda n: reach[n][1] - reach[n][0], reverse=True):
        lo, hi, _, xs = reach[net]
        target = round(sum(xs) / len(xs) * 2) / 2
        for step in range(200):
            x = target + (step + 1) // 2 * (1 if step % 2 else -1)
            clash = any(abs(x - tx) < 1.0 and lo - 1.0 < thi and hi + 1.0 > tlo
                        for tx, tlo, thi in taken)
            if 1.0 < x < right_edge - 1.0 and not clash:
                break
        spine_x[net] = x
        taken.append((x, lo, hi))
    for k, net in enumerate(sorted(right, key=order)):
        spine_x[net] = right_edge + 2.0 + k * SPINE
    return spine_x


# ----------------------------------------------------------------------------
# Floor plan, bottom to top
# ----------------------------------------------------------------------------
def main(path):
    rows = [("n", "nmirror_lower", lambda: mos_row(ROW_N_MIRROR_LOWER)),
            ("n", "nmirror_upper", lambda: mos_row(ROW_N_MIRROR_UPPER)),
            ("n", "cmfb_lower", lambda: mos_row(ROW_N_CMFB_LOWER)),
            ("n", "cmfb_upper", lambda: mos_row(ROW_N_CMFB_UPPER)),
            ("p", "cmfb_pmos", lambda: mos_row(ROW_P_CMFB)),
            ("n", "input_lower", lambda: mos_row(ROW_N_INPUT_LOWER)),
            ("n", "input_upper", lambda: mos_row(ROW_N_INPUT_UPPER)),
            ("n", "output", lambda: mos_row(ROW_N_OUTPUT)),
            ("p", "lvt", lambda: mos_row(ROW_P_LVT)),
            ("p", "pmirror_lower", lambda: mos_row(ROW_P_MIRROR_LOWER)),
            ("p", "pmirror_upper", lambda: mos_row(ROW_P_MIRROR_UPPER)),
            ("c", "caps", lambda: cap_row(CAPS)),
            ("c", "lag_caps", lambda: cap_row(LAG_CAPS)),
            ("r", "resistors", res_row)]
    built = [(kind, *in_cell(name, draw)) for kind, name, draw in rows]
    ring_left = -1.0
    ring_right = max(result[3] for _, _, result in built) + 0.5

    bands, lower, y = [], [], 0.0
    for kind, row, (pins, low, high, _) in built:
        upper_local = [p for p in pins if p[3] == "down"]
        rail = {"n": "VSS", "p": "VDD"}.get(kind)
        extra = [("ring", 0, rail, "down", 1)] if rail else []
        lower_band = y + 0.8
        upper_band = lower_band + band_tracks(lower) * TRACK + 0.8
        top_of_channel = y + channel_height(lower, upper_local + extra)
        if rail:
            ring_bottom = top_of_channel
            base = ring_bottom + 1.5 - low
            ring_top = base + high + 1.5
            ring(ring_left, ring_bottom, ring_right, ring_top, PSDM if kind == "n" else NSDM)
            if kind == "p":
                rect(NWELL, ring_left - 0.6, ring_bottom - 0.6, ring_right + 0.6, ring_top + 0.6)
        else:
            base = top_of_channel + 1.0 - low
            ring_top = base + high + 1.0
        cell.add(gdstk.Reference(row, (0, base)))
        placed = [(p[0], p[1] + base, p[2], p[3], p[4]) for p in pins]
        upper = [p for p in placed if p[3] == "down"]
        if rail:
            upper += [ring_pin(ring_left + 0.6, ring_bottom + 0.25, rail, "down"),
                      ring_pin(ring_right - 0.6, ring_bottom + 0.25, rail, "down")]
        bands += [(lower, lower_band), (upper, upper_band)]
        lower = [p for p in placed if p[3] == "up"]
        if rail:
            lower += [ring_pin(ring_left + 0.6, ring_top - 0.25, rail, "up"),
                      ring_pin(ring_right - 0.6, ring_top - 0.25, rail, "up")]
        y = ring_top
    bands.append((lower, y + 0.8))
    y += channel_height(lower, [])

    # spines for nets that leave their channel, and for every port
    count = {}
    for pins, _ in bands:
        for net in {p[2] for p in pins}:
            count[net] = count.get(net, 0) + 1
    spine_nets = [n for n in count if count[n] > 1 or n in PORTS]
    planned = plan(bands)
    spine_x = place_spines(planned, spine_nets, 2 * [r[0] for r in rows].index("c") + 1, ring_right)
    spans = route(planned, spine_x)
    outer = (ring_left - 3.0, -3.0, max(spine_x.values()) + 3.0, y + 2.0)
    spans["VSS"].append(outer[1] + 0.25)
    for net, sx in spine_x.items():
        rect(MET3, sx - 0.2, min(spans[net]) - 0.3, sx + 0.2, max(spans[net]) + 0.3)
        if net in PORTS:
            middle = (min(spans[net]) + max(spans[net])) / 2
            cell.add(gdstk.Label(net, (sx, middle), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))

    # guard ring around the core, tied to VSS at the foot of its spine
    ring(*outer, PSDM)
    sx, sy = spine_x["VSS"], outer[1] + 0.25
    rect(MCON, sx - 0.085, sy - 0.085, sx + 0.085, sy + 0.085)
    rect(MET1, sx - 0.2, sy - 0.2, sx + 0.2, sy + 0.2)
    rect(VIA1, sx - 0.075, sy - 0.075, sx + 0.075, sy + 0.075)
    rect(MET2, sx - 0.2, sy - 0.2, sx + 0.2, sy + 0.2)
    rect(VIA2, sx - 0.1, sy - 0.1, sx + 0.1, sy + 0.1)

    cell.flatten()
    library = gdstk.Library("gadmora", unit=1e-6, precision=5e-9)
    library.add(cell)
    library.write_gds(path)
    width, height = outer[2] - outer[0], outer[3] - outer[1]
    print(f"{path}: {width:.1f} x {height:.1f} um, {width * height:.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gadmora_int.gds")
