import re

from leash import netlist, ota, sizing


def parse(text):
    subckt = re.search(r"^\.subckt (\S+) (.*)$", text, re.M)
    devices = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            params = dict(word.split("=") for word in words[6:])
            devices[words[0][1:]] = {"nets": words[1:5], "model": words[5], **params}
    return subckt.group(1), subckt.group(2).split(), devices


def test_port_order_and_devices():
    sizes = sizing.first_cut_survey()
    name, ports, devices = parse(netlist.ota_subckt(sizes))
    assert name == "ota"
    assert ports == ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "SENP", "SENN", "VCMO", "IBIAS"]
    assert sorted(devices) == sorted(ota.DEVICES)
    for device_name, device in sizes["devices"].items():
        drawn = devices[device_name]
        assert drawn["nets"] == [device[t] for t in ("d", "g", "s", "b")]
        assert drawn["model"] == ota.MODELS[device["kind"]]
        assert float(drawn["w"].rstrip("u")) == device["w_um"]
        assert float(drawn["l"].rstrip("u")) == device["l_um"]
        assert int(drawn["ng"]) == device["ng"]


def test_only_hv_devices():
    _, _, devices = parse(netlist.ota_subckt(sizing.first_cut_survey()))
    assert {d["model"] for d in devices.values()} == {"sg13_hv_nmos", "sg13_hv_pmos"}


def test_every_port_is_used():
    _, ports, devices = parse(netlist.ota_subckt(sizing.first_cut_survey()))
    used = {net for d in devices.values() for net in d["nets"]}
    assert set(ports) <= used
