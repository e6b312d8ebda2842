# ============================================================================
# linearity.py             Model linearity, mismatch spread and ratio plots
# ============================================================================
"""Writes doc/linearity.rst, doc/linearity.png and doc/ratio_error.png.

Reads the runs made by `make linearity`:

    signoff sim signoff/gadmora.toml model --corner CORNER --out build/model/CORNER

for tt, ss_cold and ff_hot, the model's parameters (model_parameters.json)
and the transistors' T1 and T2 at the five C1 of the ratio row (command.log);

    signoff sim signoff/gadmora.toml compa_offset --corner tt --at cm=0.42,0.58 --out build/model/offsets/samples/compa_offset

and the same for compb_offset at cm = 0.4778 and 0.5222: the rows' 30
mismatch samples of each comparator's offset, sample k drawn with seed k at
both levels;
and the transistors' 30 zero-error samples of `make plots-zero`.
Usage: python3 doc/linearity.py [MODEL_FOLDER]
"""

import sys
from dataclasses import replace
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
from gadmora.model_bench import C1_POINTS, pf_name  # noqa: E402
from zero_histogram import OUT as ZERO_OUT, SampleError, collect  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
STEPS = np.round(np.arange(5.0, 15.0001, 0.1), 1) * 1e-12
SIGMA_K1 = 0.00116        # relative, refnet bench, 30 samples at tt
SAMPLES = 30
SEED = 1
# the comparators' decision levels (share of VDD) in each half: A at AN's
# level, B at SNS_DRV's, as the model bench benches their delays
OFFSET_LEVELS = {
    "compa_offset": {"fall": "0.58", "rise": "0.42"},
    "compb_offset": {"fall": "0.5222", "rise": "0.4778"},
}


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
    for c1 in C1_POINTS:
        tag = pf_name(c1)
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


def offset_mv(log):
    if not log.is_file():
        raise LinearityError(f"{log}: no such file; run `make linearity`")
    figures = read_figures(log)
    if "offset_mv" not in figures:
        raise LinearityError(f"{log}: no figure offset_mv")
    return figures["offset_mv"]


def offsets(folder):
    """Mismatch part of each comparator's offset (V) in each half, one array a term.

    The offset less the mean of its 30 samples: the delay benches that the
    model takes already hold the offset without mismatch.
    """
    columns = {}
    for bench, levels in OFFSET_LEVELS.items():
        for half, level in levels.items():
            samples = [offset_mv(folder / "samples" / bench / "spec" / bench / f"tt_cm_{level}_sample_{k}" / "run.log")
                       for k in range(1, SAMPLES + 1)]
            name = "vos_a" if bench == "compa_offset" else "vos_b"
            columns[(name, half)] = (np.array(samples) - np.mean(samples)) * 1e-3
    return columns


def with_k1(parameters, share):
    """A's levels moved apart by share, as a K1 that much higher."""
    vcm = parameters.vdd / 2
    return replace(parameters, **{
        half: replace(getattr(parameters, half),
                            a_level=vcm + (getattr(parameters, half).a_level - vcm) * (1 + share))
        for half in model.HALVES})


def zero_error(parameters):
    c = model.C_TOTAL / 2
    return ratio_error_pct(*model.timings(c, c, parameters), c, c)


def zero_spread(parameters, columns):
    """The model's zero error at C1 = C2 for each offset sample and a drawn K1.

    The model is linear in these small terms, so each one's sensitivity is
    taken from the model once (a step of 1 mV, or 0.1 % of K1) and the
    sample's zero error is the sum over its terms. Returns the 30 zero
    errors (%FS) and the sensitivities.
    """
    base = zero_error(parameters)
    sensitivity = {}
    for name, half in columns:
        moved = replace(parameters, **{half: replace(getattr(parameters, half), **{name: 1e-3})})
        sensitivity[(name, half)] = (zero_error(moved) - base) / 1e-3
    sensitivity["k1"] = (zero_error(with_k1(parameters, 1e-3)) - base) / 1e-3
    k1 = SIGMA_K1 * np.random.default_rng(SEED).standard_normal(SAMPLES)
    errors = base + sensitivity["k1"] * k1
    for key, values in columns.items():
        errors = errors + sensitivity[key] * values
    return errors, sensitivity


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "model"
    rows, curves, points, agreement = [], {}, {}, {}
    for corner in CORNERS:
        parameters, transistors, agreement[corner] = read_corner(folder, corner)
        errors = model_errors(parameters)
        curves[corner] = errors
        points[corner] = {c1: ratio_error_pct(t1, t2, c1, model.C_TOTAL - c1) for c1, (t1, t2) in transistors.items()}
        rows.append((corner, float(np.max(np.abs(errors))), nonlinearity(errors), agreement[corner]))
    zeros, sensitivity = zero_spread(read_corner(folder, "tt")[0], offsets(folder / "offsets"))
    mean, sigma = float(np.mean(zeros)), float(np.std(zeros, ddof=1))
    try:
        transistor_zeros = collect(ZERO_OUT)
    except SampleError as error:
        raise LinearityError(str(error)) from None
    t_mean, t_sigma = float(np.mean(transistor_zeros)), float(np.std(transistor_zeros, ddof=1))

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
        "with the parameters that the model bench took from its block benches at that corner. Nonlinearity is the",
        "largest distance of the ratio error from its best straight line. The last column is the model bench's",
        "figure, the largest difference of the model's T2/T1 from the transistors' at C1 = 5, 7.5, 10, 12.5 and",
        "15 pF (the specification holds it to 0.5 % at tt).",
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
    k1_share = abs(sensitivity["k1"]) * SIGMA_K1
    lines += [
        "",
        f"Zero error at C1 = C2 = 10 pF and tt over {SAMPLES} samples. The model's samples take each comparator's",
        "offset at both of its decision levels from the same mismatch sample of its offset bench (seed k for",
        "sample k, less the mean of the 30), so the part of the offset that differs between the two levels,",
        "which moves K1, is kept; K1 itself is drawn with sigma "
        f"{100 * SIGMA_K1:.2f} % (seed {SEED}), the refnet bench's",
        "figure over 30 mismatch samples. The transistors' samples are the zero bench's (`make plots-zero`),",
        "which also hold the integrator's and the delays' mismatch.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Zero error (%FS)",
        "     - Mean",
        "     - Sigma",
        "     - Mean - 3 sigma",
        "     - Mean + 3 sigma",
        f"   * - model, {SAMPLES} samples",
        f"     - {mean:+.3f}", f"     - {sigma:.3f}", f"     - {mean - 3 * sigma:+.3f}", f"     - {mean + 3 * sigma:+.3f}",
        f"   * - transistors, {len(transistor_zeros)} samples",
        f"     - {t_mean:+.3f}", f"     - {t_sigma:.3f}", f"     - {t_mean - 3 * t_sigma:+.3f}",
        f"     - {t_mean + 3 * t_sigma:+.3f}",
        "",
        "The model's sensitivities of the zero error: "
        + ", ".join(f"{key[0]} {key[1]} {value * 1e-3:+.3f} %FS/mV" for key, value in sensitivity.items() if key != "k1")
        + f"; K1 {sensitivity['k1'] * 1e-2:+.3f} %FS per % of K1 (sigma {k1_share:.3f} %FS).",
        "",
    ]
    (ROOT / "doc" / "linearity.rst").write_text("\n".join(lines))
    for corner, largest, linear, agree in rows:
        print(f"{corner}: largest {largest:.3f} %FS, nonlinearity {linear:.3f} %FS, agreement {agree:.3f} %")
    print(f"zero spread: model mean {mean:+.3f} %FS, sigma {sigma:.3f} %FS; "
          f"transistors mean {t_mean:+.3f} %FS, sigma {t_sigma:.3f} %FS")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (LinearityError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
