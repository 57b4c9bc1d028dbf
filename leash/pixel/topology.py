"""Topology of the pixel column: two pixels on one column line, the column current source and the
column sample switch.

Each pixel is a PMOS reset to VDD, a cap_cmim photodiode stand-in, an NMOS source follower and an
NMOS row-select device between the follower's source and the column line. Pixel 0 is the one the
benches read; pixel 1 stands on the same line at its reset level, unselected (DR-13). The sizing
fills in W, L and fingers by role.
"""

PORTS = ["VDD", "VSS", "PD0", "PD1", "RSTB0", "RSTB1", "RS0", "RS1", "COL", "SMP", "SAMP", "IBIAS"]

# name: kind, drain, gate, source, bulk, role
PIXEL = {
    "MRST": ("pmos", "PD", "RSTB", "VDD", "VDD", "reset"),
    "MSF": ("nmos", "VDD", "PD", "X", "VSS", "follower"),
    "MSEL": ("nmos", "X", "RS", "COL", "VSS", "select"),
}
COLUMN = {
    "MB": ("nmos", "IBIAS", "IBIAS", "VSS", "VSS", "bias"),
    "MCS": ("nmos", "COL", "IBIAS", "VSS", "VSS", "source"),
    "MSN": ("nmos", "COL", "SAMP", "SMP", "VSS", "sample_n"),
    "MSP": ("pmos", "COL", "SAMPB", "SMP", "VDD", "sample_p"),
    "MIP": ("pmos", "SAMPB", "SAMP", "VDD", "VDD", "inverter_p"),
    "MIN": ("nmos", "SAMPB", "SAMP", "VSS", "VSS", "inverter_n"),
}
PIXELS = 2

ABOUT = {
    "reset": "pixel reset to VDD, RSTB low",
    "follower": "pixel source follower",
    "select": "row select, RS high",
    "bias": "column bias diode",
    "source": "column current source",
    "sample_n": "column sample switch, NMOS half",
    "sample_p": "column sample switch, PMOS half",
    "inverter_p": "sample switch's gate complement",
    "inverter_n": "sample switch's gate complement",
}


def devices():
    """Every device by instance name: kind, drain, gate, source, bulk and role."""
    out = {}
    for i in range(PIXELS):
        for name, (kind, d, g, s, b, role) in PIXEL.items():
            nets = [n + str(i) if n in ("PD", "RSTB", "X", "RS") else n for n in (d, g, s, b)]
            out[f"{name}{i}"] = (kind, *nets, role)
    for name, entry in COLUMN.items():
        out[name] = entry
    return out
