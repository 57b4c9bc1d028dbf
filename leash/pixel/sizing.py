"""gm/ID sizing of the pixel column at one configuration, from the same tables as the OTA.

1. The column current: the line (column_rows x column_cap_per_row) and the sample load slew
   through the signal swing in SLEW_SHARE of the read window.
2. The follower and the row select together: every candidate length, gm/ID and select width is
   solved through the swing at every corner (the follower's source from its current at that
   source's VDS and VSB, the line from the select device's current); the smallest gate area that
   keeps the gain at mid-swing and the endpoint INL inside their targets at the worst corner wins.
3. Linear settling after the slew: 1/tau = g_out / C, g_out the line's conductance into the
   follower and select in series. Short of the window, the current steps up and step 2 repeats.
4. The sample switch: its worst on-resistance over the line's levels times the sample load under
   a tenth of the window. The reset: its worst on-resistance times the photodiode under a tenth.
5. The mirror: a long diode and RATIO units of it; the source's VDSsat under the lowest line level.

Currents in A, voltages in V, capacitances in pF, times in ns, sizes in um.
"""

import math

from leash import gmid, grid
from leash.integrator import sizing as integrator
from leash.pixel import topology

FOLLOWER_L_UM = (0.45, 0.5, 0.6, 0.8, 1.0)
FOLLOWER_GM_ID = (6.0, 8.0, 10.0, 12.0, 14.0)
SELECT_RATIO = (1.0, 2.0, 3.0, 4.0)     # select width over the follower's, at the least length
SELECT_L_UM = 0.45
RESET_L_UM = 0.45
MIRROR_L_UM = 2.0
MIRROR_GM_ID = 8.0
MIRROR_RATIO = 4                        # column current over the bias current
SLEW_SHARE = 0.4                        # of the read window
SETTLE_ERROR = 2.5e-4                   # linear settling target, a quarter of the 0.1 % row
GAIN_TARGET = 0.82                      # 0.8 row, less the tables' interpolation
INL_TARGET_PCT = 0.3                    # 0.5 % row
CURRENT_STEP_A = 0.25e-6
CURRENT_LIMIT_A = 10e-6                 # column_current row, with the bias current
SWITCH_SHARE = 0.1                      # of the read window, RC of the sample switch and of the reset
POINTS = 11                             # levels across the swing for the INL
GAIN_STEP_V = 0.05
HEADROOM_V = 0.1                        # the source's VDS beyond VDSsat at the lowest line level
SOLVE_STEPS = 40
HALF_WINDOW_NS = 500.0                  # where the column bench prints its margin


class PixelError(ValueError):
    pass


def ids_w(table, l_um, vgs, vds, vsb):
    """Drain current per um of an NMOS at a VGS; under the tables' least VDS the channel is
    taken as a resistor, which is what the select device is near the top of the swing."""
    if vgs <= 0.0:
        return 0.0
    least = gmid.VDS[0]
    if vds >= least:
        return table.lookup("nmos", "ids", l_um, vds, vsb, vgs=vgs)
    return table.lookup("nmos", "ids", l_um, least, vsb, vgs=vgs) * max(vds, 0.0) / least


def follower_source(table, l_um, w_um, current, pd, vdd):
    """The follower's source at a gate level: its VGS at the current, at VDS = VDD - X and VSB = X."""
    x = pd - 1.0
    for _ in range(SOLVE_STEPS):
        vgs = table.lookup("nmos", "vgs", l_um, max(vdd - x, gmid.VDS[0]), max(x, 0.0), id_w=current / w_um)
        new = pd - vgs
        if abs(new - x) < 1e-6:
            return new
        x = new
    return x


def line_level(table, w_um, current, x, vrs):
    """The column line below the select device whose drain is at x and gate at vrs."""
    low, high = max(x - 2.0, 0.0), x
    if ids_w(table, SELECT_L_UM, vrs - low, x - low, low) * w_um < current:
        raise PixelError(f"{table.corner}: the row select of {w_um:g} um does not carry "
                         f"{current * 1e6:.2f} uA from a source at {x:.3f} V")
    for _ in range(SOLVE_STEPS):
        mid = (low + high) / 2
        if ids_w(table, SELECT_L_UM, vrs - mid, x - mid, mid) * w_um > current:
            low = mid
        else:
            high = mid
    return (low + high) / 2


def transfer(table, follower, select_w, current, pd, vdd):
    x = follower_source(table, follower["l_um"], follower["w_um"], current, pd, vdd)
    return line_level(table, select_w, current, x, vdd)


def endpoint_inl_pct(inputs, outputs):
    """Largest distance of the outputs from the line through their ends, in % of the output span.
    The benches measure the same way (benches/pixel_follower.sp)."""
    if len(inputs) != len(outputs) or len(inputs) < 3:
        raise PixelError(f"INL: {len(inputs)} inputs and {len(outputs)} outputs, expected three or more of each")
    span = outputs[-1] - outputs[0]
    if span == 0.0:
        raise PixelError("INL: the outputs do not move")
    slope = span / (inputs[-1] - inputs[0])
    worst = max(abs(y - (outputs[0] + slope * (x - inputs[0]))) for x, y in zip(inputs, outputs))
    return 100.0 * worst / abs(span)


def curve(table, follower, select_w, current, vdd, swing):
    """Line levels over the swing, the gain at mid-swing and the endpoint INL, at one corner."""
    inputs = [vdd - swing + swing * n / (POINTS - 1) for n in range(POINTS)]
    outputs = [transfer(table, follower, select_w, current, pd, vdd) for pd in inputs]
    mid = vdd - swing / 2
    gain = ((transfer(table, follower, select_w, current, mid + GAIN_STEP_V / 2, vdd)
             - transfer(table, follower, select_w, current, mid - GAIN_STEP_V / 2, vdd)) / GAIN_STEP_V)
    return {"signal_v": outputs[0], "reset_v": outputs[-1], "gain": gain,
            "inl_pct": endpoint_inl_pct(inputs, outputs)}


def settling(load_pf, current, g, step):
    """A falling step slews at I/C until it is I/g from its end, then settles with tau = C/g."""
    tau_ns = load_pf * 1e-12 / g * 1e9
    linear = min(current / g, step)
    slew_ns = load_pf * 1e-12 * (step - linear) / current * 1e9
    return {"tau_ns": tau_ns, "slew_ns": slew_ns,
            "settle_ns": slew_ns + tau_ns * math.log(linear / (SETTLE_ERROR * step)),
            "error_500ns_pct": error_pct(slew_ns, tau_ns, linear / step, HALF_WINDOW_NS),
            "error_1us_pct": error_pct(slew_ns, tau_ns, linear / step, 2 * HALF_WINDOW_NS)}


def error_pct(slew_ns, tau_ns, linear_share, time_ns):
    if time_ns <= slew_ns:
        return 100.0
    return 100.0 * linear_share * math.exp(-(time_ns - slew_ns) / tau_ns)


def conductance_out(table, follower, select_w, current, vdd, swing):
    """The line's conductance into the select device and the follower in series, at mid-swing, S."""
    mid = vdd - swing / 2
    x = follower_source(table, follower["l_um"], follower["w_um"], current, mid, vdd)
    col = line_level(table, select_w, current, x, vdd)
    id_w = current / follower["w_um"]
    vds, vsb = vdd - x, x
    g_follower = (table.lookup("nmos", "gm", follower["l_um"], vds, vsb, id_w=id_w)
                  + table.lookup("nmos", "gmb", follower["l_um"], vds, vsb, id_w=id_w)) * follower["w_um"]
    vds_sel = max(x - col, gmid.VDS[0])
    g_select = sum(table.lookup("nmos", q, SELECT_L_UM, vds_sel, col, vgs=vdd - col)
                   for q in ("gm", "gmb", "gds")) * select_w
    return 1.0 / (1.0 / g_follower + 1.0 / g_select)


def follower_width(table, l_um, gm_id, current, vdd, swing):
    """Width at which the follower runs at gm/ID at mid-swing, on the grid."""
    mid, x = vdd - swing / 2, vdd - swing / 2 - 1.0
    for _ in range(SOLVE_STEPS):
        id_w = table.id_w_at("nmos", l_um, vdd - x, x, gm_id)
        x_new = mid - table.lookup("nmos", "vgs", l_um, vdd - x, x, id_w=id_w)
        if abs(x_new - x) < 1e-6:
            break
        x = x_new
    return snap_up(current / id_w)


def snap_up(w_um, least=integrator.LEAST_W_UM):
    steps = math.ceil(max(w_um, least) * 1000.0 / grid.GRID_NM - 1e-6)
    return round(steps * grid.GRID_NM / 1000.0, 3)


def device(kind, w_um, l_um, role, ng=1):
    """A device of ng equal fingers on the grid, at least w_um wide in all."""
    finger = snap_up(w_um / ng)
    return {"kind": kind, "w_um": round(finger * ng, 3), "l_um": l_um, "ng": ng, "role": role,
            "about": topology.ABOUT[role]}


def switch_width(tables, corners, low_of, high_of, load_pf, target_ns):
    """CMOS switch (PMOS twice the NMOS) whose worst on-resistance over the range times the load
    meets the target; its NMOS width, the worst corner and the resistance per corner at 1 um."""
    per_corner = {}
    for name, table in sorted(tables.items()):
        vdd = corners[name]["vdd"]
        worst = 0.0
        for n in range(integrator.LEVELS):
            v = low_of[name] + (high_of[name] - low_of[name]) * n / (integrator.LEVELS - 1)
            g = (integrator.conductance(table, "nmos", 1.0, v, vdd)
                 + integrator.conductance(table, "pmos", integrator.PMOS_RATIO, v, vdd))
            worst = max(worst, math.inf if g <= 0 else 1.0 / g)
        per_corner[name] = worst
    corner = max(per_corner, key=lambda name: per_corner[name])
    if not math.isfinite(per_corner[corner]):
        raise PixelError(f"sample switch: does not conduct over {low_of[corner]:.3f} to {high_of[corner]:.3f} V "
                         f"at {corner}")
    target_ohm = target_ns * 1e-9 / (load_pf * 1e-12)
    return per_corner[corner] / target_ohm, corner, per_corner


def worst_of(values, greatest):
    """The corner whose value is greatest (or least); ties go to the first name."""
    pick = (max if greatest else min)(sorted(values), key=lambda name: values[name])
    return pick, values[pick]


def size(document, tables, sample_pf, log=print):
    """The pixel column's part of sizes.json."""
    pixel = document["pixel"]
    corners = {c["name"]: c for c in document["corners"]}
    if sorted(corners) != sorted(tables):
        raise PixelError(f"tables for {', '.join(sorted(tables))}, corners {', '.join(sorted(corners))}")
    swing, window_ns = pixel["signal_swing_v"], pixel["read_window_us"] * 1e3
    line_pf = pixel["column_rows"] * pixel["column_cap_per_row_ff"] * 1e-3
    load_pf = line_pf + sample_pf
    typ = "typ" if "typ" in tables else sorted(tables)[0]

    # step 1: the slew, through the whole swing
    slew_a = load_pf * 1e-12 * swing / (SLEW_SHARE * window_ns * 1e-9)
    current = math.ceil(slew_a / CURRENT_STEP_A - 1e-9) * CURRENT_STEP_A
    log(f"pixel column: line {line_pf:.3f} pF and sample load {sample_pf:.3f} pF; slewing {swing} V in "
        f"{SLEW_SHARE:.0%} of {window_ns:.0f} ns needs {slew_a * 1e6:.2f} uA")
    while True:
        if current * (1 + 1 / MIRROR_RATIO) > CURRENT_LIMIT_A:
            raise PixelError(f"the column needs more than {CURRENT_LIMIT_A * 1e6:g} uA with its bias")
        chosen = choose_follower(tables, corners, current, swing, typ)
        if chosen is None:
            raise PixelError(f"no follower and row select of the candidates meets gain {GAIN_TARGET} and INL "
                             f"{INL_TARGET_PCT} % at {current * 1e6:.2f} uA")
        follower, select_w, curves = chosen
        # step 3: slewing then linear settling, at every corner
        settle = {}
        for name, table in sorted(tables.items()):
            g = conductance_out(table, follower, select_w, current, corners[name]["vdd"], swing)
            step = curves[name]["reset_v"] - curves[name]["signal_v"]
            settle[name] = settling(load_pf, current, g, step)
        slowest, value = worst_of({n: s["settle_ns"] for n, s in settle.items()}, greatest=True)
        if value <= window_ns:
            break
        log(f"pixel column: {current * 1e6:.2f} uA settles in {value:.0f} ns at {slowest}, over the window")
        current += CURRENT_STEP_A

    low = {n: c["signal_v"] for n, c in curves.items()}
    high = {n: c["reset_v"] for n, c in curves.items()}
    # step 4: sample switch and reset
    sample_w, sample_corner, sample_r = switch_width(tables, corners, low, high, sample_pf,
                                                     SWITCH_SHARE * window_ns)
    pd_pf = pixel["pd_cap_ff"] * 1e-3
    reset_w, reset_corner, reset_r = reset_width(tables, corners, swing, pd_pf, SWITCH_SHARE * window_ns)
    # step 5: mirror
    unit = mirror_unit(tables["typ" if "typ" in tables else typ], current / MIRROR_RATIO)
    vdsat = {n: 2.0 / t.lookup("nmos", "gm_id", MIRROR_L_UM, max(low[n], gmid.VDS[0]), 0.0,
                                 id_w=current / (unit * MIRROR_RATIO)) for n, t in sorted(tables.items())}
    headroom = {n: low[n] - vdsat[n] for n in vdsat}
    tight, margin = worst_of(headroom, greatest=False)
    if margin < HEADROOM_V:
        raise PixelError(f"column current source: {margin:.3f} V beyond VDSsat at {tight}, under {HEADROOM_V} V")

    devices = {}
    for i in range(topology.PIXELS):
        devices[f"MRST{i}"] = device("pmos", reset_w, RESET_L_UM, "reset")
        devices[f"MSF{i}"] = device("nmos", follower["w_um"], follower["l_um"], "follower")
        devices[f"MSEL{i}"] = device("nmos", select_w, SELECT_L_UM, "select")
    devices["MB"] = device("nmos", unit, MIRROR_L_UM, "bias")
    devices["MCS"] = device("nmos", unit * MIRROR_RATIO, MIRROR_L_UM, "source", ng=MIRROR_RATIO)
    devices["MSN"] = device("nmos", sample_w, integrator.SWITCH_L_UM, "sample_n")
    devices["MSP"] = device("pmos", integrator.PMOS_RATIO * devices["MSN"]["w_um"], integrator.SWITCH_L_UM, "sample_p")
    devices["MIN"] = device("nmos", integrator.LOGIC["nmos"], integrator.SWITCH_L_UM, "inverter_n")
    devices["MIP"] = device("pmos", integrator.LOGIC["pmos"], integrator.SWITCH_L_UM, "inverter_p")
    for name, (kind, d, g, s, b, role) in topology.devices().items():
        devices[name].update(d=d, g=g, s=s, b=b)
    grid.check_sizes({"devices": devices})
    side = grid.square_mim_side(pixel["pd_cap_ff"])
    grid.check_mim("CPD", side, side)

    binding = {
        "gain": worst_of({n: c["gain"] for n, c in curves.items()}, greatest=False),
        "inl_pct": worst_of({n: c["inl_pct"] for n, c in curves.items()}, greatest=True),
        "settle_ns": (slowest, settle[slowest]["settle_ns"]),
        "sample_ohm_per_um": (sample_corner, sample_r[sample_corner]),
        "reset_ohm_per_um": (reset_corner, reset_r[reset_corner]),
        "source_headroom_v": (tight, margin),
    }
    for figure, (corner, value) in binding.items():
        log(f"pixel column: {figure} {value:.4g} at its worst corner, {corner}")
    log(f"pixel column: follower {follower['w_um']}/{follower['l_um']} um, select {select_w}/{SELECT_L_UM} um, "
        f"{current * 1e6:.2f} uA, sample switch {devices['MSN']['w_um']} um, reset {devices['MRST0']['w_um']} um")
    predicted = {n: {"vdd": corners[n]["vdd"], "reset_v": round(curves[n]["reset_v"], 4), "signal_v": round(curves[n]["signal_v"], 4),
                     "gain": round(curves[n]["gain"], 4), "inl_pct": round(curves[n]["inl_pct"], 4),
                     "tau_ns": round(settle[n]["tau_ns"], 2), "slew_ns": round(settle[n]["slew_ns"], 1),
                     "settle_ns": round(settle[n]["settle_ns"], 1),
                     "error_500ns_pct": float(f"{settle[n]['error_500ns_pct']:.3g}"),
                     "error_1us_pct": float(f"{settle[n]['error_1us_pct']:.3g}"),
                     "icol_ua": round(current * (1 + 1 / MIRROR_RATIO) * 1e6, 3)} for n in sorted(curves)}
    return {
        "devices": devices,
        "pd_side_um": side,
        "icol_ua": round(current * 1e6, 3),
        "ibias_ua": round(current / MIRROR_RATIO * 1e6, 4),
        "line_pf": round(line_pf, 4),
        "swing_v": swing,
        "sample_pf": round(sample_pf, 4),
        "binding": {figure: corner for figure, (corner, _) in binding.items()},
        "predicted": predicted,
    }


def meets_targets(curves):
    """Every corner's gain at or above its target and INL at or under its own."""
    return all(c["gain"] >= GAIN_TARGET and c["inl_pct"] <= INL_TARGET_PCT for c in curves.values())


def choose_follower(tables, corners, current, swing, typ):
    """The candidate of least gate area that meets the gain and INL targets at every corner, with
    its curves; None if none does."""
    best = None
    for l_um in FOLLOWER_L_UM:
        for gm_id in FOLLOWER_GM_ID:
            try:
                w = follower_width(tables[typ], l_um, gm_id, current, corners[typ]["vdd"], swing)
            except gmid.GmidError:
                continue
            follower = {"w_um": w, "l_um": l_um}
            for ratio in SELECT_RATIO:
                select_w = snap_up(ratio * w)
                area = w * l_um + select_w * SELECT_L_UM
                if best is not None and area >= best[0]:
                    continue
                try:
                    curves = {n: curve(t, follower, select_w, current, corners[n]["vdd"], swing)
                              for n, t in sorted(tables.items())}
                except (gmid.GmidError, PixelError):
                    continue
                if meets_targets(curves):
                    best = (area, follower, select_w, curves)
    return None if best is None else best[1:]


def reset_width(tables, corners, swing, pd_pf, target_ns):
    """PMOS reset whose worst on-resistance from the lowest signal up to VDD times the photodiode
    meets the target; the channel sits at the photodiode's level, gate at 0 V."""
    per_corner = {}
    for name, table in sorted(tables.items()):
        vdd = corners[name]["vdd"]
        worst = 0.0
        for n in range(integrator.LEVELS):
            v = vdd - swing + swing * n / (integrator.LEVELS - 1)
            g = integrator.conductance(table, "pmos", 1.0, v, vdd)
            worst = max(worst, math.inf if g <= 0 else 1.0 / g)
        per_corner[name] = worst
    corner = max(per_corner, key=lambda name: per_corner[name])
    target_ohm = target_ns * 1e-9 / (pd_pf * 1e-12)
    return per_corner[corner] / target_ohm, corner, per_corner


def mirror_unit(table, current):
    """Width of the diode at MIRROR_GM_ID and its own VGS as VDS."""
    vds = 0.8
    for _ in range(SOLVE_STEPS):
        id_w = table.id_w_at("nmos", MIRROR_L_UM, vds, 0.0, MIRROR_GM_ID)
        new = table.lookup("nmos", "vgs", MIRROR_L_UM, vds, 0.0, id_w=id_w)
        if abs(new - vds) < 1e-6:
            break
        vds = new
    return snap_up(current / id_w)
