# ============================================================================
# waveform.py              Edge times and loop timing of VMIX
# ============================================================================
"""Averaged T1 and T2 from simulated waveforms.

T1 and T2 are averaged over whole loop periods, that is over an even number of
VMIX periods, so that the offsets of the comparators and of the integrator,
which lengthen one half of the loop and shorten the other, cancel.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file or signal that cannot be measured."""


@dataclass
class LoopTiming:
    t1: float            # mean VMIX period (s)
    t2: float            # mean VMIX high time (s)
    loops: int           # whole loop periods measured
    a_edges_max: int     # most comparator A edges in one loop period
    start: float         # first edge of the measured window (s)
    end: float           # last edge of the measured window (s)

    @property
    def loop_hz(self):
        return 1.0 / (2.0 * self.t1)


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty")
    columns = parse_columns(path, lines, "time")
    data = np.column_stack(list(columns.values()))
    if len(data) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return columns


def parse_columns(path, lines, first):
    """Named columns of wrdata lines: the names on the first line, numbers below."""
    names = lines[0].split()
    if not names or names[0] != first:
        raise WaveformError(f"{path}: first line must name the columns, starting with {first}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where {len(names)} columns are named")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    data = np.array(rows).reshape(len(rows), len(names))
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, signal, level, rising):
    """Times at which signal crosses level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise WaveformError("time and signal must be one-dimensional and of one length")
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edges(time, signal, level):
    """Times of every crossing of level, rising and falling, in order."""
    return np.sort(np.concatenate([crossings(time, signal, level, True), crossings(time, signal, level, False)]))


def loop_timing(time, vmix, va, level, loops=2):
    """T1 and T2 averaged over the last `loops` whole loop periods."""
    rises = crossings(time, vmix, level, rising=True)
    falls = crossings(time, vmix, level, rising=False)
    periods = 2 * loops
    if len(rises) < periods + 1:
        raise WaveformError(f"VMIX has {len(rises)} rising edges; {periods + 1} are needed for {loops} loop periods")
    window = rises[-(periods + 1):]
    highs = []
    for start, end in zip(window[:-1], window[1:]):
        fall = falls[(falls > start) & (falls < end)]
        if len(fall) != 1:
            raise WaveformError(f"VMIX falls {len(fall)} times between rising edges at {start:.6g} s and {end:.6g} s")
        highs.append(fall[0] - start)
    # A switches at the rising edges of VMIX, so count its edges from falling edges on
    a_edges = edges(time, va, level)
    per_loop = []
    for k in range(loops):
        start = window[2 * k] + highs[2 * k]
        end = start + window[2 * k + 2] - window[2 * k]
        per_loop.append(int(np.count_nonzero((a_edges >= start) & (a_edges < end))))
    return LoopTiming(
        t1=(window[-1] - window[0]) / periods,
        t2=float(np.mean(highs)),
        loops=loops,
        a_edges_max=max(per_loop),
        start=float(window[0]),
        end=float(window[-1]),
    )


def window_mean(time, signal, start, end):
    """Time average of signal from start to end, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise WaveformError(f"window {start:.6g} to {end:.6g} s lies outside the record")
    inside = (time > start) & (time < end)
    t = np.concatenate([[start], time[inside], [end]])
    v = np.concatenate([[np.interp(start, time, signal)], signal[inside], [np.interp(end, time, signal)]])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (end - start))
