# ============================================================================
# test_noise.py            Known answers of the jitter and resolution estimate
# ============================================================================
import math

import numpy as np
import pytest

from gadmora import design, noise
from gadmora.inversion import timings


def write_spectrum(path, freq, *columns, names=("onoise_spectrum",)):
    lines = [" ".join(["frequency", *names])]
    for row in zip(freq, *columns):
        lines.append(" ".join(f"{value:.8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def flat_run(folder, e_int, e_out, gain):
    freq = np.logspace(1, 10, 181)
    # white spectra to 10 GHz
    write_spectrum(folder / "noise_int.txt", freq, np.full_like(freq, e_int))
    for name in ("compa", "compb"):
        out = np.full_like(freq, e_out)
        write_spectrum(folder / f"noise_{name}.txt", freq, out, out / gain,
                       names=("onoise_spectrum", "inoise_spectrum"))
    return freq


def test_edge_jitter_known_answer():
    # 1 mV rms on a 1 V/us ramp
    assert noise.edge_jitter(1e-3, 1e6) == pytest.approx(1e-9)
    assert noise.edge_jitter(1e-3, -1e6) == pytest.approx(1e-9)


def test_ramp_slope():
    vd = design.VD_PER_VDD * 1.8
    assert noise.ramp_slope(10e-12) == pytest.approx(vd / (design.R7 * 10e-12))
    # about 62 mV/us at C2 = 10 pF
    assert 55e3 < noise.ramp_slope(10e-12) < 70e3


def test_band_power_of_white_noise():
    freq = np.logspace(0, 6, 601)
    power = noise.band_power(freq, np.full_like(freq, 1e-8))
    assert power == pytest.approx(1e-16 * (1e6 - 1), rel=1e-3)
    assert noise.band_power(freq, np.full_like(freq, 1e-8), f_high=1e3) == pytest.approx(1e-16 * (1e3 - 1), rel=1e-3)


def test_walk_variance_matches_its_integral():
    tau = 1e-5
    freq = np.linspace(1e-2, 1e8, 2_000_001)
    integrand = 1.0 / freq ** 2 * 4 * np.sin(math.pi * freq * tau) ** 2
    # tail above 100 MHz, where sin² averages 1/2
    integral = float(np.sum((integrand[1:] + integrand[:-1]) * np.diff(freq)) / 2) + 2 / freq[-1]
    assert noise.walk_variance(1.0, tau) == pytest.approx(integral, rel=1e-3)


def test_averaging_four_periods_halves_t2_jitter():
    one = noise.period_noise(1e-3, 2e-3, 0.0, 10e-6, 4e-6, 1e5, periods=1)
    four = noise.period_noise(1e-3, 2e-3, 0.0, 10e-6, 4e-6, 1e5, periods=4)
    assert math.sqrt(four[1]) == pytest.approx(math.sqrt(one[1]) / 2)
    # the random walk alone averages as independent periods, in T1 too
    walk_one = noise.period_noise(0.0, 0.0, 1e-4, 10e-6, 4e-6, 1e5, periods=1)
    walk_four = noise.period_noise(0.0, 0.0, 1e-4, 10e-6, 4e-6, 1e5, periods=4)
    assert math.sqrt(walk_four[0]) == pytest.approx(math.sqrt(walk_one[0]) / 2)


def test_one_period_is_two_edges():
    slope = 1e5
    var_t1, var_t2, cov = noise.period_noise(1e-3, 2e-3, 0.0, 10e-6, 4e-6, slope)
    assert math.sqrt(var_t1) == pytest.approx(math.sqrt(2) * 1e-3 / slope)
    assert math.sqrt(var_t2) == pytest.approx(math.sqrt(1e-6 + 4e-6) / slope)
    assert cov == pytest.approx(1e-6 / slope ** 2)
    # consecutive VMIX periods share a turning A edge: 2·v_A/s/√n for large n
    var_t1, _, _ = noise.period_noise(1e-3, 2e-3, 0.0, 10e-6, 4e-6, slope, periods=10_000)
    assert math.sqrt(var_t1) == pytest.approx(2e-3 / slope / 100, rel=1e-4)


@pytest.mark.parametrize("c1", [5e-12, 10e-12, 15e-12])
def test_ratio_sensitivity_matches_closed_forms(c1):
    t1, t2 = timings(c1, 20e-12 - c1)
    x = t2 / t1
    d2 = -4 / ((design.K1 + 1) * (1 - 2 * x) ** 2 * t1)
    got1, got2 = noise.ratio_sensitivity(t1, t2)
    assert got2 == pytest.approx(d2, rel=1e-6)
    assert got1 == pytest.approx(-x * d2, rel=1e-6)


def test_datasheet_b_type_sensitivity():
    # 0.104 %FS per ns of T2 at ratio -0.5
    t1, t2 = timings(5e-12, 15e-12)
    _, d2 = noise.ratio_sensitivity(t1, t2)
    assert abs(d2) * 100 * 1e-9 == pytest.approx(0.104, rel=0.03)


def test_resolution_units():
    t1, t2 = timings(10e-12, 10e-12)
    pct, af = noise.ratio_resolution(t1, t2, 0.0, (1e-9) ** 2, 0.0)
    _, d2 = noise.ratio_sensitivity(t1, t2)
    assert pct == pytest.approx(100 * abs(d2) * 1e-9)
    assert af == pytest.approx(abs(d2) * 1e-9 * 20e-12 * 1e18)


def test_estimate_of_flat_spectra(tmp_path):
    flat_run(tmp_path, e_int=0.0, e_out=2e-8, gain=2.0)
    figures = noise.estimate(tmp_path, 10e-12)
    t1, _ = timings(10e-12, 10e-12)
    # e_out/H0 over 1/(2·T1) to 10 GHz
    vn = 1e-8 * math.sqrt(1e10 - 1 / (2 * t1))
    assert figures["vn_b_uv"] == pytest.approx(vn * 1e6, rel=1e-3)
    assert figures["edge_b_ns"] == pytest.approx(vn / noise.ramp_slope(10e-12) * 1e9, rel=1e-3)


def test_missing_spectrum_fails(tmp_path):
    flat_run(tmp_path, e_int=1e-8, e_out=2e-8, gain=2.0)
    (tmp_path / "noise_compb.txt").unlink()
    with pytest.raises(noise.NoiseError, match="no such noise spectrum"):
        noise.estimate(tmp_path, 10e-12)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("frequency onoise_spectrum\n1 2\n", "at least 10"),
    ("time onoise_spectrum\n" + "1 2\n" * 12, "columns"),
    ("frequency onoise_spectrum\n" + "".join(f"{k + 1} 1e-8\n" for k in range(11)) + "12 nan\n", "not finite"),
    ("frequency onoise_spectrum\n" + "".join(f"{k + 1} 1e-8\n" for k in range(11)) + "12 1e-8 3\n", "fields"),
    ("frequency onoise_spectrum\n" + "".join(f"{k + 1} 1e-8\n" for k in range(11)) + "12 x\n", "not a number"),
    ("frequency onoise_spectrum\n" + "".join(f"{12 - k} 1e-8\n" for k in range(12)), "does not rise"),
])
def test_garbled_spectrum_fails(tmp_path, text, message):
    path = tmp_path / "noise_int.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_spectrum(path, ["onoise_spectrum"])


def test_post_step_fails_on_garbled_output(tmp_path, monkeypatch, capsys):
    flat_run(tmp_path, e_int=1e-8, e_out=2e-8, gain=2.0)
    (tmp_path / "noise_int.txt").write_text("frequency onoise_spectrum\n1 oops\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_C1", "10e-12")
    assert noise.main() == 1
    assert "error:" in capsys.readouterr().err
