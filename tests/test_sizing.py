import copy
import math

import pytest

from leash import compare, gmid, grid, spice
from leash.ota import netlist as ota_netlist
from leash.ota import operating
from leash.integrator import settling
from leash.ota import sizing
from conftest import ROOT, built_sizes

CONFIGS = ("survey", "slow_scan")
CORNERS = ("typ", "slow", "fast")
CURRENT_LIMIT_UA = {"survey": 60.0, "slow_scan": 30.0}


def built(config):
    return grid.read_sizes(built_sizes(config))


@pytest.fixture(scope="module")
def sizes():
    return {config: built(config) for config in CONFIGS}


# settling of one capacitor set by hand (DR-1 of the design review)

CS, CF, CP, CL = 0.40, 0.40, 0.13, 0.08      # pF
GM = 154e-6
STEP_V = 0.25
NO_SLEW_TAIL_A = 1e-3                        # 3.2 V/ns against the 0.08 V/ns the step needs


def by_hand():
    beta = CF / (CF + CS + CP)
    cl_eff = CL + CF * (1 - beta)
    summing = CS / (CS + CP + CF * CL / (CF + CL))
    k = 1 + summing * CF / (CF + CL) * CF / CS
    tau_ns = cl_eff * 1e-12 / (beta * GM) / (1 - 0.05) * 1e9
    return {"beta": beta, "cl_eff_pf": cl_eff, "k": k, "tau_ns": tau_ns}


def test_hand_figures_of_the_capacitor_set():
    hand = by_hand()
    # 0.40 / 0.93; 0.08 + 0.40 x 0.5699; 1 + 0.6704 x 0.8333; 0.3080 pF / 66.24 uS / 0.95
    assert hand["beta"] == pytest.approx(0.43011, abs=1e-5)
    assert hand["cl_eff_pf"] == pytest.approx(0.30796, abs=1e-5)
    assert hand["k"] == pytest.approx(1.55866, abs=1e-5)
    assert hand["tau_ns"] == pytest.approx(4.8941, abs=1e-4)


def test_initial_error_against_hand():
    assert settling.initial_error(CS, CF, CP, CL) == pytest.approx(by_hand()["k"], rel=1e-3)


@pytest.mark.parametrize("figure", ["beta", "cl_eff_pf", "k", "tau_ns"])
def test_settling_against_hand(figure):
    settled = settling.figures(CS, CF, CP, CL, GM * 1e6, NO_SLEW_TAIL_A * 1e6, 40.0, STEP_V)
    assert settled[figure] == pytest.approx(by_hand()[figure], rel=1e-3)


def test_error_at_the_window_without_slewing():
    hand = by_hand()
    slew_v_per_ns = NO_SLEW_TAIL_A / (hand["cl_eff_pf"] * 1e-12) * 1e-9
    assert hand["k"] * STEP_V / hand["tau_ns"] < slew_v_per_ns / 10
    settled = settling.figures(CS, CF, CP, CL, GM * 1e6, NO_SLEW_TAIL_A * 1e6, 40.0, STEP_V)
    expected = hand["k"] * math.exp(-40.0 / hand["tau_ns"]) * 100
    assert settled["error_pct"] == pytest.approx(expected, rel=1e-3)


def test_window_of_the_survey_estimate():
    # the survey estimate of the LEASH architecture, Sizing: tau <= 40 ns / ln(1.6 / 0.0005) = 4.95 ns
    hand = by_hand()
    assert 40 / math.log(1.6 / 0.0005) == pytest.approx(4.95, abs=0.01)
    assert hand["tau_ns"] <= 4.95
    window = hand["tau_ns"] * math.log(hand["k"] / 0.0005)
    assert window <= 40.0 and window == pytest.approx(40.0, rel=0.03), window


# worst corner

class FakeTable:
    def __init__(self, corner, value):
        self.corner, self.value = corner, value


@pytest.mark.parametrize("greatest", [True, False])
@pytest.mark.parametrize("values", [{"slow": 2.0, "fast": 1.0}, {"slow": 1.0, "fast": 2.0}])
def test_worst_corner_in_both_orders(values, greatest):
    expected = (max if greatest else min)(values, key=values.get)
    for order in (("slow", "fast"), ("fast", "slow")):
        tables = {name: FakeTable(name, values[name]) for name in order}
        assert gmid.worst(tables, lambda table: table.value, greatest) == (expected, values[expected])


@pytest.mark.parametrize("config", CONFIGS)
@pytest.mark.parametrize("figure, greatest", sizing.BINDING)
def test_binding_corner_is_the_worst_prediction(sizes, config, figure, greatest):
    chosen = sizes[config]
    predicted = {corner: figures[figure] for corner, figures in chosen["predicted"].items()}
    binding = chosen["binding"][figure]
    worst = (max if greatest else min)(predicted.values())
    assert predicted[binding] == worst, f"{config} {figure}: binding {binding}, predicted {predicted}"


# halved-pair fault

def test_halve_pair_halves_only_the_pair(sizes):
    clean = sizes["survey"]
    kept = copy.deepcopy(clean)
    halved = sizing.halve_pair(clean)
    assert clean == kept
    assert halved["capacitors"] == clean["capacitors"]
    for name, device in clean["devices"].items():
        if name in ("M1", "M2"):
            changed = halved["devices"][name]
            assert changed["w_um"] == pytest.approx(device["w_um"] / 2, abs=device["ng"] * grid.GRID_NM * 1e-3)
            assert changed["w_um"] < device["w_um"]
            assert {k: v for k, v in changed.items() if k != "w_um"} == {k: v for k, v in device.items() if k != "w_um"}
        else:
            assert halved["devices"][name] == device, name
    grid.check_sizes(halved)


@pytest.mark.parametrize("corner", CORNERS)
def test_halved_gain_below_clean_gain(sizes, corner):
    predicted = sizes["survey"]["predicted"][corner]
    assert predicted["halved_dc_gain_db"] < predicted["dc_gain_db"], predicted


@pytest.mark.parametrize("low, high", [(70.0, 67.0), (67.0, 70.0)])
def test_gain_at_ends_takes_the_lower_end_in_either_order(low, high, monkeypatch):
    # a stand-in gain per summing-node level: VCMI less and plus a quarter of the 1 V swing
    document = {"pixel": {"signal_swing_v": 1.0}}
    sizes = {"levels": {"vcmi": 1.2, "vcmo": 1.4}}
    by_level = {0.95: low, 1.45: high}
    monkeypatch.setattr(sizing, "gain_at", lambda sizes, table, vdd, vcmi: by_level[round(vcmi, 6)])
    assert sizing.gain_at_ends(sizes, None, 3.3, document) == 67.0


# both configurations

@pytest.mark.parametrize("config", CONFIGS)
def test_every_size_on_the_grid(sizes, config):
    grid.check_sizes(sizes[config])
    side = sizes[config]["capacitors"]["unit_side_um"]
    grid.check_mim("unit capacitor", side, side)


def test_slow_scan_pair_area_at_least_survey(sizes):
    area = {config: sizes[config]["devices"]["M1"]["w_um"] * sizes[config]["devices"]["M1"]["l_um"]
            for config in CONFIGS}
    assert area["slow_scan"] >= area["survey"] - 1e-9, area


@pytest.mark.parametrize("config", CONFIGS)
def test_predicted_current_under_the_row(sizes, config):
    assert sizing.limits(config)["quiescent_current"]["max"] == CURRENT_LIMIT_UA[config]
    currents = {corner: figures["iq_ua"] for corner, figures in sizes[config]["predicted"].items()}
    assert sorted(currents) == sorted(CORNERS)
    assert max(currents.values()) < CURRENT_LIMIT_UA[config], currents


@pytest.mark.parametrize("text", [
    None,
    "[[spec]\nname = 'dc_gain'\n",
    "kind = 'analog'\n",
    "spec = 3\n",
    "[[spec]]\nmin = 60\n",
])
def test_missing_or_garbled_limits_stop_the_sizing(tmp_path, monkeypatch, text):
    (tmp_path / "signoff").mkdir()
    if text is not None:
        (tmp_path / "signoff" / "integrator_survey.limits.toml").write_text(text)
    monkeypatch.setattr(sizing, "ROOT", tmp_path)
    with pytest.raises(sizing.SizingError, match="cannot read its rows"):
        sizing.limits("survey")


# second simulation: the predictions against the built netlist's operating point

RELATIVE = {"gm1_us": 0.03, "iq_ua": 0.03}
ABSOLUTE_V = {"v_tail": 0.030, "v_x1": 0.030, "v_vbnc": 0.030, "v_vbpc": 0.030, "v_cmfb": 0.030}


@pytest.fixture(scope="module")
def schematic_bias(sizes, tmp_path_factory):
    path = ROOT / "build" / "survey" / "netlist" / "ota.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make netlist before the tests")
    assert path.read_text() == ota_netlist.ota_subckt(sizes["survey"]), f"{path} is older than its sizes.json"
    runs = {}

    def bias(corner):
        if corner not in runs:
            runs[corner] = operating.ota_bias(path, corner, tmp_path_factory.mktemp(f"bias_{corner}"))
        return runs[corner]
    return bias


@pytest.mark.parametrize("corner", ["slow", "fast"])
@pytest.mark.parametrize("figure", list(RELATIVE) + list(ABSOLUTE_V))
def test_prediction_against_operating_point(sizes, schematic_bias, corner, figure):
    predicted = sizes["survey"]["predicted"][corner][figure]
    simulated = schematic_bias(corner)[figure]
    if figure in RELATIVE:
        assert compare.within(predicted, simulated, RELATIVE[figure]), (
            f"{corner} {figure}: predicted {predicted:.4g}, simulated {simulated:.4g} "
            f"({predicted / simulated - 1:+.2%})")
    else:
        assert abs(predicted - simulated) <= ABSOLUTE_V[figure], \
            f"{corner} {figure}: predicted {predicted:.4f} V, simulated {simulated:.4f} V"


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


# step 7's CMFB figures (DR-23)

FIT = {"cm_lag_budget_deg": 20.0, "cm_fu_ph2_mhz": 7.0, "sense_range_v": 0.40, "sense_tail_v": 0.10}
LEAST_SPEED_MHZ = 6.0


@pytest.mark.parametrize("key, value", [("cm_lag_budget_deg", 23.01), ("cm_fu_ph2_mhz", 5.99),
                                        ("sense_range_v", 0.3699), ("sense_tail_v", 0.0499)])
@pytest.mark.parametrize("first", [True, False])
def test_cmfb_just_past_each_limit_at_either_corner(key, value, first):
    # one corner just past the limit, the other well inside; the need is 0.37 V
    bad = dict(FIT, **{key: value})
    figures = {"fast": bad, "slow": FIT} if first else {"fast": FIT, "slow": bad}
    meets, picks = sizing.cmfb_meets(figures, 0.37, LEAST_SPEED_MHZ)
    assert not meets
    assert picks[key] == ("fast" if first else "slow", value)


def test_cmfb_at_each_limit_meets():
    at = {"cm_lag_budget_deg": 23.0, "cm_fu_ph2_mhz": 6.0, "sense_range_v": 0.37, "sense_tail_v": 0.05}
    assert sizing.cmfb_meets({"typ": at, "slow": FIT}, 0.37, LEAST_SPEED_MHZ)[0]


def test_cmfb_garbled_figures_fail():
    with pytest.raises(KeyError):
        sizing.cmfb_meets({"typ": {"cm_lag_budget_deg": 20.0}}, 0.37, LEAST_SPEED_MHZ)


def test_sense_need_by_hand(sizes):
    # 1.2 of a quarter of the 1.2 Vppd row, plus 3 sigma of the sense pair's VT offset
    mc = sizes["survey"]["devices"]["MC1"]
    offset = math.sqrt(2) * 0.007 / math.sqrt(mc["w_um"] * mc["l_um"])
    assert sizing.sense_need(sizes["survey"], "survey") == pytest.approx(1.2 * 1.2 / 4 + 3 * offset, rel=1e-9)


@pytest.mark.parametrize("config", CONFIGS)
def test_built_sense_pairs_meet_step_7(sizes, config):
    predicted = sizes[config]["predicted"]
    need = sizing.sense_need(sizes[config], config)
    assert min(p["sense_range_v"] for p in predicted.values()) >= need
    assert min(p["sense_tail_v"] for p in predicted.values()) >= 0.05


@pytest.mark.parametrize("corner", CORNERS)
def test_held_swing_ends_within_the_sense_range(sizes, corner):
    # the sense pairs see half the differential output each; the swing's search steps by 0.05 V
    p = sizes["survey"]["predicted"][corner]
    assert p["held_swing_vppd"] <= 4 * p["sense_range_v"] + 1e-9
    assert p["held_swing_vppd"] <= p["swing_vppd"] + 1e-9


def test_cm_drop_row_from_the_design(sizes):
    # the row's bound is the least room under the lower output at the swing row's ends, rounded down
    import tomllib
    rows = tomllib.loads((ROOT / "signoff/integrator_survey.toml").read_text())["spec"]
    bound = next(row["max"] for row in rows if row["name"] == "output_cm_drop")
    room = min(p["cm_drop_room_v"] for p in sizes["survey"]["predicted"].values())
    assert room - 0.01 < bound <= room
