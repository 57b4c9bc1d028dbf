import json
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from leash import guard
from leash.__main__ import main
from conftest import ROOT

OTA = ROOT / "build/survey/gds/ota.gds"
INTEGRATOR = ROOT / "build/survey/gds/integrator.gds"
CASES = ["ring_cut", "device_moved", "ring_floating", "contacts_removed", "wrong_supply", "distance_past",
         "distance_inside", "no_devices"]


def built(gds):
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; run make gds before the tests")
    return gds


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """The broken copies of the built OTA and the small ring layouts, with the names their messages carry."""
    folder = tmp_path_factory.mktemp("guard_cases")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set: the cases script needs the kit's PCells")
    # the kit's PCell library writes a fixed file in the temporary folder as it loads
    environment = dict(os.environ, KLAYOUT_PATH=f"{root}/ihp-sg13g2/libs.tech/klayout", TMPDIR=str(folder))
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "tests/cases/guard_cases.py"), "-rd", f"gds={built(OTA)}",
                    "-rd", f"out={folder}"], check=True, env=environment)
    return folder, json.loads((folder / "expected.json").read_text())


@pytest.fixture(scope="module")
def checked(cases):
    """The rule's devices or its GuardError for each case, the runs side by side: KLayout takes
    2.5 s to start."""
    folder, _ = cases

    def check(case):
        try:
            return guard.check_guard_rings(folder / f"{case}.gds")
        except guard.GuardError as error:
            return error

    with ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        return dict(zip(CASES, pool.map(check, CASES)))


def test_built_ota_passes():
    devices = guard.check_guard_rings(built(OTA))
    kinds = {device.split()[0] for device, _, _ in devices}
    assert kinds == {"nmos", "pmos"}
    assert all(ring and distance <= 20 for _, ring, distance in devices)


def test_built_integrator_passes():
    assert guard.check_guard_rings(built(INTEGRATOR))


@pytest.mark.parametrize("case, says", [
    ("ring_cut", "{device}: lies in no closed ptap ring: the nearest {ring} is open"),
    ("device_moved", "{device}: lies outside the nearest {ring}"),
    ("ring_floating", "{device}: {ring} is floating: its net has no label"),
    ("contacts_removed", "{device}: {ring} has no contact along its side from "),
    ("wrong_supply", "{device}: {ring} is tied to VDD, not VSS"),
    ("distance_past", "{device}: its Activ reaches 20.010 um from {ring}, past the latch-up distance of 20.000 um"),
])
def test_broken_cases_fail(cases, checked, case, says):
    _, expected = cases
    error = checked[case]
    assert isinstance(error, guard.GuardError), error
    assert re.search(re.escape(says.format(**expected[case])), str(error)), str(error)
    assert error.violations


def test_device_moved_leaves_the_others_in_their_rings(cases, checked):
    _, expected = cases
    assert [violation.split(":")[0] for violation in checked["device_moved"].violations] \
        == [expected["device_moved"]["device"]]


def test_device_just_inside_the_distance_passes(cases, checked):
    _, expected = cases
    names = expected["distance_inside"]
    assert checked["distance_inside"] == [(names["device"], names["ring"], 19.99)]


def test_missing_layout_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="no such layout"):
        guard.check_guard_rings(tmp_path / "ota.gds")


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "ota.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(guard.GuardError, match="cannot read"):
        guard.check_guard_rings(garbled)


def test_layout_without_devices_fails(checked):
    error = checked["no_devices"]
    assert isinstance(error, guard.GuardError), error
    assert "no MOS device in top cell guard" in str(error)
    assert not error.violations


def test_unparsed_line_fails(monkeypatch, cases):
    folder, _ = cases
    monkeypatch.setattr(guard, "SCRIPT", ROOT / "tests/cases/guard_unparsed.py")
    with pytest.raises(guard.GuardError, match="unparsed line .*'all devices look fine'"):
        guard.check_guard_rings(folder / "distance_inside.gds")


def test_crash_without_violations_fails(monkeypatch, cases):
    folder, _ = cases
    monkeypatch.setattr(guard, "SCRIPT", ROOT / "tests/cases/guard_crash.py")
    with pytest.raises(guard.GuardError, match="(?s)stopped .exit 1.*stand-in crash"):
        guard.check_guard_rings(folder / "distance_inside.gds")


def test_command_prints_each_violation(cases, capsys):
    folder, expected = cases
    assert main(["guard", str(folder / "distance_inside.gds"), str(folder / "wrong_supply.gds")]) == 1
    out = capsys.readouterr()
    names = expected["wrong_supply"]
    assert out.out.splitlines() == [
        f"{folder / 'distance_inside.gds'}: every device in its guard ring (1 checked)",
        f"{folder / 'wrong_supply.gds'}: {names['device']}: {names['ring']} is tied to VDD, not VSS",
    ]
    assert "1 of 2 layouts fail the guard-ring rule" in out.err
