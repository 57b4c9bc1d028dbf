"""The first integrator around the OTA: sizing of its switches and gating, and its SPICE subcircuit.

Sixteen unit cap_cmim per side sample the input in PH1 and double as the DAC in PH2, bottom plate
on the driven side. The switches on the summing-node side open first, on the early phases. Each
unit's REFP/REFN choice is gated from its D bit and PH2 inside the cell, and a reset switch lies
across each Cf.
"""

import math

from leash import clock, gmid, grid, ota, sizing

PORTS = (["VDD", "VSS", "INP", "INN", "REFP", "REFN", "VCMI", "VCMO", "IBIAS", "PH1", "PH1E", "PH2", "PH2E",
          "RST"] + [f"D{i}" for i in range(16)] + ["OTAP", "OTAN", "OUTP", "OUTN", "SUMP", "SUMN"])

SWITCH_L_UM = 0.45              # both kinds, so that the halves of a CMOS switch inject alike
PMOS_RATIO = 2.0                # PMOS over NMOS width in a CMOS switch
LEAST_W_UM = 0.5
MAX_FINGER_W_UM = 5.0
LOGIC = {"nmos": 0.5, "pmos": 1.0}      # W of the gating gates, um
DRIVER = {"nmos": 2.0, "pmos": 4.0}     # W of the phase complements' inverters, um
SAMPLE_SHARE = 0.1              # sampling and reset time constants, of PH1
LEVELS = 11                     # voltages tried across each switch's range
FOLLOWER_GM_ID = 10.0           # pixel follower of the column estimate, moderate inversion
FOLLOWER_L_UM = 0.45
VDS_ON = 0.05                   # the tables' least VDS: a switch's on-resistance is read there

# role: kind (cmos or nmos), what it serves
ROLES = {
    "reference": ("cmos", "unit REFP/REFN switch, PH2 charge path"),
    "summing": ("nmos", "shared summing-node switch, PH2E, PH2 charge path"),
    "sample": ("cmos", "unit input switch, PH1"),
    "top": ("nmos", "top plates to VCMI, PH1E"),
    # NMOS only: a PMOS half would put an NWell junction, and its leakage, on the summing node
    "reset": ("nmos", "reset switch across Cf"),
}


class IntegratorError(ValueError):
    pass


def column_level(table, vdd):
    """Estimate of the column's reset level: an NMOS follower from a pixel reset to VDD, at
    FOLLOWER_GM_ID, with its body at VSS; no row-select drop. Used until the pixel column exists."""
    level = vdd - 1.0
    for _ in range(20):
        vgs = table.lookup("nmos", "vgs", FOLLOWER_L_UM, max(vdd - level, gmid.VDS[0]), level,
                           gm_id=FOLLOWER_GM_ID)
        level = vdd - vgs
    return level


def levels(document, corner, level):
    """Voltage ranges that each role's switch passes at one corner, from the column's level."""
    swing = document["pixel"]["signal_swing_v"]
    reference = document["signal"]["full_scale_vppd"] / 2
    vcmi, vcmo = ota.BENCH["vcmi"], ota.BENCH["vcmo"]
    refcm = level - swing / 4
    summing = (vcmi - swing / 4, vcmi + swing / 4)
    output = document["signal"]["full_scale_vppd"] / 4
    return {
        "reference": (refcm - reference / 2, refcm + reference / 2),
        "summing": summing,
        "sample": (level - swing, level),
        "top": (vcmi, vcmi),
        # its lower end, which the NMOS conducts from, lies between the summing node's low end and
        # VCMO, where both ends meet at the end of a reset
        "reset": (summing[0], vcmo),
    }


def conductance(table, kind, w_um, v, vdd):
    """On-conductance of one device whose gate is at the on rail and whose channel sits at v."""
    vgs, vsb = (vdd - v, v) if kind == "nmos" else (v, vdd - v)
    if vgs <= 0.0:
        return 0.0
    vsb = min(max(vsb, 0.0), gmid.VSB[-1])
    return table.lookup(kind, "ids", SWITCH_L_UM, VDS_ON, vsb, vgs=vgs) * w_um / VDS_ON


def resistance(table, role, w_um, low, high, vdd):
    """Largest on-resistance over the role's range, ohms; infinite where the switch does not conduct."""
    kind = ROLES[role][0]
    worst = 0.0
    for n in range(LEVELS):
        v = low + (high - low) * n / (LEVELS - 1)
        g = conductance(table, "nmos", w_um, v, vdd)
        if kind == "cmos":
            g += conductance(table, "pmos", PMOS_RATIO * w_um, v, vdd)
        worst = max(worst, math.inf if g <= 0 else 1.0 / g)
    return worst


def fingers(w_um):
    return max(1, math.ceil(w_um / MAX_FINGER_W_UM - 1e-9))


def entry(kind, w_um, role, ng=None):
    """A device whose equal fingers are each on the grid, at least w_um wide in all."""
    ng = ng or fingers(w_um)
    finger = math.ceil(max(w_um / ng, LEAST_W_UM) * 1000.0 / grid.GRID_NM - 1e-6) * grid.GRID_NM / 1000.0
    return {"kind": kind, "w_um": round(finger * ng, 3), "l_um": SWITCH_L_UM, "ng": ng, "role": role}


def size_switches(sizes, tables, document, config, log=print):
    """Switch widths from each role's time-constant target at the worst corner; returns the
    integrator's part of sizes.json."""
    budget = clock.budget(config, document["configuration"][config])
    corners = {c["name"]: c for c in document["corners"]}
    settle_corner = sizes["binding"]["error_pct"]
    tau_ns = sizes["predicted"][settle_corner]["tau_ns"]
    units = sizes["capacitors"]["unit_count"]
    side = sizes["capacitors"]["unit_side_um"]
    unit_pf = max(t.cmim_ff(side, side) for t in tables.values()) * 1e-3
    cs_pf, cf_pf = units * unit_pf, sizes["capacitors"]["cf_units"] * unit_pf
    share = sizing.SWITCH_SHARE / 2 * tau_ns
    ph1_share = SAMPLE_SHARE * budget.ph1_ns / 2
    # largest on-resistance of each role, ohms: a time-constant target over the capacitance it charges
    targets = {
        "reference": share / unit_pf * 1e3,
        "summing": share / cs_pf * 1e3,
        "sample": ph1_share / unit_pf * 1e3,
        "top": ph1_share / cs_pf * 1e3,
        "reset": 2 * ph1_share / cf_pf * 1e3,
    }
    estimate = {name: column_level(table, corners[name]["vdd"]) for name, table in sorted(tables.items())}
    log("column level estimate (NMOS follower, pixel reset to VDD): "
        + ", ".join(f"{name} {v:.3f} V" for name, v in estimate.items()))

    devices, switches = {}, {}
    for role, (kind, about) in ROLES.items():
        probe_w = 1.0
        ranges = {name: levels(document, corners[name], estimate[name])[role] for name in tables}
        per_corner = {name: resistance(table, role, probe_w, *ranges[name], corners[name]["vdd"])
                      for name, table in sorted(tables.items())}
        worst = max(per_corner, key=lambda name: per_corner[name])
        if not math.isfinite(per_corner[worst]):
            raise IntegratorError(f"{role} switch: does not conduct across {ranges[worst][0]:.3f} to "
                                  f"{ranges[worst][1]:.3f} V at {worst}")
        w = max(probe_w * per_corner[worst] / targets[role], LEAST_W_UM)
        devices[f"{role}_n"] = entry("nmos", w, about)
        if kind == "cmos":
            devices[f"{role}_p"] = entry("pmos", PMOS_RATIO * w, about)
        w_drawn = devices[f"{role}_n"]["w_um"]
        ron = {name: per_corner[name] * probe_w / w_drawn for name in per_corner}
        switches[role] = {"target_ohm": round(targets[role], 1), "worst_corner": worst,
                          "ron_ohm": {name: round(r, 1) for name, r in ron.items()},
                          "range_v": {name: [round(x, 3) for x in ranges[name]] for name in ranges}}
        log(f"{role} switch: NMOS {w_drawn} um" + (f", PMOS {devices[f'{role}_p']['w_um']} um" if kind == "cmos"
            else "") + f", {ron[worst]:.0f} ohm at its worst corner {worst} against {targets[role]:.0f} ohm")

    for name, widths in (("gate", LOGIC), ("driver", DRIVER)):
        for kind, w in widths.items():
            devices[f"{name}_{kind[0]}"] = entry(kind, w, "local gating" if name == "gate" else
                                                 "phase complement inverter", ng=1)
    grid.check_sizes({"devices": devices})
    return {"devices": devices, "switches": switches,
            "column_level_estimate_v": {name: round(v, 4) for name, v in estimate.items()}}


def predict(sizes, tables, document, config):
    """Closed-loop figures of the integrator at each corner with the switches' capacitance on the
    summing node added to the OTA's Cp."""
    configuration = document["configuration"][config]
    lsb = document["signal"]["full_scale_vppd"] / (document["loop"]["levels"] - 1)
    figures = {}
    for name, table in sorted(tables.items()):
        vdd = next(c for c in document["corners"] if c["name"] == name)["vdd"]
        op = sizing.operating_point(sizes, table, vdd)
        d, v, i = op["dev"], op["v"], op["id1_a"]
        vds1, vsb1 = v["X1"] - v["TAIL"], v["TAIL"]
        gm1 = d["M1"].at("gm", i, vds1, vsb1)
        cs, cf = sizing.capacitors(sizes, table)
        switch = sizes["integrator"]["devices"]
        vcmi = ota.BENCH["vcmi"]
        # summing switch and reset switch on, at VCMI
        cdd = (table.lookup("nmos", "cdd", SWITCH_L_UM, VDS_ON, vcmi, vgs=vdd - vcmi)
               * (switch["summing_n"]["w_um"] + switch["reset_n"]["w_um"]))
        cp = d["M1"].at("cgg", i, vds1, vsb1) * 1e12 + sizing.WIRING_PF + cdd * 1e12
        step = configuration["settle_step_lsb"] * lsb * cs / cf
        settle = sizing.settling(cs, cf, cp, sizing.CL_PF, gm1, op["tail_a"], configuration["settle_window_ns"],
                                 step)
        figures[name] = {"cp_pf": round(cp, 5), "beta": round(settle["beta"], 5), "k": round(settle["k"], 5),
                         "tau_ns": round(settle["tau_ns"], 5), "error_pct": round(settle["error_pct"], 7)}
    return figures


# netlist

def mos(name, kind, d, g, s, b, device):
    model = ota.MODELS[kind]
    return (f"X{name} {d} {g} {s} {b} {model} w={device['w_um']:.3f}u l={device['l_um']:.3f}u "
            f"ng={device['ng']} m=1")


def switch(name, a, b, gate, gate_b, devices, role):
    lines = [mos(f"{name}N", "nmos", a, gate, b, "VSS", devices[f"{role}_n"])]
    if f"{role}_p" in devices:
        lines.append(mos(f"{name}P", "pmos", a, gate_b, b, "VDD", devices[f"{role}_p"]))
    return lines


def inverter(name, out, a, devices, size="gate"):
    return [mos(f"{name}P", "pmos", out, a, "VDD", "VDD", devices[f"{size}_p"]),
            mos(f"{name}N", "nmos", out, a, "VSS", "VSS", devices[f"{size}_n"])]


def nand(name, out, a, b, devices):
    return [mos(f"{name}PA", "pmos", out, a, "VDD", "VDD", devices["gate_p"]),
            mos(f"{name}PB", "pmos", out, b, "VDD", "VDD", devices["gate_p"]),
            mos(f"{name}NA", "nmos", out, a, f"{name}_X", "VSS", devices["gate_n"]),
            mos(f"{name}NB", "nmos", f"{name}_X", b, "VSS", "VSS", devices["gate_n"])]


def subckt(sizes):
    """The integrator subcircuit; it instantiates the ota subcircuit of the same sizes.json."""
    devices = sizes["integrator"]["devices"]
    caps = sizes["capacitors"]
    side = f"{caps['unit_side_um']:.3f}u"
    units = caps["unit_count"]
    lines = ["* generated by leash.netlist from sizes.json; edit the sizing, not this file",
             ".subckt integrator " + " ".join(PORTS),
             "* OTA: each summing node drives the input whose output comes back through its Cf",
             "XOTA VDD VSS SUMN SUMP OTAP OTAN OUTP OUTN VCMO IBIAS ota",
             "* phase complements"]
    lines += inverter("IPH1", "PH1B", "PH1", devices, "driver")
    for s in ("P", "N"):
        lines.append(f"* side {s}: feedback capacitor (top plate on the summing node), reset, top-plate switches")
        lines.append(f"XCF{s} SUM{s} OUT{s} cap_cmim w={side} l={side} m={caps['cf_units']}")
        lines += switch(f"SRST{s}", f"OUT{s}", f"SUM{s}", "RST", None, devices, "reset")
        lines += switch(f"STOP{s}", f"T{s}", "VCMI", "PH1E", None, devices, "top")
        lines += switch(f"SSUM{s}", f"T{s}", f"SUM{s}", "PH2E", None, devices, "summing")
    for i in range(units):
        lines.append(f"* unit {i}: gating of D{i} with PH2")
        lines += inverter(f"IDB{i}", f"DB{i}", f"D{i}", devices)
        lines += nand(f"NG{i}", f"GB{i}", "PH2", f"D{i}", devices)
        lines += inverter(f"IG{i}", f"G{i}", f"GB{i}", devices)
        lines += nand(f"NH{i}", f"HB{i}", "PH2", f"DB{i}", devices)
        lines += inverter(f"IH{i}", f"H{i}", f"HB{i}", devices)
        for s, high, low in (("P", "REFP", "REFN"), ("N", "REFN", "REFP")):
            bottom = f"B{s}{i}"
            lines.append(f"XC{s}{i} T{s} {bottom} cap_cmim w={side} l={side}")
            lines += switch(f"SIN{s}{i}", bottom, f"IN{s}", "PH1", "PH1B", devices, "sample")
            # D high: P side to REFP, N side to REFN
            lines += switch(f"SRH{s}{i}", bottom, high, f"G{i}", f"GB{i}", devices, "reference")
            lines += switch(f"SRL{s}{i}", bottom, low, f"H{i}", f"HB{i}", devices, "reference")
    lines.append(".ends integrator")
    return "\n".join(lines) + "\n"
