"""gm/ID sizing of the first integrator's OTA at one configuration.

predict() works out one corner's operating point, small-signal figures, noise and settling of a
sized OTA from that corner's gm/ID tables, at the conditions of the OTA benches. size() runs the
sizing steps of the design description over every corner, picks the corner that binds each
figure, and writes build/CONFIG/sizes.json, the one source of netlist and layout.
"""

import functools
import json
import math
import tomllib
from pathlib import Path

from leash import check, gmid, grid, mismatch
from leash.ota import topology as ota
from leash.integrator import settling
from leash.integrator import states

ROOT = Path(__file__).resolve().parents[2]

UNIT_UA = 2.5                   # current of one mirror unit
IBIAS_UA = 5.0
UNIT_W_UM, UNIT_L_UM = 2.0, 2.0  # PMOS mirror unit
# NMOS mirror unit: twice the PMOS unit's width, so the tail's VDSsat is about 0.05 V less and the
# summing nodes' saturated span wider at its low end (DR-20)
NMOS_UNIT_W_UM = 4.0
# the CMFB loop (DR-16): a share of each load's units is driven by the CMFB amplifier, whose
# diodes are the same devices, fed by CMFB tails of as many units, so the CMFB node carries small
# gates and the loop has the range and the speed to settle the common-mode kick of PH2's start
# within the window (the slow settling tail of a weaker loop, DR-16). The search tries the
# shares in turn, and step 7 the units from the largest, whose flicker noise is least, to the
# shortest, whose gates are smallest.
CMFB_SHARES = (2, 1)
CM_GATE_SHARE = 0.5             # of the pair's cgg that the summing node shows in the common mode
# the common-mode loop's PH2 crossing at least this many of its time constants into the window:
# 2.0 until the sense pairs were lengthened for their range (DR-23), whose 1.6 time constants
# doubled the settling error to 0.024 % (fast) against the row's 0.05 %
CM_SETTLE_TAUS = 1.5
CMFB_UNITS_UM = ((4.0, 2.0), (2.0, 1.0), (2.0, 0.5))
# CMFB pair devices tried in step 7, from the strongest common-mode loop down; the longer ones
# steer over a wider range of output (DR-23)
CMFB_PAIRS_UM = ((4.0, 1.0), (2.0, 1.0), (2.0, 2.0), (2.0, 3.0), (2.0, 4.0), (2.0, 5.0), (1.5, 4.0),
                 (1.0, 4.0))
# the sense range at every corner: this share of the swing row's single-ended swing, plus the
# pair's offset at SENSE_SIGMAS from the kit's VT mismatch (DR-23)
SENSE_MARGIN = 1.2
SENSE_SIGMAS = 3.0
PAIR_FINGERS = 4                # per input device, ABBA over BAAB
WIRING_PF = 0.02                # summing-node wiring
CL_PF = 0.08                    # CMFB sense and wiring on each output in PH2
NOISY_EVENTS = 2                # PH1 sampling and PH2 transfer

# design margins against the rows' limits
NOISE_MARGIN = 0.8              # predicted noise at most 80 % of the budget
ERROR_MARGIN = 0.5              # settling error at most half the limit
GAIN_MARGIN_DB = 10.0           # mismatch, extraction and both input common-mode ends
SWING_MARGIN = 1.25
# across the PMOS loads at every corner: PSP gives their 2/2 um units at 2.5 uA a VDSsat of 0.25 V
# (fast) to 0.33 V (slow), which 0.3 V left 0.04 V beyond at slow (DR-23); 2 ID/gm reads them
# 0.37 to 0.52 V, too high to size by
VSD_LOAD = 0.4
TAIL_HEADROOM = 0.15            # tail's VDS at the benches' input common mode
DIFF_MARGIN_DEG = 65.0          # predicted differential margin in every loop state (60 deg row, extraction)
BINDING = (("inband_uvrms", True), ("error_pct", True), ("dc_gain_db", False), ("swing_vppd", False),
           ("iq_ua", True), ("diff_pm_deg", False), ("tail_headroom_v", False))

PAIR_AREAS_UM2 = tuple(round(20 * 1.1 ** i, 1) for i in range(20))
PAIR_LENGTHS_UM = (0.6, 0.8, 1.0, 1.5, 2.0, 3.0)
CASCODE_LENGTHS_UM = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0)
BIAS_LENGTHS_UM = (2.0, 3.0, 4.0, 6.0, 8.0)
CASCODE_GM_ID = 14.0            # cascodes in moderate inversion at the typical corner
MIM_STEPS = 12                  # unit capacitor sides tried above the noise invariant's


class SizingError(ValueError):
    pass


def snap(value_um):
    return round(value_um * 1000.0 / grid.GRID_NM) * grid.GRID_NM / 1000.0


def snap_fingers(w_um, ng):
    """Total width of ng equal fingers, each on the grid."""
    return snap(w_um / ng) * ng


@functools.lru_cache(maxsize=8)
def parsed_rows(text):
    return tuple(tomllib.loads(text)["spec"])


def limits(config):
    """The rows of the configuration's locked limits, by name. The file is read at every call and
    parsed once for each text, because the sizing asks for it thousands of times."""
    path = ROOT / "signoff" / f"integrator_{config}.limits.toml"
    try:
        return {row["name"]: dict(row) for row in parsed_rows(path.read_text())}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SizingError(f"{path}: cannot read its rows ({error})") from None


def band_hz(document, config):
    configuration = document["configuration"][config]
    return document["signal"]["band_low_hz"], configuration["clock_hz"] / (2 * document["loop"]["osr"])


# operating point

class Device:
    """One device of sizes.json on one corner's table; every figure scales with its width."""

    def __init__(self, table, entry):
        self.table, self.kind = table, entry["kind"]
        self.w, self.l = entry["w_um"], entry["l_um"]

    def at(self, quantity, current_a, vds, vsb=0.0):
        """A quantity at the device's own current, which follows its inversion level across VSB."""
        value = self.table.lookup(self.kind, quantity, self.l, vds, vsb, id_w=current_a / self.w)
        return value if quantity in ("vgs", "gm_id") else value * self.w

    def current(self, vgs, vds):
        """Drain current of a mirror output at its gate voltage, source on the rail."""
        return self.table.lookup(self.kind, "ids", self.l, vds, 0.0, vgs=vgs) * self.w

    def current_at(self, vgs, vds, vsb):
        return self.table.lookup(self.kind, "ids", self.l, vds, vsb, vgs=vgs) * self.w

    def vgs(self, current_a, vds, vsb=0.0):
        return self.table.lookup(self.kind, "vgs", self.l, vds, vsb, id_w=current_a / self.w)

    def diode(self, current_a, vsb=0.0):
        """VGS of a diode-connected device carrying current_a."""
        v = 0.8
        for _ in range(6):
            v = self.vgs(current_a, max(v, 0.05), vsb)
        return v


def bench_levels(sizes):
    """VCMI, VCMO and IBIAS of the benches: the sizing's choice once sizes.json has it."""
    return dict(ota.BENCH, **sizes.get("levels", {}))


def operating_point(sizes, table, vdd, bench=None):
    """Node voltages and currents of the OTA at the benches' conditions, from one corner's table."""
    dev = {name: Device(table, entry) for name, entry in sizes["devices"].items()}
    bench = bench or bench_levels(sizes)
    vcmi, vcmo, ibias = bench["vcmi"], bench["vcmo"], bench["ibias_ua"] * 1e-6

    # bias branches
    vgs0 = dev["MB0"].diode(ibias)
    v = {"IBIAS": vgs0}
    ib = ibias * dev["MB1"].w / dev["MB0"].w
    for _ in range(6):
        vsg2 = dev["MB2"].diode(ib)
        v["VBPC"] = vdd - vsg2
        ib = dev["MB1"].current(vgs0, v["VBPC"])
    ib3 = ib
    for _ in range(6):
        v["NB"] = dev["MB5"].diode(ib3)
        v["VBNC"] = v["NB"] + dev["MB4"].diode(ib3, v["NB"])
        ib3 = dev["MB3"].current(vsg2, vdd - v["VBNC"])

    # main branch, outputs at VCMO
    v["TAIL"], v["X1"] = vcmi - 0.6, vcmi - 0.3
    for _ in range(8):
        tail = dev["M9"].current(vgs0, max(v["TAIL"], 0.05))
        id1 = tail / 2
        v["X1"] = v["VBNC"] - dev["M3"].vgs(id1, vcmo - v["X1"], v["X1"])
        # the pair's VDS held inside the tables while the iteration finds its way
        v["TAIL"] = vcmi - dev["M1"].vgs(id1, max(v["X1"] - v["TAIL"], gmid.VDS[0]), v["TAIL"])
    v["Y1"] = v["VBPC"] + 0.4
    for _ in range(6):
        # a Y1 above VDD would mean crushed loads; hold it under the rail so that vsd7 shows it
        v["Y1"] = min(v["VBPC"] + dev["M5"].vgs(id1, max(v["Y1"] - vcmo, 0.05), max(vdd - v["Y1"], 0.0)), vdd - 0.05)
    # loads: the VBP part mirrors its unit at the same VSD, and the CMFB unit carries the rest
    vsd7 = max(vdd - v["Y1"], gmid.VDS[0])
    ib6 = ibias * dev["MB6"].w / dev["MB0"].w
    vsg_bp = dev["MB7"].vgs(ib6, vsd7)
    v["VBP"] = vdd - vsg_bp
    i7 = dev["M7"].current(vsg_bp, vsd7)
    # what is left for the CMFB unit; where the VBP part takes it all, the CMFB has lost the common
    # mode, and the unit is worked out at 2 % of a unit (cmfb_range_a says so)
    cmfb_range = id1 - i7
    i10 = max(cmfb_range, 0.02 * UNIT_UA * 1e-6)
    v["CMFB"] = vdd - dev["M10"].vgs(i10, vsd7)

    # CMFB amplifier, each pair balanced
    ct = vcmo - 0.7
    for _ in range(6):
        ic = dev["MC5"].current(vgs0, max(ct, 0.05))
        ct = vcmo - dev["MC1"].vgs(ic / 2, 0.5, ct)
    v["CT1"] = ct

    # The CMFB diode must carry what the CMFB units carry, i10, which the pairs' VCMO halves give:
    # i10 / 2 each at rest, which sets the outputs' rest level a little off VCMO, and the whole of
    # i10 from one pair once the other has switched, which holds the lower output this far under
    # VCMO while the upper one takes the rest of a larger swing (each half kept within 2 % to 98 %
    # of its tail)
    mc = dev["MC1"]
    vds_c = v["CMFB"] - ct if "CMFB" in v else 0.8

    def vgs_c(current):
        return mc.table.lookup(mc.kind, "vgs", mc.l, vds_c, ct, id_w=min(max(current, 0.02 * ic), 0.98 * ic) / mc.w)
    rest_offset = vgs_c(ic - i10 / 2) - vgs_c(i10 / 2)
    switched = vgs_c(i10) - vgs_c(ic - i10)
    iq = ibias + tail + 2 * ic + ib + ib3 + ib6
    return {"v": v, "tail_a": tail, "id1_a": id1, "i7_a": i7, "i10_a": i10, "cmfb_range_a": cmfb_range,
            "ib_a": ib, "ic_a": ic, "iq_a": iq,
            "dev": dev, "levels": bench,
            "cmfb_switched_v": switched, "cmfb_rest_offset_v": rest_offset,
            "vdd": vdd}


def solve(f, low, high, steps=16):
    """The root of a function that falls from low to high; a GmidError when it has none there."""
    if not low < high or f(low) < 0 or f(high) > 0:
        raise gmid.GmidError(f"no operating point between {low:.3f} and {high:.3f} V")
    for _ in range(steps):
        mid = (low + high) / 2
        low, high = (mid, high) if f(mid) > 0 else (low, mid)
    return (low + high) / 2


def half_output_resistance(op, vout, follow=False):
    """Output resistance of one side at output voltage vout: NMOS and PMOS cascodes in parallel.
    With follow, the cascodes' sources X1 and Y1 move with vout as the cascodes leave saturation,
    and the side's own gm1 is returned with it (the pair and the loads lose their VDS then)."""
    d, v, i, vdd = op["dev"], op["v"], op["id1_a"], op["vdd"]
    x1, y1 = v["X1"], v["Y1"]
    if follow:
        # the cascode's source where it carries the side's current, by bisection
        x1 = solve(lambda x: d["M3"].current_at(v["VBNC"] - x, vout - x, x) - i,
                   v["TAIL"] + 0.05, min(vout - 0.05, v["VBNC"]))
        y1 = solve(lambda y: i - d["M5"].current_at(y - v["VBPC"], y - vout, vdd - y),
                   max(vout + 0.05, v["VBPC"]), vdd - 0.05)
    vds1, vsb1 = x1 - v["TAIL"], v["TAIL"]
    ro1 = 1 / d["M1"].at("gds", i, vds1, vsb1)
    vds3, vsb3 = vout - x1, x1
    ro3 = 1 / d["M3"].at("gds", i, vds3, vsb3)
    gm3 = d["M3"].at("gm", i, vds3, vsb3) + d["M3"].at("gmb", i, vds3, vsb3)
    # the VBP part and the CMFB unit of the load in parallel
    ro7 = 1 / (d["M7"].at("gds", op["i7_a"], vdd - y1) + d["M10"].at("gds", op["i10_a"], vdd - y1))
    vsd5, vbs5 = y1 - vout, vdd - y1
    ro5 = 1 / d["M5"].at("gds", i, vsd5, vbs5)
    gm5 = d["M5"].at("gm", i, vsd5, vbs5) + d["M5"].at("gmb", i, vsd5, vbs5)
    rn = ro1 + ro3 + gm3 * ro3 * ro1
    rp = ro7 + ro5 + gm5 * ro5 * ro7
    if follow:
        return rn * rp / (rn + rp), d["M1"].at("gm", i, vds1, vsb1)
    return rn * rp / (rn + rp)


def pair_gm(op):
    d, v, i = op["dev"], op["v"], op["id1_a"]
    return d["M1"].at("gm", i, v["X1"] - v["TAIL"], v["TAIL"])


def gain_db(op, gm1, vout):
    return 20 * math.log10(gm1 * half_output_resistance(op, vout))


def linear_swing(op, gm1, vcmo, limit_db, step=0.05, held=False, sense_range=math.inf):
    """Differential span around zero where the gain stays at or above limit_db, each side at its own
    output voltage. Without held, as the matched OTA of the swing bench gives it, whose common mode
    rises once a sense pair has switched; with held, the common mode at its rest level, as the
    swing bench's common-mode servo holds it, and the span ends where each output is sense_range
    from it (the sense pairs fully steered), as the CMFB holds it on every mismatch sample. A side's gm1 and output resistance are worked out on a grid of output voltages,
    only where the search reaches, and interpolated; they are zero where a device leaves the tables."""
    grid_points = {}

    def side(n):
        if n not in grid_points:
            try:
                grid_points[n] = half_output_resistance(op, n * step, follow=True) if n > 0 else (0.0, 0.0)
            except gmid.GmidError:
                grid_points[n] = (0.0, 0.0)
        return grid_points[n]

    def at(vout):
        n = int(vout // step)
        f = vout / step - n
        (r0, g0), (r1, g1) = side(n), side(n + 1)
        return r0 + (r1 - r0) * f, g0 + (g1 - g0) * f

    # the CMFB holds the common mode at its rest level, A = (gm_a + gm_b) (R_a || R_b), until the
    # lower output reaches its floor under VCMO, where the upper one takes the rest; the span is
    # taken symmetric. Held, the common mode stays at its rest level, and the swing ends where the
    # sense pairs are fully steered (sense_range_v of op)
    def gain(vod):
        if held and vod / 2 > sense_range:
            return -math.inf
        lower = vcmo + op.get("cmfb_rest_offset_v", 0.0) - vod / 2
        if not held:
            lower = max(lower, vcmo - op["cmfb_switched_v"])
        (ra, ga), (rb, gb) = at(lower + vod), at(lower)
        a = (ga + gb) * ra * rb / (ra + rb) if ra > 0 and rb > 0 else 0.0
        return 20 * math.log10(a) if a > 0 else -math.inf

    if gain(0.0) < limit_db:
        return 0.0
    vod = 0.0
    while gain(vod + step) >= limit_db and vod < op["vdd"]:
        vod += step
    low, high = vod, vod + step
    for _ in range(8):
        mid = (low + high) / 2
        low, high = (mid, high) if gain(mid) >= limit_db else (low, mid)
    return 2 * low


# predicted figures of one corner

def capacitors(sizes, table):
    caps = sizes["capacitors"]
    unit = table.cmim_ff(caps["unit_side_um"], caps["unit_side_um"]) * 1e-3
    return caps["unit_count"] * unit, caps["cf_units"] * unit


def ota_noise_v2(op, gm1, low_hz, high_hz):
    """Differential input-referred in-band power: both pair devices and both PMOS loads, each load
    its VBP part and its CMFB unit."""
    d, v, i = op["dev"], op["v"], op["id1_a"]
    vds1, vsb1, vsd7 = v["X1"] - v["TAIL"], v["TAIL"], op["vdd"] - v["Y1"]
    pair = gmid.inband(d["M1"].at("sid", i, vds1, vsb1), d["M1"].at("sfl", i, vds1, vsb1), gm1, low_hz, high_hz,
                       gmid.FLICKER_EXPONENT["nmos"])
    load = sum(gmid.inband(d[name].at("sid", current, vsd7), d[name].at("sfl", current, vsd7), gm1, low_hz, high_hz,
                           gmid.FLICKER_EXPONENT["pmos"])
               for name, current in (("M7", op["i7_a"]), ("M10", op["i10_a"])))
    return 2 * (pair + load)


def predict(sizes, table, document, config, halved=True, swing=True, ends=True, sense=True):
    """One corner's predicted figures, in the units of the rows and benches. With ends, the gain
    at both ends of the summing nodes' common mode too, as the gain bench measures it; with sense,
    the CMFB sense pairs' figures (sense_figures)."""
    corner = next(c for c in document["corners"] if c["name"] == table.corner)
    vdd, temp = corner["vdd"], corner["temp"]
    rows = limits(config)
    configuration = document["configuration"][config]
    low_hz, high_hz = band_hz(document, config)

    op = operating_point(sizes, table, vdd)
    v = op["v"]
    vds1 = v["X1"] - v["TAIL"]
    vcmo = op["levels"]["vcmo"]
    gain_limit = rows["dc_gain"]["min"]

    # integrator around the OTA, with its switches' capacitance on the summing node once they are sized
    settle = closed_loop(op, sizes, table, document, config, switch_cp_pf(sizes, table, vdd))
    gm1, cgg1, cs, cf, cp = (settle[key] for key in ("gm1", "cgg1", "cs_pf", "cf_pf", "cp_pf"))
    ota_v2 = ota_noise_v2(op, gm1, low_hz, high_hz)
    noise_gain = (cs + cf + cp) / cs
    ktc_v2 = 2 * NOISY_EVENTS * check.BOLTZMANN * (temp + check.KELVIN) / (cs * 1e-12 * document["loop"]["osr"])

    figures = {
        "gm1_us": gm1 * 1e6,
        "id1_ua": op["id1_a"] * 1e6,
        "iq_ua": op["iq_a"] * 1e6,
        "v_tail": v["TAIL"], "v_x1": v["X1"], "v_vbnc": v["VBNC"], "v_vbpc": v["VBPC"], "v_cmfb": v["CMFB"],
        "dc_gain_db": gain_db(op, gm1, vcmo),
        # the output stage's swing with the common mode held at rest (the report's bench holds it
        # with a servo), and the matched OTA's, whose common mode rises past the sense range
        "swing_vppd": linear_swing(op, gm1, vcmo, gain_limit, held=True) if swing else math.nan,
        "nominal_swing_vppd": linear_swing(op, gm1, vcmo, gain_limit) if swing else math.nan,
        "vsd7": vdd - v["Y1"],
        "ota_noise_uvrms": math.sqrt(ota_v2) * 1e6,
        "noise_gain": noise_gain,
        "ktc_uvrms": math.sqrt(ktc_v2) * 1e6,
        "inband_uvrms": math.sqrt(ktc_v2 + noise_gain ** 2 * ota_v2) * 1e6,
        "cs_pf": cs, "cp_pf": cp,
        "beta": settle["beta"], "cl_eff_pf": settle["cl_eff_pf"], "k": settle["k"],
        "tau_ns": settle["tau_ns"], "error_pct": settle["error_pct"],
        # without the switches' capacitance, which the switches' own sizing takes
        "tau_ota_ns": closed_loop(op, sizes, table, document, config)["tau_ns"],
        "vds1": vds1,
        "tail_headroom_v": v["TAIL"],
        "cmfb_range_ua": op["cmfb_range_a"] * 1e6,
        # with the summing nodes a quarter of the signal swing low, as the column can put them
        "tail_headroom_low_v": v["TAIL"] - quarter_swing(document),
    }
    figures.update(loop_states(op, settle, sizes))
    figures["diff_pm_deg"] = min(figures[f"diff_pm_{state}_deg"] for state in states.STATES)
    if sense:
        figures.update(sense_figures(op, gm1, vcmo, gain_limit, rows))
    if ends:
        figures["dc_gain_ends_db"] = gain_at_ends(sizes, table, vdd, document)
    if halved:
        figures.update(predict_halved(sizes, table, document, config, vdd))
    return figures


def sense_figures(op, gm1, vcmo, gain_limit, rows):
    """The CMFB sense pairs' range and their tail's headroom there (states.sense_range), the swing
    that the CMFB holds within that range, and the room that the NMOS cascode leaves under the
    lower output at the swing row's ends: VCMO less a quarter of the row, less the cascode's
    drain floor (X1, its VDSsat and the saturation row's margin). A sense pair steered past its
    tables is a GmidError."""
    try:
        sense_range, tail = states.sense_range(op)
    except states.StatesError as error:
        raise gmid.GmidError(str(error)) from None
    d, v, i = op["dev"], op["v"], op["id1_a"]
    floor = v["X1"] + states.vdsat(d["M3"], i, max(vcmo - v["X1"], gmid.VDS[0]), v["X1"]) + states.SPAN_MARGIN_V
    return {"sense_range_v": sense_range, "sense_tail_v": tail,
            "held_swing_vppd": linear_swing(op, gm1, vcmo, gain_limit, held=True, sense_range=sense_range),
            "cm_drop_room_v": vcmo - rows["output_swing"]["min"] / 4 - floor}


def sense_need(sizes, config):
    """The sense range that step 7 asks at every corner: SENSE_MARGIN of the swing row's
    single-ended swing, plus SENSE_SIGMAS of the pair's offset from the kit's VT mismatch."""
    mc = sizes["devices"]["MC1"]
    try:
        offset = mismatch.pair_offset_sigma(mc["kind"], mc["w_um"], mc["l_um"])
    except mismatch.MismatchError as error:
        raise SizingError(str(error)) from None
    return SENSE_MARGIN * limits(config)["output_swing"]["min"] / 4 + SENSE_SIGMAS * offset


def second_stage_load_pf(document, units, side_um, typ_table):
    """The second stage's sampling capacitor on each output in the PH1-hold-with-load state:
    second_stage_cs_ratio of Cs at the typical corner, one capacitance at every corner, which
    levels.spice gives the probe bench as cload."""
    return round(document["integrator"]["second_stage_cs_ratio"] * units * typ_table.cmim_ff(side_um, side_um) * 1e-3, 6)


def loop_states(op, settle, sizes):
    """Step 7's predictions: each loop state's crossing and margin, common mode and differential,
    and the common-mode loop's lag at its highest crossing."""
    d, v, i = op["dev"], op["v"], op["id1_a"]
    vcmo = op["levels"]["vcmo"]
    cs, cf, cp = (settle[key] * 1e-12 for key in ("cs_pf", "cf_pf", "cp_pf"))
    c_out = (states.drain_c(d["M3"], i, vcmo - v["X1"], v["X1"])
             + states.drain_c(d["M5"], i, v["Y1"] - vcmo, op["vdd"] - v["Y1"])
             + d["MC1"].at("cgg", op["ic_a"] / 2, v["CMFB"] - v["CT1"], v["CT1"]) + WIRING_PF * 1e-12 / 4)
    # in the common mode the tail node follows the inputs and bootstraps the pair's gate-source
    # capacitance, though not wholly at the crossings: half the pair's cgg counts, and the
    # switches on the summing node do not (set from the sign-off's probe run of the split-load
    # design at commit c23c1ed, before the switches were counted; it meets today's probe within
    # 13 %). The switches counted with a fifth of the pair's cgg fit as well, but step 7 runs
    # before the switches exist and would then see a faster loop than the built one (DR-24).
    caps = {"cs": cs, "cf": cf, "cp_cm": cp - settle["switch_cp_pf"] * 1e-12 - CM_GATE_SHARE * settle["cgg1"],
            "c_out": c_out,
            "load": sizes["capacitors"]["load_pf"] * 1e-12}
    _, cm_poles, cm = states.cm_loop(op, caps)
    _, diff = states.diff_loop(op, settle["gm1"], caps, cp)
    figures = {"cm_lag_budget_deg": states.budget_lag_deg(cm, cm_poles)}
    for name, loop in (("cm", cm), ("diff", diff)):
        for state, f in loop.items():
            figures[f"{name}_fu_{state}_mhz"] = f["fu_hz"] * 1e-6
            figures[f"{name}_pm_{state}_deg"] = f["pm_deg"]
    return figures


def switch_cp_pf(sizes, table, vdd):
    """The integrator's switches on each summing node, in pF: the summing, top and reset switches,
    each at its on-state drain capacitance with the channel at VCMI; none before the switches are
    sized. Without them the predicted differential crossings came out 18 to 26 % above the probe's
    (DR-24)."""
    if "integrator" not in sizes:
        return 0.0
    from leash.integrator import sizing as integrator
    switch = sizes["integrator"]["devices"]
    vcmi = bench_levels(sizes)["vcmi"]
    cdd = table.lookup("nmos", "cdd", integrator.SWITCH_L_UM, integrator.VDS_ON, vcmi, vgs=vdd - vcmi)
    return cdd * sum(switch[name]["w_um"] for name in ("summing_n", "top_n", "reset_n")) * 1e12


def closed_loop(op, sizes, table, document, config, extra_cp_pf=0.0):
    """Settling of the integrator around the OTA at one operating point, with the pair's gm and cgg,
    the capacitors and Cp: the pair's cgg, the wiring and extra_cp_pf."""
    d, v, i = op["dev"], op["v"], op["id1_a"]
    vds1, vsb1 = v["X1"] - v["TAIL"], v["TAIL"]
    gm1 = d["M1"].at("gm", i, vds1, vsb1)
    cgg1 = d["M1"].at("cgg", i, vds1, vsb1)
    cs, cf = capacitors(sizes, table)
    cp = cgg1 * 1e12 + WIRING_PF + extra_cp_pf
    configuration = document["configuration"][config]
    lsb = document["signal"]["full_scale_vppd"] / (document["loop"]["levels"] - 1)
    step = configuration["settle_step_lsb"] * lsb * cs / cf
    window = configuration["settle_window_ns"]
    settle = settling.figures(cs, cf, cp, CL_PF, gm1 * 1e6, op["tail_a"] * 1e6, window, step)
    return dict(settle, gm1=gm1, cgg1=cgg1, cs_pf=cs, cf_pf=cf, cp_pf=cp, switch_cp_pf=extra_cp_pf)


def quarter_swing(document):
    """How far the column can move the summing nodes from VCMI."""
    return document["pixel"]["signal_swing_v"] / 4


def gain_at(sizes, table, vdd, vcmi):
    op = operating_point(sizes, table, vdd, bench=dict(bench_levels(sizes), vcmi=vcmi))
    d, v, i = op["dev"], op["v"], op["id1_a"]
    gm1 = d["M1"].at("gm", i, v["X1"] - v["TAIL"], v["TAIL"])
    return gain_db(op, gm1, op["levels"]["vcmo"])


def gain_at_ends(sizes, table, vdd, document):
    """The lower gain of the summing nodes' two ends, VCMI less and plus a quarter of the swing, as
    the gain bench reads it."""
    return min(gain_at(sizes, table, vdd, bench_levels(sizes)["vcmi"] + offset)
               for offset in (-quarter_swing(document), quarter_swing(document)))


def halve_pair(sizes):
    """The planted input-pair fault: half the width at the same current."""
    devices = {name: dict(entry) for name, entry in sizes["devices"].items()}
    for name in ("M1", "M2"):
        devices[name]["w_um"] = snap_fingers(devices[name]["w_um"] / 2, devices[name]["ng"])
    return dict(sizes, devices=devices)


def predict_halved(sizes, table, document, config, vdd):
    """The halved pair's figures; its gain, as the gain bench and the fault's entry measure it, is
    the lower of the two ends of the summing nodes' common mode."""
    halved = halve_pair(sizes)
    op = operating_point(halved, table, vdd)
    settle = closed_loop(op, halved, table, document, config, switch_cp_pf(halved, table, vdd))
    return {"halved_dc_gain_db": gain_at_ends(halved, table, vdd, document),
            "halved_error_pct": settle["error_pct"], "halved_tau_ns": settle["tau_ns"]}


# sizing steps

def device(name, w, l, ng):
    kind, d, g, s, b, role = ota.DEVICES[name]
    return {"kind": kind, "w_um": snap_fingers(w, ng), "l_um": snap(l), "ng": ng,
            "d": d, "g": g, "s": s, "b": b, "role": role}


def assemble(pair_w, pair_l, tail_units, cascode_l, cascode_w, bias_l, caps, config, vbnc_l=2.0,
             cmfb_pair=CMFB_PAIRS_UM[2], cmfb_unit=CMFB_UNITS_UM[0], cmfb_share=CMFB_SHARES[0]):
    """sizes.json of one candidate: pair, tail and cascodes from the search, mirrors in units."""
    load_units = tail_units // 2
    fixed_units = load_units - cmfb_share
    devices = {
        "M1": device("M1", pair_w, pair_l, PAIR_FINGERS),
        "M2": device("M2", pair_w, pair_l, PAIR_FINGERS),
        "M3": device("M3", cascode_w, cascode_l, 2),
        "M4": device("M4", cascode_w, cascode_l, 2),
        "M5": device("M5", UNIT_W_UM * load_units, cascode_l, load_units),
        "M6": device("M6", UNIT_W_UM * load_units, cascode_l, load_units),
        # each load: all units but cmfb_share from VBP, those from the CMFB node
        "M7": device("M7", UNIT_W_UM * fixed_units, UNIT_L_UM, fixed_units),
        "M8": device("M8", UNIT_W_UM * fixed_units, UNIT_L_UM, fixed_units),
        "M10": device("M10", cmfb_unit[0] * cmfb_share, cmfb_unit[1], cmfb_share),
        "M11": device("M11", cmfb_unit[0] * cmfb_share, cmfb_unit[1], cmfb_share),
        "M9": device("M9", NMOS_UNIT_W_UM * tail_units, UNIT_L_UM, tail_units),
        # CMFB amplifier: cmfb_share units per tail, diodes of the CMFB units
        "MC1": device("MC1", *cmfb_pair, 1),
        "MC2": device("MC2", *cmfb_pair, 1),
        "MC3": device("MC3", *cmfb_pair, 1),
        "MC4": device("MC4", *cmfb_pair, 1),
        "MC5": device("MC5", NMOS_UNIT_W_UM * cmfb_share, UNIT_L_UM, cmfb_share),
        "MC6": device("MC6", NMOS_UNIT_W_UM * cmfb_share, UNIT_L_UM, cmfb_share),
        "MC7": device("MC7", cmfb_unit[0] * cmfb_share, cmfb_unit[1], cmfb_share),
        "MC8": device("MC8", cmfb_unit[0] * cmfb_share, cmfb_unit[1], cmfb_share),
        # bias: IBIAS diode of two units, one-unit branches
        "MB0": device("MB0", NMOS_UNIT_W_UM * IBIAS_UA / UNIT_UA, UNIT_L_UM, round(IBIAS_UA / UNIT_UA)),
        "MB1": device("MB1", NMOS_UNIT_W_UM, UNIT_L_UM, 1),
        # VBPC: a long diode at the loads' current density keeps their VSD above VSD_LOAD
        "MB2": device("MB2", UNIT_W_UM, bias_l, 1),
        "MB3": device("MB3", UNIT_W_UM, bias_l, 1),
        # VBNC: two stacked diodes; the upper one's length sets the pair's drain, and with it the
        # top of the summing nodes' saturated span (DR-20)
        "MB4": device("MB4", 2.0, vbnc_l, 1),
        "MB5": device("MB5", 4.0, 2.0, 1),
        # VBP: a PMOS unit behind a cascode at VBPC, so it sits at the loads' VSD, fed by an NMOS
        # unit behind a cascode at VBNC; both cascodes at the main cascodes' length
        "MB6": device("MB6", NMOS_UNIT_W_UM, UNIT_L_UM, 1),
        "MB9": device("MB9", UNIT_W_UM, cascode_l, 1),
        "MB7": device("MB7", UNIT_W_UM, UNIT_L_UM, 1),
        "MB8": device("MB8", UNIT_W_UM, cascode_l, 1),
    }
    return {"config": config, "sizing": "gmid", "ibias_ua": IBIAS_UA, "devices": devices, "capacitors": caps}


# step 7's figures: the worst corner of each is the greatest (True) or the least
CMFB_FIGURES = {"cm_lag_budget_deg": True, "cm_fu_ph2_mhz": False, "sense_range_v": False, "sense_tail_v": False}


def cmfb_meets(figures, need, least_speed_mhz):
    """Whether a CMFB unit and pair meet step 7 over the corners' figures: the lag within
    LAG_DESIGN_DEG, the PH2 crossing at least least_speed_mhz, the sense range at least need and
    the sense tail SPAN_MARGIN_V beyond VDSsat. Returns that and each figure's worst (corner, value)."""
    picks = {key: gmid.worst(figures, lambda f, key=key: f[key], greatest) for key, greatest in CMFB_FIGURES.items()}
    meets = (picks["cm_lag_budget_deg"][1] <= states.LAG_DESIGN_DEG and picks["cm_fu_ph2_mhz"][1] >= least_speed_mhz
             and picks["sense_range_v"][1] >= need and picks["sense_tail_v"][1] >= states.SPAN_MARGIN_V)
    return meets, picks


def first_meeting(candidates, meets):
    """The first candidate that meets, by bisection over a list along which meeting is monotonic."""
    low, high = 0, len(candidates) - 1
    if not meets(candidates[high]):
        return None
    while low < high:
        mid = (low + high) // 2
        if meets(candidates[mid]):
            high = mid
        else:
            low = mid + 1
    return candidates[low]


def size(document, config, tables, log=print, floor=None, detail=lambda text: None):
    """Steps 1 to 7 of the OTA sizing at one configuration; returns sizes.json with its predictions.
    floor is the sizes.json whose pair area this one may not undercut (survey's, for slow-scan).
    The CMFB shares are tried in turn, and the first that gives a design is kept."""
    failures = []
    for share in CMFB_SHARES:
        lines = []
        try:
            sizes = size_with_share(document, config, tables, share, log=lines.append, floor=floor, detail=detail)
        except SizingError as error:
            failures.append(f"CMFB share of {share} units: {error}")
            log(failures[-1])
            continue
        for line in lines:
            log(line)
        return sizes
    raise SizingError("; ".join(failures))


def size_with_share(document, config, tables, share, log=print, floor=None, detail=lambda text: None):
    """The sizing with share units of each load driven by the CMFB amplifier."""
    rows = limits(config)
    noise_target = NOISE_MARGIN * rows["input_noise"]["max"]
    error_target = ERROR_MARGIN * rows["settling_error"]["max"]
    current_limit = rows["quiescent_current"]["max"]
    gain_target = rows["dc_gain"]["min"] + GAIN_MARGIN_DB
    swing_target = rows["output_swing"]["min"] * SWING_MARGIN
    units = document["integrator"]["unit_count"]
    cf_units = round(units / document["loop"]["a1"])
    least_area = 0.0
    if floor is not None:
        m1 = floor["devices"]["M1"]
        least_area = m1["w_um"] * m1["l_um"]

    # step 1: Cs from the noise invariant, 16 square units on the grid
    cs_min, hottest = check.min_cs(document)
    first_side = grid.square_mim_side(cs_min * 1e15 / units)
    log(f"step 1: Cs >= {cs_min * 1e12:.4f} pF per side at {hottest['name']}, unit side from {first_side} um")

    def candidate(side, area, pair_l, tail_units, cascode_l=1.0, bias_l=4.0, cmfb_pair=CMFB_PAIRS_UM[2],
                  cmfb_unit=CMFB_UNITS_UM[0]):
        caps = {"unit_count": units, "cf_units": cf_units, "unit_side_um": side,
                "load_pf": second_stage_load_pf(document, units, side, tables["typ"])}
        pair_w = snap_fingers(max(area, least_area) / pair_l, PAIR_FINGERS)
        id1 = tail_units * UNIT_UA / 2 * 1e-6
        cascode_w = snap_fingers(id1 / tables["typ"].lookup("nmos", "ids", cascode_l, 0.5, 0.5, gm_id=CASCODE_GM_ID), 2)
        return assemble(pair_w, pair_l, tail_units, cascode_l, cascode_w, bias_l, caps, config, cmfb_pair=cmfb_pair,
                        cmfb_unit=cmfb_unit, cmfb_share=share)

    memo = {}

    def evaluate(sizes, swing=False):
        """Every corner's figures; a bias that leaves the tables counts as failing everything."""
        key = (json.dumps(sizes, sort_keys=True), swing)
        if key not in memo:
            memo[key] = evaluate_once(sizes, swing)
        return memo[key]

    def evaluate_once(sizes, swing):
        figures = {}
        for name, table in sorted(tables.items()):
            try:
                figures[name] = predict(sizes, table, document, config, halved=False, swing=swing, ends=False,
                                        sense=False)
            except gmid.GmidError:
                return None
        return figures

    def worst(figures, key, greatest):
        return gmid.worst(figures, lambda corner: corner[key], greatest)

    def meets(sizes, key, greatest, target):
        figures = evaluate(sizes)
        return figures is not None and (worst(figures, key, greatest)[1] <= target if greatest
                                        else worst(figures, key, greatest)[1] >= target)

    # each load keeps at least one unit from VBP beside its CMFB units
    tails = list(range(2 * (share + 1), 2 * int(current_limit / UNIT_UA / 2) + 1, 2))
    best = None
    for step in range(MIM_STEPS):
        side = round(first_side + 0.25 * step, 3)
        if best is not None and side > best["side"] + 0.5:
            break
        for pair_l in PAIR_LENGTHS_UM:
            # step 2: the least pair area that fits the noise row at its worst corner
            area = first_meeting(PAIR_AREAS_UM2, lambda a: meets(candidate(side, a, pair_l, 12), "inband_uvrms", True, noise_target))
            if area is None:
                detail(f"side {side} L {pair_l}: no area fits the noise")
                continue

            # steps 3 to 5: beta with the pair's cgg, tau with slewing; the least tail
            tail = first_meeting(tails, lambda t: meets(candidate(side, area, pair_l, t), "error_pct", True, error_target))
            if tail is None:
                detail(f"side {side} L {pair_l} area {area}: no tail settles")
                continue

            # steps 6 and 7: shortest cascodes for gain, swing and the non-dominant poles, VBPC diode for
            # the loads' headroom
            for cascode_l in CASCODE_LENGTHS_UM:
                bias_l = first_meeting(BIAS_LENGTHS_UM, lambda b: meets(candidate(side, area, pair_l, tail, cascode_l, b), "vsd7", False, VSD_LOAD))
                if bias_l is None:
                    detail(f"side {side} L {pair_l} area {area} tail {tail} cascode {cascode_l}: no VBPC diode")
                    continue
                sizes = candidate(side, area, pair_l, tail, cascode_l, bias_l)
                figures = evaluate(sizes)
                if figures is None:
                    continue
                picks = {key: worst(figures, key, greatest) for key, greatest in BINDING if key != "swing_vppd"}
                if (picks["dc_gain_db"][1] < gain_target or picks["diff_pm_deg"][1] < DIFF_MARGIN_DEG
                        or picks["iq_ua"][1] > current_limit):
                    detail(f"side {side} L {pair_l} area {area} tail {tail} cascode {cascode_l} bias {bias_l}: "
                           + ", ".join(f"{k} {c} {v:.4g}" for k, (c, v) in picks.items()))
                    continue
                picks = {key: worst(evaluate(sizes, swing=True), key, greatest) for key, greatest in BINDING}
                detail(f"side {side} L {pair_l} area {area} tail {tail} cascode {cascode_l} bias {bias_l}: "
                       + ", ".join(f"{k} {c} {v:.4g}" for k, (c, v) in picks.items()))
                if (picks["dc_gain_db"][1] >= gain_target and picks["swing_vppd"][1] >= swing_target
                        and picks["iq_ua"][1] <= current_limit and picks["inband_uvrms"][1] <= noise_target
                        and picks["error_pct"][1] <= error_target and picks["diff_pm_deg"][1] >= DIFF_MARGIN_DEG
                        and picks["tail_headroom_v"][1] >= TAIL_HEADROOM):
                    # a larger Cs must save at least a fifth of a mirror unit
                    if best is None or picks["iq_ua"][1] < best["figures"]["iq_ua"][1] - UNIT_UA / 5:
                        best = {"sizes": sizes, "side": side, "pair_l": pair_l, "area": area, "tail": tail,
                                "cascode_l": cascode_l, "bias_l": bias_l, "figures": picks}
                    break
    if best is None:
        raise SizingError(f"{config}: no OTA meets the noise, settling, gain, swing and current rows together "
                          f"within {MIM_STEPS} unit capacitor sizes")
    # step 7: the quietest CMFB unit, and with it the strongest CMFB pair, whose common-mode loop keeps
    # the lag budget at every corner and settles PH2's common-mode kick in the window, and whose sense
    # pairs hold the common mode over the swing row's swing with their tail saturated (DR-23)
    least_speed_mhz = CM_SETTLE_TAUS / (2 * math.pi * document["configuration"][config]["settle_window_ns"] * 1e-9) * 1e-6

    def step7():
        for unit in CMFB_UNITS_UM:
            for pair in CMFB_PAIRS_UM:
                trial = candidate(best["side"], best["area"], best["pair_l"], best["tail"], best["cascode_l"],
                                  best["bias_l"], cmfb_pair=pair, cmfb_unit=unit)
                try:
                    # the loop's lag and speed first; the sense pairs' figures only where those hold
                    figures = {name: predict(trial, table, document, config, halved=False, swing=False, ends=False,
                                             sense=False) for name, table in sorted(tables.items())}
                    lag = max(f["cm_lag_budget_deg"] for f in figures.values())
                    speed = min(f["cm_fu_ph2_mhz"] for f in figures.values())
                    if lag > states.LAG_DESIGN_DEG or speed < least_speed_mhz:
                        detail(f"CMFB unit {unit[0]}/{unit[1]} um, pair {pair[0]}/{pair[1]} um: lag {lag:.1f} deg, "
                               f"PH2 crossing {speed:.1f} MHz")
                        continue
                    figures = {name: predict(trial, table, document, config, halved=False, swing=False, ends=False)
                               for name, table in sorted(tables.items())}
                except gmid.GmidError as error:
                    detail(f"CMFB unit {unit[0]}/{unit[1]} um, pair {pair[0]}/{pair[1]} um: {error}")
                    continue
                need = sense_need(trial, config)
                meets, picks = cmfb_meets(figures, need, least_speed_mhz)
                worst_lag, slowest, narrowest, tightest = (picks[key] for key in CMFB_FIGURES)
                detail(f"CMFB unit {unit[0]}/{unit[1]} um, pair {pair[0]}/{pair[1]} um: lag {worst_lag[1]:.1f} deg "
                       f"at the highest crossing ({worst_lag[0]}), PH2 crossing {slowest[1]:.1f} MHz ({slowest[0]}), "
                       f"sense range {narrowest[1]:.3f} V ({narrowest[0]}) against {need:.3f} V, sense tail "
                       f"{tightest[1]:.3f} V beyond VDSsat ({tightest[0]})")
                if meets:
                    return trial, pair, unit, worst_lag, narrowest
        raise SizingError(f"{config}: no CMFB unit and pair keep the common-mode loop's lag within "
                          f"{states.LAG_DESIGN_DEG} deg with a PH2 crossing of {least_speed_mhz:.1f} MHz and a sense "
                          "range over the swing row's swing")
    best["sizes"], best["cmfb_pair"], best["cmfb_unit"], best["cmfb_lag"], best["sense"] = step7()
    sizes = best["sizes"]
    log(f"step 1: unit capacitor {best['side']} um square, Cs = Cf = {units} units")
    m1 = sizes["devices"]["M1"]
    log(f"step 2: pair {m1['w_um']}/{m1['l_um']} um, {m1['w_um'] * m1['l_um']:.1f} um2 per device"
        + (f", no less than survey's {least_area:.1f} um2" if floor is not None else ""))
    log(f"steps 3-5: tail {best['tail']} units of {UNIT_UA} uA")
    window = document["configuration"][config]["settle_window_ns"]
    for name, table in sorted(tables.items()):
        f = predict(sizes, table, document, config, halved=False, swing=False, ends=False)
        bound = window / math.log(f["k"] / (error_target / 100))
        log(f"  {name}: beta {f['beta']:.3f}, k {f['k']:.3f}, tau {f['tau_ns']:.3f} ns against "
            f"{window:g} ns / ln(k / {error_target:g} %) = {bound:.3f} ns, pair gm/ID "
            f"{f['gm1_us'] / f['id1_ua']:.1f} /V, least differential margin {f['diff_pm_deg']:.1f} deg over the "
            f"highest unity-gain frequency")
    log(f"step 6: cascodes L = {best['cascode_l']} um, VBPC diode L = {best['bias_l']} um")
    log(f"step 7: {share} CMFB units of {best['cmfb_unit'][0]}/{best['cmfb_unit'][1]} um per side, CMFB pair {best['cmfb_pair'][0]}/"
        f"{best['cmfb_pair'][1]} um, the common-mode loop's non-dominant "
        f"poles lag {best['cmfb_lag'][1]:.1f} deg at its highest crossing ({best['cmfb_lag'][0]}) against "
        f"{states.LAG_DESIGN_DEG:g} deg of the {states.LAG_BUDGET_DEG:g} deg budget; sense range "
        f"{best['sense'][1]:.3f} V at its narrowest ({best['sense'][0]}) against {sense_need(sizes, config):.3f} V")
    for key, (corner, value) in best["figures"].items():
        log(f"binding corner of {key}: {corner} ({value:.4g})")

    # every corner's predictions, the halved pair beside the clean one
    predicted = {name: predict(sizes, table, document, config) for name, table in sorted(tables.items())}
    for name, figures in predicted.items():
        log(f"{name}: gain {figures['dc_gain_db']:.1f} dB, error {figures['error_pct']:.4f} %; halved pair: "
            f"gain {figures['halved_dc_gain_db']:.1f} dB, error {figures['halved_error_pct']:.4f} %")
    sizes["predicted"] = {name: {k: round(v, 6) for k, v in figures.items()} for name, figures in predicted.items()}
    sizes["binding"] = {key: corner for key, (corner, value) in best["figures"].items()}
    grid.check_sizes(sizes)
    grid.check_mim("unit capacitor", best["side"], best["side"])
    return sizes
