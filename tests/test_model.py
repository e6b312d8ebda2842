# ============================================================================
# test_model.py            Known answers of the timing model
# ============================================================================
import json
import math

import pytest

from gadmora import inversion, model
from gadmora.model import IDEAL, ModelError, Parameters

C1, C2 = 7e-12, 13e-12


def with_table(name, value, **others):
    return Parameters(**{name: (value, value, value)}, **others)


def test_zero_terms_give_closed_forms():
    for c1 in (5e-12, 10e-12, 15e-12):
        expected = inversion.timings(c1, 20e-12 - c1)
        assert model.timings(c1, 20e-12 - c1) == pytest.approx(expected, rel=1e-15)


def test_comparator_b_delay_moves_t2_alone():
    t1, t2 = model.timings(C1, C2)
    late_t1, late_t2 = model.timings(C1, C2, with_table("delay_b", 10e-9))
    assert late_t1 == pytest.approx(t1, rel=1e-15)
    assert late_t2 - t2 == pytest.approx(10e-9, rel=1e-9)


def test_comparator_a_delay_is_a_type():
    t1, t2 = model.timings(C1, C2)
    late_t1, late_t2 = model.timings(C1, C2, with_table("delay_a", 10e-9))
    assert late_t1 - t1 == pytest.approx(20e-9, rel=1e-9)
    assert late_t2 - t2 == pytest.approx(10e-9, rel=1e-9)


def test_leads_advance():
    t1, t2 = model.timings(C1, C2)
    early_t1, early_t2 = model.timings(C1, C2, with_table("lead_b", -30e-9))
    assert (early_t1, early_t2 - t2) == pytest.approx((t1, -30e-9), rel=1e-9)


def test_integrator_lag_known_answer():
    parameters = Parameters(wu=1e8, cin=0.0)
    # tau = (C1 + C2)/(C2 wu) = 20 ns at C1 = C2 = 10 pF
    assert model.integrator_lag(10e-12, 10e-12, parameters) == pytest.approx((40e-9, 40e-9))


def test_virtual_ground_scales_the_ramp_from_level_to_level():
    # the slope and the jump both fall by 1/(1 + eps), so each ramp takes
    # (1 + eps) times its travel between fixed levels over the ideal slope:
    # 2*K1*Vd for T1 and (K1 - 1)*Vd for T2, over s = Vd/(R7*C2)
    parameters = Parameters(wu=1e8)
    share = 1 / (parameters.rx * C2 * parameters.wu)
    d1, d2 = model.virtual_ground(C1, C2, parameters)
    assert d1 == pytest.approx(share * 2 * parameters.k1 * parameters.r7 * C2, rel=1e-12)
    assert d2 == pytest.approx(share * (parameters.k1 - 1) * parameters.r7 * C2, rel=1e-12)
    assert model.virtual_ground(C1, C2, IDEAL) == (0.0, 0.0)


def test_dc_gain_vanishes_at_high_gain_and_lengthens_at_low():
    assert model.dc_gain(C1, C2, Parameters(a0=1e9)) == pytest.approx((0.0, 0.0), abs=1e-12)
    low = model.dc_gain(C1, C2, Parameters(a0=100.0))
    assert low[0] != 0.0 and low[1] != 0.0


def test_offset_sign_shows_in_the_halves():
    plus = model.half_timings(C1, C2, Parameters(vos_a=1e-3))
    minus = model.half_timings(C1, C2, Parameters(vos_a=-1e-3))
    assert plus[0] > plus[1]
    assert minus[0] < minus[1]
    assert plus == pytest.approx(minus[::-1], rel=1e-12)
    assert sum(plus) / 2 == pytest.approx(model.timings(C1, C2)[1], rel=1e-12)


def test_tabled_terms_are_exact_at_their_points():
    parameters = Parameters(delay_b=(12e-9, 15e-9, 20e-9))
    for c1, value in zip(parameters.c1_points, parameters.delay_b):
        assert model.tabled(parameters, "delay_b", c1) == pytest.approx(value, rel=1e-9)


def test_parameter_file_round_trip(tmp_path):
    parameters = Parameters(wu=2.2e8, a0=3e4, cin=1.3e-13, delay_a=(25e-9, 22e-9, 21e-9))
    path = tmp_path / "parameters.json"
    model.save(parameters, path)
    assert model.load(path) == parameters


def test_ideal_parameters_round_trip_with_infinite_gain(tmp_path):
    path = tmp_path / "parameters.json"
    model.save(IDEAL, path)
    assert math.isinf(model.load(path).wu)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        model.load(tmp_path / "absent.json")


@pytest.mark.parametrize("garble", [
    lambda record: "not json {",
    lambda record: json.dumps({k: v for k, v in record.items() if k != "wu"}),
    lambda record: json.dumps({**record, "wu": "fast"}),
    lambda record: json.dumps({**record, "delay_b": [1e-8]}),
    lambda record: json.dumps({**record, "spare": 1}),
    lambda record: json.dumps([record]),
])
def test_garbled_parameter_file_fails(tmp_path, garble):
    path = tmp_path / "parameters.json"
    model.save(Parameters(wu=2e8), path)
    record = json.loads(path.read_text())
    path.write_text(garble(record))
    with pytest.raises(ModelError):
        model.load(path)


def test_sensor_out_of_range_fails():
    with pytest.raises(ModelError):
        model.timings(-1e-12, 10e-12)
    with pytest.raises(ModelError):
        model.timings(19e-12, 1e-12)


def test_split_makes_the_front_end_exact():
    from gadmora.model_bench import split
    r7, vd, c1 = 64e3, 0.04, 10e-12
    t1, t2 = model.closed_forms(c1, 20e-12 - c1, Parameters(r7=r7, vd=vd))
    terms = dict(length=t1 - 100e-9, t2=t2 - 30e-9, delay_a=20e-9, delay_b=15e-9, lead_b=-10e-9)
    split(terms, c1, r7, vd)
    assert terms["lead_a"] == pytest.approx(-70e-9)
    assert terms["drive"] == pytest.approx(15e-9)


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
