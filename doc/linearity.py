# ============================================================================
# linearity.py             Model linearity, mismatch spread and ratio plots
# ============================================================================
"""Writes doc/linearity.rst, doc/linearity.png and doc/ratio_error.png.

Reads the model bench's runs made by `make linearity`, that is

    signoff sim signoff/gadmora.toml model --corner CORNER --out build/model/CORNER

for tt, ss_cold and ff_hot: the model's parameters (model_parameters.json)
and the transistors' T1 and T2 at C1 = 5, 10 and 15 pF (command.log).
Usage: python3 doc/linearity.py [MODEL_FOLDER]
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gadmora import model  # noqa: E402
from gadmora.bench import read_figures  # noqa: E402
from gadmora.inversion import ratio_error_pct  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
STEPS = np.round(np.arange(5.0, 15.0001, 0.1), 1) * 1e-12
SIGMA_K1 = 0.0014         # relative, refnet bench, 30 samples at tt
SAMPLES = 100000
SEED = 1


class LinearityError(RuntimeError):
    """A model run that cannot be read."""


def read_corner(folder, corner):
    run = folder / corner / "spec" / "model" / corner
    parameters = model.load(run / "model_parameters.json")
    log = run / "command.log"
    if not log.is_file():
        raise LinearityError(f"{log}: no such file")
    figures = read_figures(log)
    transistors = {}
    for c1 in parameters.c1_points:
        tag = f"{round(c1 * 1e12):d}pf"
        try:
            transistors[c1] = (figures[f"t1_transistors_{tag}_us"] * 1e-6, figures[f"t2_transistors_{tag}_us"] * 1e-6)
        except KeyError as missing:
            raise LinearityError(f"{log}: no figure {missing}") from None
    if "t2t1_error_pct" not in figures:
        raise LinearityError(f"{log}: no figure t2t1_error_pct")
    return parameters, transistors, figures["t2t1_error_pct"]


def model_errors(parameters):
    errors = []
    for c1 in STEPS:
        t1, t2 = model.timings(c1, model.C_TOTAL - c1, parameters)
        errors.append(ratio_error_pct(t1, t2, c1, model.C_TOTAL - c1))
    return np.array(errors)


def nonlinearity(errors):
    """Largest distance of the ratio error from its best straight line in C1."""
    ideal = (2 * STEPS - model.C_TOTAL) / model.C_TOTAL
    fit = np.polyval(np.polyfit(ideal, errors, 1), ideal)
    return float(np.max(np.abs(errors - fit)))


def zero_spread(parameters):
    """Zero error at C1 = C2 over draws of K1; offsets cancel in the model's averages.

    A drawn K1' lengthens T1 by 2·R7·C2·(K1' − K1) and T2 by R7·C2·(K1' − K1);
    the inversion keeps the design K1.
    """
    generator = np.random.default_rng(SEED)
    c = 10e-12
    t1, t2 = model.timings(c, c, parameters)
    shift = parameters.k1 * SIGMA_K1 * generator.standard_normal(SAMPLES)
    t1 = t1 + 2 * parameters.r7 * c * shift
    t2 = t2 + parameters.r7 * c * shift
    k1 = parameters.k1
    total = t1 / 2 - t2
    c1 = (k1 * total - t1 / 2) / (k1 + 1)
    errors = 100 * (2 * c1 / total - 1)
    return float(np.mean(errors)), float(np.std(errors, ddof=1))


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "model"
    rows, curves, points, agreement = [], {}, {}, {}
    for corner in CORNERS:
        parameters, transistors, agreement[corner] = read_corner(folder, corner)
        errors = model_errors(parameters)
        curves[corner] = errors
        points[corner] = {c1: ratio_error_pct(t1, t2, c1, model.C_TOTAL - c1) for c1, (t1, t2) in transistors.items()}
        rows.append((corner, float(np.max(np.abs(errors))), nonlinearity(errors), agreement[corner]))
    mean, sigma = zero_spread(read_corner(folder, "tt")[0])

    colours = dict(tt="tab:blue", ss_cold="tab:green", ff_hot="tab:red")
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        axes.plot(STEPS * 1e12, curves[corner], color=colours[corner], label=f"model, {corner}")
        c1s = sorted(points[corner])
        axes.plot([c * 1e12 for c in c1s], [points[corner][c] for c in c1s], "o", color=colours[corner],
                  label=f"transistors, {corner}")
    axes.axhline(1.0, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-1.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("C1 (pF), C1 + C2 = 20 pF")
    axes.set_ylabel("ratio error (%FS)")
    axes.set_title("Ratio error: model and transistors (extracted integrator core)", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "ratio_error.png")

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        ideal = (2 * STEPS - model.C_TOTAL) / model.C_TOTAL
        fit = np.polyval(np.polyfit(ideal, curves[corner], 1), ideal)
        axes.plot(STEPS * 1e12, curves[corner] - fit, color=colours[corner], label=corner)
    axes.set_xlabel("C1 (pF), 0.1 pF steps")
    axes.set_ylabel("nonlinearity (%FS)")
    axes.set_title("Model: ratio error less its best straight line", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "linearity.png")

    command = "signoff sim signoff/gadmora.toml model --corner CORNER --out build/model/CORNER"
    lines = [
        f".. Generated by doc/linearity.py from the model runs of `{command}` at tt, ss_cold and ff_hot (`make linearity`); do not edit.",
        "",
        "Model linearity and zero-error spread",
        "=====================================",
        "",
        "The model's ratio error was computed from C1 = 5 to 15 pF in 0.1 pF steps (101 points) at each corner,",
        "with the parameters that the model bench took from its block runs at that corner. Nonlinearity is the",
        "largest distance of the ratio error from its best straight line. The last column is the model bench's",
        "figure, the largest difference of the model's T2/T1 from the transistors' at C1 = 5, 10 and 15 pF",
        "(the specification holds it to 0.5 % at tt).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Largest ratio error (%FS)",
        "     - Nonlinearity (%FS)",
        "     - Model against transistors, T2/T1 (%)",
    ]
    for corner, largest, linear, agree in rows:
        lines += [f"   * - {corner}", f"     - {largest:.3f}", f"     - {linear:.3f}", f"     - {agree:.3f}"]
    lines += [
        "",
        f"The zero-error spread at C1 = C2 = 10 pF was drawn from {SAMPLES} samples (seed {SEED}) of K1 with",
        f"sigma {100 * SIGMA_K1:.2f} %, the refnet bench's figure over 30 mismatch samples at tt. Comparator",
        "offsets cancel exactly in the model's averaged T1 and T2, so they add nothing here; the",
        "transistors' zero bench also holds the comparators' and integrator's mismatch of delay.",
        "",
        f"Mean {mean:+.3f} %FS, sigma {sigma:.3f} %FS, mean - 3 sigma {mean - 3 * sigma:+.3f} %FS,",
        f"mean + 3 sigma {mean + 3 * sigma:+.3f} %FS.",
        "",
    ]
    (ROOT / "doc" / "linearity.rst").write_text("\n".join(lines))
    for corner, largest, linear, agree in rows:
        print(f"{corner}: largest {largest:.3f} %FS, nonlinearity {linear:.3f} %FS, agreement {agree:.3f} %")
    print(f"zero spread: mean {mean:+.3f} %FS, sigma {sigma:.3f} %FS")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (LinearityError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
