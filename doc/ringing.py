# ============================================================================
# ringing.py               SNS_COM and SNS_OUT around an edge of comparator A
# ============================================================================
"""Draws doc/ringing.png from one transfer run with its waveforms written.

Reads ringing.txt (time, sns_com, sns_out, va) of the run at ff_hot, C1 = 5 pF,
with 10 pF from SNS_DRV and from SNS_OUT to ground, made by `make
plots-ringing`, that is

    signoff sim signoff/gadmora.toml transfer --corner ff_hot --at c1=5e-12 --at cextout=10e-12 --at cextdrv=10e-12 --at wave=1 --out build/plots/ringing

takes the last rising edge of VA that has 500 ns of record after it, and
plots SNS_COM and SNS_OUT from 100 ns before to 500 ns after it, in mV from
their values just before the edge. Usage: python3 doc/ringing.py [OUT_FOLDER]
"""

import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from gadmora.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

OUT = ROOT / "build" / "plots" / "ringing"
COMMAND = ("signoff sim signoff/gadmora.toml transfer --corner ff_hot --at c1=5e-12 --at cextout=10e-12 "
           "--at cextdrv=10e-12 --at wave=1")
TITLE = "Transfer at ff_hot, C1 = 5 pF, 10 pF from SNS_DRV and from SNS_OUT to ground"
BEFORE = 100e-9     # window before the edge (s)
AFTER = 500e-9      # window after the edge (s)
REFERENCE = 10e-9   # the reference value is taken this long before the edge (s)


def wave_file(out):
    """ringing.txt of the one ff_hot run under out."""
    found = sorted((out / "spec" / "transfer").glob("ff_hot_c1_5e-12*/ringing.txt"))
    if len(found) != 1:
        raise WaveformError(f"{out}: {len(found)} ringing.txt files at ff_hot, C1 = 5 pF, one expected; "
                            "run `make plots-ringing` first")
    return found[0]


def last_edge(time, va):
    """Last rising edge of VA, at half its swing, with AFTER of record after it."""
    level = (va.min() + va.max()) / 2
    rises = crossings(time, va, level, rising=True)
    rises = rises[(rises - BEFORE > time[0]) & (rises + AFTER < time[-1])]
    if len(rises) == 0:
        raise WaveformError("VA has no rising edge with the whole window inside the record")
    return rises[-1]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]) if argv else OUT
    try:
        path = wave_file(out)
        wave = read_wrdata(path)
        for column in ("sns_com", "sns_out", "va"):
            if column not in wave:
                raise WaveformError(f"{path}: no column {column}")
        time = wave["time"]
        edge = last_edge(time, wave["va"])
    except WaveformError as error:
        print(f"ringing: {error}", file=sys.stderr)
        return 1

    inside = (time >= edge - BEFORE) & (time <= edge + AFTER)
    figure, axes = plt.subplots(2, 1, figsize=(6.67, 3.89), sharex=True)
    for axis, (column, name) in zip(axes, (("sns_com", "SNS_COM"), ("sns_out", "SNS_OUT"))):
        reference = np.interp(edge - REFERENCE, time, wave[column])
        axis.plot(1e9 * (time[inside] - edge), 1e3 * (wave[column][inside] - reference), "C0", linewidth=1)
        # the edge of VA
        axis.axvline(0, color="k", linestyle=":", linewidth=0.8)
        axis.set_ylabel(f"{name} (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel(f"time from the rising edge of VA at {edge * 1e6:.3f} us (ns)", fontsize=8)
    axes[-1].set_xlim(-1e9 * BEFORE, 1e9 * AFTER)
    figure.suptitle(f"{TITLE}\n{COMMAND}", fontsize=6.5)
    figure.tight_layout()
    # a palette of 64 colours keeps the 600 x 350 px file under 60 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90)
    Image.open(buffer).convert("RGB").quantize(64).save(ROOT / "doc" / "ringing.png", optimize=True)
    print(f"ringing: VA rises at {edge * 1e6:.4f} us in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
