# ============================================================================
# model_bench.py           Model parameters from block runs, model against transistors
# ============================================================================
"""The model bench, run by signoff as a command at one corner.

It simulates the integrator on the bias cell's currents (benches/int_ac.sp,
which holds the bias cell itself) and the front end
(benches/model_frontend.sp) at C1 = 5, 10 and 15 pF with the corner's header
and netlist, writes the model's parameters to model_parameters.json, runs the
converter's transfer bench at the same C1 and prints the figures, the last
being t2t1_error_pct, the largest difference of the model's T2/T1 from the
transistors' in percent.
"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model
from .bench import BenchError, emit, environment, measure, number
from .design import K1, VD_PER_VDD, X_OPEN
from .waveform import WaveformError, crossings, edges, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
C1_POINTS = (5e-12, 10e-12, 15e-12)
WORKERS = 3
# the loop at C1 = 15 pF rings for about four loop periods after a DC start
SETTLE_LOOPS = 8
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def compose(deck, header, netlist, params):
    """A deck with the corner's header, the cells and the given parameters.

    The deck's own includes of the project's cells are dropped, because the
    netlist holds them; the converter's top cell and the kit's logic cells,
    which the netlist does not hold, are included by path.
    """
    lines = Path(deck).read_text().splitlines()
    title, body = lines[0], lines[1:]
    out = [title, f".include {header}", f".include {netlist}"]
    pdk = environment("PDK_ROOT")
    given = dict(params)
    for line in body:
        defined = re.match(r"^\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        if defined and defined.group(1) in given:
            out.append(f".param {defined.group(1)}={given.pop(defined.group(1))}")
            continue
        if re.match(r"^\.include\s+\$ROOT/spice/gadmora_", line, re.IGNORECASE):
            continue
        if re.match(r"^\.include\s+\$ROOT/benches/", line, re.IGNORECASE):
            included = line.split(None, 1)[1].replace("$ROOT", str(ROOT))
            nested = compose(included, header, netlist, {}).splitlines()[3:]
            out += nested
            continue
        line = line.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", pdk)
        out.append(line)
        if line.strip().lower() == ".control":
            out.append("set num_threads=1")
    params_at = 3
    out[params_at:params_at] = [f".param {name}={value}" for name, value in given.items()]
    return "\n".join(out) + "\n"


def run_deck(folder, text):
    """Runs one deck in its own folder; returns its `name = value` figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.MULTILINE):
        raise BenchError(f"{folder}: ngspice failed, see run.log")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


# ----------------------------------------------------------------------------
# Front-end terms
# ----------------------------------------------------------------------------
def _nearest(times, target, start, end):
    inside = times[(times > start) & (times < end)]
    if len(inside) == 0:
        raise BenchError(f"no crossing between {start:.6g} s and {end:.6g} s")
    return inside[np.argmin(np.abs(inside - target))]


def frontend_terms(wave, c1, vdd, k1=K1):
    """Terms of the last loop period of the front-end run, averaged over its two halves.

    For each half from one edge of VA to the next, the ramp of OUTP is fitted
    by a line away from the charge jump, and SNS_DRV's level Vdrv is its
    distance from VDD/2 late in the half. With the design drive level Vd,

        delay_a = VA edge − (AP = AN)               lead_a_pin = (AP = AN) − (line at ±K1·Vd)
        delay_b = VB edge − (BP = BN)               lead_b = (BP = BN) − (OUTP = SNS_DRV)
        drive_crossing = (OUTP = SNS_DRV) − (line at ∓Vdrv)

    and the ramp resistance is R7 = Vd/(s·C2) for the fitted slope s.
    """
    for column in ("va", "vb", "outp", "drv", "ap", "an", "bp", "bn"):
        if column not in wave:
            raise BenchError(f"the front-end waveform has no column {column}")
    time = wave["time"]
    middle = vdd / 2
    design_level = VD_PER_VDD * vdd
    a_edges = edges(time, wave["va"], middle)
    b_edges = edges(time, wave["vb"], middle)
    if len(a_edges) < 5:
        raise BenchError(f"comparator A switched {len(a_edges)} times; the front end did not run two loop periods")
    outp = wave["outp"] - middle
    halves = []
    for start, end in zip(a_edges[-3:-1], a_edges[-2:]):
        length = end - start
        ramp = (time > start + 0.3 * length) & (time < end - 0.02 * length)
        slope, offset = np.polyfit(time[ramp] - start, outp[ramp], 1)
        rising = slope > 0
        sign = 1 if rising else -1
        late = (time > start + 0.6 * length) & (time < end - 0.02 * length)
        drive_level = np.mean(wave["drv"][late]) - middle
        line_at = lambda level: start + (level - offset) / slope
        t_ideal_a = line_at(sign * k1 * design_level)
        t_pin_a = _nearest(crossings(time, wave["ap"] - wave["an"], 0.0, rising), end, start + 0.5 * length, end)
        b_edge = b_edges[(b_edges > start) & (b_edges < end)]
        if len(b_edge) != 1:
            raise BenchError(f"comparator B switched {len(b_edge)} times in the half from {start:.6g} s")
        t_b = b_edge[0]
        t_drv = _nearest(crossings(time, wave["outp"] - wave["drv"], 0.0, rising), t_b, start, end)
        t_pin_b = _nearest(crossings(time, wave["bp"] - wave["bn"], 0.0, rising), t_b, start, t_b)
        halves.append(dict(length=length, t2=t_b - start, slope=abs(slope), vdrv=abs(drive_level),
                           delay_a=end - t_pin_a, lead_a_pin=t_pin_a - t_ideal_a,
                           drive_crossing=t_drv - line_at(drive_level), lead_b=t_pin_b - t_drv, delay_b=t_b - t_pin_b))
    mean = {name: float(np.mean([half[name] for half in halves])) for name in halves[0]}
    mean["r7"] = design_level / (mean["slope"] * (model.C_TOTAL - c1))
    return mean


def split(terms, c1, r7, vd, k1=K1):
    """Adds lead_a and drive, which make the front end's T1 and T2 exact.

    With the closed forms at R7 and K1, the front end's A-type time is
    tA = (T1 − T1cf)/2 and its B-type time tB = T2 − T2cf − tA. Then
    lead_a = tA − delay_a and drive = tB − delay_b − lead_b.
    """
    t1, t2 = model.closed_forms(c1, model.C_TOTAL - c1, model.Parameters(r7=r7, vd=vd, k1=k1))
    a_time = (terms["length"] - t1) / 2
    b_time = terms["t2"] - t2 - a_time
    terms["lead_a"] = a_time - terms["delay_a"]
    terms["drive"] = b_time - terms["delay_b"] - terms["lead_b"]
    return terms


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def pf_name(c1):
    return f"{round(c1 * 1e12):d}pf"


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = number("SIGNOFF_VDD")
    corner = environment("SIGNOFF_CORNER")

    def integrator_run():
        """The integrator's AC on the currents that the bias cell gives at this corner."""
        return run_deck(folder / "int_ac", compose(ROOT / "benches" / "int_ac.sp", header, netlist, {}))

    jobs = {}
    for c1 in C1_POINTS:
        jobs[f"transfer_{pf_name(c1)}"] = (ROOT / "benches" / "transfer.sp", {"c1": c1, "settle_loops": SETTLE_LOOPS})
        jobs[f"frontend_{pf_name(c1)}"] = (ROOT / "benches" / "model_frontend.sp", {"c1": c1})
    with ThreadPoolExecutor(WORKERS) as pool:
        integrating = pool.submit(integrator_run)
        futures = {name: pool.submit(run_deck, folder / name, compose(deck, header, netlist, params))
                   for name, (deck, params) in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}
        integrator = integrating.result()

    for name in ("ib_int_ua", "wu_radps", "wu_lf_radps", "a0_low_db", "a0_high_db", "cin_pf"):
        if name not in integrator:
            raise BenchError(f"the integrator run printed no {name}")
    a0_db = min(integrator["a0_low_db"], integrator["a0_high_db"])

    front = {c1: frontend_terms(read_wrdata(folder / f"frontend_{pf_name(c1)}" / "frontend.txt"), c1, vdd)
             for c1 in C1_POINTS}
    r7 = float(np.mean([front[c1]["r7"] for c1 in C1_POINTS]))
    for c1 in C1_POINTS:
        split(front[c1], c1, r7, VD_PER_VDD * vdd)
    parameters = model.Parameters(
        vdd=vdd,
        k1=K1,
        r7=r7,
        vd=VD_PER_VDD * vdd,
        vx=X_OPEN * vdd / 2,
        # the ramp and the jump's charge lie below 1 MHz, where the lag
        # network has not yet taken the gain down: wu read at 100 kHz
        wu=integrator["wu_lf_radps"],
        a0=10 ** (a0_db / 20),
        cin=integrator["cin_pf"] * 1e-12 + model.SNS_COM_WIRING,
        c1_points=C1_POINTS,
        **{name: tuple(front[c1][name] for c1 in C1_POINTS) for name in model.TABLES},
        source={"corner": corner, "integrator": "benches/int_ac.sp (bias cell inside)",
                "front_end": "benches/model_frontend.sp"},
    )
    model.save(parameters, folder / "model_parameters.json")

    figures = dict(ib_int_ua=integrator["ib_int_ua"], wu_radps=integrator["wu_radps"], wu_lf_radps=parameters.wu, a0_db=a0_db, cin_pf=parameters.cin * 1e12,
                   r7_kohm=parameters.r7 * 1e-3, vdrv_mv=np.mean([front[c1]["vdrv"] for c1 in C1_POINTS]) * 1e3)
    worst = 0.0
    for c1 in C1_POINTS:
        tag = pf_name(c1)
        for name in model.TABLES:
            figures[f"{name}_{tag}_ns"] = getattr(parameters, name)[C1_POINTS.index(c1)] * 1e9
        figures[f"lead_a_pin_{tag}_ns"] = front[c1]["lead_a_pin"] * 1e9
        figures[f"drive_crossing_{tag}_ns"] = front[c1]["drive_crossing"] * 1e9
        t1, t2 = model.timings(c1, model.C_TOTAL - c1, parameters)
        _, timing = measure(folder / f"transfer_{tag}" / "loop.txt", vdd)
        error = 100 * ((t2 / t1) / (timing.t2 / timing.t1) - 1)
        figures[f"t1_model_{tag}_us"] = t1 * 1e6
        figures[f"t1_transistors_{tag}_us"] = timing.t1 * 1e6
        figures[f"t2_model_{tag}_us"] = t2 * 1e6
        figures[f"t2_transistors_{tag}_us"] = timing.t2 * 1e6
        figures[f"t2t1_error_{tag}_pct"] = error
        worst = max(worst, abs(error))
    emit(**figures, t2t1_error_pct=worst)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, model.ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
