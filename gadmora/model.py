# ============================================================================
# model.py                 Timing model of the converter from its blocks
# ============================================================================
"""T1 and T2 of the converter, played half period by half period.

The loop is a sequence of halves. A half starts at comparator A's output
edge (t = 0). In the falling half (VA high) OUTP ramps down, in the rising
half (VA low) up. Within a half:

* The ramp current i(t) into SNS_COM follows A's edge with the lag τx of
  the X node, from the current of the last half to i_h, and falls with
  SNS_COM's swing through the ramp resistance r:

      τx·di/dt = i_h − i                 i_in = i − vc/r

* The integrator has one pole: unity-gain frequency ωu, DC gain A0, and
  Cin at SNS_COM besides the sensor (vc is SNS_COM less its quiet level).
  Charge at SNS_COM gives

      dOUTP/dt = −ωu·(vc + ff·i + (OUTP − VCM)/A0)
      Ct·dvc/dt = i_in + C1·dDRV/dt + C2·dOUTP/dt,    Ct = C1 + C2 + Cin

  so the charge jump of SNS_DRV's step and the ramp both pass through the
  closed loop. The ramp feedforward from X into the integrator's input
  cascodes follows the ramp current and acts as ff·i more at SNS_COM.
  SNS_DRV is the drive buffer's own step response d(t), with OUTP held at
  VCM, plus the share κ of OUTP's swing that comparator B's network passes
  through the buffer's output resistance:

      DRV = d(t) + κ·(OUTP − VCM)

  On the ramp that current through C1 slows OUTP by κ·C1/C2.

* AP takes ap_out of OUTP at DC. Its distance from that, from OUTP's
  moves, is one mode of the network's slowest time constant τ whose area
  on a steady ramp is the lead network's lead τLA, measured on ramps of
  OUTP through A's level at two slopes (the pair's capacitance changes
  over the last tens of mV) and read at the half's own slope:

      de/dt = −e/τ + (ap_out·τLA/τ)·dOUTP/dt

  A's own edge reaches AP through the poly lines of R1 and R2, whose
  distributed capacitance gives more than one time constant; that part,
  g(t)·ΔVA, is the reference network's own step response, tabled, and the
  edge of the half before still adds its tail.

  Comparator A decides where AP − AN = ap_out·(OUTP − a_level_h) + e + g·ΔVA
  reaches its offset, after B's edge has set AN's level for the half.

* Comparator B sees a third of OUTP − DRV through its lead network, which
  advances it by lead_b: B decides where OUTP − DRV = 3·VosB, less lead_b.

* Each comparator's edge follows its decision by its delay at the slope of
  its input there, t(s) = t0 + k/√s + m/s, fitted on its delay bench.

T2 is the time from A's edge to B's edge, and T1 the length of the half,
both averaged over one whole loop period once the halves repeat. Nothing
here is fitted to the converter's T1 and T2: each parameter comes from a
block bench (gadmora.model_bench), which names it in the parameter file.
With the ideal parameters (IDEAL) the model gives the published closed forms

    T1 = 2·R7·(K1·C2 − C1)        T2 = R7·((K1 − 1)·C2 − 2·C1)
"""

import json
import math
from dataclasses import asdict, dataclass, field, fields, replace
from functools import cached_property
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from .design import C_TOTAL, K1, R7, VD_PER_VDD

SNS_COM_WIRING = 30e-15   # estimated wire load of SNS_COM in the top cell
HALVES = ("fall", "rise")
SIGN = {"fall": -1, "rise": +1}      # direction of OUTP's ramp in the half
STEP_AFTER_TABLE = 20e-9             # time step once SNS_DRV has settled (s); the steps are exact
MAX_HALF = 200e-6                    # a half that runs longer has no decision
MAX_PERIODS = 40
SETTLED = 1e-14                      # change of T1 and T2 between periods that counts as repeating (s)
LEAD_SLOPES = (40e3, 120e3)          # OUTP slopes of the reference network's lead ramps (V/s)


class ModelError(ValueError):
    """Parameters that the model cannot use."""


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and not math.isnan(value)


def _check_time(time, name):
    """A table's time axis: numbers rising from 0."""
    if len(time) < 2 or any(not _is_number(t) for t in time) or time[0] != 0 or any(b <= a for a, b in zip(time, time[1:])):
        raise ModelError(f"{name}.time must rise from 0")


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Half:
    """The reference network's, ramp's and comparators' terms of one half."""
    a_level: float                  # OUTP where AP = AN at DC: the level that ends the half (V)
    drive: float                    # SNS_DRV's level without a table (V)
    i_ramp: float                   # ramp current into SNS_COM at its quiet level (A)
    r_ramp: float = math.inf        # resistance from the ramp's source to SNS_COM (ohm)
    tau_x: float = 0.0              # lag of the ramp current after A's edge (s)
    ap_out: float = 0.6             # (AP − AN)/OUTP at DC
    lead_a: tuple = (0.0, 0.0)      # lead of AP on OUTP on steady ramps at LEAD_SLOPES (s)
    tau_ap: float = 0.0             # slowest time constant of AP's node (s)
    lead_b: float = 0.0             # advance of B's inputs on OUTP − SNS_DRV (s)
    delay_a: tuple = (0.0, 0.0, 0.0)   # A's delay t0 (s), k (s·√(V/s)), m (V) at its input slope
    delay_b: tuple = (0.0, 0.0, 0.0)   # B's delay, the same form
    vos_a: float = 0.0              # A's offset beyond the delay bench's own (V)
    vos_b: float = 0.0              # B's offset beyond the delay bench's own (V)
    ff: float = 0.0                 # feedforward: SNS_COM's equivalent swing per ampere of ramp current (ohm)

    def check(self, name):
        for key in ("a_level", "drive", "i_ramp", "ap_out", "lead_b",
                    "vos_a", "vos_b", "ff"):
            value = getattr(self, key)
            if not _is_number(value) or math.isinf(value):
                raise ModelError(f"{name}.{key} must be a finite number, got {value!r}")
        for key in ("tau_x", "tau_ap"):
            value = getattr(self, key)
            if not _is_number(value) or math.isinf(value) or value < 0:
                raise ModelError(f"{name}.{key} must be a time of 0 or more, got {value!r}")
        if not _is_number(self.r_ramp) or not self.r_ramp > 0:
            raise ModelError(f"{name}.r_ramp must be a positive resistance, got {self.r_ramp!r}")
        if not 0 < self.ap_out < 1:
            raise ModelError(f"{name}.ap_out must lie between 0 and 1, got {self.ap_out!r}")
        if any(self.lead_a) and self.tau_ap == 0:
            raise ModelError(f"{name}.lead_a needs AP's time constant tau_ap")
        for key, size in (("delay_a", 3), ("delay_b", 3), ("lead_a", len(LEAD_SLOPES))):
            value = getattr(self, key)
            if not isinstance(value, tuple) or len(value) != size or not all(_is_number(v) and not math.isinf(v) for v in value):
                raise ModelError(f"{name}.{key} must hold {size} finite numbers, got {value!r}")

    def lead_at(self, slope):
        """A's lead at an OUTP slope (V/s), linear between the two ramps, held beyond them."""
        return float(np.interp(slope, LEAD_SLOPES, self.lead_a))


@dataclass(frozen=True)
class Drive:
    """SNS_DRV after A's edge, from the drive buffer's step bench at a few C1.

    time is shared; fall[i] and rise[i] are SNS_DRV at c1[i] in the falling
    and the rising half. After the last time SNS_DRV holds its last value.
    """
    c1: tuple
    time: tuple
    fall: tuple
    rise: tuple

    def check(self):
        if len(self.c1) < 1 or any(not _is_number(c) or not 0 < c < C_TOTAL for c in self.c1):
            raise ModelError(f"drive.c1 must hold capacitances between 0 and 20 pF, got {self.c1!r}")
        if list(self.c1) != sorted(set(self.c1)):
            raise ModelError("drive.c1 must rise")
        time = self.time
        _check_time(time, "drive")
        for name in HALVES:
            waves = getattr(self, name)
            if len(waves) != len(self.c1) or any(len(w) != len(time) for w in waves):
                raise ModelError(f"drive.{name} must hold one wave of {len(time)} points for each C1")
            if any(not _is_number(v) or math.isinf(v) for w in waves for v in w):
                raise ModelError(f"drive.{name} must hold finite voltages")

    @cached_property
    def _arrays(self):
        return np.array(self.c1), np.array(self.time), {half: np.array(getattr(self, half)) for half in HALVES}

    def wave(self, half, c1):
        """SNS_DRV of the half at c1, interpolated linearly between the benches' C1."""
        points, time, all_waves = self._arrays
        waves = all_waves[half]
        if len(points) == 1:
            return time, waves[0]
        if not points[0] - 1e-15 <= c1 <= points[-1] + 1e-15:
            raise ModelError(f"C1 = {c1:.4g} F lies outside the drive bench's {points[0]:.4g} to {points[-1]:.4g} F")
        j = int(np.clip(np.searchsorted(points, c1) - 1, 0, len(points) - 2))
        share = (c1 - points[j]) / (points[j + 1] - points[j])
        return time, (1 - share) * waves[j] + share * waves[j + 1]


@dataclass(frozen=True)
class EdgeStep:
    """AP − AN after A's own edge, less its final value, per volt of VA's step.

    From the reference network's step bench; fall is the edge that starts the
    falling half (VA rising), rise the other. After the last time it is 0.
    """
    time: tuple
    fall: tuple
    rise: tuple

    def check(self):
        time = self.time
        _check_time(time, "edge_step")
        for name in HALVES:
            wave = getattr(self, name)
            if len(wave) != len(time) or any(not _is_number(v) or math.isinf(v) for v in wave):
                raise ModelError(f"edge_step.{name} must hold {len(time)} finite values")

    @cached_property
    def _arrays(self):
        return np.array(self.time), {half: np.array(getattr(self, half)) for half in HALVES}

    def at(self, half, t):
        time, waves = self._arrays
        return np.interp(t, time, waves[half], right=0.0)


def ideal_half(half, vdd=1.8):
    """The reference's own levels and a ramp of Vd/R7, with ideal comparators."""
    sigma = SIGN[half]
    vcm, vd = vdd / 2, VD_PER_VDD * vdd
    return Half(a_level=vcm + sigma * K1 * vd, drive=vcm - sigma * vd, i_ramp=-sigma * vd / R7)


@dataclass(frozen=True)
class Parameters:
    vdd: float = 1.8                 # supply (V)
    wu: float = math.inf             # integrator unity-gain frequency (rad/s)
    a0: float = math.inf             # integrator DC gain, SNS_COM to OUTP (V/V)
    cin: float = 0.0                 # capacitance at SNS_COM besides the sensor (F)
    fall: Half = field(default_factory=lambda: ideal_half("fall"))
    rise: Half = field(default_factory=lambda: ideal_half("rise"))
    drive: Drive = None              # SNS_DRV's settling; None: a step to each half's drive level
    drive_from_outp: float = 0.0     # κ, SNS_DRV's share of OUTP's swing
    edge_step: EdgeStep = None       # AP after A's edge; None: AP follows VA at once
    source: dict = field(default_factory=dict, compare=False)

    def __post_init__(self):
        for name in ("vdd", "wu", "a0"):
            value = getattr(self, name)
            if not _is_number(value) or not value > 0:
                raise ModelError(f"{name} must be a positive number, got {value!r}")
        if not _is_number(self.drive_from_outp) or not -0.5 < self.drive_from_outp < 0.5:
            raise ModelError(f"drive_from_outp must be a share between -0.5 and 0.5, got {self.drive_from_outp!r}")
        if not _is_number(self.cin) or math.isinf(self.cin) or self.cin < 0:
            raise ModelError(f"cin must be a capacitance of 0 or more, got {self.cin!r}")
        if math.isinf(self.wu) and not math.isinf(self.a0):
            raise ModelError("a finite A0 needs a finite ωu")
        for name in HALVES:
            half = getattr(self, name)
            if not isinstance(half, Half):
                raise ModelError(f"{name} must be the terms of a half")
            half.check(name)
            if SIGN[name] * half.i_ramp >= 0:
                raise ModelError(f"{name}.i_ramp = {half.i_ramp!r} A does not ramp OUTP the {name} way")
        if self.drive is not None:
            if not isinstance(self.drive, Drive):
                raise ModelError("drive must be a drive table or None")
            self.drive.check()
        if self.edge_step is not None:
            if not isinstance(self.edge_step, EdgeStep):
                raise ModelError("edge_step must be a step table or None")
            self.edge_step.check()


IDEAL = Parameters()


def delay(coefficients, slope):
    """A comparator's delay at input slope s (V/s): t0 + k/√s + m/s."""
    t0, k, m = coefficients
    if not slope > 0:
        raise ModelError(f"the input of a comparator does not move at its decision (slope {slope!r} V/s)")
    return t0 + k / math.sqrt(slope) + m / slope


# ----------------------------------------------------------------------------
# One half
# ----------------------------------------------------------------------------
# state x = (OUTP, vc, e, i); inputs u = (dDRV/dt, 1)
class _System:
    def __init__(self, p, half, c1, c2):
        h = getattr(p, half)
        self.h = h
        ct = c1 + c2 + p.cin
        # C1 sees κ·OUTP' besides the table's d'; the input w is d'
        c2_seen = c2 + p.drive_from_outp * c1
        # OUTP' = ox·x + ow·d' + o1
        if math.isinf(p.wu):
            ox, ow, o1 = np.array([0.0, 0.0, 0.0, -1 / c2_seen]), -c1 / c2_seen, 0.0
        else:
            gain = 0.0 if math.isinf(p.a0) else p.wu / p.a0
            # the ramp feedforward acts as h.ff·i more at SNS_COM
            ox, ow, o1 = np.array([-gain, -p.wu, 0.0, -p.wu * h.ff]), 0.0, gain * p.vdd / 2
        a = np.zeros((4, 4))
        b = np.zeros((4, 2))
        a[0], b[0] = ox, (ow, o1)
        if not math.isinf(p.wu):
            a[1] = (np.array([0.0, -1 / h.r_ramp, 0.0, 1.0]) + c2_seen * ox) / ct
            b[1] = (c1 + c2_seen * ow) / ct, c2_seen * o1 / ct
        # AP's mode: its area on the ramp is the lead at this half's slope
        self.r_ap = 0.0
        if h.tau_ap > 0:
            self.r_ap = h.ap_out * h.lead_at(abs(h.i_ramp) / c2_seen) / h.tau_ap
            a[2] = self.r_ap * ox
            a[2, 2] -= 1 / h.tau_ap
            b[2] = self.r_ap * ow, self.r_ap * o1
        if h.tau_x > 0:
            a[3, 3] = -1 / h.tau_x
            b[3, 1] = h.i_ramp / h.tau_x
        self.a, self.b = a, b
        self.m = np.zeros((6, 6))
        self.m[:4, :4], self.m[:4, 4:] = a, b
        self.cache = {}

    def step(self, dt):
        """Φ and Γ of a step of dt with constant inputs, exact."""
        key = round(dt * 1e15)
        if key not in self.cache:
            whole = expm(self.m * dt)
            self.cache[key] = whole[:4, :4], whole[:4, 4:]
        return self.cache[key]

    def at(self, x, u, dt):
        """State dt after x with inputs u, exact."""
        if dt == 0:
            return x
        whole = expm(self.m * dt)
        return whole[:4, :4] @ x + whole[:4, 4:] @ u

    def rate(self, x, u):
        return self.a @ x + self.b @ u


def _crossing(system, times, states, inputs, values, sigma, start, decision):
    """First time from start where sigma·decision goes from below 0 to 0 or above, or None."""
    signed = sigma * values
    k0 = max(int(np.searchsorted(times, start, side="right")) - 1, 0)
    for k in range(k0, len(times) - 1):
        if signed[k + 1] >= 0 and (signed[k] < 0 or (k == k0 and times[k] < start)):
            x, u, t = states[k], inputs[k], times[k]

            def f(tau):
                return float(sigma * decision(system.at(x, u, tau), t + tau))
            low = max(start - t, 0.0)
            if f(low) >= 0:
                return None
            tau = brentq(f, low, times[k + 1] - t, xtol=1e-16, rtol=4 * np.finfo(float).eps)
            return t + tau
    return None


def play_half(p, half, c1, c2, x0, drv_before, before=None, trace=None):
    """One half from A's edge: (T1 of the half, T2 of the half, state at the next edge, SNS_DRV at its end).

    before is the length of the half before, whose edge's tail on AP still counts.

    trace, a dict if given, receives the half's time steps, states and SNS_DRV.
    """
    sigma = SIGN[half]
    system = _System(p, half, c1, c2)
    h = system.h
    if p.drive is None:
        table_t, table_d = np.array([0.0]), np.array([h.drive])
    else:
        table_t, table_d = p.drive.wave(half, c1)
    x = np.array(x0, dtype=float)
    # a step of SNS_DRV at t = 0 passes its charge through C1 at once
    delta_va = p.vdd if half == "fall" else -p.vdd
    other = HALVES[1 - HALVES.index(half)]
    jump = table_d[0] - drv_before
    if math.isinf(p.wu):
        outp_jump = -c1 * jump / (c2 + p.drive_from_outp * c1)
        x[0] += outp_jump
        x[2] += system.r_ap * outp_jump
    else:
        x[1] += c1 * jump / (c1 + c2 + p.cin)
    if h.tau_x == 0:
        x[3] = h.i_ramp

    def drv_at(t):
        return np.interp(t, table_t, table_d)

    kappa, vcm = p.drive_from_outp, p.vdd / 2

    def b_decision(state, t):
        return state[..., 0] - drv_at(t) - kappa * (state[..., 0] - vcm) - 3 * h.vos_b

    def edge_tail(t):
        if p.edge_step is None:
            return 0.0 * t
        tail = p.edge_step.at(half, t) * delta_va
        if before is not None:
            tail = tail - p.edge_step.at(other, t + before) * delta_va
        return tail

    # decisions of a state (or of an array of states, one a row) at time t
    def a_decision(state, t):
        return h.ap_out * (state[..., 0] - h.a_level) + state[..., 2] + edge_tail(t) - h.vos_a

    # SNS_DRV's table, then steps of STEP_AFTER_TABLE; the record grows until A's edge is inside it
    times, states, inputs = [0.0], [x], []
    for k in range(len(table_t) - 1):
        dt = table_t[k + 1] - table_t[k]
        u = np.array([(table_d[k + 1] - table_d[k]) / dt, 1.0])
        phi, gamma = system.step(dt)
        inputs.append(u)
        states.append(phi @ states[-1] + gamma @ u)
        times.append(table_t[k + 1])
    settled = np.array([0.0, 1.0])
    phi, gamma = system.step(STEP_AFTER_TABLE)

    def extend(until):
        while times[-1] < until:
            if times[-1] > MAX_HALF:
                raise ModelError(f"the {half} half at C1 = {c1:.4g} F has no decision within {MAX_HALF:.3g} s")
            inputs.append(settled)
            states.append(phi @ states[-1] + gamma @ settled)
            times.append(times[-1] + STEP_AFTER_TABLE)

    def find(decision, start):
        searched = 0
        while True:
            t = np.array(times)
            x_all = np.array(states)
            values = decision(x_all[searched:], t[searched:])
            found = _crossing(system, t[searched:], x_all[searched:], inputs[searched:], values, sigma,
                              start, decision)
            if found is not None:
                return found
            searched = max(len(times) - 2, 0)
            extend(times[-1] + 2e-6)

    def state_at(t):
        extend(t + STEP_AFTER_TABLE)
        k = int(np.searchsorted(np.array(times), t, side="right")) - 1
        return system.at(states[k], inputs[k], t - times[k]), inputs[k]

    # comparator B: OUTP − SNS_DRV crosses 3·VosB; its inputs see that lead_b early
    extend(STEP_AFTER_TABLE)
    t_cross = find(b_decision, 0.0)
    state, u = state_at(t_cross)
    rate = system.rate(state, u)
    drv_rate = u[0] if t_cross < table_t[-1] else 0.0
    slope_b = abs((1 - kappa) * rate[0] - drv_rate) / 3
    t2 = t_cross - h.lead_b + delay(h.delay_b, slope_b)
    # comparator A: after B's edge has set AN
    t_decide = find(a_decision, max(t2, 0.0))
    state, u = state_at(t_decide)
    rate = system.rate(state, u)
    tail_rate = float(edge_tail(t_decide + 1e-9) - edge_tail(t_decide - 1e-9)) / 2e-9
    slope_a = abs(h.ap_out * rate[0] + rate[2] + tail_rate)
    t1 = t_decide + delay(h.delay_a, slope_a)
    end, _ = state_at(t1)
    if trace is not None:
        t = np.array(times)
        trace.update(time=t, state=np.array(states), drv=drv_at(t), t1=t1, t2=t2,
                     t_cross=t_cross, t_decide=t_decide)
    return t1, t2, end, float(drv_at(t1))


def steady_halves(c1, c2, p=IDEAL):
    """{half: (T1 of the half, T2 of the half)} once the loop repeats."""
    _check_sensor(c1, c2)
    rise = p.rise
    x = np.array([rise.a_level, 0.0, 0.0, rise.i_ramp])
    drv = rise.drive if p.drive is None else p.drive.wave("rise", c1)[1][-1]
    last, before = None, None
    for period in range(MAX_PERIODS):
        result = {}
        for half in HALVES:
            t1, t2, x, drv = play_half(p, half, c1, c2, x, drv, before)
            before = t1
            if not 0 < t2 < t1:
                raise ModelError(f"the {half} half at C1 = {c1:.4g} F gives T1 = {t1:.4g} s, T2 = {t2:.4g} s")
            result[half] = (t1, t2)
        flat = np.array([v for half in HALVES for v in result[half]])
        if last is not None and period >= 2 and np.max(np.abs(flat - last)) < SETTLED:
            return result
        last = flat
    raise ModelError(f"the loop at C1 = {c1:.4g} F does not repeat within {MAX_PERIODS} periods")


def timings(c1, c2, parameters=IDEAL):
    """T1 and T2 (s), averaged over a whole loop period, for sensor c1 and c2 (F)."""
    halves = steady_halves(c1, c2, parameters)
    t1 = float(sum(halves[h][0] for h in HALVES) / 2)
    t2 = float(sum(halves[h][1] for h in HALVES) / 2)
    if not 0 < t2 < t1 / 2:
        raise ModelError(f"C1 = {c1:.3g} F gives T1 = {t1:.4g} s, T2 = {t2:.4g} s, outside 0 < T2 < T1/2")
    return t1, t2


def ratio_t2_t1(c1, parameters=IDEAL):
    """T2/T1 at C1 = c1 and C2 = 20 pF − c1."""
    t1, t2 = timings(c1, C_TOTAL - c1, parameters)
    return t2 / t1


def closed_forms(c1, c2, r7=R7, k1=K1):
    """Published closed forms of the multiple-feedback relaxation oscillator.

        T1 = 2·R7·(K1·C2 − C1)        T2 = R7·((K1 − 1)·C2 − 2·C1)
    """
    return 2 * r7 * (k1 * c2 - c1), r7 * ((k1 - 1) * c2 - 2 * c1)


def with_half_terms(p, **terms):
    """The parameters with the same terms set in both halves."""
    return replace(p, **{half: replace(getattr(p, half), **terms) for half in HALVES})


def _check_sensor(c1, c2):
    for name, value in (("C1", c1), ("C2", c2)):
        if not _is_number(value) or not value > 0 or math.isinf(value):
            raise ModelError(f"{name} must be a positive capacitance, got {value!r}")


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------
def _encode(value):
    if isinstance(value, float) and math.isinf(value):
        return "inf"
    if isinstance(value, dict):
        return {k: _encode(v) for k, v in value.items()}
    if isinstance(value, (list, tuple)):
        return [_encode(v) for v in value]
    return value


def _decode(value, path, name):
    if value == "inf":
        return math.inf
    if isinstance(value, list):
        return tuple(_decode(v, path, name) for v in value)
    if isinstance(value, (dict, str)):
        raise ModelError(f"{path}: {name} holds {value!r}, not a number")
    return value


def _check_keys(cls, record, path, name):
    """An object with exactly the fields of cls."""
    if not isinstance(record, dict):
        raise ModelError(f"{path}: {name} must be an object")
    known = {f.name for f in fields(cls)}
    unknown, missing = set(record) - known, known - set(record)
    if unknown or missing:
        raise ModelError(f"{path}: {name} has unknown {sorted(unknown)}, missing {sorted(missing)}")


def _record(cls, record, path, name):
    _check_keys(cls, record, path, name)
    return {key: _decode(value, path, f"{name}.{key}") for key, value in record.items()}


def save(parameters, path):
    Path(path).write_text(json.dumps(_encode(asdict(parameters)), indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    _check_keys(Parameters, record, path, "the file")
    source = record.pop("source")
    if not isinstance(source, dict):
        raise ModelError(f"{path}: source must be an object")
    values = {}
    for name in ("vdd", "wu", "a0", "cin", "drive_from_outp"):
        values[name] = _decode(record[name], path, name)
    for name in HALVES:
        values[name] = Half(**_record(Half, record[name], path, name))
    for name, cls in (("drive", Drive), ("edge_step", EdgeStep)):
        if record[name] is None:
            values[name] = None
        else:
            values[name] = cls(**_record(cls, record[name], path, name))
    try:
        return Parameters(**values, source=source)
    except (ModelError, TypeError) as error:
        raise ModelError(f"{path}: {error}") from None
