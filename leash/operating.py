"""Operating point of the OTA schematic, for comparison with the sizing's predictions."""

from pathlib import Path

from leash import spice

BENCH = """OTA operating point
{header}.include {netlist}
.param vcmi=1.1 vcmo=1.6 ibias={ibias}u
VDD vdd 0 {{vdd}}
VIB vref 0 {{vdd}}
IB vref ib {{ibias}}
XDUT vdd 0 inp inn outp outn outp outn cmo ib ota
VCMO cmo 0 {{vcmo}}
GS 0 s value={{1e-6*(0-v(outp,outn))}}
CS s 0 1
RS s 0 1e9
EP inp cmi value={{v(s)/2}}
EN inn cmi value={{-v(s)/2}}
VCMI cmi 0 {{vcmi}}
.save i(vdd) i(vib) @n.xdut.xm1.nsg13_hv_nmos[gm] {saved}
.op
.end
"""


# every current from VDD ends in one of these
SINKS = ["M9", "MC5", "MC6", "MB1", "MB5"]


def ids(device):
    return f"@n.xdut.x{device.lower()}.nsg13_hv_nmos[ids]"


def ota_operating_point(netlist, sizes, corner, folder):
    """gm and drain current of M1, the quiescent current (VDD plus IBIAS), and the same current
    summed from the sinks' drain currents."""
    saved = " ".join(ids(device) for device in ["M1"] + SINKS)
    deck = BENCH.format(header=spice.header(corner), netlist=Path(netlist).resolve(),
                        ibias=sizes["ibias_ua"], saved=saved)
    raw = spice.run(deck, folder)

    def value(name):
        try:
            return float(raw.get_trace(name).get_wave()[0])
        except (IndexError, KeyError):
            raise spice.SimulationError(f"{name} is missing from the operating point in {folder}") from None

    return {
        "gm1_us": value("@n.xdut.xm1.nsg13_hv_nmos[gm]") * 1e6,
        "id1_ua": value(f"i({ids('M1')})") * 1e6,
        "iq_ua": -(value("i(vdd)") + value("i(vib)")) * 1e6,
        "sinks_ua": sum(value(f"i({ids(device)})") for device in SINKS) * 1e6 + sizes["ibias_ua"],
    }
