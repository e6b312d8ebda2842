# ============================================================================
# test_logic.py            Stimulus writer and runner of the logic bench
# ============================================================================
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gadmora import logic_bench, model
from gadmora.logic_bench import LogicBenchError, Writer, expected_vmix, parse_summary, stimulus
from gadmora.waveform import loop_timing

ROOT = Path(__file__).resolve().parents[1]


def steps(lines):
    """(time, va, vb, en, vmix) of each step line."""
    rows = []
    for line in lines:
        fields = line.split()
        if fields[0] == "S":
            rows.append((int(fields[1]), *fields[2:]))
    return rows


def edges(rows, level):
    """Times at which the expected VMIX turns to level."""
    times, previous = [], None
    for time, _, _, _, vmix in rows:
        if previous is not None and vmix == level and previous != level:
            times.append(time)
        previous = vmix
    return np.array(times)


def test_mixer_truth_table():
    for va in "01":
        for vb in "01":
            assert expected_vmix(va, vb, "1") == ("1" if va == vb else "0")
            assert expected_vmix(va, vb, "0") == "0"
    assert expected_vmix("x", "x", "0") == "0"
    with pytest.raises(ValueError):
        expected_vmix("x", "1", "1")


def test_loop_high_time_is_t2_and_period_t1():
    writer = Writer()
    writer.timing(1000, 300)
    writer.step(10, va="0", vb="1", en="1")
    writer.loop(100, 1000, 300, periods=6)
    rows = steps(writer.finish().lines)
    rises, falls = edges(rows, "1"), edges(rows, "0")
    assert len(rises) == 6 and len(falls) == 6
    assert np.all(np.diff(rises) == 1000)
    assert np.all(falls - rises == 300)
    # VA toggles at each rise, VB at each fall, so VA's period is 2·T1
    va = [row[1] for row in rows if row[0] in set(rises)]
    assert va == ["1", "0"] * 3
    assert writer.periods == 5 and writer.highs == 6


def test_stimulus_agrees_with_waveform_timing():
    writer = Writer()
    t1, t2 = (round(value * 1e12) for value in model.timings(10e-12, 10e-12))
    writer.step(1, va="0", vb="1", en="1")
    writer.loop(1000, t1, t2, periods=9)
    rows = steps(writer.finish().lines)
    time, vmix, va = [], [], []
    for (start, *old), (end, *new) in zip(rows[:-1], rows[1:]):
        for at, state in ((start, old), (end - 1, old)):
            time.append(at * 1e-12)
            vmix.append(float(state[3]))
            va.append(float(state[0]))
    timing = loop_timing(np.array(time), np.array(vmix), np.array(va), 0.5, loops=2)
    assert timing.t1 == pytest.approx(t1 * 1e-12, rel=1e-9)
    assert timing.t2 == pytest.approx(t2 * 1e-12, rel=1e-9)
    assert timing.a_edges_max == 2


def test_stimulus_resets_with_unknown_comparators_and_gates_en():
    stim = stimulus()
    timing = [line.split() for line in stim.lines if line.startswith("T")]
    expected = [tuple(round(value * 1e12) for value in model.timings(c1, 20e-12 - c1))
                for c1 in logic_bench.C1_VALUES]
    assert [(int(t1), int(t2)) for _, t1, t2 in timing] == expected
    rows = steps(stim.lines)
    assert rows[0][1:] == ("x", "x", "0", "0")
    low = [row for row in rows if row[3] == "0"]
    assert all(row[4] == "0" for row in low)
    assert any(row[1] == row[2] != "x" for row in low)       # XNOR high, held low by EN
    assert stim.lines[-1] == f"E {stim.periods} {stim.highs}"
    assert stim.periods > 0 and stim.highs > stim.periods


def test_parse_summary():
    text = "fail at 3 ps: VMIX x\nsummary failures 2 checks 40 periods 5 highs 6\n"
    assert parse_summary(text) == (2, 40, 5, 6)
    for garbled in ("", "summary failures two checks 40 periods 5 highs 6", "failures = 0"):
        with pytest.raises(LogicBenchError):
            parse_summary(garbled)


def fake_tool(tmp_path, name, body):
    path = tmp_path / name
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


@pytest.mark.parametrize("output", ["", "summary failures 0 checks", "garbage\n"])
def test_garbled_simulator_output_fails(tmp_path, capsys, output):
    iverilog = fake_tool(tmp_path, "iverilog", "exit 0")
    vvp = fake_tool(tmp_path, "vvp", f"printf '{output}'")
    assert logic_bench.main(["--out", str(tmp_path / "run"), "--iverilog", iverilog, "--vvp", vvp]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_missing_or_failing_simulator_fails(tmp_path, capsys):
    run = str(tmp_path / "run")
    assert logic_bench.main(["--out", run, "--iverilog", str(tmp_path / "none")]) == 1
    broken = fake_tool(tmp_path, "iverilog", "exit 2")
    assert logic_bench.main(["--out", run, "--iverilog", broken]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_bench_passes_on_the_rtl_and_counts_the_planted_fault(tmp_path, capsys):
    assert logic_bench.main(["--out", str(tmp_path / "clean")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "failures = 0"
    work = tmp_path / "fault"
    (work / "rtl").mkdir(parents=True)
    (work / "rtl" / "gadmora_mixer.sv").write_text(logic_bench.RTL.read_text())
    patch = ROOT / "tests" / "faults" / "mixer_xor_for_xnor.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=work, check=True)
    assert logic_bench.main(["--out", str(tmp_path / "run"), "--rtl", str(work / "rtl" / "gadmora_mixer.sv")]) == 0
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith("failures = ") and int(last.split("=")[1]) > 0
