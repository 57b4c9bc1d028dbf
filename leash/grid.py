"""Kit grid and size ranges of the sg13_hv devices."""

GRID_NM = 5
MIN_L_UM = {"nmos": 0.45, "pmos": 0.40}
MIN_FINGER_W_UM = 0.30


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
