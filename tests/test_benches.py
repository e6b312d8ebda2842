# ============================================================================
# test_benches.py          Bench copies of the top cell against the netlist
# ============================================================================
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def body(path, name):
    """Element lines of one subcircuit, comments dropped and spacing folded."""
    text = path.read_text().split(f".subckt {name}", 1)[1].split(".ends", 1)[0]
    lines = []
    for line in text.splitlines()[1:]:
        line = line.split("$", 1)[0].strip()
        if line and not line.startswith("*"):
            lines.append(" ".join(line.split()))
    return lines


def test_held_offset_bench_is_the_top_cell_with_one_source():
    top = body(ROOT / "spice" / "gadmora.sp", "gadmora")
    held = body(ROOT / "benches" / "transfer_vos.sp", "gadmora_vos")
    assert "Vos BN INNB {vos}" in held
    held.remove("Vos BN INNB {vos}")
    held = [line.replace(" BP INNB ", " BP BN ") for line in held]
    assert held == top
