import math

import pytest

from leash import compare, netlist, operating, sizing, spice


def test_hand_figures():
    predicted = sizing.first_cut_survey()["predicted"]
    # beta = 0.40 / (0.40 + 0.40 + 0.13), C_L,eff = 0.08 + 0.40 (1 - beta)
    assert predicted["beta"] == pytest.approx(0.4301, abs=1e-4)
    assert predicted["cl_eff_pf"] == pytest.approx(0.308, abs=1e-3)
    # tau = 40 ns / ln(1.6 / 0.0005)
    assert predicted["tau_ns"] == pytest.approx(40 / math.log(3200), abs=1e-3)
    assert predicted["gm1_us"] >= predicted["gm1_target_us"]
    assert predicted["iq_ua"] < 60


def test_pair_area_for_flicker():
    m1 = sizing.first_cut_survey()["devices"]["M1"]
    assert m1["w_um"] * m1["l_um"] == pytest.approx(50, rel=0.01)


def test_prediction_against_operating_point(tmp_path):
    sizes = sizing.first_cut_survey()
    path = tmp_path / "ota.spice"
    netlist.write_netlist(path, sizes)
    simulated = operating.ota_operating_point(path, "typ", tmp_path / "op")
    predicted = sizes["predicted"]
    assert compare.within(predicted["gm1_us"], simulated["gm1_us"], 0.10), (predicted, simulated)
    assert compare.within(predicted["iq_ua"], simulated["iq_ua"], 0.10), (predicted, simulated)


@pytest.mark.parametrize("predicted, simulated, inside", [
    (110.0, 100.0, True),
    (110.2, 100.0, False),       # just past 10 %
    (89.9, 100.0, False),
    (100.0, 110.0, True),        # the same pair in the other order
    (100.0, 89.0, False),
])
def test_tolerance_edges(predicted, simulated, inside):
    assert compare.within(predicted, simulated, 0.10) is inside


@pytest.mark.parametrize("predicted, simulated", [(None, 1.0), (1.0, float("nan")), ("150u", 1.0), (1.0, 0.0)])
def test_garbled_figure_fails(predicted, simulated):
    with pytest.raises(compare.CompareError):
        compare.within(predicted, simulated, 0.10)


def test_operating_point_of_broken_netlist_fails(tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text(".subckt ota VDD VSS\n.ends ota\n")
    with pytest.raises(spice.SimulationError):
        operating.ota_operating_point(path, "typ", tmp_path / "op")


def test_unknown_corner_fails():
    with pytest.raises(spice.SimulationError, match="unknown corner"):
        spice.header("nominal")


def test_corners_come_from_the_locked_limits():
    assert "mos_ss" in spice.header("slow") and "cap_wcs" in spice.header("slow")
    assert ".temp 85" in spice.header("slow") and ".param vdd=3.0" in spice.header("slow")
    assert "mos_tt" in spice.header("typ") and "cap_typ" in spice.header("typ")


@pytest.mark.parametrize("text", [None, "[[corner]\nname = 'typ'\n", "kind = 'analog'\n"])
def test_missing_or_garbled_limits_fail(tmp_path, text):
    limits = tmp_path / "limits.toml"
    if text is not None:
        limits.write_text(text)
    with pytest.raises(spice.SimulationError, match="cannot read its corners"):
        spice.header("typ", limits)
