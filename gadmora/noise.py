# ============================================================================
# noise.py                 Edge jitter and ratio resolution from .noise
# ============================================================================
"""Resolution of the ratio estimated from small-signal noise spectra.

An estimate from .noise at the operating point, not a transient noise
simulation: ngspice's devices are silent in a transient run. The spectra come
from benches/jitter_noise.sp, all referred to SNS_OUT (OUTP):

    noise_int.txt    e_int(f), SNS_OUT of the integrator closed around the sensor
    noise_compa.txt  comparator A's first-stage output noise and its input-referred noise
    noise_compb.txt  the same for comparator B behind its lead ladder

Edges. VMIX rises at an A edge and falls at the next B edge, both on one ramp
of slope s = Vd/(R7·C2). T1, the VMIX period, runs from one A edge to the
next (the ramp turns there), and T2 from an A edge to the B edge after it.
An edge comes when OUTP plus the noise at the comparator's decision e reaches
its level, so its time moves by −e/s. Two kinds of noise are kept apart:

    white edge noise   e_int seen through each comparator's first stage, plus
                       that stage's own noise, above the loop frequency
                       1/(2·T1); independent from edge to edge
    random walk        the 1/f² part K/f² of e_int, current noise integrated
                       on C2; its increments over disjoint times are independent

Noise below the loop frequency moves both halves of a loop period alike, as an
offset does, and cancels in T1 and T2 averaged over whole loop periods. The
comparator's bandwidth is the noise bandwidth of its first stage, taken from
the spectrum; the later stages narrow it, so the estimate is high. A second
estimate cuts the band at 1/(2·delay), 25 MHz for a 20 ns delay.
Comparator B also sees SNS_DRV's noise directly; only its share through C1
at SNS_OUT is counted.

Run after the deck (signoff's post step) as `python3 -m gadmora.noise`.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .design import C_TOTAL, R7, VD_PER_VDD
from .inversion import ratio, timings
from .waveform import WaveformError, parse_columns



class NoiseError(ValueError):
    """A noise spectrum that is missing or cannot be read."""


def read_spectrum(path, names):
    """Columns `frequency` and `names` of a wrdata file of a .noise run."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such noise spectrum")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise NoiseError(f"{path}: empty")
    header = lines[0].split()
    expected = ["frequency", *names]
    if header != expected:
        raise NoiseError(f"{path}: columns {header}, expected {expected}")
    try:
        columns = parse_columns(path, lines, "frequency")
    except WaveformError as error:
        raise NoiseError(str(error)) from None
    data = np.column_stack(list(columns.values()))
    if len(data) < 10:
        raise NoiseError(f"{path}: {len(data)} frequencies, at least 10 needed")
    if not np.all(np.isfinite(data)) or np.any(data < 0):
        raise NoiseError(f"{path}: holds a value that is negative or not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path}: frequency does not rise")
    return columns


def ramp_slope(c2, vdd=1.8, r7=R7):
    """Slope of SNS_OUT on a ramp (V/s): s = Vd/(R7·C2), Vd = VD_PER_VDD·VDD."""
    return VD_PER_VDD * vdd / (r7 * c2)


def edge_jitter(vn_rms, slope):
    """Time noise of one edge (s): σ_t = v_n/|dV/dt|."""
    if not slope:
        raise ValueError("the slope must not be zero")
    return vn_rms / abs(slope)


def band_power(freq, density, f_low=0.0, weight=None, f_high=math.inf):
    """Noise power (V²) from f_low to f_high: v² = ∫ e_n(f)²·w(f)² df, on ln f by trapezoids."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if weight is not None:
        power = power * np.asarray(weight, dtype=float) ** 2
    keep = (freq >= f_low) & (freq <= f_high)
    if np.count_nonzero(keep) < 2:
        raise NoiseError(f"fewer than two frequencies from {f_low:.3g} to {f_high:.3g} Hz")
    x = np.log(freq[keep])
    y = power[keep] * freq[keep]
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def walk_level(freq, density, f_high):
    """The 1/f² part of a spectrum, K = min of e_n(f)²·f² for f ≤ f_high (V²·Hz), an upper bound."""
    freq = np.asarray(freq, dtype=float)
    keep = freq <= f_high
    if not np.any(keep):
        raise NoiseError(f"no frequency below {f_high:.3g} Hz")
    return float(np.min(np.asarray(density, dtype=float)[keep] ** 2 * freq[keep] ** 2))


def walk_variance(k, tau):
    """Variance (V²) of the change of a K/f² noise over τ: ∫ K/f²·4·sin²(π·f·τ) df = 2·π²·K·τ."""
    return 2 * math.pi ** 2 * k * tau


def comparator_gain(spectrum):
    """|H(f)| from SNS_OUT to the first stage's output, onoise/inoise, and its low-frequency value H0."""
    gain = spectrum["onoise_spectrum"] / spectrum["inoise_spectrum"]
    return gain, float(gain[0])


def edge_noise(integrator, comparator, f_low, k, f_high=math.inf):
    """White noise at one comparator's decision, referred to SNS_OUT (V rms).

    v² = ∫ (e_int² − K/f²)·(|H(f)|/H0)² df + ∫ e_out²/H0² df, both from f_low
    to f_high, where e_out is the first stage's output noise and H its gain
    from SNS_OUT. With f_high unbounded the band is the first stage's own.
    """
    if not np.allclose(integrator["frequency"], comparator["frequency"], rtol=1e-6):
        raise NoiseError("the integrator and comparator spectra are on different frequencies")
    freq = integrator["frequency"]
    gain, h0 = comparator_gain(comparator)
    white = np.sqrt(np.clip(integrator["onoise_spectrum"] ** 2 - k / freq ** 2, 0, None))
    power = (band_power(freq, white, f_low, gain / h0, f_high)
             + band_power(freq, comparator["onoise_spectrum"] / h0, f_low, None, f_high))
    return math.sqrt(power)


def period_noise(v_a, v_b, k, t1, t2, slope, periods=1):
    """Variances of T1 and T2 averaged over n consecutive VMIX periods, and their covariance (s²).

    The ramp turns at every A edge, so an A edge that comes late lengthens both
    VMIX periods beside it, and its noise v_A enters their sum twice:

        var T1 = ((4n − 2)·v_A² + n·2π²·K·T1)/(n·s)²
        var T2 = (n·(v_A² + v_B²) + n·2π²·K·T2)/(n·s)²
        cov    = ((2n − 1)·v_A² + n·2π²·K·T2)/(n·s)²

    For large n each falls as 1/n, so its rms as 1/√n, as for n independent
    periods; the first is then 2·v_A/s/√n against √2·v_A/s/√n.
    """
    if periods < 1:
        raise ValueError("at least one period")
    n = periods
    scale = (n * slope) ** 2
    var_t1 = ((4 * n - 2) * v_a ** 2 + n * walk_variance(k, t1)) / scale
    var_t2 = (n * (v_a ** 2 + v_b ** 2) + n * walk_variance(k, t2)) / scale
    cov = ((2 * n - 1) * v_a ** 2 + n * walk_variance(k, t2)) / scale
    return var_t1, var_t2, cov


def ratio_sensitivity(t1, t2, step=1e-6):
    """∂r/∂T1 and ∂r/∂T2 (1/s) of r = (C1 − C2)/(C1 + C2), by central differences of gadmora.inversion.ratio.

    From the closed forms, with x = T2/T1, r = (2·K1 − 2/(1 − 2x))/(K1 + 1) − 1, so
    ∂r/∂T2 = −4/((K1 + 1)·(1 − 2x)²·T1) and ∂r/∂T1 = −x·∂r/∂T2.
    """
    h1 = step * t1
    h2 = step * t2
    d1 = (ratio(t1 + h1, t2) - ratio(t1 - h1, t2)) / (2 * h1)
    d2 = (ratio(t1, t2 + h2) - ratio(t1, t2 - h2)) / (2 * h2)
    return d1, d2


def ratio_resolution(t1, t2, var_t1, var_t2, cov):
    """Rms noise of the ratio, in %FS and in aF of C1 − C2.

    σ_r² = (∂r/∂T1)²·var T1 + (∂r/∂T2)²·var T2 + 2·(∂r/∂T1)·(∂r/∂T2)·cov,
    %FS = 100·σ_r (full scale spans 1), σ(C1 − C2) = σ_r·(C1 + C2).
    """
    d1, d2 = ratio_sensitivity(t1, t2)
    variance = d1 ** 2 * var_t1 + d2 ** 2 * var_t2 + 2 * d1 * d2 * cov
    sigma = math.sqrt(max(variance, 0.0))
    return 100 * sigma, sigma * C_TOTAL * 1e18


def estimate(folder, c1, vdd=1.8, loops=(1,), f_high=math.inf):
    """Edge noise, jitter and resolution of one jitter_noise run at sensor C1."""
    folder = Path(folder)
    integrator = read_spectrum(folder / "noise_int.txt", ["onoise_spectrum"])
    compa = read_spectrum(folder / "noise_compa.txt", ["onoise_spectrum", "inoise_spectrum"])
    compb = read_spectrum(folder / "noise_compb.txt", ["onoise_spectrum", "inoise_spectrum"])
    c2 = C_TOTAL - c1
    t1, t2 = timings(c1, c2)
    slope = ramp_slope(c2, vdd)
    f_loop = 1 / (2 * t1)
    k = walk_level(integrator["frequency"], integrator["onoise_spectrum"], f_loop)
    v_a = edge_noise(integrator, compa, f_loop, k, f_high)
    v_b = edge_noise(integrator, compb, f_loop, k, f_high)
    var_t1, var_t2, _ = period_noise(v_a, v_b, k, t1, t2, slope)
    result = dict(t1_us=t1 * 1e6, t2_us=t2 * 1e6, slope_mv_per_us=slope * 1e-3, walk_k_v2hz=k,
                  vn_a_uv=v_a * 1e6, vn_b_uv=v_b * 1e6,
                  edge_a_ns=edge_jitter(v_a, slope) * 1e9, edge_b_ns=edge_jitter(v_b, slope) * 1e9,
                  t1_jitter_ns=math.sqrt(var_t1) * 1e9, t2_jitter_ns=math.sqrt(var_t2) * 1e9)
    for count in loops:
        pct, af = ratio_resolution(t1, t2, *period_noise(v_a, v_b, k, t1, t2, slope, 2 * count))
        result[f"resolution_{count}_loops_pct"] = pct
        result[f"resolution_{count}_loops_af"] = af
    return result


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        c1 = float(os.environ["SIGNOFF_C1"])
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        figures = estimate(folder, c1, vdd, loops=(1, 16, 256))
    except KeyError as error:
        print(f"error: ${error.args[0]} is not set", file=sys.stderr)
        return 1
    except (ValueError, NoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
