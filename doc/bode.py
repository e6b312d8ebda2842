# ============================================================================
# bode.py                  Integrator loop gain plots from the stability bench
# ============================================================================
"""Draws doc/int_bode.png from one run of the stability bench.

Reads loop_dm.txt, loop_cm.txt and run.log of the run at tt and C1 = 5 pF,
made by `make plots-bode`, that is

    signoff sim signoff/gadmora.toml stability --corner tt --at c1=5e-12 --out build/plots/stability

Usage: python3 doc/bode.py [RUN_FOLDER]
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

RUN = ROOT / "build" / "plots" / "stability" / "spec" / "stability" / "tt_c1_5e-12"
COMMAND = "signoff sim signoff/gadmora.toml stability --corner tt --at c1=5e-12"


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


def panel(gain, phase, curve, magnitude, angle, ugf, margin, label, colour, row):
    freq = curve["frequency"]
    gain.semilogx(freq, curve[magnitude], colour, label=label)
    phase.semilogx(freq, curve[angle], colour, label=label)
    gain.axvline(ugf, color=colour, linestyle=":", linewidth=0.8)
    phase.axvline(ugf, color=colour, linestyle=":", linewidth=0.8)
    phase.plot([ugf, ugf], [margin - 180, -180], colour, linewidth=2.5, alpha=0.6)
    phase.text(0.98, 0.78 + 0.1 * row, f"{label}: unity gain {ugf / 1e6:.1f} MHz, phase margin {margin:.1f} deg",
               transform=phase.transAxes, fontsize=8, color=colour, ha="right")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run = Path(argv[0]) if argv else RUN
    try:
        dm = columns(run / "loop_dm.txt")
        cm = columns(run / "loop_cm.txt")
    except WaveformError as error:
        print(f"bode: {error}", file=sys.stderr)
        return 1
    printed = read_figures(run / "run.log")

    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    panel(gain, phase, dm, "tdm_db", "tdm_ph", printed["ugf_dm_hz"], printed["pm_dm_deg"],
          "differential loop", "C0", 1)
    panel(gain, phase, cm, "tcm_db", "tcm_ph", printed["ugf_cm_hz"], printed["pm_cm_deg"],
          "common-mode loop", "C1", 0)

    # unity gain and -180 deg
    gain.axhline(0, color="k", linewidth=0.6)
    phase.axhline(-180, color="k", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-240, 120)
    phase.set_yticks(range(-180, 121, 60))
    gain.legend(fontsize=8)
    gain.grid(alpha=0.3, which="both")
    phase.grid(alpha=0.3, which="both")
    figure.suptitle("Integrator loop gain, extracted core, tt, C1 = 5 pF\n"
                    f"stability bench: {COMMAND}", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "int_bode.png", dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
