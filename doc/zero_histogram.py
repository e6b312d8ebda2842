# ============================================================================
# zero_histogram.py        Zero error histogram of the mismatch samples
# ============================================================================
"""Draws doc/zero_histogram.png from the 30 mismatch samples of the zero bench.

Reads ratio_error_pct from each sample's post.log under the run folder made
by `make plots-zero`, that is

    signoff sim signoff/gadmora.toml zero --corner tt --samples 30 -j 3 --out build/plots/zero

and prints the mean, the sample sigma (n - 1, as the sign-off row takes it)
and mean -+ 3 sigma. Usage: python3 doc/zero_histogram.py [OUT_FOLDER]
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "plots" / "zero"
COMMAND = "signoff sim signoff/gadmora.toml zero --corner tt --samples 30 -j 3"
SAMPLES = 30
LIMIT = 1.5


class SampleError(ValueError):
    """A sample whose zero error cannot be read."""


def zero_error(log):
    """The signed zero error (%FS) that the zero bench's post step printed."""
    if not log.is_file():
        raise SampleError(f"{log}: no such file")
    found = re.findall(r"^ratio_error_pct = (\S+)$", log.read_text(), re.M)
    if len(found) != 1:
        raise SampleError(f"{log}: {len(found)} lines ratio_error_pct, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise SampleError(f"{log}: ratio_error_pct = {found[0]!r} is not a number") from None
    if not np.isfinite(value):
        raise SampleError(f"{log}: ratio_error_pct is {value}")
    return value


def collect(out):
    folders = sorted((out / "spec" / "zero").glob("tt_sample_*"), key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if len(folders) != SAMPLES:
        raise SampleError(f"{out}: {len(folders)} samples, {SAMPLES} expected; run `make plots-zero` first")
    return np.array([zero_error(folder / "post.log") for folder in folders])


def statistics(values):
    """Mean, sample sigma (n - 1) and mean -+ 3 sigma."""
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]) if argv else OUT
    try:
        values = collect(out)
    except SampleError as error:
        print(f"zero_histogram: {error}", file=sys.stderr)
        return 1
    mean, sigma, low, high = statistics(values)
    print(f"samples = {len(values)}")
    print(f"mean_pct = {mean:.4f}")
    print(f"sigma_pct = {sigma:.4f}")
    print(f"mean_minus_3sigma_pct = {low:.4f}")
    print(f"mean_plus_3sigma_pct = {high:.4f}")

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    counts, _, _ = axes.hist(values, bins=np.arange(-1.6, 1.61, 0.1), color="C0", edgecolor="white", label=f"{len(values)} samples")
    axes.axvline(mean, color="k", label=f"mean {mean:+.3f} %FS")
    axes.axvspan(low, high, color="C0", alpha=0.12, label=f"mean ± 3σ: {low:+.3f} to {high:+.3f} %FS")
    for limit in (-LIMIT, LIMIT):
        axes.axvline(limit, color="C3", linestyle="--")
    axes.plot([], [], color="C3", linestyle="--", label=f"limits ±{LIMIT} %FS")
    axes.set_xlim(-1.8, 1.8)
    axes.set_ylim(0, 1.6 * max(counts) + 1)
    axes.set_xlabel("zero error at C1 = C2 = 10 pF (%FS)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8, loc="upper center", ncol=2)
    axes.grid(alpha=0.3)
    axes.set_title(f"Zero error with mismatch, extracted core, tt, sigma {sigma:.3f} %FS\n"
                   f"zero bench: {COMMAND}", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "zero_histogram.png", dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
