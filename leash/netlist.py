"""SPICE netlist helpers that every block's netlist writer shares."""

from pathlib import Path

from leash import grid


def um(value):
    # the 5 nm grid needs three decimals in um
    return f"{value:.3f}u"


def mos(name, kind, d, g, s, b, device):
    return (f"X{name} {d} {g} {s} {b} {grid.MODELS[kind]} w={um(device['w_um'])} l={um(device['l_um'])} "
            f"ng={device['ng']} m=1")


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
