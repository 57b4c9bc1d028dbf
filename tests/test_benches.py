import re

import pytest

from leash import netlist, sizing, spice
from conftest import ROOT, built_sizes

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "ota.spice"
    netlist.write_netlist(path, sizing.read_sizes(built_sizes()))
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
    assert len(points) == 321
    fine = span_at_limit(points)
    assert figure["linear_swing_vppd"] == pytest.approx(fine, abs=0.02)


def test_supply_bench_against_device_currents(schematic, tmp_path):
    # the sinks' drain currents plus IBIAS, summed device by device
    from leash import operating
    figure = spice.bench(ROOT / "benches/ota_supply.sp", "typ", schematic, tmp_path / "bench")
    point = operating.ota_operating_point(schematic, "typ", tmp_path / "op")
    assert figure["iq_ua"] == pytest.approx(point["sinks_ua"], rel=1e-3)


def test_gain_bench_takes_the_lower_end_in_either_order(schematic, tmp_path):
    text = (ROOT / "benches/ota_gain.sp").read_text()
    assert text.count("alterparam vcmi = 0.85") == 1 and text.count("alterparam vcmi = 1.35") == 1
    swapped = tmp_path / "swapped.sp"
    swapped.write_text(text.replace("alterparam vcmi = 0.85", "alterparam vcmi = @HIGH@")
                       .replace("alterparam vcmi = 1.35", "alterparam vcmi = 0.85")
                       .replace("alterparam vcmi = @HIGH@", "alterparam vcmi = 1.35")
                       .replace("dc_gain_low_db", "@").replace("dc_gain_high_db", "dc_gain_low_db")
                       .replace("@", "dc_gain_high_db"))
    for deck, folder in ((ROOT / "benches/ota_gain.sp", "as_is"), (swapped, "swapped")):
        figures = spice.bench(deck, "slow", schematic, tmp_path / folder)
        assert figures["dc_gain_db"] == min(figures["dc_gain_low_db"], figures["dc_gain_high_db"])
        assert figures["dc_gain_low_db"] != pytest.approx(figures["dc_gain_high_db"], abs=0.5)
