import math
import re

import pytest

from leash import check, gmid, grid, spice
from leash.integrator import netlist as integrator_netlist
from leash.pixel import netlist as pixel_netlist
from leash.pixel import sizing as pixel
from leash.pixel import topology
from conftest import ROOT, built_sizes


@pytest.fixture(scope="module")
def sizes():
    return grid.read_sizes(built_sizes())


@pytest.fixture(scope="module")
def document():
    return check.run(ROOT / "specs" / "readout.toml", out=lambda text: None)


# endpoint INL, the sizing's and the follower bench's reading

def test_endpoint_inl_by_hand():
    # the line through the ends passes 0.25 at the middle; 10 mV off it over a 0.5 V span is 2 %
    assert pixel.endpoint_inl_pct([0.0, 0.5, 1.0], [0.0, 0.26, 0.5]) == pytest.approx(2.0)
    assert pixel.endpoint_inl_pct([0.0, 0.5, 1.0], [0.5, 0.24, 0.0]) == pytest.approx(2.0)


@pytest.mark.parametrize("inputs, outputs", [
    ([0.0, 0.5, 1.0], [0.0, 0.5]),
    ([0.0, 1.0], [0.0, 1.0]),
    ([0.0, 0.5, 1.0], [0.3, 0.3, 0.3]),
], ids=["unequal", "two-points", "flat"])
def test_endpoint_inl_refuses_garbled_curves(inputs, outputs):
    with pytest.raises(pixel.PixelError):
        pixel.endpoint_inl_pct(inputs, outputs)


# targets, each just past its limit

def curves(gain=0.9, inl=0.1):
    return {"slow": {"gain": 0.9, "inl_pct": 0.1}, "typ": {"gain": gain, "inl_pct": inl}}


def test_targets_met_at_their_limits():
    assert pixel.meets_targets(curves(gain=pixel.GAIN_TARGET, inl=pixel.INL_TARGET_PCT))


@pytest.mark.parametrize("gain, inl", [
    (pixel.GAIN_TARGET - 1e-6, 0.1),
    (0.9, pixel.INL_TARGET_PCT + 1e-6),
], ids=["gain", "inl"])
def test_targets_missed_just_past_their_limits(gain, inl):
    assert not pixel.meets_targets(curves(gain=gain, inl=inl))


@pytest.mark.parametrize("values, greatest, pick", [
    ({"slow": 1.0, "fast": 2.0}, True, "fast"),
    ({"slow": 2.0, "fast": 1.0}, True, "slow"),
    ({"slow": 1.0, "fast": 2.0}, False, "slow"),
    ({"slow": 2.0, "fast": 1.0}, False, "fast"),
])
def test_worst_corner_in_either_order(values, greatest, pick):
    assert pixel.worst_of(values, greatest) == (pick, values[pick])


def test_sizing_refuses_a_missing_corner(document):
    tables = gmid.load(ROOT / "build" / "gmid", corners=["typ", "slow"])
    with pytest.raises(pixel.PixelError, match="tables for slow, typ"):
        pixel.size(document, tables, 0.5, log=lambda text: None)


def test_settling_by_hand():
    # 4 uA into 1.5 pF with 32 uS: tau 46.875 ns, linear from 0.125 V of a 0.8 V step, slewing
    # 0.675 V at 2.667 V/us for 253.125 ns
    figures = pixel.settling(1.5, 4e-6, 32e-6, 0.8)
    assert figures["tau_ns"] == pytest.approx(46.875)
    assert figures["slew_ns"] == pytest.approx(253.125)
    assert figures["error_500ns_pct"] == pytest.approx(100 * 0.125 / 0.8 * math.exp(-246.875 / 46.875))
    assert figures["settle_ns"] == pytest.approx(253.125 + 46.875 * math.log(0.125 / (2.5e-4 * 0.8)))


# the built sizes

def test_every_size_on_the_grid_and_the_column_current_under_its_row(sizes):
    column = sizes["pixel_column"]
    assert sorted(column["devices"]) == sorted(topology.devices())
    assert column["icol_ua"] + column["ibias_ua"] <= 10.0
    assert column["devices"]["MCS"]["w_um"] == pytest.approx(pixel.MIRROR_RATIO * column["devices"]["MB"]["w_um"])
    for corner, predicted in column["predicted"].items():
        assert predicted["gain"] >= pixel.GAIN_TARGET, corner
        assert predicted["inl_pct"] <= pixel.INL_TARGET_PCT, corner
        assert predicted["settle_ns"] <= 1e3 * 1.0, corner


def test_built_netlist_is_the_sizes(sizes):
    path = ROOT / "build" / "survey" / "netlist" / "pixel_column.spice"
    assert path.read_text() == pixel_netlist.pixel_column_subckt(sizes), f"{path} is older than its sizes.json"
    text = path.read_text()
    assert re.search(r"^\.subckt pixel_column (.*)$", text, re.M).group(1).split() == topology.PORTS
    for i in range(topology.PIXELS):
        assert re.search(rf"^XMSEL{i} X{i} RS{i} COL VSS sg13_hv_nmos ", text, re.M)
        assert re.search(rf"^XMRST{i} PD{i} RSTB{i} VDD VDD sg13_hv_pmos ", text, re.M)
        assert re.search(rf"^XCPD{i} PD{i} VSS cap_cmim ", text, re.M)


def test_netlist_without_pixel_part_fails(tmp_path, sizes):
    bare = {k: v for k, v in sizes.items() if k != "pixel_column"}
    with pytest.raises(Exception, match="pixel_column"):
        pixel_netlist.write_pixel_column(tmp_path / "pixel_column.spice", bare)


# levels that the benches take

def evaluate(expression, vdd):
    python = re.sub(r"\(vdd < (\S+) \? (\S+) : ", r"(\2 if vdd < \1 else ", expression.strip("{}"))
    return eval(python, {"vdd": vdd})


def test_by_supply_picks_each_corner_in_either_order():
    values = [(3.6, 2.3), (3.0, 1.7), (3.3, 2.0)]
    for ordered in (values, list(reversed(values))):
        expression = integrator_netlist.by_supply(ordered)
        assert [evaluate(expression, vdd) for vdd in (3.0, 3.3, 3.6)] == [1.7, 2.0, 2.3]


def test_levels_carry_the_column_levels(sizes):
    text = (ROOT / "build" / "survey" / "netlist" / "levels.spice").read_text()
    for name, key in (("col_rst", "reset_v"), ("col_sig", "signal_v")):
        expression = re.search(rf"^\.param {name}=(\S+ .*)$", text, re.M).group(1)
        for corner, predicted in sizes["pixel_column"]["predicted"].items():
            assert evaluate(expression, predicted["vdd"]) == pytest.approx(predicted[key], abs=1e-4), corner


@pytest.mark.parametrize("bench", ["integrator_settling.sp", "integrator_supply.sp", "integrator_probe.sp",
                                   "integrator_noise.sp", "integrator_kick.sp"])
def test_integrator_benches_take_the_column_level(bench):
    text = (ROOT / "benches" / bench).read_text()
    assert "{col_rst}" in text
    assert not re.search(r"vin=2\.17|1\.873|2\.482", text)


# the sizing against a second simulation, at the slow corner that binds gain and settling

@pytest.fixture(scope="module")
def column_netlist(sizes, tmp_path_factory):
    path = tmp_path_factory.mktemp("pixel") / "pixel_column.spice"
    pixel_netlist.write_pixel_column(path, sizes)
    return path


def test_follower_prediction_against_the_bench(sizes, column_netlist, tmp_path):
    figures = spice.bench(ROOT / "benches" / "pixel_follower.sp", "slow", [column_netlist], tmp_path)
    predicted = sizes["pixel_column"]["predicted"]["slow"]
    assert figures["reset_v"] == pytest.approx(predicted["reset_v"], abs=0.04)
    assert figures["signal_v"] == pytest.approx(predicted["signal_v"], abs=0.04)
    assert figures["gain"] == pytest.approx(predicted["gain"], abs=0.01)
    assert predicted["inl_pct"] / 1.5 <= figures["inl_pct"] <= predicted["inl_pct"] * 1.5


def test_settling_prediction_against_the_bench(sizes, column_netlist, tmp_path):
    figures = spice.bench(ROOT / "benches" / "pixel_column.sp", "slow", [column_netlist], tmp_path)
    predicted = sizes["pixel_column"]["predicted"]["slow"]["error_500ns_pct"]
    assert predicted / 1.5 <= figures["settle_error_500ns_pct"] <= predicted * 1.5
    assert figures["settle_error_1us_pct"] < 0.1
