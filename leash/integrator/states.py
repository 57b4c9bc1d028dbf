"""The integrator's static loop states in the sizing: both loops' predicted crossings and margins,
the OTA's saturated input span, and the choice of VCMO and VCMI (steps 7 and 8).

The states are those of the probe bench: PH2, PH1 hold without and with the second stage's
sampling capacitor on the outputs, and reset (Cf shorted, the summing nodes on the outputs).
Each loop is a single-pole loop at the outputs with the non-dominant poles of its own path; the
margin is 90 degrees less their lag at the crossing. Capacitances are in F, conductances in S.
"""

import math

from leash import gmid

STATES = ("ph2", "ph1", "ph1_load", "reset")
LAG_BUDGET_DEG = 30.0           # of the non-dominant poles at the highest crossing of any state (DR-19)
# what the sizing allows itself: 7 deg of the budget kept for mismatch and extraction
LAG_DESIGN_DEG = 23.0
SPAN_MARGIN_V = 0.05            # |VDS| - VDSsat that the span keeps, as the op_saturation row
LEVEL_MARGIN_V = 0.05           # least distance of VCMO and of the settled levels inside the span
LEVEL_STEP_V = 0.01
SWING_SHARE = 0.9               # of the best candidate's predicted swing that a VCMO must keep
VCMO_STEP_V = 0.05              # VCMO's grid
# a CMFB sense pair counts as fully steered where its common-mode transconductance has fallen to
# a quarter of its balanced value: the output common mode then moves four times as far for a
# given error of the loads' currents, and soon after the CMFB lets go of it
SENSE_GM_SHARE = 0.25


class StatesError(ValueError):
    pass


def vdsat(device, current, vds, vsb=0.0):
    """Saturation voltage from gm/ID: 2 ID/gm, within 0.03 V of PSP's vdss for the first design's pair,
    NMOS cascode and tail at the fast corner."""
    return 2.0 / device.at("gm_id", current, vds, vsb)


def drain_c(device, current, vds, vsb=0.0):
    """A device's capacitance at its drain: junction, overlap and intrinsic."""
    return (device.at("cjd", current, vds, vsb) + device.at("cgdol", current, vds, vsb)
            + abs(device.at("cdd", current, vds, vsb)))


def source_c(device, current, vsb):
    """A device's junction and overlap at its source, read as a drain near its source's voltage."""
    return device.at("cjd", current, gmid.VDS[0], vsb) + device.at("cgdol", current, gmid.VDS[0], vsb)


def node_caps(cs, cf, cp_cm, c_out, load):
    """Capacitance on each output in the common mode, by state."""
    return {"ph2": cf * (cs + cp_cm) / (cf + cs + cp_cm) + c_out,
            "ph1": cf * cp_cm / (cf + cp_cm) + c_out,
            "ph1_load": cf * cp_cm / (cf + cp_cm) + c_out + load,
            "reset": cp_cm + c_out}


def cm_loop(op, caps):
    """Common-mode loop: transconductance, its non-dominant poles in Hz, and per state the crossing
    and margin. caps holds cs, cf, cp_cm (the summing node in the common mode, where the tail
    bootstraps part of the pair's gates), c_out and the second stage's load."""
    d, v, vdd = op["dev"], op["v"], op["vdd"]
    ic, i10 = op["ic_a"], op["i10_a"]
    ct, cmfb = v["CT1"], v["CMFB"]
    # a pair device at half its tail; the CMFB diode carries both pairs' halves, ic
    gm_c = d["MC1"].at("gm", ic / 2, cmfb - ct, ct)
    gm_d = d["MC8"].at("gm", ic, vdd - cmfb)
    gm10 = d["M10"].at("gm", i10, vdd - v["Y1"])
    g_cm = gm_c * gm10 / gm_d
    c_cmfb = (d["MC8"].at("cgg", ic, vdd - cmfb) + drain_c(d["MC8"], ic, vdd - cmfb)
              + 2 * d["M10"].at("cgg", i10, vdd - v["Y1"]) + 2 * drain_c(d["MC2"], ic / 2, cmfb - ct, ct))
    c_ct = (2 * d["MC1"].at("cgg", ic / 2, cmfb - ct, ct) + 2 * source_c(d["MC1"], ic / 2, ct)
            + drain_c(d["MC5"], ic, ct))
    g_ct = 2 * (d["MC1"].at("gm", ic / 2, cmfb - ct, ct) + d["MC1"].at("gmb", ic / 2, cmfb - ct, ct))
    poles_hz = {"cmfb": gm_d / (2 * math.pi * c_cmfb), "ct": g_ct / (2 * math.pi * c_ct),
                "y": y_pole(op) / (2 * math.pi)}
    return g_cm, poles_hz, margins(g_cm, node_caps(**caps), poles_hz)


def y_pole(op):
    """The PMOS cascode's source, rad/s."""
    d, v, i, vdd = op["dev"], op["v"], op["id1_a"], op["vdd"]
    vcmo = op["levels"]["vcmo"]
    vsd7, vsd5 = vdd - v["Y1"], v["Y1"] - vcmo
    cy = (drain_c(d["M7"], op["i7_a"], vsd7) + drain_c(d["M10"], op["i10_a"], vsd7)
          + d["M5"].at("cgg", i, vsd5, vsd7) + source_c(d["M5"], i, vsd7))
    return (d["M5"].at("gm", i, vsd5, vsd7) + d["M5"].at("gmb", i, vsd5, vsd7)) / cy


def x_pole(op):
    """The NMOS cascode's source, rad/s."""
    d, v, i = op["dev"], op["v"], op["id1_a"]
    vcmo = op["levels"]["vcmo"]
    vds1, vds3 = v["X1"] - v["TAIL"], vcmo - v["X1"]
    cx = (drain_c(d["M1"], i, vds1, v["TAIL"]) + d["M3"].at("cgg", i, vds3, v["X1"])
          + source_c(d["M3"], i, v["X1"]))
    return (d["M3"].at("gm", i, vds3, v["X1"]) + d["M3"].at("gmb", i, vds3, v["X1"])) / cx


def diff_loop(op, gm1, caps, cp):
    """Differential loop: per state the crossing and margin, with the feedback factor of each state.
    cp is the summing node with the pair's gates."""
    cs, cf, c_out, load = caps["cs"], caps["cf"], caps["c_out"], caps["load"]
    beta = {"ph2": cf / (cf + cs + cp), "ph1": cf / (cf + cp), "ph1_load": cf / (cf + cp), "reset": 1.0}
    load_c = {"ph2": c_out + cf * (1 - beta["ph2"]), "ph1": c_out + cf * (1 - beta["ph1"]),
              "ph1_load": c_out + load + cf * (1 - beta["ph1"]), "reset": c_out + cp}
    # the PMOS cascode's source carries no differential signal: the loads' gates are at VBP and at the
    # CMFB node, which moves only in the common mode
    poles_hz = {"x": x_pole(op) / (2 * math.pi)}
    return poles_hz, margins_by_state({s: beta[s] * gm1 / (2 * math.pi * load_c[s]) for s in STATES}, poles_hz)


def lag_deg(f_hz, poles_hz):
    return sum(math.degrees(math.atan(f_hz / p)) for p in poles_hz.values())


def crossing_hz(unity_hz, poles_hz):
    """Where the loop gain unity_hz / f, rolled off further by the non-dominant poles, falls to 1."""
    def gain(f):
        return unity_hz / f / math.prod(math.hypot(1.0, f / p) for p in poles_hz.values())
    low, high = unity_hz * 1e-3, unity_hz
    for _ in range(60):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if gain(mid) > 1 else (low, mid)
    return math.sqrt(low * high)


def margins_by_state(unity, poles_hz):
    """Each state's crossing and margin from its single-pole unity-gain frequency."""
    out = {}
    for state, f in unity.items():
        fc = crossing_hz(f, poles_hz)
        out[state] = {"fu_hz": fc, "pm_deg": 90.0 - lag_deg(fc, poles_hz)}
    return out


def margins(g, node_c, poles_hz):
    return margins_by_state({s: g / (2 * math.pi * c) for s, c in node_c.items()}, poles_hz)


def budget_lag_deg(states, poles_hz):
    """Lag of the non-dominant poles at the highest crossing of any state (DR-19)."""
    return lag_deg(max(s["fu_hz"] for s in states.values()), poles_hz)


def sense_split(op, x):
    """A CMFB sense pair with its sense input x above VCMO: (common-mode transconductance, tail
    node). Each device's share of the tail is found by bisection, the tail node from the VCMO
    side; the transconductance is gm1 gm2 / (gm1 + gm2), what the VCMO side's current takes
    from a change at the sense input."""
    d, v = op["dev"], op["v"]
    mc, ic, vcmo = d["MC1"], op["ic_a"], op["levels"]["vcmo"]

    def state(share, passes=3):
        ct = v["CT1"]
        for _ in range(passes):
            ct = vcmo - mc.vgs((1 - share) * ic, max(v["CMFB"] - ct, gmid.VDS[0]), max(ct, 0.0))
        vds, vsb = max(v["CMFB"] - ct, gmid.VDS[0]), max(ct, 0.0)
        dx = mc.vgs(share * ic, vds, vsb) - mc.vgs((1 - share) * ic, vds, vsb)
        g1, g2 = mc.at("gm", share * ic, vds, vsb), mc.at("gm", (1 - share) * ic, vds, vsb)
        return dx, g1 * g2 / (g1 + g2), ct

    low, high = 0.005, 0.995
    if not state(low)[0] <= x <= state(high)[0]:
        raise StatesError(f"a sense input {x * 1e3:.0f} mV from VCMO steers the pair past {high:.1%} of its tail")
    for _ in range(20):
        mid = (low + high) / 2
        low, high = (mid, high) if state(mid)[0] < x else (low, mid)
    # the tail node to within a microvolt at the share found
    _, g, ct = state((low + high) / 2, passes=8)
    return g, ct


def sense_range(op):
    """The differential output, on each side, at which the two sense pairs together (one at +x, the
    other at -x) keep SENSE_GM_SHARE of their balanced common-mode transconductance, and the
    headroom of the sense tail there: (range in V, tail's VDS less VDSsat in V)."""
    balanced = 2 * sense_split(op, 0.0)[0]

    def share(x):
        return (sense_split(op, x)[0] + sense_split(op, -x)[0]) / balanced
    low, high = 0.0, 0.05
    while share(high) > SENSE_GM_SHARE:
        low, high = high, high + 0.05
        if high > 1.0:
            raise StatesError("the sense pairs hold their share of transconductance beyond 1 V")
    for _ in range(12):
        mid = (low + high) / 2
        low, high = (mid, high) if share(mid) > SENSE_GM_SHARE else (low, mid)
    x = (low + high) / 2
    ct = sense_split(op, -x)[1]
    tail = op["dev"]["MC5"]
    return x, ct - vdsat(tail, op["ic_a"], max(ct, gmid.VDS[0]))


def span(op):
    """Summing-node levels between which the pair and the tail keep SPAN_MARGIN_V beyond VDSsat,
    at the operating point's X1 and currents: (low, high) in V."""
    d, v, i = op["dev"], op["v"], op["id1_a"]
    x1 = v["X1"]
    # top: the pair's VDS down to its VDSsat plus the margin
    tail = v["TAIL"]
    for _ in range(4):
        vds1 = vdsat(d["M1"], i, max(x1 - tail, gmid.VDS[0]), tail) + SPAN_MARGIN_V
        tail = x1 - vds1
    high = tail + d["M1"].vgs(i, vds1, tail)
    # bottom: the tail's VDS down to its VDSsat plus the margin
    tail = vdsat(d["M9"], op["tail_a"], max(v["TAIL"], gmid.VDS[0])) + SPAN_MARGIN_V
    low = tail + d["M1"].vgs(i, max(x1 - tail, gmid.VDS[0]), tail)
    return low, high


def grid_levels(low, high):
    n0, n1 = math.ceil(low / LEVEL_STEP_V - 1e-9), math.floor(high / LEVEL_STEP_V + 1e-9)
    return [round(n * LEVEL_STEP_V, 3) for n in range(n0, n1 + 1)]


def best_level(candidates, margin_of):
    """The candidate with the greatest least margin; the first of equals. margin_of gives the margin."""
    if not candidates:
        raise StatesError("no candidate level")
    return max(candidates, key=margin_of)


def choose_vcmo(spans, swing_of, swing_target):
    """VCMO: inside every corner's span, since the reset state puts the summing nodes there (DR-21),
    with a worst predicted swing (swing_of(vcmo)) of at least swing_target and within SWING_SHARE of
    the best candidate's; of those, on a 0.05 V grid, the one farthest inside the spans. The swing
    is the one that the CMFB holds (DR-23): it grows with VCMO while the NMOS cascode sets the
    lower output's floor, and is none where the sense tail leaves saturation. spans is by corner."""
    low = max(s[0] for s in spans.values()) + LEVEL_MARGIN_V
    high = min(s[1] for s in spans.values()) - LEVEL_MARGIN_V
    candidates = [v for v in grid_levels(low, high) if round(v * 100) % 5 == 0]
    if not candidates:
        raise StatesError(f"no VCMO fits every span: at least {low:.3f} V and at most {high:.3f} V")
    swings = {v: swing_of(v) for v in candidates}
    best = max(swings.values())
    if best < swing_target:
        raise StatesError(f"no VCMO from {candidates[0]:.2f} to {candidates[-1]:.2f} V swings {swing_target:g} Vppd")
    floor = max(swing_target, SWING_SHARE * best)
    return best_level([v for v in candidates if swings[v] >= floor], lambda v: min(v - low, high - v))


def choose_vcmi(spans, ends):
    """VCMI from both ends of the predicted settled summing-node level at each corner, as offsets
    from VCMI (ends[corner] = (low, high)): the level on the grid whose least distance inside the
    spans is greatest. Returns (vcmi, that distance)."""
    def margin(vcmi):
        return min(min(vcmi + ends[c][0] - spans[c][0], spans[c][1] - vcmi - ends[c][1]) for c in spans)
    lowest = min(s[0] for s in spans.values()) - 0.5
    highest = max(s[1] for s in spans.values()) + 0.5
    vcmi = best_level(grid_levels(lowest, highest), margin)
    if margin(vcmi) < LEVEL_MARGIN_V - 1e-9:
        raise StatesError(f"the settled summing-node levels leave the span: {margin(vcmi):.3f} V at best "
                          f"(VCMI {vcmi:.2f} V) against {LEVEL_MARGIN_V} V")
    return vcmi, margin(vcmi)

