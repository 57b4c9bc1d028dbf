import re

import pytest

from leash import grid, spice
from leash.ota import netlist as ota_netlist
from conftest import ROOT, built_sizes, row_max

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "ota.spice"
    ota_netlist.write_netlist(path, grid.read_sizes(built_sizes()))
    return path


def span_at_limit(points, limit=60.0):
    """Span of differential output around zero where the gain stays at or above the limit; a side
    whose gain never falls under the limit within the points raises."""
    points = sorted(points)
    centre = min(range(len(points)), key=lambda i: abs(points[i][0]))
    if points[centre][1] < limit:
        return 0.0
    ends = []
    for direction in (-1, 1):
        i = centre
        while 0 <= i + direction < len(points) and points[i + direction][1] >= limit:
            i += direction
        (v_in, g_in), edge = points[i], i + direction
        if not 0 <= edge < len(points):
            raise ValueError(f"the gain stays at or above {limit} dB up to the sweep's end at {v_in} V")
        v_out, g_out = points[edge]
        ends.append(v_in + (v_out - v_in) * (g_in - limit) / (g_in - g_out))
    return ends[1] - ends[0]


def test_span_at_limit_by_hand():
    points = [(-0.2, 50.0), (-0.1, 70.0), (0.0, 80.0), (0.1, 65.0), (0.2, 55.0)]
    # low end 0.05 past -0.1, high end 0.05 past 0.1
    assert span_at_limit(points) == pytest.approx(0.3)
    assert span_at_limit(list(reversed(points))) == pytest.approx(0.3)
    assert span_at_limit([(-0.1, 70.0), (0.0, 59.9), (0.1, 70.0)]) == 0.0


@pytest.mark.parametrize("points", [
    [(-0.2, 50.0), (-0.1, 70.0), (0.0, 80.0), (0.1, 65.0), (0.2, 60.0)],      # high side at the limit
    [(-0.2, 60.1), (-0.1, 70.0), (0.0, 80.0), (0.1, 65.0), (0.2, 55.0)],      # low side just above
])
def test_span_reaching_the_sweep_end_fails(points):
    with pytest.raises(ValueError, match="sweep's end"):
        span_at_limit(points)


def test_swing_bench_against_fine_sweep(schematic, tmp_path):
    figure = spice.bench(ROOT / "benches/ota_swing.sp", "typ", schematic, tmp_path / "bench")
    deck = spice.bench_deck(ROOT / "tests/cases/swing_fine.sp", "typ", schematic)
    printed = spice.run_text(deck, tmp_path / "fine")
    points = [(float(t), float(g)) for t, g in re.findall(r"^sweep (\S+) (\S+)$", printed, re.M)]
    assert len(points) == 421
    fine = span_at_limit(points)
    assert figure["linear_swing_vppd"] == pytest.approx(fine, abs=0.02)


def test_supply_bench_against_device_currents(schematic, tmp_path):
    # the sinks' drain currents plus IBIAS, summed device by device
    from leash.ota import operating
    figure = spice.bench(ROOT / "benches/ota_supply.sp", "typ", schematic, tmp_path / "bench")
    point = operating.ota_operating_point(schematic, "typ", tmp_path / "op")
    assert figure["iq_ua"] == pytest.approx(point["sinks_ua"], rel=1e-3)


def test_gain_bench_takes_the_lower_end_in_either_order(schematic, tmp_path):
    text = (ROOT / "benches/ota_gain.sp").read_text()
    assert text.count("alterparam offset = -0.25") == 1 and text.count("alterparam offset = 0.25") == 1
    swapped = tmp_path / "swapped.sp"
    swapped.write_text(text.replace("alterparam offset = -0.25", "alterparam offset = @HIGH@")
                       .replace("alterparam offset = 0.25", "alterparam offset = -0.25")
                       .replace("alterparam offset = @HIGH@", "alterparam offset = 0.25")
                       .replace("dc_gain_low_db", "@").replace("dc_gain_high_db", "dc_gain_low_db")
                       .replace("@", "dc_gain_high_db"))
    for deck, folder in ((ROOT / "benches/ota_gain.sp", "as_is"), (swapped, "swapped")):
        figures = spice.bench(deck, "slow", schematic, tmp_path / folder)
        assert figures["dc_gain_db"] == min(figures["dc_gain_low_db"], figures["dc_gain_high_db"])
        assert figures["dc_gain_low_db"] != pytest.approx(figures["dc_gain_high_db"], abs=0.5)


# input-range bench, on a stand-in OTA whose gain is a table of the input common mode

STANDIN = ROOT / "tests/cases/ota_gain_standin.spice"
TABLE = "-1, 40, 0.35, 40, 0.4, 59.95, 0.5, 60.05, 1.4, 60.05, 1.5, 59.95, 1.55, 40, 4, 40"


def standin(tmp_path, table=TABLE):
    text = STANDIN.read_text()
    assert text.count(TABLE) == 1
    path = tmp_path / "ota.spice"
    path.write_text(text.replace(TABLE, table))
    return path


def input_range(tmp_path, table=TABLE):
    return spice.bench(ROOT / "benches/ota_input_range.sp", "typ", standin(tmp_path, table), tmp_path / "run")


def test_input_range_stops_just_past_the_limit(tmp_path):
    # 0.4 V and 1.5 V lie 0.05 dB under 60 dB, 0.5 V and 1.4 V 0.05 dB over
    figures = input_range(tmp_path)
    assert figures["icmr_low_v"] == pytest.approx(0.5, abs=1e-9)
    assert figures["icmr_high_v"] == pytest.approx(1.4, abs=1e-9)


def test_input_range_moves_with_each_edge(tmp_path):
    # the low end a level higher, the high end a level lower
    figures = input_range(tmp_path, "-1, 40, 0.45, 40, 0.5, 59.95, 0.6, 60.05, 1.3, 60.05, 1.4, 59.95, 1.45, 40, 4, 40")
    assert figures["icmr_low_v"] == pytest.approx(0.6, abs=1e-9)
    assert figures["icmr_high_v"] == pytest.approx(1.3, abs=1e-9)


@pytest.mark.parametrize("table, says", [
    ("-1, 40, 0.35, 40, 0.4, 59.95, 1.5, 59.95, 1.55, 40, 4, 40", "error: the gain at the nominal input common mode"),
    ("-1, 60.05, 1.4, 60.05, 1.5, 59.95, 1.55, 40, 4, 40", "error: the gain stays at or above 60 dB to the sweep's end"),
    ("-1, 40, 0.35, 40, 0.4, 59.95, 0.5, 60.05, 4, 60.05", "error: the gain stays at or above 60 dB to the sweep's end"),
], ids=["centre-under", "low-end-open", "high-end-open"])
def test_input_range_without_an_edge_fails(table, says, tmp_path):
    with pytest.raises(spice.SimulationError):
        input_range(tmp_path, table)
    log = (tmp_path / "run" / "run.log").read_text()
    assert says in log
    assert not re.search(r"^\s*icmr_", log, re.M)


def test_input_range_without_the_ota_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.bench(ROOT / "benches/ota_input_range.sp", "typ", [], tmp_path / "run")


def test_swing_bench_fails_when_the_gain_holds_to_the_sweeps_end(tmp_path):
    # the stand-in's gain does not depend on the output swing
    with pytest.raises(spice.SimulationError):
        spice.bench(ROOT / "benches/ota_swing.sp", "typ", standin(tmp_path), tmp_path / "run")
    log = (tmp_path / "run" / "run.log").read_text()
    assert "error: the gain stays at or above 60 dB" in log
    assert not re.search(r"^\s*linear_swing_vppd", log, re.M)


# the swing bench's common-mode figures

SWING_STANDIN = ROOT / "tests/cases/ota_swing_standin.spice"
POINT = re.compile(r"^point: vod (\S+) gain (\S+) outp (\S+) outn (\S+) cm (\S+) cmfb (\S+)$", re.M)


def swing_standin(tmp_path, k):
    text = SWING_STANDIN.read_text()
    assert text.count(".param k=-0.1183") == 1
    path = tmp_path / "ota.spice"
    path.write_text(text.replace(".param k=-0.1183", f".param k={k}"))
    return path


def common_mode_by_hand(log):
    """cm_drop_v and cm_rise_v from the bench's point lines: each point's common mode from its two
    outputs, against the first point's (zero), over the points at or above 60 dB."""
    points = [tuple(map(float, match)) for match in POINT.findall(log)]
    assert points and points[0][0] == 0
    rest = (points[0][2] + points[0][3]) / 2
    inside = [(outp + outn) / 2 - rest for vod, gain, outp, outn, cm, cmfb in points[1:] if gain >= 60]
    return max([0.0] + [-d for d in inside]), max([0.0] + inside)


@pytest.mark.parametrize("k, drop", [(-0.1183, 0.0805), (-0.1168, 0.0795)], ids=["past", "within"])
def test_cm_drop_just_past_and_within_the_row(k, drop, tmp_path):
    # the stand-in's last step inside the swing is at 0.825 V, where K 0.825^2 is the drop
    figures = spice.bench(ROOT / "benches/ota_swing.sp", "typ", swing_standin(tmp_path, k), tmp_path / "run")
    assert figures["linear_swing_vppd"] == pytest.approx(1.65, abs=0.01)
    assert figures["cm_drop_v"] == pytest.approx(drop, abs=3e-4)
    assert (figures["cm_drop_v"] > row_max("output_cm_drop")) == (k == -0.1183)
    assert figures["cm_rise_v"] == 0 and figures["cm_departure_v"] == figures["cm_drop_v"]


def test_cm_rise_is_not_a_drop(tmp_path):
    figures = spice.bench(ROOT / "benches/ota_swing.sp", "typ", swing_standin(tmp_path, 0.1183), tmp_path / "run")
    assert figures["cm_drop_v"] == 0
    assert figures["cm_rise_v"] == pytest.approx(0.0805, abs=3e-4)
    assert figures["cm_departure_v"] == figures["cm_rise_v"]


def test_swing_bench_without_the_cmfb_node_fails(tmp_path):
    path = swing_standin(tmp_path, -0.1183)
    path.write_text(path.read_text().replace("R6 cmfb 0 1k\n", ""))
    with pytest.raises(spice.SimulationError):
        spice.bench(ROOT / "benches/ota_swing.sp", "typ", path, tmp_path / "run")
    assert not re.search(r"^\s*cm_drop_v", (tmp_path / "run" / "run.log").read_text(), re.M)


def test_cm_figures_against_the_sweeps_node_voltages(schematic, tmp_path):
    figures = spice.bench(ROOT / "benches/ota_swing.sp", "typ", schematic, tmp_path / "bench")
    drop, rise = common_mode_by_hand((tmp_path / "bench" / "run.log").read_text())
    assert figures["cm_drop_v"] == pytest.approx(drop, abs=2e-5)
    assert figures["cm_rise_v"] == pytest.approx(rise, abs=2e-5)
    assert figures["cm_departure_v"] == max(figures["cm_drop_v"], figures["cm_rise_v"])


def test_sense_bench_against_the_sizing(schematic, tmp_path):
    # a second simulation of the predicted sense range, at typ
    predicted = grid.read_sizes(built_sizes())["predicted"]["typ"]["sense_range_v"]
    figures = spice.bench(ROOT / "benches/ota_sense.sp", "typ", schematic, tmp_path / "bench")
    assert figures["sense_range_v"] == pytest.approx(predicted, rel=0.03)


def test_sense_bench_without_a_cmfb_response_fails(tmp_path):
    # the gain stand-in's CMFB node is a resistor to ground, with no response
    with pytest.raises(spice.SimulationError):
        spice.bench(ROOT / "benches/ota_sense.sp", "typ", standin(tmp_path), tmp_path / "run")
    log = (tmp_path / "run" / "run.log").read_text()
    assert "error: no common-mode response" in log and not re.search(r"^\s*sense_range_v", log, re.M)


# the matched OTA's swing against the sizing's model of it; the swing with the common mode held is
# the report's comparison (make report), at every corner

@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "miss:nominal_swing_against_the_bench: at slow the matched OTA's gain dips to 60.6 dB at 1.1 V "
    "of output, where the sense pairs are steered and the common mode starts to rise, and recovers, "
    "so the bench reads 2.98 Vppd; the sizing's model of the rise starts past its 60 dB floor and "
    "reads 1.94 Vppd (DR-23)"))
def test_nominal_swing_against_the_bench(schematic, tmp_path):
    predicted = grid.read_sizes(built_sizes())["predicted"]["slow"]["nominal_swing_vppd"]
    figures = spice.bench(ROOT / "benches/ota_swing.sp", "slow", schematic, tmp_path / "bench")
    assert figures["linear_swing_vppd"] == pytest.approx(predicted, rel=0.15)
