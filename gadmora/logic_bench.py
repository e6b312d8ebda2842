# ============================================================================
# logic_bench.py           Self-checking Icarus bench of the mixer logic
# ============================================================================
"""Drives the mixer RTL with the model's VA and VB and counts failures.

Run as `python3 -m gadmora.logic_bench`. For a few values of C1 the model
gives T1, the VMIX period, and T2, its high time. VA toggles at every VMIX
rising edge and VB at every falling edge, so the loop period is 2·T1. The
stimulus adds EN-low stretches, with VA and VB unknown while the comparators
settle, and EN toggling in both phases of the loop. benches/logic_tb.sv
checks VMIX at every step and the measured period and high time. The script
prints `failures = N`; it exits non-zero only when the simulation cannot be
built or run, or gives no summary.
"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import model
from .design import C_TOTAL

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "gadmora_mixer.sv"
BENCH = ROOT / "benches" / "logic_tb.sv"
C1_VALUES = (5e-12, 10e-12, 15e-12)
PS = 1e-12
SETTLE_PS = 1_000_000       # EN-low stretch steps and lead-in (1 us)
LOOPS = 3                   # loop periods before and after the EN toggles
SUMMARY = re.compile(r"^summary failures (\d+) checks (\d+) periods (\d+) highs (\d+)$")


class LogicBenchError(RuntimeError):
    """A logic simulation that cannot be built, run or read."""


@dataclass
class Stimulus:
    lines: list          # text lines of the stimulus file
    steps: int           # steps, each one checked
    periods: int         # VMIX periods the bench measures
    highs: int           # VMIX high times the bench measures


def expected_vmix(va, vb, en):
    """VMIX of the mixer: XNOR of VA and VB, held low while EN is low."""
    if en == "0":
        return "0"
    if "x" in (va, vb, en):
        raise ValueError("VA, VB and EN must be known while EN is high")
    return "1" if va == vb else "0"


class Writer:
    """Steps of the stimulus and the measurements they imply."""

    def __init__(self):
        self.lines = []
        self.steps = 0
        self.periods = 0
        self.highs = 0
        self.state = ("x", "x", "x")
        self.vmix = "x"
        self.last_rise = None
        self.time = 0

    def timing(self, t1, t2):
        self.lines.append(f"T {t1} {t2}")
        self.last_rise = None

    def step(self, time, va=None, vb=None, en=None):
        if time <= self.time:
            raise ValueError(f"step at {time} ps does not follow {self.time} ps")
        old_va, old_vb, old_en = self.state
        va = old_va if va is None else va
        vb = old_vb if vb is None else vb
        en = old_en if en is None else en
        vmix = expected_vmix(va, vb, en)
        en_changed = en != old_en
        if en_changed:
            self.last_rise = None
        if self.vmix == "0" and vmix == "1" and not en_changed:
            if self.last_rise is not None:
                self.periods += 1
            self.last_rise = time
        if self.vmix == "1" and vmix == "0" and not en_changed and self.last_rise is not None:
            self.highs += 1
        self.lines.append(f"S {time} {va} {vb} {en} {vmix}")
        self.steps += 1
        self.state = (va, vb, en)
        self.vmix = vmix
        self.time = time

    def loop(self, start, t1, t2, periods, en_events=()):
        """VMIX periods from a rise of VA at start; en_events are (time, level)."""
        va, vb, _ = self.state
        events = []
        for k in range(periods):
            events.append((start + k * t1, "va"))
            events.append((start + k * t1 + t2, "vb"))
        events += [(time, level) for time, level in en_events]
        for time, what in sorted(events):
            if what == "va":
                va = "1" if va == "0" else "0"
                self.step(time, va=va)
            elif what == "vb":
                vb = "1" if vb == "0" else "0"
                self.step(time, vb=vb)
            else:
                self.step(time, en=what)
        return start + periods * t1

    def finish(self):
        self.lines.append(f"E {self.periods} {self.highs}")
        return Stimulus(self.lines, self.steps, self.periods, self.highs)


def idle_stretch(writer, time):
    """EN low: comparators unknown, then each input pair, ending idle (VA 0, VB 1)."""
    for va, vb in (("x", "x"), ("1", "x"), ("x", "0"), ("1", "1"), ("0", "0"), ("1", "0"), ("0", "1")):
        writer.step(time, va=va, vb=vb, en="0")
        time += SETTLE_PS
    return time


def stimulus(c1_values=C1_VALUES):
    """Stimulus for the model's T1 and T2 at each C1, C2 = 20 pF − C1."""
    writer = Writer()
    time = 0
    for c1 in c1_values:
        t1, t2 = (round(value / PS) for value in model.timings(c1, C_TOTAL - c1))
        writer.timing(t1, t2)
        time = idle_stretch(writer, time + SETTLE_PS)
        writer.step(time, en="1")
        start = time + SETTLE_PS
        # EN toggles in both phases, over two loop periods
        rise = start + 2 * LOOPS * t1
        toggles = [
            (rise + t2 // 2, "0"), (rise + t1 + t2 // 2, "1"),
            (rise + 2 * t1 + (t1 + t2) // 2, "0"), (rise + 3 * t1 + (t1 + t2) // 2, "1"),
        ]
        time = writer.loop(start, t1, t2, 2 * LOOPS + 4 + 2 * LOOPS, toggles)
        writer.step(time, en="0")
    return writer.finish()


def write_stimulus(path, stim):
    path.write_text("\n".join(stim.lines) + "\n")


def parse_summary(text):
    """(failures, checks, periods, highs) from the bench's last summary line."""
    matches = [SUMMARY.match(line.strip()) for line in text.splitlines()]
    matches = [match for match in matches if match]
    if not matches:
        raise LogicBenchError("the simulation printed no summary line")
    return tuple(int(value) for value in matches[-1].groups())


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "logic"


def simulate(folder, rtl=RTL, iverilog="iverilog", vvp="vvp"):
    """Builds and runs the bench; returns the simulator's output."""
    folder.mkdir(parents=True, exist_ok=True)
    stim = stimulus()
    stimulus_path = folder / "stimulus.txt"
    write_stimulus(stimulus_path, stim)
    image = folder / "logic_tb.vvp"
    image.unlink(missing_ok=True)
    commands = (
        [iverilog, "-g2012", "-o", str(image), "-s", "logic_tb", str(BENCH), str(rtl)],
        [vvp, "-n", str(image), f"+stimulus={stimulus_path}"],
    )
    output = ""
    for command in commands:
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise LogicBenchError(f"{command[0]}: {error}") from None
        output = result.stdout + result.stderr
        (folder / f"{Path(command[0]).name}.log").write_text(output)
        if result.returncode != 0:
            raise LogicBenchError(f"{command[0]} exited {result.returncode}:\n{output.strip()}")
    return stim, output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--out", type=Path, default=None)
    parser.add_argument("--iverilog", default="iverilog")
    parser.add_argument("--vvp", default="vvp")
    args = parser.parse_args(argv)
    folder = args.out or run_folder()
    try:
        stim, output = simulate(folder, args.rtl, args.iverilog, args.vvp)
        failures, checks, periods, highs = parse_summary(output)
    except LogicBenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    if checks != stim.steps:
        print(f"logic_bench: {checks} of {stim.steps} steps were checked", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if line.startswith("fail at"):
            print(line)
    print(f"logic bench: {len(C1_VALUES)} sensor values, {checks} steps checked, "
          f"{periods} periods and {highs} high times measured")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
