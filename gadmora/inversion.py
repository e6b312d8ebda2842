# ============================================================================
# inversion.py             Closed forms of T1 and T2 and their inverse
# ============================================================================
"""Published closed forms of the multiple-feedback relaxation oscillator.

    T1 = 2·R7·(K1·C2 − C1)
    T2 = R7·((K1 − 1)·C2 − 2·C1)

T1 is the period of VMIX and T2 its high time. Their inverse is

    C1 + C2 = (T1/2 − T2)/R7
    C1 = (K1·(C1 + C2) − T1/(2·R7))/(K1 + 1)

so the ratio (C1 − C2)/(C1 + C2) depends on T2/T1 and K1 alone.
"""

import math

from .design import K1, R7


class TimingError(ValueError):
    """T1 and T2 that no sensor can produce."""


def timings(c1, c2, r7=R7, k1=K1):
    """Ideal T1 and T2 (s) for sensor capacitances c1 and c2 (F)."""
    _check_positive(c1=c1, c2=c2, r7=r7, k1=k1)
    t1 = 2 * r7 * (k1 * c2 - c1)
    t2 = r7 * ((k1 - 1) * c2 - 2 * c1)
    if t2 <= 0:
        raise TimingError(f"c1/c2 = {c1 / c2:.3g} is beyond (K1 - 1)/2, so T2 would not be positive")
    return t1, t2


def capacitances(t1, t2, r7=R7, k1=K1):
    """C1 and C2 (F) from averaged T1 and T2 (s)."""
    _check_timing(t1, t2)
    _check_positive(r7=r7, k1=k1)
    total = (t1 / 2 - t2) / r7
    c1 = (k1 * total - t1 / (2 * r7)) / (k1 + 1)
    c2 = total - c1
    if c1 <= 0 or c2 <= 0:
        raise TimingError(f"T2/T1 = {t2 / t1:.4f} gives C1 = {c1:.3e} F, C2 = {c2:.3e} F; both must be positive")
    return c1, c2


def ratio(t1, t2, k1=K1):
    """(C1 − C2)/(C1 + C2) from T1 and T2, independent of R7."""
    c1, c2 = capacitances(t1, t2, r7=1.0, k1=k1)
    return (c1 - c2) / (c1 + c2)


def ratio_error_pct(t1, t2, c1, c2, k1=K1):
    """Signed error of the recovered ratio in % of full scale (span 1)."""
    return 100.0 * (ratio(t1, t2, k1) - (c1 - c2) / (c1 + c2))


def _check_timing(t1, t2):
    for name, value in (("T1", t1), ("T2", t2)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise TimingError(f"{name} must be a number, got {value!r}")
        if math.isnan(value) or math.isinf(value):
            raise TimingError(f"{name} is {value}")
        if value <= 0:
            raise TimingError(f"{name} = {value:.4g} s must be positive")
    if t2 >= t1 / 2:
        raise TimingError(f"T2 = {t2:.4g} s must be shorter than T1/2 = {t1 / 2:.4g} s")


def _check_positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and not isinstance(value, bool)) or not value > 0 or math.isinf(value):
            raise TimingError(f"{name} must be a positive number, got {value!r}")
