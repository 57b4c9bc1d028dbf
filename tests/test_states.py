import math

import pytest

from leash.integrator import states

SPANS = {"fast": (0.90, 1.55), "slow": (1.00, 1.60)}


# margins against the single-pole hand formula

def test_one_pole_at_the_unity_gain_frequency_against_hand():
    # gain fu/f / sqrt(1 + (f/p)^2) with fu = p falls to 1 where x (1 + x) = 1, x = (f/p)^2:
    # f = 0.786 p, and the margin is 90 - atan(0.786) = 51.8 deg
    out = states.margins(2 * math.pi * 1e-12 * 1e8, {"ph2": 1e-12}, {"p": 1e8})
    x = (math.sqrt(5) - 1) / 2
    assert out["ph2"]["fu_hz"] == pytest.approx(1e8 * math.sqrt(x), rel=1e-6)
    assert out["ph2"]["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(math.sqrt(x))), abs=1e-4)
    assert out["ph2"]["pm_deg"] == pytest.approx(51.83, abs=0.01)


def test_crossing_far_under_the_pole_is_the_unity_gain_frequency():
    out = states.margins(2 * math.pi * 1e-12 * 1e6, {"ph2": 1e-12}, {"p": 1e9})
    assert out["ph2"]["fu_hz"] == pytest.approx(1e6, rel=1e-5)
    assert out["ph2"]["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(1e-3)), abs=1e-4)


def test_two_poles_at_three_times_the_crossing_leave_53():
    # DR-19: two poles at three times the crossing leave only 53 degrees
    assert 90 - states.lag_deg(1.0, {"a": 3.0, "b": 3.0}) == pytest.approx(53.13, abs=0.01)


@pytest.mark.parametrize("crossings", [(10e6, 40e6), (40e6, 10e6)])
def test_budget_lag_is_taken_at_the_highest_crossing(crossings):
    loop = {"ph2": {"fu_hz": crossings[0]}, "reset": {"fu_hz": crossings[1]}}
    assert states.budget_lag_deg(loop, {"p": 40e6}) == pytest.approx(45.0)


# VCMI: the greatest least margin over corners

def test_vcmi_centres_the_settled_levels_between_the_binding_ends():
    spans = {"fast": (0.90, 1.65), "slow": (1.00, 1.60)}
    ends = {"fast": (-0.10, 0.30), "slow": (-0.20, 0.20)}
    vcmi, margin = states.choose_vcmi(spans, ends)
    # slow's low end, vcmi - 0.20 - 1.00, against fast's high end, 1.65 - vcmi - 0.30
    assert vcmi in (pytest.approx(1.27), pytest.approx(1.28))
    assert margin == pytest.approx(0.07)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_vcmi_least_margin_in_both_orders(order):
    ends = {"fast": (-0.10, 0.10), "slow": (-0.10, 0.10)}
    spans = {order[0]: (1.00, 1.40), order[1]: (1.10, 1.60)}
    vcmi, margin = states.choose_vcmi(spans, ends)
    # the tighter span sets the least margin on each side: 1.20 - 0.10 - 1.10 and 1.40 - 1.20 - 0.10
    assert vcmi == pytest.approx(1.25)
    assert margin == pytest.approx(0.05)


def test_vcmi_just_past_the_margin_fails():
    spans = {"typ": (1.00, 1.49)}
    with pytest.raises(states.StatesError, match="leave the span"):
        states.choose_vcmi(spans, {"typ": (-0.20, 0.20)})
    vcmi, margin = states.choose_vcmi({"typ": (1.00, 1.50)}, {"typ": (-0.20, 0.20)})
    assert (vcmi, margin) == (pytest.approx(1.25), pytest.approx(0.05))


def test_vcmi_without_corners_fails():
    with pytest.raises(ValueError):
        states.choose_vcmi({}, {})


# VCMO: inside every span, the farthest in among those that swing enough

@pytest.mark.parametrize("spans, expected", [({"fast": (0.9, 1.5), "slow": (1.1, 1.8)}, 1.3),
                                             ({"fast": (1.1, 1.8), "slow": (0.9, 1.5)}, 1.3)])
def test_vcmo_is_centred_in_the_tightest_spans_in_both_orders(spans, expected):
    assert states.choose_vcmo(spans, lambda v: 2.0, 1.5) == pytest.approx(expected)


def test_vcmo_gives_way_to_the_swing():
    # only 1.2 V and below swing enough; the centre, 1.3 V, does not
    assert states.choose_vcmo({"typ": (0.9, 1.7)}, lambda v: 2.0 if v <= 1.2 + 1e-9 else 1.4, 1.5) == pytest.approx(1.2)


@pytest.mark.parametrize("swing, expected", [(2.71, 1.3), (2.69, 1.5)])
def test_vcmo_keeps_nine_tenths_of_the_best_swing(swing, expected):
    # 3.0 Vppd from 1.5 V up, the given swing below: nine tenths of 3.0 is 2.7
    spans = {"typ": (0.9, 1.75)}
    assert states.choose_vcmo(spans, lambda v: 3.0 if v >= 1.5 - 1e-9 else swing, 1.5) == pytest.approx(expected)


def test_vcmo_where_the_sense_tail_leaves_saturation_is_not_taken():
    # the held swing is none under 1.45 V, where the sense tail would leave saturation
    spans = {"typ": (0.9, 1.55)}
    assert states.choose_vcmo(spans, lambda v: 1.6 if v >= 1.45 - 1e-9 else 0.0, 1.5) == pytest.approx(1.45)


def test_vcmo_just_short_of_the_swing_fails():
    with pytest.raises(states.StatesError, match="swings"):
        states.choose_vcmo({"typ": (0.9, 1.7)}, lambda v: 1.499, 1.5)


def test_vcmo_without_room_fails():
    with pytest.raises(states.StatesError, match="no VCMO"):
        states.choose_vcmo({"fast": (0.9, 1.2), "slow": (1.2, 1.7)}, lambda v: 2.0, 1.5)
