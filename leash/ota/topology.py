"""Topology of the fully differential telescopic OTA with its CMFB amplifier and bias.

Each device is listed once with its role and its drain, gate, source and bulk nets. The
sizing fills in W, L and fingers, and sizes.json carries both, so netlist and layout read
one file. Each PMOS load is split: a long part from a fixed bias (VBP) and one short unit
driven by the CMFB amplifier, so that the CMFB node carries only small gates (DR-16).
"""

PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "SENP", "SENN", "VCMO", "IBIAS"]

# name: (kind, drain, gate, source, bulk, role)
DEVICES = {
    # main branch
    "M1": ("nmos", "X1", "INP", "TAIL", "VSS", "input pair"),
    "M2": ("nmos", "X2", "INN", "TAIL", "VSS", "input pair"),
    "M3": ("nmos", "OUTN", "VBNC", "X1", "VSS", "NMOS cascode"),
    "M4": ("nmos", "OUTP", "VBNC", "X2", "VSS", "NMOS cascode"),
    "M5": ("pmos", "OUTN", "VBPC", "Y1", "VDD", "PMOS cascode"),
    "M6": ("pmos", "OUTP", "VBPC", "Y2", "VDD", "PMOS cascode"),
    "M7": ("pmos", "Y1", "VBP", "VDD", "VDD", "PMOS load"),
    "M8": ("pmos", "Y2", "VBP", "VDD", "VDD", "PMOS load"),
    "M10": ("pmos", "Y1", "CMFB", "VDD", "VDD", "CMFB-driven load"),
    "M11": ("pmos", "Y2", "CMFB", "VDD", "VDD", "CMFB-driven load"),
    "M9": ("nmos", "TAIL", "IBIAS", "VSS", "VSS", "tail"),
    # CMFB amplifier: two pairs compare each output with VCMO
    "MC1": ("nmos", "CX", "SENP", "CT1", "VSS", "CMFB pair"),
    "MC2": ("nmos", "CMFB", "VCMO", "CT1", "VSS", "CMFB pair"),
    "MC3": ("nmos", "CX", "SENN", "CT2", "VSS", "CMFB pair"),
    "MC4": ("nmos", "CMFB", "VCMO", "CT2", "VSS", "CMFB pair"),
    "MC5": ("nmos", "CT1", "IBIAS", "VSS", "VSS", "CMFB tail"),
    "MC6": ("nmos", "CT2", "IBIAS", "VSS", "VSS", "CMFB tail"),
    "MC7": ("pmos", "CX", "CX", "VDD", "VDD", "CMFB load"),
    "MC8": ("pmos", "CMFB", "CMFB", "VDD", "VDD", "CMFB load"),
    # bias from IBIAS
    "MB0": ("nmos", "IBIAS", "IBIAS", "VSS", "VSS", "bias diode"),
    "MB1": ("nmos", "VBPC", "IBIAS", "VSS", "VSS", "bias mirror"),
    "MB2": ("pmos", "VBPC", "VBPC", "VDD", "VDD", "PMOS cascode bias"),
    "MB3": ("pmos", "VBNC", "VBPC", "VDD", "VDD", "bias mirror"),
    "MB4": ("nmos", "VBNC", "VBNC", "NB", "VSS", "NMOS cascode bias"),
    "MB5": ("nmos", "NB", "NB", "VSS", "VSS", "NMOS cascode bias"),
    # VBP: a PMOS unit diode whose drain sits behind a cascode at VBPC, at the loads' VSD
    "MB6": ("nmos", "NB6", "IBIAS", "VSS", "VSS", "bias mirror"),
    "MB9": ("nmos", "VBP", "VBNC", "NB6", "VSS", "NMOS cascode bias"),
    "MB7": ("pmos", "YB", "VBP", "VDD", "VDD", "PMOS load bias"),
    "MB8": ("pmos", "VBP", "VBPC", "YB", "VDD", "PMOS load bias"),
}

# conditions of the OTA benches before the sizing has chosen VCMI and VCMO, which it writes to
# sizes.json ("levels") for the benches
BENCH = {"vcmi": 1.15, "vcmo": 1.45, "ibias_ua": 5.0}

# every net inside the ota subcircuit, which the benches give starting guesses
INNER_NETS = ("TAIL", "X1", "X2", "Y1", "Y2", "CMFB", "CT1", "CT2", "CX", "NB", "VBNC", "VBPC", "VBP", "YB", "NB6")
