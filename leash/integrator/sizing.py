"""The first integrator around the OTA: its ports, and the sizing of its switches and gating.

Sixteen unit cap_cmim per side sample the input in PH1 and double as the DAC in PH2, bottom plate
on the driven side. The switches on the summing-node side open first, on the early phases. Each
unit's REFP/REFN choice is gated from its D bit and PH2 inside the cell, and a reset switch lies
across each Cf.
"""

import math

from leash import clock, gmid, grid
from leash.integrator import settling
from leash.ota import sizing
from leash.integrator import states

PORTS = (["VDD", "VSS", "INP", "INN", "REFP", "REFN", "VCMI", "VCMO", "IBIAS", "PH1", "PH1E", "PH2", "PH2E",
          "RST"] + [f"D{i}" for i in range(16)] + ["OTAP", "OTAN", "OUTP", "OUTN", "SUMP", "SUMN"])

# the OTA's ports (leash.ota.topology.PORTS) on the integrator's nets: each summing node drives the input
# whose output comes back through its Cf
OTA_NETS = ["VDD", "VSS", "SUMN", "SUMP", "OTAP", "OTAN", "OUTP", "OUTN", "VCMO", "IBIAS"]

SWITCH_L_UM = 0.45              # both kinds, so that the halves of a CMOS switch inject alike
PMOS_RATIO = 2.0                # PMOS over NMOS width in a CMOS switch
LEAST_W_UM = 0.5
MAX_FINGER_W_UM = 5.0
LOGIC = {"nmos": 0.5, "pmos": 1.0}      # W of the gating gates, um
DRIVER = {"nmos": 2.0, "pmos": 4.0}     # W of the phase complements' inverters, um
SAMPLE_SHARE = 0.1              # sampling and reset time constants, of PH1
LEVELS = 11                     # voltages tried across each switch's range
VDS_ON = 0.05                   # the tables' least VDS: a switch's on-resistance is read there

# role: kind (cmos or nmos), what it serves
ROLES = {
    "reference": ("cmos", "unit REFP/REFN switch, PH2 charge path"),
    "summing": ("nmos", "shared summing-node switch, PH2E, PH2 charge path"),
    "sample": ("cmos", "unit input switch, PH1"),
    # sized as the summing switch at least: its charge on the top plates, as it opens, offsets part of
    # the summing switch's, which raises the settled summing-node level (DR-20)
    "top": ("nmos", "top plates to VCMI, PH1E"),
    # NMOS only: a PMOS half would put an NWell junction, and its leakage, on the summing node
    "reset": ("nmos", "reset switch across Cf"),
}


# passes of switch sizing and step 8 that the sizing allows before the levels must stand still
LEVEL_PASSES = 4


class IntegratorError(ValueError):
    pass


def levels(document, corner, level, vcmi, vcmo):
    """Voltage ranges that each role's switch passes at one corner, from the column's level."""
    swing = document["pixel"]["signal_swing_v"]
    reference = document["signal"]["full_scale_vppd"] / 2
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
    # the OTA's own tau, without the switches' capacitance, so that the switches do not size themselves
    settle_corner = sizes["binding"]["error_pct"]
    tau_ns = sizes["predicted"][settle_corner]["tau_ota_ns"]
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
    if "pixel_column" not in sizes:
        raise IntegratorError("sizes: no 'pixel_column' part; the column's levels set the switches' ranges")
    estimate = {name: sizes["pixel_column"]["predicted"][name]["reset_v"] for name in sorted(tables)}
    log("column reset level (leash.pixel.sizing): " + ", ".join(f"{name} {v:.3f} V" for name, v in estimate.items()))

    devices, switches = {}, {}
    bench = sizing.bench_levels(sizes)
    for role, (kind, about) in ROLES.items():
        probe_w = 1.0
        ranges = {name: levels(document, corners[name], estimate[name], bench["vcmi"], bench["vcmo"])[role]
                  for name in tables}
        per_corner = {name: resistance(table, role, probe_w, *ranges[name], corners[name]["vdd"])
                      for name, table in sorted(tables.items())}
        worst = max(per_corner, key=lambda name: per_corner[name])
        if not math.isfinite(per_corner[worst]):
            raise IntegratorError(f"{role} switch: does not conduct across {ranges[worst][0]:.3f} to "
                                  f"{ranges[worst][1]:.3f} V at {worst}")
        w = max(probe_w * per_corner[worst] / targets[role], LEAST_W_UM)
        if role == "top":
            w = max(w, devices["summing_n"]["w_um"])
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
            "column_level_v": {name: round(v, 4) for name, v in estimate.items()}}


def predict(sizes, tables, document, config):
    """Closed-loop figures of the integrator at each corner with the switches' capacitance on the
    summing node added to the OTA's Cp."""
    figures = {}
    for name, table in sorted(tables.items()):
        vdd = next(c for c in document["corners"] if c["name"] == name)["vdd"]
        settle = sizing.closed_loop(sizing.operating_point(sizes, table, vdd), sizes, table, document, config,
                                    sizing.switch_cp_pf(sizes, table, vdd))
        figures[name] = {"cp_pf": round(settle["cp_pf"], 5), "beta": round(settle["beta"], 5),
                         "k": round(settle["k"], 5), "tau_ns": round(settle["tau_ns"], 5),
                         "error_pct": round(settle["error_pct"], 7)}
    return figures


# step 8: VBNC, VCMO and VCMI from the OTA's saturated span and the settled summing-node levels

def gate_charge_c(table, w_um, vdd, v, steps=48):
    """Gate charge that an NMOS switch of w_um at SWITCH_L_UM gives back as it opens from VDD to 0
    with its channel at v: W times the integral of its cgg over VGS, in C."""
    top = vdd - v
    if top <= 0:
        return 0.0
    values = [table.lookup("nmos", "cgg", SWITCH_L_UM, VDS_ON, v, vgs=top * n / steps) for n in range(steps + 1)]
    return w_um * top / steps * (sum(values) - (values[0] + values[-1]) / 2)


def settled_ends(sizes, table, document, vdd, vcmi):
    """Predicted settled summing-node levels at the two ends of INcm - REFcm, as offsets from VCMI:
    the charge balance scaled by Cs / (Cs + Ctp), Ctp the switches' junctions on the top plates,
    and raised by the summing switch's gate charge, all of which returns to the top plates as it
    opens (the OTA holds the summing node), less half the top switch's, whose other half goes to
    VCMI. The summing switch's charge falls as the level rises, which draws the ends together.
    Returns (low, high, shift at VCMI) in V."""
    switch = sizes["integrator"]["devices"]
    cs_pf, _ = sizing.capacitors(sizes, table)
    ctp_pf = sum(table.lookup("nmos", "cdd", SWITCH_L_UM, VDS_ON, vcmi, vgs=vdd - vcmi) * switch[name]["w_um"]
                 for name in ("summing_n", "top_n")) * 1e12
    spread = sizing.quarter_swing(document) * cs_pf / (cs_pf + ctp_pf)
    top = gate_charge_c(table, switch["top_n"]["w_um"], vdd, vcmi) / 2

    def shift(level):
        return (gate_charge_c(table, switch["summing_n"]["w_um"], vdd, level) - top) / ((cs_pf + ctp_pf) * 1e-12)

    ends = []
    for sign in (-1, 1):
        level = vcmi
        for _ in range(6):
            level = vcmi + sign * spread + shift(level)
        ends.append(level - vcmi)
    return ends[0], ends[1], shift(vcmi)


def with_vbnc_diode(sizes, length_um):
    devices = dict(sizes["devices"])
    devices["MB4"] = dict(devices["MB4"], l_um=sizing.snap(length_um))
    return dict(sizes, devices=devices)


def level_figures(sizes, tables, document, vdds):
    """Each corner's span, predicted settled ends and operating point at the sizes' levels."""
    levels = sizing.bench_levels(sizes)
    figures = {}
    for name, table in sorted(tables.items()):
        op = sizing.operating_point(sizes, table, vdds[name])
        low, high, shift = settled_ends(sizes, table, document, vdds[name], levels["vcmi"])
        figures[name] = {"span_v": states.span(op), "ends_v": (low, high), "shift_v": shift, "op": op}
    return figures


def level_swing(held):
    """Step 8's swing at one VCMO, from each corner's sense figures (sizing.sense_figures): the
    least held swing over the corners, and none where any corner's sense tail keeps less than
    SPAN_MARGIN_V beyond VDSsat."""
    if not held:
        raise IntegratorError("no corner's swing to weigh")
    if min(f["sense_tail_v"] for f in held.values()) < states.SPAN_MARGIN_V:
        return 0.0
    return min(f["held_swing_vppd"] for f in held.values())


def choose_levels(sizes, tables, document, config, log=print):
    """Step 8: the shortest VBNC diode (MB4) whose span takes the settled summing-node levels of every
    corner with LEVEL_MARGIN_V to spare, VCMO as far inside every span as the swing row allows (the
    reset state puts the summing nodes there), and VCMI centred on the settled levels. Writes
    sizes["levels"], MB4 and the predictions again; returns sizes."""
    vdds = {c["name"]: c["vdd"] for c in document["corners"]}
    rows = sizing.limits(config)
    gain_limit = rows["dc_gain"]["min"]
    swing_target = rows["output_swing"]["min"] * sizing.SWING_MARGIN
    for length in sizing.BIAS_LENGTHS_UM:
        trial = with_vbnc_diode(sizes, length)
        try:
            for _ in range(2):
                figures = level_figures(trial, tables, document, vdds)
                spans = {name: f["span_v"] for name, f in figures.items()}

                def worst_swing(vcmo):
                    # the swing that the CMFB holds; a VCMO at which a bias leaves the tables, or the
                    # sense tail leaves saturation at the sense range's end, swings nothing (DR-23)
                    try:
                        ops = level_figures(dict(trial, levels=dict(sizing.bench_levels(trial), vcmo=vcmo)), tables,
                                            document, vdds)
                        held = {name: sizing.sense_figures(f["op"], sizing.pair_gm(f["op"]), vcmo, gain_limit, rows)
                                for name, f in ops.items()}
                    except gmid.GmidError:
                        return 0.0
                    return level_swing(held)
                vcmo = states.choose_vcmo(spans, worst_swing, swing_target)
                trial = dict(trial, levels=dict(sizing.bench_levels(trial), vcmo=vcmo))
                figures = level_figures(trial, tables, document, vdds)
                vcmi, margin = states.choose_vcmi({n: f["span_v"] for n, f in figures.items()},
                                                  {n: f["ends_v"] for n, f in figures.items()})
                trial = dict(trial, levels={"vcmi": vcmi, "vcmo": vcmo})
        except (states.StatesError, gmid.GmidError) as error:
            log(f"step 8: VBNC diode L = {length} um: {error}")
            continue
        break
    else:
        raise IntegratorError(f"{config}: no VBNC diode length keeps the settled summing-node levels inside the "
                              "OTA's saturated span at every corner")
    figures = level_figures(trial, tables, document, vdds)
    log(f"step 8: VBNC diode {trial['devices']['MB4']['w_um']}/{trial['devices']['MB4']['l_um']} um, "
        f"VCMO {vcmo:.2f} V, VCMI {vcmi:.2f} V, settled levels {margin:.3f} V inside the spans at least")
    sizes = trial
    sizes["levels"] = {"vcmi": vcmi, "vcmo": vcmo}
    sizes["level_prediction"] = {
        name: {"span_low_v": round(f["span_v"][0], 4), "span_high_v": round(f["span_v"][1], 4),
               "sum_low_v": round(vcmi + f["ends_v"][0], 4), "sum_high_v": round(vcmi + f["ends_v"][1], 4),
               "shift_v": round(f["shift_v"], 4)} for name, f in figures.items()}
    for name, f in sizes["level_prediction"].items():
        log(f"  {name}: span {f['span_low_v']:.3f} to {f['span_high_v']:.3f} V, settled {f['sum_low_v']:.3f} to "
            f"{f['sum_high_v']:.3f} V (charge shift {f['shift_v'] * 1e3:.0f} mV)")
    predicted = {name: sizing.predict(sizes, table, document, config) for name, table in sorted(tables.items())}
    sizes["predicted"] = {name: {k: round(v, 6) for k, v in figs.items()} for name, figs in predicted.items()}
    # the binding corners at the chosen levels, which the search's own levels may differ from
    sizes["binding"] = {key: gmid.worst(sizes["predicted"], lambda f, key=key: f[key], greatest)[0]
                        for key, greatest in sizing.BINDING}
    grid.check_sizes(sizes)
    return sizes
