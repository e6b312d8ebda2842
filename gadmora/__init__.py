# ============================================================================
# __init__.py              Gadmora converter: design values and inversion
# ============================================================================
from .design import K1, R7
from .inversion import capacitances, ratio, timings

__all__ = ["K1", "R7", "capacitances", "ratio", "timings"]
