# ============================================================================
# crossings.py             Block benches at the crossings, table for doc/
# ============================================================================
"""Runs each block's shortest bench, the transfer bench at C1 = 5 and 15 pF, the
stability bench at C1 = 5 pF with 10 pF sensor parasitics, the drive
buffer's loop and the power-down bench at every corner of
benches/crossings.toml, and writes doc/crossings.rst.

Outside CI: `make crossings`. Every run goes through `signoff sim`, one bench
at one corner, in its own folder under build/crossings/. A run that fails to
finish is written into the table as such, never left out.
"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
OUT = ROOT / "doc" / "crossings.rst"

CORNERS = {
    "ss_hv_cold":    "ss, 1.98 V, −20 C, passives high",
    "ff_lv_hot":     "ff, 1.62 V, 85 C, passives low",
    "ss_rc_low":     "ss, 1.62 V, −20 C, passives low",
    "ff_rc_high_lv": "ff, 1.62 V, 85 C, passives high",
    "ff_rc_high_hv": "ff, 1.98 V, 85 C, passives high",
    "sf_lv_cold":    "sf, 1.62 V, −20 C, passives typical",
    "fs_hv_hot":     "fs, 1.98 V, 85 C, passives typical",
}

# bench, its --at options, the figures shown in the table. A parameter that a
# row of the limits sweeps must be given, else signoff sim runs the row's grid.
SENSOR_10PF = ["c1=5e-12", "cextout=10e-12", "cextinn=10e-12", "cextdrv=10e-12"]
DRV_OUT_10PF = ["c1=5e-12", "cextout=10e-12", "cextinn=0", "cextdrv=10e-12"]
RUNS = [
    ("bias_startup", [], ["ib_int_ua", "settle_us"]),
    ("refnet", [], ["k1", "vd_mv"]),
    ("int_ac", [], ["wu_radps", "a0_low_db"]),
    ("compa_delay", ["cm=0.42"], ["delay_ns", "edges"]),
    ("compb_delay", ["cm=0.4778"], ["delay_ns", "edges"]),
    ("drvbuf_step", ["c1=15e-12"], ["settle_ns"]),
    ("transfer", ["c1=5e-12"], ["ratio_error_signed_pct", "a_edges_per_loop"]),
    ("transfer", ["c1=15e-12"], ["ratio_error_signed_pct", "a_edges_per_loop"]),
    ("stability", SENSOR_10PF, ["pm_dm_deg", "pm_cm_deg"]),
    ("stability", DRV_OUT_10PF, ["pm_dm_deg", "pm_cm_deg"]),
    ("drvbuf_ac", ["c1=5e-12,15e-12", "cpar=0,10e-12"], ["pm_deg"]),
    ("power_down", [], ["idd_off_ua", "restart_us"]),
]


def out_folder(corner, bench, ats):
    """build/crossings/CORNER/LABEL, the label made of the bench and its --at options."""
    label = "_".join([bench] + [re.sub(r"[=,]", "_", at) for at in ats])
    return f"build/crossings/{corner}/{label}"


def simulate(corner, bench, ats):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out_folder(corner, bench, ats)]
    for at in ats:
        command += ["--at", at]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    folder = ROOT / out_folder(corner, bench, ats)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.txt").write_text(text)
    return text


def printed(folder):
    """Every `name = value` line that the deck and its post step printed, by run folder."""
    runs = {}
    for log in sorted((ROOT / folder).glob("spec/*/*/*.log")):
        runs.setdefault(log.parent.name, {}).update(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M))
    return runs


def combinations(ats):
    """Number of runs that the --at options ask for: the product of their value counts."""
    count = 1
    for at in ats:
        count *= len(at.split("=", 1)[1].split(","))
    return count


def summary(folder, figures, text, ats):
    runs = printed(folder)
    corner = Path(folder).parent.name
    missing = [name for name in figures if not runs or any(name not in found for found in runs.values())]
    shown = []
    for run, found in runs.items():
        values = ", ".join(f"{name} {found[name]}" for name in figures if name in found)
        # several runs: each named by its folder, less the corner's name
        shown.append(values if len(runs) == 1 else f"{run.removeprefix(corner + '_')}: {values}")
    rows = [line[4:] for line in text.splitlines() if line.startswith("row ")]
    failed = [row for row in rows if ", met" not in row]
    if missing:
        verdict = f"did not finish (no {' '.join(missing)})"
    elif len(runs) < combinations(ats):
        verdict = f"did not finish ({len(runs)} of {combinations(ats)} runs)"
    elif failed:
        verdict = "missed: " + "; ".join(failed)
    else:
        verdict = "rows met" if rows else "no row"
    return "; ".join(shown), verdict


def main():
    # each run needs a folder of its own
    labels = [out_folder("", bench, ats) for bench, ats, _ in RUNS]
    if len(set(labels)) != len(labels):
        sys.exit("crossings: two entries of RUNS share an out folder")
    jobs = [(corner, bench, ats, figures) for corner in CORNERS for bench, ats, figures in RUNS]
    with ThreadPoolExecutor(max_workers=6) as pool:
        results = list(pool.map(lambda job: simulate(*job[:3]), jobs))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    # the design simulated is the working tree: say so when it differs from HEAD
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "spice", "benches", "layout"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    design = f"uncommitted changes to commit {commit}" if changed else f"commit {commit}"
    lines = [
        ".. Generated by doc/crossings.py (make crossings); do not edit by hand.",
        "",
        "Crossings",
        "=========",
        "",
        f"The table below was made by ``make crossings`` on {date.today()} on the design of {design},",
        "with the integrator core extracted and the other blocks as schematics. Each block's shortest bench,",
        "the transfer bench at C1 = 5 and 15 pF, the stability bench at C1 = 5 pF with 10 pF from every sensor",
        "node, and from SNS_DRV and SNS_OUT alone, to ground, and the drive buffer's loop at C1 = 5 and 15 pF",
        "with 0 and 10 pF on SNS_DRV, and the power-down bench (EN low for 40 us, then high) ran once at",
        "each crossing of the specification's ranges.",
        "A miss stands in signoff/pending unless its row is already listed there.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Bench",
        "     - Figures",
        "     - Rows",
    ]
    misses = 0
    for (corner, bench, ats, figures), text in zip(jobs, results):
        shown, verdict = summary(out_folder(corner, bench, ats), figures, text, ats)
        misses += not verdict.startswith(("rows met", "no row"))
        lines += [f"   * - {corner} ({CORNERS[corner]})", f"     - {bench} {' '.join(ats)}".rstrip(),
                  f"     - {shown or '–'}", f"     - {verdict}"]
    lines += ["", f"{misses} of {len(jobs)} runs missed a row or did not finish.", ""]
    OUT.write_text("\n".join(lines))
    print(f"crossings: {misses} of {len(jobs)} runs missed a row or did not finish; table in {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
