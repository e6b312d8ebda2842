# ============================================================================
# plots.py                 Datasheet curves from the last sign-off run
# ============================================================================
"""Draws doc/transfer.png from the transfer runs of `signoff run`.

Reads build/signoff/gadmora/spec/transfer/*/post.log, so run
`signoff run signoff/gadmora.toml` first. Usage: python3 doc/plots.py
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from gadmora.bench import read_figures  # noqa: E402
from gadmora.inversion import timings  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "gadmora" / "spec" / "transfer"
CORNERS = ("tt", "ss_cold", "ff_hot")


def collect():
    points = {corner: [] for corner in CORNERS}
    for folder in sorted(RUNS.glob("*_c1_*")):
        corner, c1 = re.fullmatch(r"(\w+?)_c1_(\S+)", folder.name).groups()
        log = folder / "post.log"
        if corner in points and log.is_file():
            points[corner].append((float(c1), read_figures(log)))
    for corner in CORNERS:
        if len(points[corner]) != 5:
            sys.exit(f"plots: {len(points[corner])} transfer runs at {corner}, 5 expected; run signoff first")
        points[corner].sort(key=lambda point: point[0])
    return points


def main():
    points = collect()
    figure, (timing, error) = plt.subplots(1, 2, figsize=(9, 3.6))

    # T1 and T2
    c1_pf = [c1 * 1e12 for c1, _ in points["tt"]]
    ideal = [timings(c1, 20e-12 - c1) for c1, _ in points["tt"]]
    timing.plot(c1_pf, [t1 * 1e6 for t1, _ in ideal], "k--", linewidth=0.8, label="closed form")
    timing.plot(c1_pf, [t2 * 1e6 for _, t2 in ideal], "k--", linewidth=0.8)
    timing.plot(c1_pf, [f["t1_us"] for _, f in points["tt"]], "o-", label="T1, tt")
    timing.plot(c1_pf, [f["t2_us"] for _, f in points["tt"]], "s-", label="T2, tt")
    timing.set_xlabel("C1 (pF), C1 + C2 = 20 pF")
    timing.set_ylabel("time (us)")
    timing.legend(fontsize=8)
    timing.grid(alpha=0.3)

    # ratio error
    for corner in CORNERS:
        error.plot([c1 * 1e12 for c1, _ in points[corner]],
                   [f["ratio_error_signed_pct"] for _, f in points[corner]], "o-", label=corner)
    error.axhspan(-1, 1, color="green", alpha=0.08)
    error.set_xlabel("C1 (pF), C1 + C2 = 20 pF")
    error.set_ylabel("ratio error (%FS)")
    error.legend(fontsize=8)
    error.grid(alpha=0.3)

    figure.suptitle("Transfer with the integrator core extracted, signoff run, transfer bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "transfer.png", dpi=90)


if __name__ == "__main__":
    main()
