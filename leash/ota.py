"""Topology of the fully differential telescopic OTA with its CMFB amplifier and bias.

Each device is listed once with its role and its drain, gate, source and bulk nets. The
sizing fills in W, L and fingers, and sizes.json carries both, so netlist and layout read
one file.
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
    "M7": ("pmos", "Y1", "CMFB", "VDD", "VDD", "PMOS load"),
    "M8": ("pmos", "Y2", "CMFB", "VDD", "VDD", "PMOS load"),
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
}

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

# conditions of the OTA benches, which the predictions assume
BENCH = {"vcmi": 1.1, "vcmo": 1.6, "ibias_ua": 5.0}
