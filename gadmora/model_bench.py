# ============================================================================
# model_bench.py           Model parameters from block runs, model against transistors
# ============================================================================
"""The model bench, run by signoff as a command at one corner.

It takes every term of the timing model (gadmora.model) from a block bench
run with the corner's header and netlist, each in its own folder:

    benches/int_ac.sp        the integrator's ωu, A0 and input capacitance,
                             on the currents of the bias cell inside it
    benches/model_refnet.sp  comparator A's levels, the ramp current, AP's
                             node and B's lead, from the reference network
                             loaded by both comparators
    benches/drvbuf_step.sp   SNS_DRV after A's edge at C1 = 5 to 15 pF
    benches/compa_delay.sp   comparator A's delay at three input slopes at
                             each of its two decision levels
    benches/compb_delay.sp   comparator B's, the same

writes them to model_parameters.json, runs the converter's transfer bench at
the five C1 of the ratio row and prints the model against the transistors:
t2t1_error_<C1>_pct at each C1, t2t1_error_pct the largest, and
model_ratio_error_pct, the model's largest ratio error over C1 = 5 to 15 pF
in 0.1 pF steps. No term is taken from the transfer runs.
"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from scipy.optimize import curve_fit

from . import model
from .bench import BenchError, emit, environment, measure, number
from .inversion import ratio_error_pct
from .waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
C1_POINTS = (5e-12, 7.5e-12, 10e-12, 12.5e-12, 15e-12)
SWEEP = np.round(np.arange(5.0, 15.0001, 0.1), 1) * 1e-12
# input slopes of the delay benches (V/s) at the comparators' pins: A sees
# 0.6 of OUTP's ramp, 25 to 75 mV/us at tt over C1 = 5 to 15 pF, B a third
# of it; each set spans the loop's slopes at the three corners
SLOPES_A = (18e3, 40e3, 100e3)
SLOPES_B = (9e3, 20e3, 55e3)
# SNS_DRV's record after A's edge: 1 ns steps over the charge jump, then 5 ns
DRIVE_TIME = np.concatenate([np.arange(0, 500) * 1e-9, 500e-9 + np.arange(0, 299) * 5e-9])
# AP after A's edge in model_refnet, from the edge at 1.001 us: 1 ns steps, then 10 ns
EDGE_TIME = np.concatenate([np.arange(0, 100) * 1e-9, 100e-9 + np.arange(0, 780) * 10e-9])
EDGE_AT = 1.001e-6
# the tail of AP's step from which its slowest time constant is read (s after the edge)
TAIL = (1.5e-6, 4.5e-6)
# A's edge in drvbuf_step: VA's pulse crosses VDD/2 at 2.001 us (rising) and 4.003 us (falling)
DRIVE_EDGE = {"fall": 2.001e-6, "rise": 4.003e-6}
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
# Terms
# ----------------------------------------------------------------------------
def need(figures, names, bench):
    for name in names:
        if name not in figures:
            raise BenchError(f"{bench} printed no {name}")
    return [figures[name] for name in names]


def delay_fit(slopes, delays):
    """t0, k and m of t(s) = t0 + k/√s + m/s through the bench's delays.

    t0 is the comparator's own delay at a step, k/√s the time the input takes
    to reach the overdrive of a pair that integrates, m/s the bench's offset
    and hysteresis over the slope.
    """
    slopes = np.asarray(slopes, dtype=float)
    basis = np.column_stack([np.ones_like(slopes), slopes ** -0.5, 1 / slopes])
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(delays, dtype=float), rcond=None)
    return tuple(float(c) for c in coefficients)


def drive_wave(wave, half):
    """SNS_DRV from A's edge in the half, on DRIVE_TIME."""
    time = wave["time"] - DRIVE_EDGE[half]
    if time[-1] < DRIVE_TIME[-1]:
        raise BenchError(f"the drive record ends {time[-1]:.4g} s after the {half} edge, before {DRIVE_TIME[-1]:.4g} s")
    return np.interp(DRIVE_TIME, time, wave["drv"])


def worst(errors):
    """The largest magnitude of signed errors."""
    errors = [float(e) for e in errors]
    if not errors or any(np.isnan(errors)):
        raise BenchError(f"no worst of {errors!r}")
    return max(abs(e) for e in errors)


def edge_steps(wave, vdd):
    """AP − AN after A's edge, less its final value, per volt of VA's step, and τ of its tail.

    The tail is one exponential, fitted to its logarithm by scipy's curve_fit.
    """
    steps, taus = {}, {}
    time = wave["time"] - EDGE_AT
    for half, delta in (("fall", vdd), ("rise", -vdd)):
        column = f"va_{half}"
        if column not in wave:
            raise BenchError(f"apstep.txt has no column {column}")
        if time[-1] < EDGE_TIME[-1]:
            raise BenchError(f"apstep.txt ends {time[-1]:.4g} s after the edge, before {EDGE_TIME[-1]:.4g} s")
        deviation = (wave[column] - wave[column][-1]) / delta
        steps[half] = np.interp(EDGE_TIME, time, deviation)
        tail = (time > TAIL[0]) & (time < TAIL[1])
        if np.any(deviation[tail] >= 0):
            raise BenchError(f"AP's step after the {half} edge does not settle from one side")
        (log_size, tau), _ = curve_fit(lambda t, a, tau: a - t / tau, time[tail], np.log(-deviation[tail]),
                                       p0=(np.log(0.3), 0.6e-6))
        if not 0 < tau < 10e-6:
            raise BenchError(f"AP's tail after the {half} edge gives a time constant of {tau!r} s")
        taus[half] = float(tau)
    return steps, taus


def pf_name(c1):
    return f"{c1 * 1e12:g}".replace(".", "p") + "pf"


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = number("SIGNOFF_VDD")
    corner = environment("SIGNOFF_CORNER")

    def deck(name, bench, **params):
        return name, ROOT / "benches" / bench, params

    def submit(pool, jobs):
        return {name: pool.submit(run_deck, folder / name, compose(path, header, netlist, params))
                for name, path, params in jobs}

    slow, fast = model.LEAD_SLOPES
    with ThreadPoolExecutor(WORKERS) as pool:
        # the reference network first, as it gives the comparators' decision
        # levels; the integrator, drive and transfer runs need nothing from it
        pending = submit(pool, [deck("model_refnet", "model_refnet.sp", slow=slow, fast=fast)])
        jobs = [deck("int_ac", "int_ac.sp")]
        for c1 in C1_POINTS:
            tag = pf_name(c1)
            jobs.append(deck(f"transfer_{tag}", "transfer.sp", c1=c1, settle_loops=SETTLE_LOOPS))
            jobs.append(deck(f"drive_{tag}", "drvbuf_step.sp", c1=c1, cpar=0, wave=1))
        pending.update(submit(pool, jobs))
        network = pending["model_refnet"].result()
        refnet = {}
        for half in model.HALVES:
            names = [f"{term}_{half}{unit}" for term, unit in (
                ("a_level", "_v"), ("an_share", ""), ("dref", "_v"), ("i_ramp", "_ua"), ("i_ff", "_ua"), ("r_ramp", "_kohm"),
                ("tau_x", "_ns"), ("ap_out", ""), ("ap_va", ""), ("lead_a", "_ns"), ("lead_ramp", "_slow_ns"),
                ("lead_ramp", "_fast_ns"), ("lead_b", "_ns"))]
            refnet[half] = dict(zip([n.replace(f"_{half}", "") for n in names], need(network, names, "model_refnet")))
        jobs = []
        for half in model.HALVES:
            # A's inputs sit at AN's level of the half, B's at SNS_DRV's
            levels = {"compa": refnet[half]["an_share"], "compb": refnet[half]["dref_v"] / vdd}
            for block, slopes in (("compa", SLOPES_A), ("compb", SLOPES_B)):
                for slope in slopes:
                    jobs.append(deck(f"{block}_{half}_{slope * 1e-3:g}", f"{block}_delay.sp",
                                     cm=levels[block], ramp_slope=slope * 1.8 / vdd))
        pending.update(submit(pool, jobs))
        results = {name: future.result() for name, future in pending.items()}

    steps, tau_ap = edge_steps(read_wrdata(folder / "model_refnet" / "apstep.txt"), vdd)
    edge_step = model.EdgeStep(time=tuple(float(t) for t in EDGE_TIME),
                               **{half: tuple(float(v) for v in steps[half]) for half in model.HALVES})
    integrator = results["int_ac"]
    ib_int, wu_lf, a0_low, a0_high, cin, ff_ohm = need(
        integrator, ("ib_int_ua", "wu_lf_radps", "a0_low_db", "a0_high_db", "cin_pf", "ff_ohm"), "int_ac")
    a0_db = min(a0_low, a0_high)

    kappa = float(np.mean([need(results[f"drive_{pf_name(c1)}"], ["drv_from_outp"], "drvbuf_step")[0]
                           for c1 in C1_POINTS]))
    drives = {c1: read_wrdata(folder / f"drive_{pf_name(c1)}" / "drvstep.txt") for c1 in C1_POINTS}
    for c1, wave in drives.items():
        if "drv" not in wave:
            raise BenchError(f"drive_{pf_name(c1)}/drvstep.txt has no column drv")
    drive = model.Drive(
        c1=C1_POINTS,
        time=tuple(float(t) for t in DRIVE_TIME),
        **{half: tuple(tuple(float(v) for v in drive_wave(drives[c1], half)) for c1 in C1_POINTS)
           for half in model.HALVES})

    # the fall half: A's and B's inputs fall (delay_fall); the rise half: they rise after a hold
    bench_edge = {"fall": "delay_fall_ns", "rise": "delay_rise_after_hold_ns"}
    figures = dict(ib_int_ua=ib_int, wu_lf_radps=wu_lf, a0_db=a0_db, cin_pf=cin, ff_ohm=ff_ohm, drv_from_outp=kappa)
    halves = {}
    for half in model.HALVES:
        fits = {}
        for block, slopes in (("compa", SLOPES_A), ("compb", SLOPES_B)):
            delays = []
            for slope in slopes:
                [value] = need(results[f"{block}_{half}_{slope * 1e-3:g}"], [bench_edge[half]], f"{block}_delay")
                delays.append(value * 1e-9)
                figures[f"{block}_{half}_{slope * 1e-3:g}_ns"] = value
            fits[block] = delay_fit(slopes, delays)
        r = refnet[half]
        halves[half] = model.Half(
            a_level=r["a_level_v"], drive=drive.wave(half, C1_POINTS[0])[1][-1], i_ramp=r["i_ramp_ua"] * 1e-6,
            r_ramp=r["r_ramp_kohm"] * 1e3, tau_x=r["tau_x_ns"] * 1e-9, ap_out=r["ap_out"],
            lead_a=(r["lead_ramp_slow_ns"] * 1e-9, r["lead_ramp_fast_ns"] * 1e-9), tau_ap=tau_ap[half],
            lead_b=r["lead_b_ns"] * 1e-9, delay_a=fits["compa"], delay_b=fits["compb"],
            ff=ff_ohm * r["i_ff_ua"] / r["i_ramp_ua"])
        figures[f"tau_ap_{half}_ns"] = tau_ap[half] * 1e9
        for term, unit in (("a_level", "_v"), ("i_ramp", "_ua"), ("i_ff", "_ua"), ("tau_x", "_ns"), ("lead_a", "_ns"),
                           ("lead_ramp", "_slow_ns"), ("lead_ramp", "_fast_ns"), ("lead_b", "_ns")):
            figures[f"{term}_{half}{unit}"] = r[f"{term}{unit}"]
    parameters = model.Parameters(
        vdd=vdd,
        # the ramp and the jump's charge lie below 1 MHz, where the lag
        # network has not yet taken the gain down: wu read at 100 kHz
        wu=wu_lf,
        a0=10 ** (a0_db / 20),
        cin=cin * 1e-12 + model.SNS_COM_WIRING,
        fall=halves["fall"],
        rise=halves["rise"],
        drive=drive,
        drive_from_outp=kappa,
        edge_step=edge_step,
        source={
            "corner": corner,
            "wu, a0, cin": "benches/int_ac.sp (bias cell inside); cin adds 30 fF of SNS_COM wiring",
            "ff": "ff_ohm of benches/int_ac.sp (INN's equivalent of a current into DA, out of DB, at 100 kHz) "
                  "times i_ff over i_ramp of benches/model_refnet.sp (DC)",
            "a_level, i_ramp, r_ramp, tau_x, ap_out, lead_b":
                "benches/model_refnet.sp (reference network loaded by both comparators on the bias cell): DC and AC",
            "lead_a": "benches/model_refnet.sp: ramps of OUTP through A's level at 40 and 120 mV/us (tran)",
            "tau_ap, edge_step": "benches/model_refnet.sp: AP after A's edge (tran), tau_ap fitted to its tail",
            "drive": "benches/drvbuf_step.sp at C1 = 5, 7.5, 10, 12.5, 15 pF, cpar = 0 (SNS_DRV from A's edge)",
            "drive_from_outp": "benches/drvbuf_step.sp: SNS_DRV against OUTP at DC, the mean of its five runs",
            "delay_a": "benches/compa_delay.sp at INP slopes " + ", ".join(f"{s * 1e-3:g}" for s in SLOPES_A)
                       + " mV/us, INN at an_share of the half; t0 + k/sqrt(s) + m/s",
            "delay_b": "benches/compb_delay.sp at INP slopes " + ", ".join(f"{s * 1e-3:g}" for s in SLOPES_B)
                       + " mV/us, INN at SNS_DRV's level of the half; t0 + k/sqrt(s) + m/s",
            "vos_a, vos_b": "0: the delay benches hold the comparators' own offsets",
        },
    )
    model.save(parameters, folder / "model_parameters.json")

    errors = []
    for c1 in C1_POINTS:
        tag = pf_name(c1)
        t1, t2 = model.timings(c1, model.C_TOTAL - c1, parameters)
        _, timing = measure(folder / f"transfer_{tag}" / "loop.txt", vdd)
        error = 100 * ((t2 / t1) / (timing.t2 / timing.t1) - 1)
        figures[f"t1_model_{tag}_us"] = t1 * 1e6
        figures[f"t1_transistors_{tag}_us"] = timing.t1 * 1e6
        figures[f"t2_model_{tag}_us"] = t2 * 1e6
        figures[f"t2_transistors_{tag}_us"] = timing.t2 * 1e6
        figures[f"t2t1_error_{tag}_pct"] = error
        errors.append(error)
    sweep = [ratio_error_pct(*model.timings(c1, model.C_TOTAL - c1, parameters), c1, model.C_TOTAL - c1)
             for c1 in SWEEP]
    emit(**figures, model_ratio_error_pct=worst(sweep), t2t1_error_pct=worst(errors))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, model.ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
