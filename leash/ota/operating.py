"""Operating point of the OTA schematic, for comparison with the sizing's predictions."""

from pathlib import Path

from leash import spice

# the supply bench's circuit, with an operating point in place of its control block
SUPPLY_BENCH = Path(__file__).resolve().parents[2] / "benches" / "ota_supply.sp"


# every current from VDD ends in one of these
SINKS = ["M9", "MC5", "MC6", "MB1", "MB5", "MB6"]


def ids(device):
    return f"@n.xdut.x{device.lower()}.nsg13_hv_nmos[ids]"


# report names of the nets whose voltages the sizing predicts
NODES = {"v_tail": "tail", "v_x1": "x1", "v_vbnc": "vbnc", "v_vbpc": "vbpc", "v_cmfb": "cmfb"}


def _run(netlist, corner, folder, nodes=(), levels=None):
    """The supply bench's operating point; returns a reader of one value by trace name."""
    deck = spice.bench_deck(SUPPLY_BENCH, corner, netlist, levels)
    if ".control" not in deck:
        raise spice.SimulationError(f"{SUPPLY_BENCH} has no control block")
    saved = " ".join(["i(vdd)", "i(vib)", "@n.xdut.xm1.nsg13_hv_nmos[gm]"] + [ids(d) for d in ["M1"] + SINKS]
                     + [f"v(xdut.{net})" for net in nodes])
    deck = deck[:deck.index(".control")] + f".save {saved}\n.op\n.end\n"
    raw = spice.run(deck, folder)

    def value(name):
        try:
            return float(raw.get_trace(name).get_wave()[0])
        except (IndexError, KeyError):
            raise spice.SimulationError(f"{name} is missing from the operating point in {folder}") from None

    return value


def _figures(value):
    return {
        "gm1_us": value("@n.xdut.xm1.nsg13_hv_nmos[gm]") * 1e6,
        "id1_ua": value(f"i({ids('M1')})") * 1e6,
        "iq_ua": -(value("i(vdd)") + value("i(vib)")) * 1e6,
        "sinks_ua": (sum(value(f"i({ids(device)})") for device in SINKS) - value("i(vib)")) * 1e6,
    }


def ota_operating_point(netlist, corner, folder, levels=None):
    """gm and drain current of M1, the quiescent current (VDD plus IBIAS), and the same current
    summed from the sinks' drain currents."""
    return _figures(_run(netlist, corner, folder, levels=levels))


def ota_bias(netlist, corner, folder, levels=None):
    """The figures of ota_operating_point and the voltages of the nets in NODES, in volts."""
    value = _run(netlist, corner, folder, NODES.values(), levels)
    figures = _figures(value)
    for key, net in NODES.items():
        figures[key] = value(f"v(xdut.{net})")
    return figures
