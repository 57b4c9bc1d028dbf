import copy
import json

import pytest

from leash import grid
from conftest import ROOT, built_sizes

@pytest.fixture(scope="module")
def sizes():
    return grid.read_sizes(built_sizes())


def with_size(sizes, name, **changes):
    changed = copy.deepcopy(sizes)
    changed["devices"][name].update(changes)
    return changed


def test_built_sizes_are_on_grid(sizes):
    grid.check_sizes(sizes)


@pytest.mark.parametrize("name, key, value", [
    ("M1", "w_um", 25.001),      # 1 nm off the grid
    ("M3", "l_um", 1.001),
    ("M5", "w_um", 12.004),
])
def test_size_off_grid_fails(sizes, name, key, value):
    with pytest.raises(grid.GridError, match="off the 5 nm grid"):
        grid.check_sizes(with_size(sizes, name, **{key: value}))


def test_finger_off_grid_fails(sizes):
    # 25 um over 3 fingers is 8.333 um a finger
    with pytest.raises(grid.GridError, match="finger width"):
        grid.check_sizes(with_size(sizes, "M1", w_um=25.0, ng=3))


@pytest.mark.parametrize("name, changes, passes", [
    ("M3", {"l_um": 0.445}, False),              # nmos L just under 0.45 um
    ("M3", {"l_um": 0.45}, True),
    ("M5", {"l_um": 0.395}, False),              # pmos L just under 0.40 um
    ("M5", {"l_um": 0.40}, True),
    ("MB2", {"w_um": 0.295}, False),             # finger just under 0.30 um
    ("MB2", {"w_um": 0.30}, True),
    ("M1", {"w_um": 1.18, "ng": 4}, False),      # 0.295 um a finger
    ("M1", {"w_um": 1.20, "ng": 4}, True),
])
def test_minimum_sizes(sizes, name, changes, passes):
    changed = with_size(sizes, name, **changes)
    if passes:
        grid.check_sizes(changed)
    else:
        with pytest.raises(grid.GridError, match="under the"):
            grid.check_sizes(changed)


@pytest.mark.parametrize("changes", [{"ng": 0}, {"ng": 2.0}, {"w_um": "25u"}, {"kind": "npn"}])
def test_garbled_device_fails(sizes, changes):
    with pytest.raises(grid.GridError):
        grid.check_sizes(with_size(sizes, "M1", **changes))


def test_missing_key_fails(sizes):
    changed = copy.deepcopy(sizes)
    del changed["devices"]["M9"]["l_um"]
    with pytest.raises(grid.GridError, match="M9"):
        grid.check_sizes(changed)


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(grid.GridError, match="no such file"):
        grid.read_sizes(tmp_path / "sizes.json")


def test_garbled_sizes_file_fails():
    with pytest.raises(grid.GridError, match="not valid JSON"):
        grid.read_sizes(ROOT / "tests/cases/sizes_garbled.json")


def test_sizes_without_devices_fails(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps({"config": "survey"}))
    with pytest.raises(grid.GridError, match="no 'devices'"):
        grid.read_sizes(path)
