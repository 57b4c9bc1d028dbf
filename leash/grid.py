"""Kit grid and size ranges of the sg13_hv devices and cap_cmim, and the sizes.json of a
configuration that holds every block's sizes."""

import json
import math
from pathlib import Path

GRID_NM = 5
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
MIN_L_UM = {"nmos": 0.45, "pmos": 0.40}
MIN_FINGER_W_UM = 0.30
MIN_MIM_SIDE_UM = 1.14

# cap_cmim of the kit's typical corner: area and perimeter terms (cornerCAP.lib, capacitors_mod.lib)
MIM_AREA_FF_PER_UM2 = 1.5
MIM_PERIMETER_FF_PER_UM = 0.04


class GridError(ValueError):
    pass


def on_grid(value_um):
    nm = value_um * 1000.0
    return abs(nm - GRID_NM * round(nm / GRID_NM)) < 1e-6


def check_device(name, kind, w_um, l_um, ng):
    """Raise GridError naming the device and the size that is off the grid or out of range."""
    if kind not in MIN_L_UM:
        raise GridError(f"{name}: unknown device kind {kind!r}, expected nmos or pmos")
    if not isinstance(ng, int) or isinstance(ng, bool) or ng < 1:
        raise GridError(f"{name}: ng = {ng!r}, expected a whole number of fingers of at least 1")
    for key, value in (("w", w_um), ("l", l_um)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise GridError(f"{name}: {key} = {value!r}, expected a number in um")
    finger = w_um / ng
    if not on_grid(l_um):
        raise GridError(f"{name}: l = {l_um} um is off the {GRID_NM} nm grid")
    if not on_grid(w_um):
        raise GridError(f"{name}: w = {w_um} um is off the {GRID_NM} nm grid")
    if not on_grid(finger):
        raise GridError(f"{name}: finger width {w_um}/{ng} um is off the {GRID_NM} nm grid")
    if l_um < MIN_L_UM[kind] - 1e-9:
        raise GridError(f"{name}: l = {l_um} um is under the {kind} minimum of {MIN_L_UM[kind]} um")
    if finger < MIN_FINGER_W_UM - 1e-9:
        raise GridError(f"{name}: finger width {finger:g} um is under the minimum of {MIN_FINGER_W_UM} um")


def check_sizes(sizes):
    """Check every device of a sizes.json dictionary."""
    devices = sizes.get("devices") if isinstance(sizes, dict) else None
    if not isinstance(devices, dict) or not devices:
        raise GridError("sizes: no 'devices' table")
    for name, device in devices.items():
        try:
            check_device(name, device["kind"], device["w_um"], device["l_um"], device["ng"])
        except (KeyError, TypeError) as missing:
            raise GridError(f"{name}: missing or garbled entry {missing}") from None


def check_mim(name, w_um, l_um):
    """Raise GridError naming a cap_cmim whose side is off the grid or under the minimum."""
    for key, value in (("w", w_um), ("l", l_um)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise GridError(f"{name}: {key} = {value!r}, expected a number in um")
        if not on_grid(value):
            raise GridError(f"{name}: {key} = {value} um is off the {GRID_NM} nm grid")
        if value < MIN_MIM_SIDE_UM - 1e-9:
            raise GridError(f"{name}: {key} = {value} um is under the cap_cmim minimum of {MIN_MIM_SIDE_UM} um")


def mim_capacitance_ff(w_um, l_um):
    return MIM_AREA_FF_PER_UM2 * w_um * l_um + MIM_PERIMETER_FF_PER_UM * 2 * (w_um + l_um)


def square_mim_side(capacitance_ff):
    """Side of the smallest square cap_cmim on the grid that holds at least the capacitance."""
    a, b, c = MIM_AREA_FF_PER_UM2, 4 * MIM_PERIMETER_FF_PER_UM, -capacitance_ff
    side = (-b + (b * b - 4 * a * c) ** 0.5) / (2 * a)
    steps = math.ceil(side * 1000.0 / GRID_NM - 1e-6)
    return steps * GRID_NM / 1000.0


def write_sizes(path, sizes):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(sizes, indent=1) + "\n")


def read_sizes(path):
    """Read and grid-check a sizes.json; a missing or garbled file raises."""
    path = Path(path)
    try:
        sizes = json.loads(path.read_text())
    except FileNotFoundError:
        raise GridError(f"{path}: no such file") from None
    except json.JSONDecodeError as bad:
        raise GridError(f"{path}: not valid JSON ({bad})") from None
    check_sizes(sizes)
    for block in ("integrator", "pixel_column"):
        if block in sizes:
            check_sizes(sizes[block])
    return sizes
