# ============================================================================
# test_inversion.py        Known answers of the closed forms and inversion
# ============================================================================
import math
import tomllib
from pathlib import Path

import pytest

from gadmora import design
from gadmora.inversion import TimingError, capacitances, ratio, ratio_error_pct, timings

# Electronics 2019, 8(1), 80, section 3.1: resistor set and published sensitivities
FIXTURE = tomllib.loads((Path(__file__).parent / "fixtures" / "paper_section_3_1.toml").read_text())
PAPER = FIXTURE["resistors"]
PAPER_ST1_MS_PER_PF = FIXTURE["sensitivity"]["st1"]
PAPER_ST2_MS_PER_PF = FIXTURE["sensitivity"]["st2"]


def paper_k1():
    # the reference returns R6 straight to ground, so c = R6/(R5+R6) there
    a = PAPER["r1"] / (PAPER["r1"] + PAPER["r2"])
    b = PAPER["r4"] / (PAPER["r3"] + PAPER["r4"])
    c = PAPER["r6"] / (PAPER["r5"] + PAPER["r6"])
    return design.k1_of(a, b, c)


def test_paper_sensitivities():
    k1 = paper_k1()
    step = 1e-12
    low = timings(10e-12 - step / 2, 10e-12 + step / 2, r7=PAPER["r7"], k1=k1)
    high = timings(10e-12 + step / 2, 10e-12 - step / 2, r7=PAPER["r7"], k1=k1)
    st1 = abs(high[0] - low[0]) / step * 1e3 * 1e-12
    st2 = abs(high[1] - low[1]) / step * 1e3 * 1e-12
    assert st1 == pytest.approx(PAPER_ST1_MS_PER_PF, rel=0.03)
    assert st2 == pytest.approx(PAPER_ST2_MS_PER_PF, rel=0.05)
    assert st1 / st2 == pytest.approx(2.0, rel=0.05)


def test_design_k1_and_levels():
    assert design.K1 == pytest.approx(9.0, rel=1e-3)
    assert design.VTHA_PER_VDD == pytest.approx(0.2, rel=1e-3)
    assert design.VD_PER_VDD * 1.8 == pytest.approx(0.040, rel=1e-3)
    # lead on a ramp: R1·(a·CL1 − (1 − a)·(CL2 + Cp))
    lead = design.R1 * (0.4 * design.CL1 - 0.6 * (design.CL2 + design.CP_AP))
    assert design.LEAD_S == pytest.approx(lead, rel=1e-6)
    assert 50e-9 < design.LEAD_S < 200e-9


@pytest.mark.parametrize("c1, t1, t2", [(5e-12, 16.25e-6, 6.875e-6), (10e-12, 10.0e-6, 3.75e-6), (15e-12, 3.75e-6, 0.625e-6)])
def test_timing_table(c1, t1, t2):
    got = timings(c1, 20e-12 - c1, r7=62.5e3, k1=9.0)
    assert got[0] == pytest.approx(t1, rel=1e-9)
    assert got[1] == pytest.approx(t2, rel=1e-9)


@pytest.mark.parametrize("c1", [5e-12, 7.5e-12, 10e-12, 12.5e-12, 15e-12])
def test_round_trip(c1):
    c2 = 20e-12 - c1
    t1, t2 = timings(c1, c2)
    got = capacitances(t1, t2)
    assert got[0] == pytest.approx(c1, rel=1e-9)
    assert got[1] == pytest.approx(c2, rel=1e-9)
    assert ratio(t1, t2) == pytest.approx((c1 - c2) / (c1 + c2), abs=1e-12)


def test_factor_of_two_is_caught():
    t1, t2 = timings(7.5e-12, 12.5e-12)
    right = ratio(t1, t2)
    assert abs(ratio(t1, t2 * 0.5) - right) > 0.2
    assert abs(ratio(t1 * 2, t2) - right) > 0.2
    assert capacitances(2 * t1, 2 * t2)[0] == pytest.approx(2 * 7.5e-12, rel=1e-9)


def test_swapped_t1_t2_fails():
    t1, t2 = timings(7.5e-12, 12.5e-12)
    with pytest.raises(TimingError, match="shorter than T1/2"):
        capacitances(t2, t1)


def test_ratio_error_keeps_its_sign():
    # T2 made 0.5% long: the ratio reads low, so the signed error is negative
    t1, t2 = timings(10e-12, 10e-12)
    error = ratio_error_pct(t1, t2 * 1.005, 10e-12, 10e-12)
    assert error < -0.3
    assert ratio_error_pct(t1, t2 * 0.995, 10e-12, 10e-12) == pytest.approx(-error, rel=0.05)


@pytest.mark.parametrize("t1, t2, message", [
    (10e-6, 5e-6, "shorter than T1/2"),
    (10e-6, 6e-6, "shorter than T1/2"),
    (-10e-6, 3e-6, "positive"),
    (10e-6, -3e-6, "positive"),
    (10e-6, 0.0, "positive"),
    (math.nan, 3e-6, "nan"),
    (10e-6, math.inf, "inf"),
    ("10e-6", 3e-6, "number"),
    (None, 3e-6, "number"),
    (10e-6, 4.6e-6, "both must be positive"),
])
def test_impossible_input_fails(t1, t2, message):
    with pytest.raises(TimingError, match=message):
        capacitances(t1, t2)


def test_timings_reject_out_of_range_sensor():
    with pytest.raises(TimingError, match="beyond"):
        timings(17e-12, 3e-12)
