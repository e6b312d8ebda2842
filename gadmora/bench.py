# ============================================================================
# bench.py                 Figures of the loop benches from their waveforms
# ============================================================================
"""Prints the figures of the loop benches as `name = value` lines.

Run after a deck (signoff's post step) as `python3 -m gadmora.bench NAME`.
The deck writes its waveforms with wrdata into $SIGNOFF_DIR; the sensor value
comes from $SIGNOFF_C1 and the supply from $SIGNOFF_VDD.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from .design import C_TOTAL
from .inversion import TimingError, ratio, ratio_error_pct
from .waveform import WaveformError, crossings, loop_timing, read_wrdata, window_mean



class BenchError(RuntimeError):
    """A bench whose figures cannot be computed."""


def environment(name, default=None):
    value = os.environ.get(name, default)
    if value is None or value == "":
        raise BenchError(f"${name} is not set")
    return value


def number(name, default=None):
    text = environment(name, default)
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"${name} = {text!r} is not a number") from None


def run_folder():
    return Path(environment("SIGNOFF_DIR"))


def measure(path, vdd):
    wave = read_wrdata(path)
    for column in ("vmix", "va"):
        if column not in wave:
            raise BenchError(f"{path}: no column {column}")
    timing = loop_timing(wave["time"], wave["vmix"], wave["va"], vdd / 2)
    return wave, timing


def supply_current_ua(wave, timing):
    if "isup" not in wave:
        raise BenchError("the waveform file has no column isup")
    return -1e6 * window_mean(wave["time"], wave["isup"], timing.start, timing.end)


def emit(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def read_figures(path):
    """The `name = value` lines of a run's log, as emit prints them, by name."""
    found = re.findall(r"^(\w+) = (\S+)$", Path(path).read_text(), re.M)
    return {name: float(value) for name, value in found}


def loop_figures(timing):
    return dict(t1_us=timing.t1 * 1e6, t2_us=timing.t2 * 1e6, loop_khz=timing.loop_hz * 1e-3,
                a_edges_per_loop=timing.a_edges_max)


def transfer():
    """Ratio error over the sensor range; the figure is its magnitude."""
    c1 = number("SIGNOFF_C1")
    vdd = number("SIGNOFF_VDD")
    _, timing = measure(run_folder() / "loop.txt", vdd)
    error = ratio_error_pct(timing.t1, timing.t2, c1, C_TOTAL - c1)
    emit(**loop_figures(timing), ratio=ratio(timing.t1, timing.t2),
         ratio_error_signed_pct=error, ratio_error_pct=abs(error))


def zero():
    """Zero error at C1 = C2; the figure keeps its sign."""
    vdd = number("SIGNOFF_VDD")
    _, timing = measure(run_folder() / "loop.txt", vdd)
    emit(**loop_figures(timing), ratio_error_pct=ratio_error_pct(timing.t1, timing.t2, 10e-12, 10e-12))


def baseline():
    vdd = number("SIGNOFF_VDD")
    wave, timing = measure(run_folder() / "loop.txt", vdd)
    emit(**loop_figures(timing), idd_ua=supply_current_ua(wave, timing))


def parasitics():
    """Largest shift of T1 or T2 with 10 pF on all three sensor nodes, and on each alone."""
    vdd = number("SIGNOFF_VDD")
    _, plain = measure(run_folder() / "loop_plain.txt", vdd)
    figures = dict(t1_us=plain.t1 * 1e6, t2_us=plain.t2 * 1e6)
    worst = 0.0
    for case in ("loaded", "drv", "com", "out"):
        _, loaded = measure(run_folder() / f"loop_{case}.txt", vdd)
        shift_t1 = 100 * abs(loaded.t1 / plain.t1 - 1)
        shift_t2 = 100 * abs(loaded.t2 / plain.t2 - 1)
        figures[f"shift_t1_{case}_pct"] = shift_t1
        figures[f"shift_t2_{case}_pct"] = shift_t2
        worst = max(worst, shift_t1, shift_t2)
    emit(**figures, shift_pct=worst)


def supply():
    """Magnitude of the change of T2/T1 from 1.62 V to 1.98 V."""
    _, low = measure(run_folder() / "loop_low.txt", 1.62)
    _, high = measure(run_folder() / "loop_high.txt", 1.98)
    ratio_low = low.t2 / low.t1
    ratio_high = high.t2 / high.t1
    emit(t2t1_low=ratio_low, t2t1_high=ratio_high, ratio_shift_pct=100 * abs(ratio_high / ratio_low - 1))


def drift():
    """Magnitude of the change of the zero error at C1 = C2 from -20 C to 85 C."""
    vdd = number("SIGNOFF_VDD")
    _, cold = measure(run_folder() / "loop_cold.txt", vdd)
    _, hot = measure(run_folder() / "loop_hot.txt", vdd)
    error_cold = ratio_error_pct(cold.t1, cold.t2, 10e-12, 10e-12)
    error_hot = ratio_error_pct(hot.t1, hot.t2, 10e-12, 10e-12)
    emit(zero_cold_pct=error_cold, zero_hot_pct=error_hot, zero_drift_pct=abs(error_hot - error_cold))


def startup():
    """Time from the start of the supply ramp to the end of the first settled VMIX period."""
    vdd = number("SIGNOFF_VDD")
    wave = read_wrdata(run_folder() / "startup.txt")
    rises = crossings(wave["time"], wave["vmix"], vdd / 2, rising=True)
    end, final = first_settled_period(rises, "the loop did not start")
    emit(time_us=end * 1e6, t1_us=final * 1e6)


def first_settled_period(rises, unstarted):
    """End of the first VMIX period within 1 % of the last one of its own half, and the final
    VMIX period, the mean of the last two.

    The two halves of a loop period differ by the offsets of the comparators and of the
    integrator, so each VMIX period is held to the final period of the same half."""
    if len(rises) < 5:
        raise BenchError(f"VMIX rose {len(rises)} times; {unstarted}")
    periods = np.diff(rises)
    last = np.where((len(periods) - 1 - np.arange(len(periods))) % 2 == 0, periods[-1], periods[-2])
    settled = np.abs(periods / last - 1) < 0.01
    unsettled = np.nonzero(~settled)[0]
    first = 0 if len(unsettled) == 0 else unsettled[-1] + 1
    if first >= len(periods) - 2:
        raise BenchError("VMIX did not settle within the record")
    return rises[first + 1], float(np.mean(periods[-2:]))


def power_down():
    """Supply current and VMIX with EN low, and the time from EN rising to the first settled VMIX period."""
    vdd = number("SIGNOFF_VDD")
    wave = read_wrdata(run_folder() / "power_down.txt")
    time, vmix, enable, current = wave["time"], wave["vmix"], wave["en"], wave["iconv"]
    falls = crossings(time, enable, vdd / 2, rising=False)
    rises = crossings(time, enable, vdd / 2, rising=True)
    if len(falls) != 1 or len(rises) != 2:
        raise BenchError(f"EN fell {len(falls)} and rose {len(rises)} times, where the deck makes 1 and 2")
    off, on = falls[0], rises[1]

    # current over the second half of the low time, VMIX over all of it
    idd_on = window_mean(time, current, off - 10e-6, off)
    idd_off = window_mean(time, current, (off + on) / 2, on - 0.1e-6)
    low = (time > off + 0.1e-6) & (time < on) & (enable < 0.1 * vdd)
    vmix_off_max = float(np.max(vmix[low]))

    # restart: first settled period after EN rises, judged as at start-up
    edges = crossings(time, vmix, vdd / 2, rising=True)
    end, _ = first_settled_period(edges[edges > on], "the loop did not restart after EN rose")
    emit(idd_on_ua=idd_on * 1e6, idd_off_ua=idd_off * 1e6, vmix_off_max_v=vmix_off_max,
         restart_us=(end - on) * 1e6)


BENCHES = {function.__name__: function for function in (transfer, zero, baseline, parasitics, supply, drift, startup,
                                                        power_down)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m gadmora.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except (BenchError, WaveformError, TimingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
