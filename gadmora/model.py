# ============================================================================
# model.py                 Timing model of the converter's error terms
# ============================================================================
"""T1 and T2 from the published closed forms plus the error terms.

Every term is written as a time added to T1 and to T2, in the two kinds of
the error budget. An A-type time t (comparator A decides late by t) adds 2t
to T1 and t to T2; a B-type time adds to T2 alone. The closed forms take the
drive level Vd that SNS_DRV really reaches and the ramp resistance R7 that
the ramp really shows, so that the terms below hold what is left.

The parameters of one corner come from block simulations at that corner
(python3 -m gadmora.model_bench): the integrator's bench, on the currents
that the bias cell gives at the corner, gives ωu, A0 and its input
capacitance, and the front-end bench (comparators, reference network
and drive buffer around an ideal integrator) gives the comparator delays and
the lead and drive times at C1 = 5, 10 and 15 pF.
"""

import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

from .design import A, C_TOTAL, K1, R7, VD_PER_VDD, X_OPEN, X_THEVENIN, R7_DRAWN

SNS_COM_WIRING = 30e-15   # estimated wire load of SNS_COM in the top cell


class ModelError(ValueError):
    """Parameters that the model cannot use."""


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and not math.isnan(value)


# ----------------------------------------------------------------------------
# Parameters of one corner
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Parameters:
    vdd: float = 1.8                    # supply (V)
    k1: float = K1                      # VthA/Vd of the reference network
    r7: float = R7                      # ramp resistance seen from Vd (ohm)
    vd: float = VD_PER_VDD * 1.8        # design drive level about VCM (V)
    vx: float = X_OPEN * 0.9            # open-circuit ramp drive X about VCM (V)
    rx: float = R7_DRAWN + X_THEVENIN   # resistance from X's source to SNS_COM (ohm)
    wu: float = math.inf                # integrator unity-gain frequency (rad/s)
    a0: float = math.inf                # integrator DC gain, SNS_COM to OUTP (V/V)
    cin: float = 0.0                    # capacitance at SNS_COM besides the sensor (F)
    vos_a: float = 0.0                  # comparator A offset at its pins (V)
    vos_b: float = 0.0                  # comparator B offset at its pins (V)
    c1_points: tuple = (5e-12, 10e-12, 15e-12)
    delay_a: tuple = (0.0, 0.0, 0.0)    # comparator A delay on the in-loop ramp (s)
    lead_a: tuple = (0.0, 0.0, 0.0)     # lead network and threshold of A (s)
    drive: tuple = (0.0, 0.0, 0.0)      # SNS_DRV settling and level at B's decision (s)
    lead_b: tuple = (0.0, 0.0, 0.0)     # lead network of B (s)
    delay_b: tuple = (0.0, 0.0, 0.0)    # comparator B delay on the in-loop ramp (s)
    source: dict = field(default_factory=dict, compare=False)

    def __post_init__(self):
        for name in ("vdd", "k1", "r7", "vd", "vx", "rx", "wu", "a0"):
            value = getattr(self, name)
            if not _is_number(value) or not value > 0:
                raise ModelError(f"{name} must be a positive number, got {value!r}")
        for name in ("cin", "vos_a", "vos_b"):
            value = getattr(self, name)
            if not _is_number(value) or math.isinf(value):
                raise ModelError(f"{name} must be a finite number, got {value!r}")
        points = self.c1_points
        if len(points) < 1 or any(not _is_number(c) or not 0 < c < C_TOTAL for c in points):
            raise ModelError(f"c1_points must hold capacitances between 0 and 20 pF, got {points!r}")
        if list(points) != sorted(set(points)):
            raise ModelError("c1_points must rise")
        for name in TABLES:
            table = getattr(self, name)
            if len(table) != len(points) or any(not _is_number(v) or math.isinf(v) for v in table):
                raise ModelError(f"{name} must hold one finite time for each of the {len(points)} points of c1")


TABLES = ("delay_a", "lead_a", "drive", "lead_b", "delay_b")
IDEAL = Parameters()


def tabled(parameters, name, c1):
    """A front-end time at c1: the parabola through the measured points.

    With three points at 5, 10 and 15 pF this is exact at each of them; it
    stands for a fixed time plus a level error over a slope that goes as 1/C2.
    """
    points = np.array(parameters.c1_points)
    values = np.array(getattr(parameters, name))
    degree = min(2, len(points) - 1)
    return float(np.polyval(np.polyfit(points, values, degree), c1))


# ----------------------------------------------------------------------------
# Terms
# ----------------------------------------------------------------------------
def closed_forms(c1, c2, p=IDEAL):
    """Published closed forms of the multiple-feedback relaxation oscillator.

        T1 = 2·R7·(K1·C2 − C1)        T2 = R7·((K1 − 1)·C2 − 2·C1)
    """
    return 2 * p.r7 * (p.k1 * c2 - c1), p.r7 * ((p.k1 - 1) * c2 - 2 * c1)


def a_type(t):
    """An A-type time t: ΔT1 = 2·t, ΔT2 = t."""
    return 2 * t, t


def b_type(t):
    """A B-type time t: ΔT1 = 0, ΔT2 = t."""
    return 0.0, t


def comparator_a_delay(c1, c2, p=IDEAL):
    """Comparator A's delay tA on the in-loop ramp, an A-type time.

        ΔT1 = 2·tA        ΔT2 = tA
    """
    return a_type(tabled(p, "delay_a", c1))


def lead_a(c1, c2, p=IDEAL):
    """Lead network at comparator A's input, an A-type time −τLA.

    τLA ≈ R1·(a·CL1 − (1 − a)·(CL2 + Cp)) on a steady ramp. The front-end
    bench gives the whole A-type time, (T1 − 2·R7·(K1·C2 − C1))/2, and τLA is
    that less A's delay, so it also holds the network's transient from the
    last edge and the error of A's level against K1·Vd.

        ΔT1 = −2·τLA        ΔT2 = −τLA
    """
    return a_type(tabled(p, "lead_a", c1))


def drive_settling(c1, c2, p=IDEAL):
    """SNS_DRV's settling and level error where B decides, a B-type time.

    B decides where OUTP crosses SNS_DRV, so a drive level away from Vd by ΔV
    at that moment moves B by tD = ΔV/s with s = Vd/(R7·C2); the charge jump
    J = 2·Vdrv·C1/C2 moves with it. tD is the front-end bench's B-type time
    less B's delay and lead.

        ΔT2 = tD
    """
    return b_type(tabled(p, "drive", c1))


def lead_b(c1, c2, p=IDEAL):
    """Lead network at comparator B's inputs, a B-type time −τLB.

    Three lines R from OUTP to SNS_DRV with C across the outer two give
    (BP − BN)/OUTP = (1 + sRC)/(3 + sRC), so τLB ≈ 2·R·C/3 on a steady ramp.

        ΔT2 = −τLB
    """
    return b_type(tabled(p, "lead_b", c1))


def comparator_b_delay(c1, c2, p=IDEAL):
    """Comparator B's delay tB on the in-loop ramp, a B-type time.

        ΔT2 = tB
    """
    return b_type(tabled(p, "delay_b", c1))


def integrator_lag(c1, c2, p=IDEAL):
    """Lag of the integrator's closed loop after each reversal of the ramp.

    OUTP follows the ideal integral late by τ = 1/(β·ωu), with
    β = C2/(C1 + C2 + Cin). A reads OUTP late by τ (A-type) and B too
    (B-type), so

        ΔT1 = 2·τ        ΔT2 = 2·τ
    """
    tau = (c1 + c2 + p.cin) / (c2 * p.wu)
    first = a_type(tau)
    second = b_type(tau)
    return first[0] + second[0], first[1] + second[1]


def virtual_ground(c1, c2, p=IDEAL):
    """Finite ωu against the virtual ground's conductance: a scale of the ramp and of the jump.

    Closed around the sensor, with Rx from X's source to SNS_COM, the
    integrator gives

        OUTP = −(X/Rx + s·C1·SNS_DRV) / (s·C2·(1 + ε + s·τ)),  ε = 1/(Rx·C2·ωu)

    so the ramp slope and the charge jump J = 2·Vd·C1/C2 both fall by
    1/(1 + ε): SNS_COM stands against the ramp by s/ωu, and its swing while
    the jump settles takes charge from the ramp resistor. A ramp from the
    jumped level to a fixed level then takes

        ΔT1 = ε·(T1cf + 2·R7·C1)        ΔT2 = ε·(T2cf + 2·R7·C1)

    where 2·R7·C1 = J/s is the jump's length on the ramp.
    """
    share = 1 / (p.rx * c2 * p.wu)
    t1, t2 = closed_forms(c1, c2, p)
    jump_time = 2 * p.r7 * c1
    return share * (t1 + jump_time), share * (t2 + jump_time)


def dc_gain(c1, c2, p=IDEAL):
    """Finite DC gain A0: the ramp current follows OUTP's position v.

    SNS_COM sits at −v/A0, so the current is (Vx + v/A0)/Rx on the falling
    half and the ramp between levels v1 > v2 takes

        t = Rx·C2·A0·ln((Vx + v1/A0)/(Vx + v2/A0))

    in place of Rx·C2·(v1 − v2)/Vx. The rising half is the mirror image.
    With VthA = K1·Vd the levels are VthA − J, −VthA (T1) and +Vd (T2),
    where the jump falls to J = (2·Vd·C1/C2)/(1 + (C1 + C2 + Cin)/(A0·C2))
    as SNS_COM keeps −J/A0 of it. The term is the difference from the
    linear ramp with the whole jump, scaled by R7·Vd/(Rx·Vx) to the ramp of
    the closed forms.
    """
    if math.isinf(p.a0):
        return 0.0, 0.0
    vth = p.k1 * p.vd
    jump = 2 * p.vd * c1 / c2
    kept = jump / (1 + (c1 + c2 + p.cin) / (p.a0 * c2))
    scale = p.r7 * p.vd / (p.rx * p.vx)

    def ramp(high, low):
        exact = p.rx * c2 * p.a0 * math.log((p.vx + (high + jump - kept) / p.a0) / (p.vx + low / p.a0))
        linear = p.rx * c2 * (high - low) / p.vx
        return (exact - linear) * scale

    return 2 * ramp(vth - jump, -vth), ramp(vth - jump, p.vd)


def offsets(c1, c2, p=IDEAL):
    """Comparator offsets: T2 of the falling and the rising half.

    A's offset moves both of its levels in OUTP by δA = VosA/(1 − a) and
    B's offset moves its crossing by δB = 3·VosB (B sees a third of
    OUTP − SNS_DRV). Each half of T1 keeps its length, and

        ΔT2(falling) = +(δA − δB)/s        ΔT2(rising) = −(δA − δB)/s

    so they cancel in T2 averaged over whole loop periods.
    """
    slope = p.vd / (p.r7 * c2)
    shift = (p.vos_a / (1 - A) - 3 * p.vos_b) / slope
    return shift, -shift


ADDED = (comparator_a_delay, lead_a, drive_settling, lead_b, comparator_b_delay, integrator_lag,
         virtual_ground, dc_gain)


# ----------------------------------------------------------------------------
# Timings
# ----------------------------------------------------------------------------
def terms(c1, c2, p=IDEAL):
    """Each term's (ΔT1, ΔT2) by name."""
    _check_sensor(c1, c2)
    return {term.__name__: term(c1, c2, p) for term in ADDED}


def timings(c1, c2, parameters=IDEAL):
    """T1 and T2 (s), averaged over whole loop periods, for sensor c1 and c2 (F)."""
    t1, t2 = closed_forms(c1, c2, parameters)
    for d1, d2 in terms(c1, c2, parameters).values():
        t1 += d1
        t2 += d2
    if not 0 < t2 < t1 / 2:
        raise ModelError(f"C1 = {c1:.3g} F gives T1 = {t1:.4g} s, T2 = {t2:.4g} s, outside 0 < T2 < T1/2")
    return t1, t2


def half_timings(c1, c2, parameters=IDEAL):
    """T2 of the falling and of the rising half of the loop (s)."""
    _, t2 = timings(c1, c2, parameters)
    falling, rising = offsets(c1, c2, parameters)
    return t2 + falling, t2 + rising


def ratio_t2_t1(c1, parameters=IDEAL):
    """T2/T1 at C1 = c1 and C2 = 20 pF − c1."""
    t1, t2 = timings(c1, C_TOTAL - c1, parameters)
    return t2 / t1


def _check_sensor(c1, c2):
    for name, value in (("C1", c1), ("C2", c2)):
        if not _is_number(value) or not value > 0 or math.isinf(value):
            raise ModelError(f"{name} must be a positive capacitance, got {value!r}")


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------
def save(parameters, path):
    record = asdict(parameters)
    for name in ("wu", "a0"):
        if math.isinf(record[name]):
            record[name] = "inf"
    Path(path).write_text(json.dumps(record, indent=2) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict):
        raise ModelError(f"{path}: must hold one object")
    known = {f.name for f in fields(Parameters)}
    unknown = set(record) - known
    missing = known - set(record)
    if unknown or missing:
        raise ModelError(f"{path}: unknown {sorted(unknown)}, missing {sorted(missing)}")
    for name in ("wu", "a0"):
        if record[name] == "inf":
            record[name] = math.inf
    for name in ("c1_points",) + TABLES:
        if not isinstance(record[name], list):
            raise ModelError(f"{path}: {name} must be a list")
        record[name] = tuple(record[name])
    if not isinstance(record["source"], dict):
        raise ModelError(f"{path}: source must be an object")
    try:
        return Parameters(**record)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None
