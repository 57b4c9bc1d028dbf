"""The spec file agrees with the locked sign-off limits."""

import copy
import tomllib

import pytest

from leash import spec
from conftest import ROOT

SPEC = ROOT / "specs/readout.toml"
LIMITS = ("integrator_survey", "integrator_slow_scan", "pixel_column_survey", "pixel_column_slow_scan")
NOISE_LIMITS = ("integrator_survey", "integrator_slow_scan")
FIELDS = ("name", "process", "temp", "vdd", "res", "cap")
# signoff's res and cap of an IHP corner that names none
PASSIVE_DEFAULT = "typ"


def limits(stem):
    path = ROOT / f"signoff/{stem}.limits.toml"
    assert path.is_file(), f"{path}: missing"
    with path.open("rb") as file:
        return tomllib.load(file)


def lock_corners(stem):
    corners = limits(stem).get("corner")
    assert corners, f"signoff/{stem}.limits.toml: no [[corner]] tables"
    return corners


def corner_row(corner):
    return tuple(corner.get(key, PASSIVE_DEFAULT) if key in ("res", "cap") else corner.get(key)
                 for key in FIELDS)


def corner_mismatches(spec_corners, locked):
    """Where the spec's corner list and a lock's differ; empty when they agree."""
    ours = [corner_row(corner) for corner in spec_corners]
    theirs = [corner_row(corner) for corner in locked]
    if len(ours) != len(theirs):
        return [f"{len(ours)} corners in the spec, {len(theirs)} in the lock"]
    return [f"corner[{index}].{key}: spec {mine!r}, lock {lock!r}"
            for index, (row, locked_row) in enumerate(zip(ours, theirs))
            for key, mine, lock in zip(FIELDS, row, locked_row) if mine != lock]


@pytest.fixture(scope="module")
def document():
    return spec.read(SPEC)


def test_noise_budget_is_the_locked_input_noise(document):
    for stem in NOISE_LIMITS:
        rows = [row for row in limits(stem).get("spec", []) if row.get("name") == "input_noise"]
        assert len(rows) == 1, f"signoff/{stem}.limits.toml: {len(rows)} input_noise rows"
        assert document["noise"]["budget_uvrms"] == rows[0]["max"], stem


def test_every_limits_file_is_listed():
    found = sorted(path.name.removesuffix(".limits.toml") for path in (ROOT / "signoff").glob("*.limits.toml"))
    assert found == sorted(LIMITS)


@pytest.mark.parametrize("stem", LIMITS)
def test_corners_agree(document, stem):
    assert corner_mismatches(document["corners"], lock_corners(stem)) == []


def test_one_field_off_is_caught(document):
    changed = copy.deepcopy(document["corners"])
    changed[1]["temp"] = 86.0
    assert corner_mismatches(changed, lock_corners("integrator_survey")) == ["corner[1].temp: spec 86.0, lock 85"]


def test_missing_corner_is_caught(document):
    assert corner_mismatches(document["corners"][:2], lock_corners("integrator_survey")) == \
        ["2 corners in the spec, 3 in the lock"]
