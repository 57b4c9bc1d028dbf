"""The first integrator around the OTA: its ports, and the sizing of its switches and gating.

Sixteen unit cap_cmim per side sample the input in PH1 and double as the DAC in PH2, bottom plate
on the driven side. The switches on the summing-node side open first, on the early phases. Each
unit's REFP/REFN choice is gated from its D bit and PH2 inside the cell, and a reset switch lies
across each Cf.
"""

import math

from leash import clock, gmid, grid, ota, settling, sizing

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
    share = settling.SWITCH_SHARE / 2 * tau_ns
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
    switch = sizes["integrator"]["devices"]
    vcmi = ota.BENCH["vcmi"]
    figures = {}
    for name, table in sorted(tables.items()):
        vdd = next(c for c in document["corners"] if c["name"] == name)["vdd"]
        # summing switch and reset switch on, at VCMI
        cdd = (table.lookup("nmos", "cdd", SWITCH_L_UM, VDS_ON, vcmi, vgs=vdd - vcmi)
               * (switch["summing_n"]["w_um"] + switch["reset_n"]["w_um"]))
        settle = sizing.closed_loop(sizing.operating_point(sizes, table, vdd), sizes, table, document, config,
                                    cdd * 1e12)
        figures[name] = {"cp_pf": round(settle["cp_pf"], 5), "beta": round(settle["beta"], 5),
                         "k": round(settle["k"], 5), "tau_ns": round(settle["tau_ns"], 5),
                         "error_pct": round(settle["error_pct"], 7)}
    return figures
