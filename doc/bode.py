# ============================================================================
# bode.py                  Integrator loop gain plots from the stability bench
# ============================================================================
"""Draws doc/int_bode.png from four runs of the stability bench.

Reads loop_dm.txt, loop_cm.txt and run.log of the runs at tt and ff_hot,
C1 = 5 pF, without parasitics and with 10 pF from SNS_DRV and from SNS_OUT to
ground, made by `make plots-bode`, that is

    signoff sim signoff/gadmora.toml stability --corner tt,ff_hot --at c1=5e-12 --at cextout=0 --at cextinn=0 --at cextdrv=0 --out build/plots/stability/bare
    signoff sim signoff/gadmora.toml stability --corner tt,ff_hot --at c1=5e-12 --at cextout=10e-12 --at cextinn=0 --at cextdrv=10e-12 --out build/plots/stability/loaded

Usage: python3 doc/bode.py [OUT_FOLDER], OUT_FOLDER holding bare/ and loaded/
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from gadmora.bench import read_figures  # noqa: E402
from gadmora.waveform import WaveformError  # noqa: E402

OUT = ROOT / "build" / "plots" / "stability"
COMMAND = ("signoff sim signoff/gadmora.toml stability --corner tt,ff_hot --at c1=5e-12 --at cextinn=0\n"
           "--at cextout=0 --at cextdrv=0 (no load), --at cextout=10e-12 --at cextdrv=10e-12 (10 pF)")

# run folder under OUT, legend label, line style
CASES = [("bare", "no load", "-"), ("loaded", "10 pF", "--")]
CORNERS = {"tt": "C0", "ff_hot": "C3"}


def columns(path):
    """Columns of a wrdata file whose first column is frequency."""
    if not path.is_file():
        raise WaveformError(f"{path}: no such file; run `make plots-bode` first")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "frequency":
        raise WaveformError(f"{path}: first line must name the columns, starting with frequency")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 10 or any(len(row) != len(names) for row in rows):
        raise WaveformError(f"{path}: rows do not match the {len(names)} named columns")
    return {name: [float(row[index]) for row in rows] for index, name in enumerate(names)}


def run_folder(out, case, corner):
    """The one run folder of a corner at C1 = 5 pF under out/case."""
    found = sorted((out / case / "spec" / "stability").glob(f"{corner}_c1_5e-12*"))
    if len(found) != 1:
        raise WaveformError(f"{out / case}: {len(found)} runs at {corner}, one expected; run `make plots-bode` first")
    return found[0]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]) if argv else OUT
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True)
    for case, label, style in CASES:
        for corner, colour in CORNERS.items():
            try:
                run = run_folder(out, case, corner)
                curves = {"dm": columns(run / "loop_dm.txt"), "cm": columns(run / "loop_cm.txt")}
            except WaveformError as error:
                print(f"bode: {error}", file=sys.stderr)
                return 1
            printed = read_figures(run / "run.log")
            # one column a loop, gain above phase; the margin goes in the legend
            for column, loop in enumerate(("dm", "cm")):
                freq = curves[loop]["frequency"]
                margin = printed[f"pm_{loop}_deg"]
                axes[0, column].semilogx(freq, curves[loop][f"t{loop}_db"], style, color=colour, linewidth=1)
                axes[1, column].semilogx(freq, curves[loop][f"t{loop}_ph"], style, color=colour, linewidth=1,
                                         label=f"{corner}, {label}: {margin:.1f} deg")

    for column, title in enumerate(("differential loop", "common-mode loop")):
        gain, phase = axes[0, column], axes[1, column]
        # unity gain and -180 deg
        gain.axhline(0, color="k", linewidth=0.6)
        phase.axhline(-180, color="k", linewidth=0.6)
        gain.set_title(title, fontsize=9)
        gain.set_ylim(-40, 90)
        phase.set_ylim(-320, 90)
        phase.set_yticks(range(-270, 91, 90))
        phase.set_xlabel("frequency (Hz)")
        phase.set_xlim(1e3, 1e9)
        phase.legend(fontsize=7, title="phase margin", title_fontsize=7, loc="lower left")
        gain.grid(alpha=0.3, which="both")
        phase.grid(alpha=0.3, which="both")
    axes[0, 0].set_ylabel("loop gain (dB)")
    axes[1, 0].set_ylabel("phase (deg)")
    figure.suptitle("Integrator loop gain, extracted core, C1 = 5 pF, no load or 10 pF from SNS_DRV and SNS_OUT "
                    "to ground\n" + COMMAND, fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "int_bode.png", dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
