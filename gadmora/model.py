# ============================================================================
# model.py                 Timing model of the converter's error terms
# ============================================================================
"""T1 and T2 from the published closed forms plus the error terms.

Each term is a time added to T1 and T2 of one half loop. The parameters come
from block simulations at one corner (python3 -m gadmora.model_bench).
"""

import math
from dataclasses import dataclass

from . import inversion
from .design import K1, R7


@dataclass(frozen=True)
class Parameters:
    k1: float = K1          # VthA/Vd
    r7: float = R7          # ramp resistance seen from the drive level (ohm)


def timings(c1, c2, parameters=Parameters()):
    """T1 and T2 (s) of the converter for sensor capacitances c1 and c2 (F)."""
    return inversion.timings(c1, c2, r7=parameters.r7, k1=parameters.k1)
