# ============================================================================
# test_waveform.py         Edge timing and bench figures on known signals
# ============================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gadmora.inversion import timings
from gadmora.waveform import WaveformError, crossings, loop_timing, read_wrdata, window_mean

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


def square(edges_high, edges_low, stop, step=1e-9, rise=2e-9, vdd=VDD):
    """A 0 to VDD signal with linear edges of `rise`, high between each pair of edges."""
    time = np.arange(0.0, stop, step)
    level = np.zeros_like(time)
    for up, down in zip(edges_high, edges_low):
        level = np.maximum(level, np.clip((time - up) / rise + 0.5, 0, 1) * np.clip((down - time) / rise + 0.5, 0, 1))
    return time, vdd * level


def converter_signals(t1, t2, loops=4, offset=0.0, stop_extra=3e-6, vdd=VDD):
    """VMIX high for t2 at the start of each period t1; A toggles at each rising edge.

    `offset` lengthens every other period and shortens the next, as a comparator offset would.
    """
    rises = []
    t = 1e-6
    for k in range(2 * loops + 1):
        rises.append(t)
        t += t1 + (offset if k % 2 == 0 else -offset)
    rises = np.array(rises)
    stop = rises[-1] + t2 + stop_extra
    time, vmix = square(rises, rises + t2, stop, vdd=vdd)
    a_high = rises[0::2]
    a_low = rises[1::2]
    _, va = square(a_high - 5e-9, a_low - 5e-9, stop, vdd=vdd)
    return time, vmix, va


def test_crossings_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0])
    assert crossings(time, signal, 0.5, rising=True) == pytest.approx([0.25])
    assert crossings(time, signal, 0.5, rising=False) == pytest.approx([2.75])


@pytest.mark.parametrize("c1", [5e-12, 15e-12])
def test_loop_timing_known_answer(c1):
    t1, t2 = timings(c1, 20e-12 - c1)
    time, vmix, va = converter_signals(t1, t2)
    got = loop_timing(time, vmix, va, VDD / 2)
    assert got.t1 == pytest.approx(t1, rel=1e-4)
    assert got.t2 == pytest.approx(t2, rel=1e-3)
    assert got.a_edges_max == 2
    assert got.loop_hz == pytest.approx(1 / (2 * t1), rel=1e-4)


def test_offsets_cancel_over_whole_loop_periods():
    t1, t2 = timings(10e-12, 10e-12)
    time, vmix, va = converter_signals(t1, t2, offset=200e-9)
    assert loop_timing(time, vmix, va, VDD / 2).t1 == pytest.approx(t1, rel=1e-4)


def test_extra_a_edge_is_counted():
    t1, t2 = timings(10e-12, 10e-12)
    time, vmix, va = converter_signals(t1, t2)
    glitch = (time > time[-1] - 4 * t1 + 2e-6) & (time < time[-1] - 4 * t1 + 2.05e-6)
    va = np.where(glitch, VDD - va, va)
    assert loop_timing(time, vmix, va, VDD / 2).a_edges_max == 4


def test_too_short_a_record_fails():
    t1, t2 = timings(10e-12, 10e-12)
    time, vmix, va = converter_signals(t1, t2, loops=1)
    with pytest.raises(WaveformError, match="rising edges"):
        loop_timing(time, vmix, va, VDD / 2)


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert window_mean(time, time, 0.2, 0.8) == pytest.approx(0.5)
    with pytest.raises(WaveformError):
        window_mean(time, time, 0.5, 1.5)


CASES = ROOT / "tests" / "cases" / "wrdata"


def test_read_wrdata():
    assert read_wrdata(CASES / "good.txt")["vmix"][1] == pytest.approx(0.9)
    for name, message in [
        ("empty.txt", "empty"),
        ("noheader.txt", "name the columns"),
        ("short.txt", "fields"),
        ("garbled.txt", "not a number"),
        ("nan.txt", "not finite"),
        ("backwards.txt", "backwards"),
    ]:
        with pytest.raises(WaveformError, match=message):
            read_wrdata(CASES / name)
    with pytest.raises(WaveformError, match="no such"):
        read_wrdata(CASES / "missing.txt")


def run_bench(name, folder, c1="1e-11", vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_C1=c1, SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, "-m", "gadmora.bench", name], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def write_loop(path, t1, t2, vdd=VDD):
    time, vmix, va = converter_signals(t1, t2, vdd=vdd)
    np.savetxt(path, np.column_stack([time, vmix, va]), header="time vmix va", comments=" ")


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def test_transfer_prints_magnitude_and_zero_keeps_sign(tmp_path):
    # a known negative error: T2 0.5% long at C1 = C2
    t1, t2 = timings(10e-12, 10e-12)
    write_loop(tmp_path / "loop.txt", t1, t2 * 1.005)
    transfer = run_bench("transfer", tmp_path)
    zero = run_bench("zero", tmp_path)
    assert transfer.returncode == 0, transfer.stderr
    assert zero.returncode == 0, zero.stderr
    signed = figures(zero.stdout)["ratio_error_pct"]
    assert signed == pytest.approx(-1.22, abs=0.02)
    assert figures(transfer.stdout)["ratio_error_pct"] == pytest.approx(-signed, rel=1e-4)
    assert figures(transfer.stdout)["ratio_error_signed_pct"] == pytest.approx(signed, rel=1e-4)


@pytest.mark.parametrize("c1", ["5e-12", "15e-12"])
def test_transfer_of_ideal_signals_is_exact(tmp_path, c1):
    t1, t2 = timings(float(c1), 20e-12 - float(c1))
    write_loop(tmp_path / "loop.txt", t1, t2)
    result = run_bench("transfer", tmp_path, c1=c1)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["ratio_error_pct"] < 0.02


def test_supply_shift_is_a_magnitude_in_both_orders(tmp_path):
    t1, t2 = timings(10e-12, 10e-12)
    for low, high in [(1.0, 1.004), (1.004, 1.0)]:
        write_loop(tmp_path / "loop_low.txt", t1, t2 * low, vdd=1.62)
        write_loop(tmp_path / "loop_high.txt", t1, t2 * high, vdd=1.98)
        result = run_bench("supply", tmp_path)
        assert result.returncode == 0, result.stderr
        assert figures(result.stdout)["ratio_shift_pct"] == pytest.approx(0.4, rel=0.01)


def write_parasitic_cases(folder, t1, t2, shifts):
    write_loop(folder / "loop_plain.txt", t1, t2)
    for case, (scale_t1, scale_t2) in shifts.items():
        write_loop(folder / f"loop_{case}.txt", t1 * scale_t1, t2 * scale_t2)


def test_parasitic_shift_takes_the_larger_of_t1_and_t2(tmp_path):
    t1, t2 = timings(10e-12, 10e-12)
    plain = (1.0, 1.0)
    write_parasitic_cases(tmp_path, t1, t2, {"loaded": (1.001, 0.997), "drv": plain, "com": plain, "out": plain})
    result = run_bench("parasitics", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["shift_pct"] == pytest.approx(0.3, rel=0.02)


@pytest.mark.parametrize("case", ["drv", "com", "out"])
def test_parasitic_shift_of_one_node_is_not_hidden_by_the_others(tmp_path, case):
    t1, t2 = timings(10e-12, 10e-12)
    shifts = {"loaded": (1.0, 1.0005), "drv": (1.0, 1.0), "com": (1.0, 1.0), "out": (1.0, 1.0)}
    shifts[case] = (1.0, 0.996)
    write_parasitic_cases(tmp_path, t1, t2, shifts)
    result = run_bench("parasitics", tmp_path)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got["shift_pct"] == pytest.approx(0.4, rel=0.02)
    assert got[f"shift_t2_{case}_pct"] == pytest.approx(0.4, rel=0.02)


def test_parasitic_bench_fails_without_a_single_node_case(tmp_path):
    t1, t2 = timings(10e-12, 10e-12)
    plain = (1.0, 1.0)
    write_parasitic_cases(tmp_path, t1, t2, {"loaded": plain, "drv": plain, "out": plain})
    result = run_bench("parasitics", tmp_path)
    assert result.returncode != 0
    assert "loop_com.txt" in result.stderr


def test_drift_is_a_magnitude_in_both_orders(tmp_path):
    t1, t2 = timings(10e-12, 10e-12)
    for cold, hot in [(1.0, 1.005), (1.005, 1.0)]:
        write_loop(tmp_path / "loop_cold.txt", t1, t2 * cold)
        write_loop(tmp_path / "loop_hot.txt", t1, t2 * hot)
        result = run_bench("drift", tmp_path)
        assert result.returncode == 0, result.stderr
        got = figures(result.stdout)
        assert got["zero_drift_pct"] == pytest.approx(1.22, rel=0.03)
        assert min(got["zero_cold_pct"], got["zero_hot_pct"]) == pytest.approx(-1.22, rel=0.03)


def test_bench_fails_without_its_input(tmp_path):
    missing = run_bench("transfer", tmp_path)
    assert missing.returncode != 0
    assert "no such waveform file" in missing.stderr
    write_loop(tmp_path / "loop.txt", *timings(10e-12, 10e-12))
    no_c1 = run_bench("transfer", tmp_path, c1="")
    assert no_c1.returncode != 0
    assert "SIGNOFF_C1" in no_c1.stderr
    unknown = subprocess.run([sys.executable, "-m", "gadmora.bench", "nothing"], cwd=ROOT, capture_output=True, text=True)
    assert unknown.returncode == 2


def write_power_down(path, periods_after, settle_at=3, vdd=VDD, vmix_low=0.0, halves=(1.0, 1.0)):
    """EN high, low from 40 to 80 us, high again; VMIX a 10 us square wave whose
    first periods after EN rises run long until the period settle_at, its
    periods scaled by halves in turn."""
    step = 5e-9
    time = np.arange(0, 200e-6, step)
    enable = np.where((time > 1e-6) & ((time < 40e-6) | (time > 80e-6)), vdd, 0.0)
    current = np.where(enable > 0, 190e-6, 0.5e-6)
    edges = [80e-6 + 2e-6]
    for k in range(periods_after):
        edges.append(edges[-1] + (10e-6 * halves[k % 2] * (1.2 if k < settle_at else 1.0)))
    vmix = np.full_like(time, vmix_low)
    for start, end in zip(edges[:-1], edges[1:]):
        vmix[(time >= start) & (time < start + (end - start) / 2)] = vdd
    np.savetxt(path, np.column_stack([time, vmix, enable, current]), header="time vmix en iconv", comments=" ")
    return edges


def test_power_down_figures(tmp_path):
    edges = write_power_down(tmp_path / "power_down.txt", periods_after=10)
    result = run_bench("power_down", tmp_path)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got["idd_off_ua"] == pytest.approx(0.5, rel=1e-3)
    assert got["idd_on_ua"] == pytest.approx(190, rel=1e-3)
    assert got["vmix_off_max_v"] == pytest.approx(0.0, abs=1e-9)
    # the first settled period is the fourth, which ends at the fifth rise
    assert got["restart_us"] == pytest.approx((edges[4] - 80e-6) * 1e6, abs=0.02)


@pytest.mark.parametrize("halves", [(1.015, 0.985), (0.985, 1.015)])
def test_restart_of_a_loop_with_unequal_halves(tmp_path, halves):
    # the halves differ by 3 %, more than the 1 % band about their mean: each
    # period is held to the last one of its own half, so the fourth still ends it
    edges = write_power_down(tmp_path / "power_down.txt", periods_after=10, halves=halves)
    result = run_bench("power_down", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["restart_us"] == pytest.approx((edges[4] - 80e-6) * 1e6, abs=0.02)


def test_power_down_keeps_a_high_vmix(tmp_path):
    write_power_down(tmp_path / "power_down.txt", periods_after=10, vmix_low=0.9)
    result = run_bench("power_down", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["vmix_off_max_v"] == pytest.approx(0.9, rel=1e-6)


def test_power_down_fails_when_the_loop_does_not_settle(tmp_path):
    write_power_down(tmp_path / "power_down.txt", periods_after=10, settle_at=8)
    result = run_bench("power_down", tmp_path)
    assert result.returncode != 0
    assert "did not settle" in result.stderr
