# ============================================================================
# test_design.py           Design values against the reference network netlist
# ============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from gadmora import design

NETLIST = Path(__file__).resolve().parents[1] / "spice" / "gadmora_refnet.sp"
# VDDR is the dividers' supply behind the power-down header, held at VDD here
FIXED = ("VDD", "VDDR", "VSS", "VA", "VAB", "VBB", "OUTP", "COM")


RUNS_PER_LINE = 10


def res_high_po(w, l):
    """Body plus both heads, with the narrow-width bias, as the header of the netlist states it."""
    if w < 0.69:
        w -= 0.0672 * (0.69 - w)
    return 325 * (l + 0.247) / w + 346 / (w + 0.156)


def resistors(text):
    """(node, node, ohm) of every res_high_po in the gadmora_refnet subcircuit."""
    body = text.split(".subckt gadmora_refnet", 1)[1].split(".ends", 1)[0]
    lines = []
    for line in body.splitlines():
        line = line.split("$", 1)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found = []
    for line in lines:
        fields = line.split()
        runs = {"sky130_fd_pr__res_high_po": 1, "gadmora_poly_line": RUNS_PER_LINE}
        model = next((name for name in runs if name in fields), None)
        if model is None:
            continue
        size = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
        ohm = runs[model] * res_high_po(float(size["w"]), float(size["l"]))
        found.append((fields[1].upper(), fields[2].upper(), ohm))
    return found


def solve(network, levels):
    """DC node voltages with the ports in FIXED held at `levels`."""
    nodes = sorted({n for a, b, _ in network for n in (a, b)} - set(FIXED))
    index = {n: k for k, n in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    current = np.zeros(len(nodes))
    for a, b, ohm in network:
        g = 1.0 / ohm
        for here, there in ((a, b), (b, a)):
            if here not in index:
                continue
            conductance[index[here], index[here]] += g
            if there in index:
                conductance[index[here], index[there]] -= g
            else:
                current[index[here]] += g * levels[there]
    return dict(zip(nodes, np.linalg.solve(conductance, current)))


def gain(network, node, port):
    """Share of a 1 V step on `port` that reaches `node`."""
    rest = dict.fromkeys(FIXED, 0.0)
    step = dict(rest, **{port: 1.0})
    return solve(network, step)[node] - solve(network, rest)[node]


def test_poly_line_has_ten_runs():
    text = NETLIST.read_text()
    line = text.split(".subckt gadmora_poly_line", 1)[1].split(".ends", 1)[0]
    assert line.count("sky130_fd_pr__res_high_po") == RUNS_PER_LINE


@pytest.fixture(scope="module")
def network():
    found = resistors(NETLIST.read_text())
    assert len(found) >= 10, "too few res_high_po found in gadmora_refnet"
    return found


def test_divider_ratios_match_the_netlist(network):
    assert gain(network, "AP", "VA") == pytest.approx(design.A, rel=1e-3)
    assert -gain(network, "AN", "VBB") == pytest.approx(design.B, rel=1e-3)
    assert gain(network, "DREF", "VA") == pytest.approx(design.C, rel=1e-3)


def test_k1_matches_the_netlist(network):
    a = gain(network, "AP", "VA")
    b = -gain(network, "AN", "VBB")
    c = gain(network, "DREF", "VA")
    assert design.k1_of(a, b, c) == pytest.approx(design.K1, rel=1e-3)


def test_ramp_resistance_matches_the_netlist(network):
    # current into the virtual ground when VA steps by VDD, against Vd
    vdd = 1.8
    high = dict.fromkeys(FIXED, 0.0) | {"VDD": vdd, "VDDR": vdd, "VA": vdd, "COM": vdd / 2}
    low = dict(high, VA=0.0, VAB=vdd)
    ramp_nodes = [(a, b, ohm) for a, b, ohm in network if "COM" in (a, b)]
    assert ramp_nodes, "no resistor reaches COM"

    def into_com(levels):
        volts = solve(network, levels) | levels
        return sum((volts[b if a == "COM" else a] - vdd / 2) / ohm for a, b, ohm in ramp_nodes)

    swing = (into_com(high) - into_com(low)) / 2
    assert design.C * vdd / 2 / swing == pytest.approx(design.R7, rel=2e-3)
