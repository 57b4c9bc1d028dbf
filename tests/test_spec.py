"""Reader of the spec file and its invariants."""

import copy
import subprocess
import sys

import pytest

from leash import check, grid, spec
from conftest import ROOT, edited_spec

SPEC = ROOT / "specs/readout.toml"


@pytest.fixture
def document():
    return spec.read(SPEC)


def message_of(error, call, *arguments):
    with pytest.raises(error) as caught:
        call(*arguments)
    return str(caught.value)


# committed spec

def test_committed_spec_passes():
    lines = []
    check.run(SPEC, out=lines.append)
    text = "\n".join(lines)
    assert "| survey | 10 MHz | 100 ns | 1 ns | 5.88 ns | 43.12 ns | 54.88 ns | 40 ns |" in text
    assert "| slow_scan | 2.5 MHz | 400 ns | 1 ns | 23.88 ns | 175.12 ns | 222.88 ns | 160 ns |" in text


# STF

@pytest.mark.parametrize("key, value, passes", [
    ("c1", 1.6 + 2e-9, False),
    ("c1", 1.6 + 5e-10, True),
    ("c2", 1 + 2e-9, False),
    ("c2", 1 + 5e-10, True),
    ("b1", 1 - 2e-9, False),
    ("b1", 1 - 5e-10, True),
])
def test_stf(document, key, value, passes):
    loop = dict(document["loop"], **{key: value})
    if passes:
        check.stf(loop)
    else:
        message = message_of(check.InvariantError, check.stf, loop)
        assert f"loop.{key} = {value!r}" in message


def test_stf_message_names_c1_and_b2(document):
    loop = dict(document["loop"], c1=1.6 + 2e-9)
    message = message_of(check.InvariantError, check.stf, loop)
    assert "c1 = 1.600000002" in message
    assert "b2 = 1.6" in message


# clock

def test_committed_clock_budgets(document):
    survey = check.clock_budget("survey", document["configuration"]["survey"])
    slow_scan = check.clock_budget("slow_scan", document["configuration"]["slow_scan"])
    for budget, tdly, ph1, ph2 in ((survey, 5.88, 43.12, 54.88), (slow_scan, 23.88, 175.12, 222.88)):
        assert budget.tdly_ns == pytest.approx(tdly)
        assert budget.ph1_ns == pytest.approx(ph1)
        assert budget.ph2_ns == pytest.approx(ph2)


# at survey 40 ns + PH2/5 fits in PH2 = 49 (1 + borrow) ns from borrow 1/49 up
@pytest.mark.parametrize("borrow, passes", [(0.02, False), (0.021, True)])
def test_borrow_and_settling_window(document, borrow, passes):
    configuration = document["configuration"]["survey"]
    if passes:
        check.clock_budget("survey", configuration, borrow)
    else:
        message = message_of(check.InvariantError, check.clock_budget, "survey", configuration, borrow)
        assert "configuration.survey.settle_window_ns" in message


@pytest.mark.parametrize("tdly2_ns", [50.0, 60.0])
def test_tdly2_leaves_no_phase(document, tdly2_ns):
    configuration = dict(document["configuration"]["survey"], tdly2_ns=tdly2_ns)
    message = message_of(check.InvariantError, check.clock_budget, "survey", configuration)
    assert "configuration.survey.tdly2_ns" in message
    assert "must be positive" in message


# noise

def test_min_cs_by_hand(document):
    cs, corner = check.min_cs(document)
    hand = 5 * 1.380649e-23 * (85 + 273.15) / (32 * 0.6 * 60e-6 ** 2)
    assert corner["name"] == "slow"
    assert cs == pytest.approx(hand, rel=1e-12)
    assert round(cs * 1e12, 4) == 0.3577


def test_min_cs_passes_and_just_under_fails(document):
    cs, _ = check.min_cs(document)
    check.noise(document, cs)
    message = message_of(check.InvariantError, check.noise, document, cs * (1 - 1e-6))
    assert "noise.budget_uvrms" in message


def test_hottest_corner_in_either_order(document):
    corners = [{"name": "cold", "temp": -40.0}, {"name": "warm", "temp": 27.0}, {"name": "hot", "temp": 85.0}]
    assert spec.hottest(corners)["name"] == "hot"
    assert spec.hottest(corners[::-1])["name"] == "hot"

    reversed_document = copy.deepcopy(document)
    reversed_document["corners"].reverse()
    assert check.min_cs(reversed_document) == check.min_cs(document)


def test_hottest_first_of_equals():
    corners = [{"name": "first", "temp": 85.0}, {"name": "second", "temp": 85.0}]
    assert spec.hottest(corners)["name"] == "first"


def test_hottest_of_no_corners_fails():
    with pytest.raises(spec.SpecError, match="no corners"):
        spec.hottest([])


# kit grid

@pytest.mark.parametrize("side, passes", [
    (2.001, False),     # 1 nm off the grid
    (1.135, False),     # on the grid, under the minimum
    (1.14, True),
])
def test_check_mim(side, passes):
    if passes:
        grid.check_mim("C1", side, side)
    else:
        message = message_of(grid.GridError, grid.check_mim, "C1", side, side)
        assert f"C1: w = {side} um" in message


# the last two sit exactly on a grid step
@pytest.mark.parametrize("capacitance_ff", [1.0, 10.0, 22.36, 100.0, grid.mim_capacitance_ff(1.14, 1.14),
                                            grid.mim_capacitance_ff(2.53, 2.53)])
def test_square_mim_side(capacitance_ff):
    side = grid.square_mim_side(capacitance_ff)
    assert grid.on_grid(side)
    assert grid.mim_capacitance_ff(side, side) >= capacitance_ff
    smaller = side - grid.GRID_NM / 1000.0
    assert grid.mim_capacitance_ff(smaller, smaller) < capacitance_ff


def test_small_pixel_capacitor_fails_kit_grid(document):
    cs, _ = check.min_cs(document)
    document["pixel"]["pd_cap_ff"] = 1.0
    assert grid.square_mim_side(1.0) < grid.MIN_MIM_SIDE_UM
    message = message_of(check.InvariantError, check.kit_grid, document, cs)
    assert "pixel photodiode capacitor" in message
    assert "cap_cmim minimum" in message


# reader

@pytest.mark.parametrize("old, new, key, says", [
    ("osr = 32\n", "", "loop.osr", "missing"),
    ("osr = 32\n", "osr = 32.0\n", "loop.osr", "a whole number"),
    ("osr = 32\n", 'osr = "32"\n', "loop.osr", "a whole number"),
    ("osr = 32\n", "osr = true\n", "loop.osr", "a whole number"),
    ("levels = 17\n", "levels = 17\nlevel = 17\n", "loop.level", "unknown key"),
    ("[pixel]", "[extra]\nvalue = 1.0\n\n[pixel]", "extra", "unknown section"),
    ('process = "tt"', 'process = "xx"', "corner[0].process", "unknown process"),
    ('res = "wcs"', 'res = "nominal"', "corner[1].res", "unknown corner"),
    ('cap = "bcs"', 'cap = "nominal"', "corner[2].cap", "unknown corner"),
    ('"sg13_hv_pmos"]', '"nodevice"]', "supply.devices", "unknown device 'nodevice'"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "supply.kit", "unknown kit 'nokit'"),
    ("budget_uvrms = 60.0", "budget_uvrms = -60.0", "noise.budget_uvrms", "above zero"),
    ("osr = 32\n", "osr = 0\n", "loop.osr", "above zero"),
    ('name = "fast"', 'name = "slow"', "corner[2].name", "appears twice"),
])
def test_bad_spec_fails(tmp_path, old, new, key, says):
    path = edited_spec(tmp_path, old, new)
    message = message_of(spec.SpecError, spec.read, path)
    assert message.startswith(f"{path}: {key}: ")
    assert says in message


def test_garbled_spec_fails():
    path = ROOT / "tests/cases/spec_garbled.toml"
    message = message_of(spec.SpecError, spec.read, path)
    assert message.startswith(f"{path}: not valid TOML")


def test_missing_spec_fails(tmp_path):
    path = tmp_path / "readout.toml"
    assert message_of(spec.SpecError, spec.read, path) == f"{path}: no such file"


# command line

def leash_check(path):
    return subprocess.run([sys.executable, "-m", "leash", "check", str(path)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_line_passes():
    result = leash_check("specs/readout.toml")
    assert result.returncode == 0, result.stderr
    assert "| survey |" in result.stdout


def test_command_line_fails_on_c1(tmp_path):
    result = leash_check(edited_spec(tmp_path, "c1 = 1.6\n", "c1 = 1.7\n"))
    assert result.returncode == 1
    assert result.stderr.startswith("leash: loop.c1 = 1.7 and b2 = 1.6")
