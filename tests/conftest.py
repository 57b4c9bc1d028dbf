import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def built_sizes(config="survey"):
    """Path of a configuration's sizes.json as make built it; the tests run after make."""
    import pytest
    path = ROOT / "build" / config / "sizes.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make sizes before the tests")
    return path


def row_max(name):
    """The max of one project row of signoff/integrator_survey.toml."""
    import tomllib
    rows = tomllib.loads((ROOT / "signoff" / "integrator_survey.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == name)


def edited_spec(tmp_path, old, new):
    """The committed spec file with one piece of text replaced, written to tmp_path."""
    text = (ROOT / "specs" / "readout.toml").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "readout.toml"
    path.write_text(text.replace(old, new))
    return path


def integrator_netlists(folder, config="survey"):
    """ota.spice and integrator.spice written from the built sizes.json into folder, in the order
    that a bench includes them."""
    from leash import grid
    from leash.integrator import netlist as integrator_netlist
    from leash.ota import netlist as ota_netlist
    sizes = grid.read_sizes(built_sizes(config))
    folder = Path(folder)
    ota, integrator = folder / "ota.spice", folder / "integrator.spice"
    ota_netlist.write_netlist(ota, sizes)
    integrator_netlist.write_integrator(integrator, sizes)
    return [ota, integrator]


@pytest.fixture(scope="session")
def netlists(tmp_path_factory):
    """The survey schematic netlists of the OTA and the integrator, written once a session."""
    return integrator_netlists(tmp_path_factory.mktemp("netlists"))
