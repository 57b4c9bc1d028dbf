import json
import shutil

import pytest

from leash import figures
from conftest import ROOT


@pytest.mark.parametrize("config", ["survey", "slow_scan"])
def test_committed_figures_are_the_builds(config):
    committed = (ROOT / "doc" / "figures" / f"{config}.rst").read_text()
    assert figures.render(config) == committed, f"doc/figures/{config}.rst is stale: run make figures"


def copy_build(tmp_path):
    build = tmp_path / "build" / "survey"
    shutil.copytree(ROOT / "build" / "survey" / "netlist", build / "netlist")
    for name in ("sizes.json", "loop.json"):
        shutil.copy(ROOT / "build" / "survey" / name, build / name)
    return build


def test_a_changed_figure_shows(tmp_path):
    build = copy_build(tmp_path)
    sizes = json.loads((build / "sizes.json").read_text())
    sizes["predicted"]["slow"]["sense_range_v"] += 0.001
    (build / "sizes.json").write_text(json.dumps(sizes))
    assert figures.render("survey", tmp_path / "build") != figures.render("survey")


@pytest.mark.parametrize("edit", ["missing", "garbled", "no corner", "no pixel corner", "no pixel netlist"])
def test_missing_or_garbled_build_fails(edit, tmp_path):
    build = copy_build(tmp_path)
    if edit == "missing":
        (build / "loop.json").unlink()
    elif edit == "garbled":
        (build / "sizes.json").write_text("{garbled")
    elif edit == "no pixel netlist":
        (build / "netlist" / "pixel_column.spice").unlink()
    elif edit == "no pixel corner":
        sizes = json.loads((build / "sizes.json").read_text())
        del sizes["pixel_column"]["predicted"]["fast"]
        (build / "sizes.json").write_text(json.dumps(sizes))
    else:
        sizes = json.loads((build / "sizes.json").read_text())
        del sizes["predicted"]["fast"]
        (build / "sizes.json").write_text(json.dumps(sizes))
    with pytest.raises(figures.FiguresError):
        figures.render("survey", tmp_path / "build")
