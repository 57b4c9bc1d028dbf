import re

import pytest

from leash import grid
from leash.integrator import netlist as integrator_netlist
from leash.ota import netlist as ota_netlist
from leash.ota import topology as ota
from conftest import ROOT, built_sizes

@pytest.fixture(scope="module")
def sizes():
    return grid.read_sizes(built_sizes())


def parse(text):
    subckt = re.search(r"^\.subckt (\S+) (.*)$", text, re.M)
    devices = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            params = dict(word.split("=") for word in words[6:])
            devices[words[0][1:]] = {"nets": words[1:5], "model": words[5], **params}
    return subckt.group(1), subckt.group(2).split(), devices


def test_port_order_and_devices(sizes):
    name, ports, devices = parse(ota_netlist.ota_subckt(sizes))
    assert name == "ota"
    assert ports == ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "SENP", "SENN", "VCMO", "IBIAS"]
    assert sorted(devices) == sorted(ota.DEVICES)
    for device_name, device in sizes["devices"].items():
        drawn = devices[device_name]
        assert drawn["nets"] == [device[t] for t in ("d", "g", "s", "b")]
        assert drawn["model"] == grid.MODELS[device["kind"]]
        assert float(drawn["w"].rstrip("u")) == device["w_um"]
        assert float(drawn["l"].rstrip("u")) == device["l_um"]
        assert int(drawn["ng"]) == device["ng"]


def test_only_hv_devices(sizes):
    _, _, devices = parse(ota_netlist.ota_subckt(sizes))
    assert {d["model"] for d in devices.values()} == {"sg13_hv_nmos", "sg13_hv_pmos"}


def test_every_port_is_used(sizes):
    _, ports, devices = parse(ota_netlist.ota_subckt(sizes))
    used = {net for d in devices.values() for net in d["nets"]}
    assert set(ports) <= used


@pytest.mark.parametrize("config", ["survey", "slow_scan"])
def test_built_netlist_is_the_sizes(config):
    path = ROOT / "build" / config / "netlist" / "ota.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make netlist before the tests")
    sizes = grid.read_sizes(ROOT / "build" / config / "sizes.json")
    assert path.read_text() == ota_netlist.ota_subckt(sizes), f"{path} is older than its sizes.json"


def test_integrator_connects_the_ota_as_its_nets_say(sizes):
    # the saturation finder reads the flat extracted integrator through integrator.OTA_NETS
    from leash.integrator import sizing as integrator
    lines = integrator_netlist.integrator_subckt(sizes).splitlines()
    assert "XOTA " + " ".join(integrator.OTA_NETS) + " ota" in lines
    assert len(integrator.OTA_NETS) == len(ota.PORTS)
