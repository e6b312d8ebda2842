# ============================================================================
# test_model.py            Known answers of the timing model
# ============================================================================
import json
import math
from dataclasses import replace

import numpy as np
import pytest

from gadmora import inversion, model
from gadmora.model import IDEAL, Drive, ModelError, Parameters, with_half_terms

C1, C2 = 7e-12, 13e-12


def test_ideal_parameters_give_closed_forms():
    for c1 in (5e-12, 10e-12, 15e-12):
        expected = inversion.timings(c1, 20e-12 - c1)
        assert model.timings(c1, 20e-12 - c1) == pytest.approx(expected, rel=1e-12)


def test_comparator_a_delay_adds_2t_to_t1_and_t_to_t2():
    t1, t2 = model.timings(C1, C2)
    late_t1, late_t2 = model.timings(C1, C2, with_half_terms(IDEAL, delay_a=(10e-9, 0.0, 0.0)))
    assert late_t1 - t1 == pytest.approx(20e-9, rel=1e-6)
    assert late_t2 - t2 == pytest.approx(10e-9, rel=1e-6)


def test_comparator_b_delay_adds_t_to_t2_alone():
    t1, t2 = model.timings(C1, C2)
    late_t1, late_t2 = model.timings(C1, C2, with_half_terms(IDEAL, delay_b=(10e-9, 0.0, 0.0)))
    assert late_t1 == pytest.approx(t1, rel=1e-12)
    assert late_t2 - t2 == pytest.approx(10e-9, rel=1e-6)


def test_lead_b_advances_t2():
    t1, t2 = model.timings(C1, C2)
    early_t1, early_t2 = model.timings(C1, C2, with_half_terms(IDEAL, lead_b=30e-9))
    assert (early_t1, early_t2 - t2) == pytest.approx((t1, -30e-9), rel=1e-6)


def test_delay_follows_the_input_slope():
    # t0 + k/sqrt(s) + m/s at s = 40 mV/us
    assert model.delay((5e-9, 2e-6, 1e-4), 4e4) == pytest.approx(5e-9 + 1e-8 + 2.5e-9)
    with pytest.raises(ModelError):
        model.delay((5e-9, 0.0, 0.0), 0.0)


def exponential_drive(tau, c1_points=(5e-12, 15e-12), step=5e-9, length=30e-6):
    """SNS_DRV settling from the other half's level with time constant tau."""
    fall, rise = IDEAL.fall.drive, IDEAL.rise.drive
    time = np.arange(0, length + step / 2, step)
    settle = np.exp(-time / tau)
    wave_fall = tuple(fall + (rise - fall) * settle)
    wave_rise = tuple(rise + (fall - rise) * settle)
    return Drive(c1=c1_points, time=tuple(time), fall=(wave_fall,) * len(c1_points), rise=(wave_rise,) * len(c1_points))


def test_settling_exponential_moves_b_by_its_known_time():
    # ideal integrator, falling half: OUTP = O0 − s·t − (C1/C2)·(d(t) − Dr) and B
    # decides where OUTP = d(t). With d(t) = Df + (Dr − Df)·exp(−t/τ), B falls
    # later than with a step by x, where
    #     x = (1 + C1/C2)·(Dr − Df)·exp(−(tB + x)/τ)/s
    # and A is not moved, as SNS_DRV has settled long before it decides
    c1, c2, tau = 10e-12, 10e-12, 0.5e-6
    step = model.timings(c1, c2)
    settling = model.timings(c1, c2, replace(IDEAL, drive=exponential_drive(tau)))
    slope = abs(IDEAL.fall.i_ramp) / c2
    size = (1 + c1 / c2) * abs(IDEAL.rise.drive - IDEAL.fall.drive) / slope
    x = 0.0
    for _ in range(50):
        x = size * math.exp(-(step[1] + x) / tau)
    assert x > 1e-9
    assert settling[0] == pytest.approx(step[0], abs=1e-13)
    assert settling[1] - step[1] == pytest.approx(x, rel=1e-4)


def test_a_slow_integrator_lengthens_both_times():
    t1, t2 = model.timings(C1, C2)
    slow = model.timings(C1, C2, Parameters(wu=1e8, a0=1e4, cin=0.5e-12))
    assert slow[0] > t1 and slow[1] > t2


def test_parasitic_at_sns_com_costs_its_swing_unless_fed_forward():
    # each reversal of the ramp moves SNS_COM by 2·s/ωu, s = i/C2, and Cp
    # takes Cp·2·s/ωu of charge: T1 and T2 grow by 2·Cp/(C2·ωu). A feedforward
    # of ff = 1/(ωu·C2) drives the ramp with no swing, so Cp costs nothing
    c1, c2, wu, cp = 15e-12, 5e-12, 3e8, 10e-12
    for ff, expected in ((0.0, 2 * cp / (c2 * wu)), (1 / (wu * c2), 0.0)):
        bare = model.timings(c1, c2, with_half_terms(Parameters(wu=wu, a0=1e6), ff=ff))
        loaded = model.timings(c1, c2, with_half_terms(Parameters(wu=wu, a0=1e6, cin=cp), ff=ff))
        assert loaded[0] - bare[0] == pytest.approx(expected, abs=0.2e-9)
        assert loaded[1] - bare[1] == pytest.approx(expected, abs=0.2e-9)


def test_offset_of_a_moves_t2_of_the_halves_apart():
    # an offset moves both of A's levels in OUTP by δ = VosA/ap_out: each half keeps
    # its length, the falling half starts δ higher (B later by δ/s) and the rising
    # half δ higher too (B earlier by δ/s), so the mean T2 stays
    t1, t2 = model.timings(C1, C2)
    halves = model.steady_halves(C1, C2, with_half_terms(IDEAL, vos_a=1e-3))
    shift = 1e-3 / IDEAL.fall.ap_out / (abs(IDEAL.fall.i_ramp) / C2)
    assert halves["fall"][0] == pytest.approx(t1, rel=1e-9)
    assert halves["rise"][0] == pytest.approx(t1, rel=1e-9)
    assert halves["fall"][1] - t2 == pytest.approx(shift, rel=1e-6)
    assert halves["rise"][1] - t2 == pytest.approx(-shift, rel=1e-6)


def test_drive_table_interpolates_between_its_c1():
    time = (0.0, 1e-6)
    drive = Drive(c1=(5e-12, 15e-12), time=time, fall=((1.0, 1.0), (2.0, 2.0)), rise=((0.0, 0.0), (0.0, 0.0)))
    _, wave = drive.wave("fall", 7.5e-12)
    assert wave == pytest.approx([1.25, 1.25])
    with pytest.raises(ModelError):
        drive.wave("fall", 16e-12)


def test_delay_fit_returns_its_terms():
    from gadmora.model_bench import delay_fit
    slopes = (18e3, 40e3, 100e3)
    terms = (12e-9, 1.5e-6, -2e-4)
    delays = [model.delay(terms, s) for s in slopes]
    assert delay_fit(slopes, delays) == pytest.approx(terms, rel=1e-9)


@pytest.mark.parametrize("errors", [(0.1, -0.3, 0.2), (-0.3, 0.2, 0.1), (0.2, 0.1, -0.3)])
def test_worst_is_the_largest_magnitude_in_any_order(errors):
    from gadmora.model_bench import worst
    assert worst(errors) == pytest.approx(0.3)


def test_worst_of_nothing_fails():
    from gadmora.model_bench import BenchError, worst
    with pytest.raises(BenchError):
        worst([])
    with pytest.raises(BenchError):
        worst([0.1, float("nan")])


def test_parameter_file_round_trip(tmp_path):
    parameters = replace(with_half_terms(Parameters(wu=2.2e8, a0=3e4, cin=1.3e-13), delay_a=(25e-9, 1e-6, 0.0)),
                         drive=exponential_drive(0.2e-6, step=50e-9, length=2e-6))
    path = tmp_path / "parameters.json"
    model.save(parameters, path)
    assert model.load(path) == parameters


def test_ideal_parameters_round_trip_with_infinite_gain(tmp_path):
    path = tmp_path / "parameters.json"
    model.save(IDEAL, path)
    assert math.isinf(model.load(path).wu)
    assert math.isinf(model.load(path).fall.r_ramp)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        model.load(tmp_path / "absent.json")


def without(record, *keys):
    record = json.loads(json.dumps(record))
    inner = record
    for key in keys[:-1]:
        inner = inner[key]
    del inner[keys[-1]]
    return record


def changed(record, keys, value):
    record = json.loads(json.dumps(record))
    inner = record
    for key in keys[:-1]:
        inner = inner[key]
    inner[keys[-1]] = value
    return record


@pytest.mark.parametrize("garble", [
    lambda record: "not json {",
    lambda record: json.dumps(without(record, "wu")),
    lambda record: json.dumps(without(record, "fall", "a_level")),
    lambda record: json.dumps(changed(record, ["wu"], "fast")),
    lambda record: json.dumps(changed(record, ["rise", "delay_b"], [1e-8])),
    lambda record: json.dumps(changed(record, ["fall", "i_ramp"], -1e-6)),
    lambda record: json.dumps(changed(record, ["fall", "tau_ap"], -1e-9)),
    lambda record: json.dumps(changed(record, ["drive", "time"], [0.0, 1e-9])),
    lambda record: json.dumps(changed(record, ["drive", "fall"], [[0.9, "high"], [0.9, 0.9]])),
    lambda record: json.dumps({**record, "spare": 1}),
    lambda record: json.dumps([record]),
])
def test_garbled_parameter_file_fails(tmp_path, garble):
    path = tmp_path / "parameters.json"
    drive = Drive(c1=(5e-12, 15e-12), time=(0.0, 1e-6, 2e-6), fall=((0.9,) * 3,) * 2, rise=((0.8,) * 3,) * 2)
    model.save(Parameters(wu=2e8, a0=1e4, drive=drive), path)
    record = json.loads(path.read_text())
    path.write_text(garble(record))
    with pytest.raises(ModelError):
        model.load(path)


def test_sensor_out_of_range_fails():
    with pytest.raises(ModelError):
        model.timings(-1e-12, 10e-12)
    with pytest.raises(ModelError):
        model.timings(19e-12, 1e-12)


def test_finite_gain_needs_finite_bandwidth():
    with pytest.raises(ModelError):
        Parameters(a0=1e4)


def test_compose_replaces_a_deck_parameter(tmp_path, monkeypatch):
    from gadmora.model_bench import compose
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/spice/gadmora_int.sp\n.param loops = 4.5\n.control\ntran 1n 1u\n.endc\n.end\n")
    text = compose(deck, "h.spice", "n.spice", {"loops": 8, "c1": 5e-12})
    assert ".param loops=8" in text and "loops = 4.5" not in text
    assert ".param c1=5e-12" in text
    assert "gadmora_int.sp" not in text
    assert "set num_threads=1" in text
