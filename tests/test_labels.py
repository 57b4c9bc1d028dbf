import subprocess

import pytest

from leash import labels
from leash.integrator import sizing as integrator
from leash.ota import topology as ota
from conftest import ROOT


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("label_cases")
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "tests/cases/label_cases.py"), "-rd", f"out={folder}"],
                   check=True)
    return folder


def test_built_layout_labels_every_port_once():
    labels.check_port_labels(ROOT / "build/survey/gds/ota.gds", ota.PORTS)


@pytest.mark.parametrize("config", ["survey", "slow_scan"])
def test_built_integrator_labels_every_port_once(config):
    labels.check_port_labels(ROOT / f"build/{config}/gds/integrator.gds", integrator.PORTS, top="integrator")


def test_good_case_passes(cases):
    labels.check_port_labels(cases / "good.gds", ota.PORTS)


def test_internal_label_is_allowed(cases):
    labels.check_port_labels(cases / "internal_label.gds", ota.PORTS)


@pytest.mark.parametrize("case, says", [
    ("missing", "port INP has 0 labels"),
    ("twice", "port VSS has 2 labels"),
    ("off_metal", "OUTN on Metal2 lies off the metal"),
    ("two_tops", "2 top cells"),
])
def test_bad_cases_fail(cases, case, says):
    with pytest.raises(labels.LabelError, match=says):
        labels.check_port_labels(cases / f"{case}.gds", ota.PORTS)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(labels.LabelError, match="no such layout"):
        labels.check_port_labels(tmp_path / "ota.gds", ota.PORTS)


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "ota.gds"
    garbled.write_bytes((ROOT / "tests/cases/sizes_garbled.json").read_bytes())
    with pytest.raises(labels.LabelError, match="cannot read"):
        labels.check_port_labels(garbled, ota.PORTS)
