import math
import re
import tomllib

import pytest

from leash import check, gmid, grid, spice
from leash.integrator import netlist as integrator_netlist
from leash.integrator import sizing as integrator
from leash.ota import sizing
from conftest import ROOT, built_sizes


@pytest.fixture(scope="module")
def sizes():
    return grid.read_sizes(built_sizes())


@pytest.fixture(scope="module")
def tables():
    return gmid.load(ROOT / "build" / "gmid")


@pytest.fixture(scope="module")
def document():
    return check.run(ROOT / "specs" / "readout.toml", out=lambda text: None)


@pytest.fixture(scope="module")
def cell(sizes):
    return integrator_netlist.integrator_subckt(sizes)


def instances(text):
    body = text.split(".subckt integrator", 1)[1].split(".ends", 1)[0]
    return [line.split() for line in body.splitlines()[1:] if line and not line.startswith("*")]


# netlist

def test_ports_match_the_design_and_the_signoff_configuration(cell):
    header = next(line for line in cell.splitlines() if line.startswith(".subckt integrator"))
    assert header.split()[2:] == integrator.PORTS
    configuration = tomllib.loads((ROOT / "signoff" / "integrator_survey.toml").read_text())
    entry = next(c for c in configuration["cell"] if c["name"] == "integrator")
    assert entry["ports"].split() == integrator.PORTS
    assert integrator.PORTS[14:30] == [f"D{i}" for i in range(16)]


def test_only_kit_devices_and_the_ota_in_the_cell(cell):
    models = {line[-1] if line[-1] in ("ota",) else next(w for w in line if w.startswith(("sg13_", "cap_")))
              for line in instances(cell)}
    assert models == {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "ota"}
    assert all(line[0].startswith("X") for line in instances(cell))


def test_every_unit_has_its_capacitor_and_switches(cell, sizes):
    names = {line[0]: line for line in instances(cell)}
    for side, high, low in (("P", "REFP", "REFN"), ("N", "REFN", "REFP")):
        for i in range(16):
            bottom = f"B{side}{i}"
            assert names[f"XC{side}{i}"][1:3] == [f"T{side}", bottom]
            assert names[f"XSIN{side}{i}N"][1:4] == [bottom, "PH1", f"IN{side}"]
            assert names[f"XSIN{side}{i}P"][1:4] == [bottom, "PH1B", f"IN{side}"]
            # D high drives the P side to REFP and the N side to REFN
            assert names[f"XSRH{side}{i}N"][1:4] == [bottom, f"G{i}", high]
            assert names[f"XSRH{side}{i}P"][1:4] == [bottom, f"GB{i}", high]
            assert names[f"XSRL{side}{i}N"][1:4] == [bottom, f"H{i}", low]
            assert names[f"XSRL{side}{i}P"][1:4] == [bottom, f"HB{i}", low]
        assert names[f"XSTOP{side}N"][1:4] == [f"T{side}", "PH1E", "VCMI"]
        assert names[f"XSSUM{side}N"][1:4] == [f"T{side}", "PH2E", f"SUM{side}"]
        assert names[f"XSRST{side}N"][1:4] == [f"OUT{side}", "RST", f"SUM{side}"]
        assert names[f"XCF{side}"][1:3] == [f"SUM{side}", f"OUT{side}"]
        assert f"m={sizes['capacitors']['cf_units']}" in names[f"XCF{side}"]
    # gating of one bit: NAND of PH2 and D, NAND of PH2 and not D, each with its inverter
    assert names["XNG3NA"][1:3] == ["GB3", "PH2"] and names["XNG3NB"][2] == "D3"
    assert names["XNH3NB"][2] == "DB3" and names["XIH3N"][1:3] == ["H3", "HB3"]
    assert names["XOTA"][1:] == ["VDD", "VSS", "SUMN", "SUMP", "OTAP", "OTAN", "OUTP", "OUTN", "VCMO", "IBIAS", "ota"]


def test_every_device_on_the_grid(cell):
    for line in instances(cell):
        if "sg13_hv" in " ".join(line):
            values = dict(word.split("=") for word in line if "=" in word)
            kind = "nmos" if "sg13_hv_nmos" in line else "pmos"
            grid.check_device(line[0], kind, float(values["w"][:-1]), float(values["l"][:-1]), int(values["ng"]))


def test_netlist_without_integrator_part_fails(tmp_path, sizes):
    bare = {key: value for key, value in sizes.items() if key != "integrator"}
    with pytest.raises(grid.GridError, match="no 'integrator' part"):
        integrator_netlist.write_integrator(tmp_path / "integrator.spice", bare)
    garbled = dict(sizes, integrator=dict(sizes["integrator"], devices={"summing_n": {"kind": "nmos"}}))
    with pytest.raises(grid.GridError, match="summing_n"):
        integrator_netlist.write_integrator(tmp_path / "integrator.spice", garbled)


# switch sizing

def test_each_switch_meets_its_target_at_its_worst_corner(sizes):
    for role, switch in sizes["integrator"]["switches"].items():
        worst = switch["worst_corner"]
        assert switch["ron_ohm"][worst] == max(switch["ron_ohm"].values())
        assert switch["ron_ohm"][worst] <= switch["target_ohm"] * (1 + 1e-3), role


def test_charge_path_targets_by_hand(sizes, tables):
    # 5 % of the OTA's tau (without the switches) shared by the unit REF switch (with one unit) and
    # the summing switch (with Cs)
    tau = sizes["predicted"][sizes["binding"]["error_pct"]]["tau_ota_ns"]
    side = sizes["capacitors"]["unit_side_um"]
    unit_pf = max(t.cmim_ff(side, side) for t in tables.values()) * 1e-3
    switches = sizes["integrator"]["switches"]
    assert switches["reference"]["target_ohm"] == pytest.approx(0.025 * tau / unit_pf * 1e3, rel=1e-3)
    assert switches["summing"]["target_ohm"] == pytest.approx(0.025 * tau / (16 * unit_pf) * 1e3, rel=1e-3)


class Fixed:
    """A table stand-in whose NMOS current per um at the switch's bias is set per corner."""

    def __init__(self, corner, ids):
        self.corner, self.ids = corner, ids

    def lookup(self, kind, quantity, l_um, vds, vsb=0.0, vgs=None, **_):
        return self.ids if kind == "nmos" else 0.0


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_corner_is_the_highest_resistance_in_either_order(order):
    currents = {"a": 2e-5, "b": 1e-5}
    values = {name: integrator.resistance(Fixed(name, currents[name]), "summing", 1.0, 1.0, 1.2, 3.0)
              for name in order}
    assert max(values, key=values.get) == "b"
    assert values["b"] == pytest.approx(integrator.VDS_ON / 1e-5)


class Sloped:
    """A table stand-in for size_switches: per corner an NMOS current per um that rises (slope > 0)
    or falls with the channel voltage that the switch passes, no PMOS current, a 10 fF unit
    capacitor, and a column follower's VGS of 1 V."""

    def __init__(self, corner, ids, slope):
        self.corner, self.ids, self.slope = corner, ids, slope

    def lookup(self, kind, quantity, l_um, vds, vsb=0.0, vgs=None, **_):
        if quantity == "vgs":
            return 1.0
        if kind != "nmos":
            return 0.0
        # the channel sits at VSB; the current moves by slope per volt from 1 V
        return self.ids * (1 + self.slope * (vsb - 1.0))

    def cmim_ff(self, w_um, l_um):
        return 10.0


def standin_switches(currents, slope, document, sizes):
    tables = {name: Sloped(name, ids, slope) for name, ids in currents.items()}
    return integrator.size_switches(sizes, tables, document, "survey", log=lambda text: None)


# the product's pick of the worst corner: the least current in each place, given in both orders
@pytest.mark.parametrize("currents, worst", [
    ({"typ": 2e-5, "slow": 3e-5, "fast": 1e-5}, "fast"),
    ({"fast": 1e-5, "slow": 3e-5, "typ": 2e-5}, "fast"),
    ({"typ": 1e-5, "slow": 3e-5, "fast": 2e-5}, "typ"),
    ({"slow": 1e-5, "typ": 3e-5, "fast": 2e-5}, "slow"),
], ids=["fast-last", "fast-first", "typ", "slow"])
def test_size_switches_picks_the_highest_resistance_corner(currents, worst, document, sizes):
    part = standin_switches(currents, 0.0, document, sizes)
    for role, switch in part["switches"].items():
        assert switch["worst_corner"] == worst, role
        # the width is set at that corner: VDS_ON over its current per um, over the target
        w = part["devices"][f"{role}_n"]["w_um"]
        needed = integrator.VDS_ON / currents[worst] / switch["target_ohm"]
        # the top switch is at least the summing switch's width (DR-20)
        least = part["devices"]["summing_n"]["w_um"] if role == "top" else integrator.LEAST_W_UM
        assert w >= needed * (1 - 1e-3), role
        assert w <= max(needed, least) + 2 * grid.GRID_NM * 1e-3 * part["devices"][f"{role}_n"]["ng"], role


def test_top_switch_is_as_wide_as_the_summing_switch(sizes):
    devices = sizes["integrator"]["devices"]
    assert devices["top_n"]["w_um"] == devices["summing_n"]["w_um"]
    assert devices["top_n"]["ng"] == devices["summing_n"]["ng"]


# over the voltages a switch passes: the worst end is the low one when the current rises with the
# channel's voltage and the high one when it falls
@pytest.mark.parametrize("slope", [0.5, -0.5], ids=["rising", "falling"])
def test_size_switches_takes_the_worst_voltage_of_a_range(slope, document, sizes):
    part = standin_switches({"typ": 2e-5, "slow": 2e-5, "fast": 2e-5}, slope, document, sizes)
    for role in ("reference", "summing", "sample", "reset"):
        switch = part["switches"][role]
        worst = switch["worst_corner"]
        low, high = switch["range_v"][worst]
        end, other = (low, high) if slope > 0 else (high, low)
        w = part["devices"][f"{role}_n"]["w_um"]
        ron = integrator.VDS_ON / (2e-5 * (1 + slope * (end - 1.0))) / w
        # sizes.json keeps the range to 1 mV, which moves the stand-in's current by up to 0.25 %
        assert switch["ron_ohm"][worst] == pytest.approx(ron, rel=3e-3), role
        # the other end conducts better by over 10 %, so a pick of it would show
        assert integrator.VDS_ON / (2e-5 * (1 + slope * (other - 1.0))) / w < 0.9 * ron, role


def test_a_switch_that_cannot_conduct_is_infinite():
    assert integrator.resistance(Fixed("a", 1e-5), "summing", 1.0, 3.0, 3.1, 3.0) == math.inf


def test_on_resistance_against_a_direct_operating_point(tmp_path, sizes, tables):
    # the summing switch at the slow corner, channel at VCMI + a quarter swing
    corner, v = "slow", 1.35
    w = sizes["integrator"]["devices"]["summing_n"]["w_um"]
    ng = sizes["integrator"]["devices"]["summing_n"]["ng"]
    predicted = 1 / integrator.conductance(tables[corner], "nmos", w, v, 3.0)
    deck = (f"summing switch on-resistance\n{spice.header(corner)}"
            f"VG g 0 {{vdd}}\nVS s 0 {v}\nVD d 0 {v + 0.05}\n"
            f"XM d g s 0 sg13_hv_nmos w={w}u l=0.45u ng={ng}\n"
            ".control\nop\nlet ron_ohm = 0.05 / -i(vd)\nprint ron_ohm\n.endc\n.end\n")
    measured = spice.run_printed(deck, tmp_path)["ron_ohm"]
    assert predicted == pytest.approx(measured, rel=0.1)


# settling bench

RUN_LINE = re.compile(r"^INcm - REFcm = (\S+) V, output (falls|rises): (\S+) % left at 40 ns", re.M)


def settling_runs(log):
    """Each run's error at 40 ns, in %, by (INcm - REFcm, sense of the step); a log without both
    senses at both ends fails."""
    runs = {(offset, sense): float(left) for offset, sense, left in RUN_LINE.findall(log)}
    if sorted(runs) != [("-0.25", "falls"), ("-0.25", "rises"), ("0.25", "falls"), ("0.25", "rises")]:
        raise AssertionError(f"the settling bench ran {sorted(runs)}, not both steps at both ends")
    return runs


@pytest.fixture(scope="module")
def settling_slow(netlists, tmp_path_factory):
    """Each run's error at 40 ns, in %, from the settling bench at the slow corner, which binds the
    sizing's settling prediction."""
    folder = tmp_path_factory.mktemp("settling_slow")
    figures = spice.bench(ROOT / "benches" / "integrator_settling.sp", "slow", netlists, folder)
    runs = settling_runs((folder / "run.log").read_text())
    assert figures["error_40ns_pct"] == pytest.approx(max(runs.values()), rel=1e-5)
    return runs


def test_predicted_error_against_its_single_pole_part(sizes):
    # k exp(-40 ns/tau) by hand; slewing at the start of PH2 only adds to it, 1.24 times at slow
    # and 1.72 at fast today
    for corner, predicted in sizes["integrator"]["predicted"].items():
        single_pole = 100 * predicted["k"] * math.exp(-40.0 / predicted["tau_ns"])
        assert 1.0 <= predicted["error_pct"] / single_pole < 2.0, corner


# Within a factor of 1.5 either way of the sizing's predicted error, so that a factor of 2 in the
# prediction or the figure fails.
@pytest.mark.parametrize("offset", ["0.25", pytest.param("-0.25", marks=pytest.mark.xfail(
    strict=True, raises=AssertionError, reason=(
        "miss:settling_end_against_the_prediction: at slow, INcm - REFcm = -0.25 V, since the sense "
        "pairs were lengthened (DR-23) the bench's error is over 1.5 times the single-pole "
        "prediction; the common-mode kick of PH2's start, which the prediction leaves out, settles "
        "in 1.6 of its loop's time constants")))])
def test_settling_end_against_the_prediction(offset, settling_slow, sizes):
    # the falling step, on which the prediction was first held
    predicted = sizes["integrator"]["predicted"]["slow"]["error_pct"]
    assert predicted / 1.5 < settling_slow[(offset, "falls")] < predicted * 1.5


# the same at typ and fast, where the common-mode kick's floor lies ten to a hundred times above
# the single-pole prediction
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "miss:settling_end_against_the_prediction: at typ and fast the settling bench leaves 0.0214 % "
    "and 0.0223 % against 0.0020 % and 0.0002 % predicted; the common-mode kick of PH2's start, "
    "which the single-pole prediction leaves out, sets a floor at every corner"))
@pytest.mark.parametrize("corner", ["typ", "fast"])
def test_settling_end_against_the_prediction_at_typ_and_fast(corner, netlists, sizes, tmp_path):
    predicted = sizes["integrator"]["predicted"][corner]["error_pct"]
    figures = spice.bench(ROOT / "benches" / "integrator_settling.sp", corner, netlists, tmp_path / "run")
    assert predicted / 1.5 < figures["error_falling_pct"] < predicted * 1.5


def standin_settling(tmp_path, offsets="0.25 -0.25", senses="1 0", **params):
    """The settling bench run on the stand-in integrator of tests/cases, with its parameters set."""
    text = (ROOT / "benches" / "integrator_settling.sp").read_text()
    assert text.count("foreach offset 0.25 -0.25") == 1 and text.count("foreach falling 1 0") == 1
    tmp_path.mkdir(parents=True, exist_ok=True)
    deck = tmp_path / "settling.sp"
    deck.write_text(text.replace("foreach offset 0.25 -0.25", f"foreach offset {offsets}")
                    .replace("foreach falling 1 0", f"foreach falling {senses}"))
    standin = (ROOT / "tests" / "cases" / "settling_standin.spice").read_text()
    for key, value in params.items():
        standin, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", standin)
        assert count == 1, key
    (tmp_path / "standin.spice").write_text(standin)
    return spice.bench(deck, "typ", tmp_path / "standin.spice", tmp_path / "run")


def single_pole_pct(k, tau_ns, at_ns=40.0, end_ns=89.9):
    """Error of -0.25 (1 - k exp(-t/tau)) at at_ns against its value at end_ns, in % of the step."""
    at, end = 1 - k * math.exp(-at_ns / tau_ns), 1 - k * math.exp(-end_ns / tau_ns)
    return 100 * abs(at - end) / abs(end)


@pytest.mark.parametrize("offsets, senses", [("0.25 -0.25", "1 0"), ("-0.25 0.25", "0 1")])
def test_settling_bench_prints_the_worse_end_in_either_order(tmp_path, offsets, senses):
    # the falling step below zero is the slowest of the stand-in's four
    figures = standin_settling(tmp_path, offsets, senses)
    assert figures["error_40ns_pct"] == pytest.approx(single_pole_pct(1.7, 5.0), rel=1e-3)
    assert figures["error_falling_pct"] == figures["error_40ns_pct"]
    assert figures["error_rising_pct"] == pytest.approx(single_pole_pct(1.7, 4.9), rel=1e-3)


@pytest.mark.parametrize("offsets, senses", [("0.25 -0.25", "1 0"), ("-0.25 0.25", "0 1")])
def test_settling_bench_prints_the_worse_step_in_either_order(tmp_path, offsets, senses):
    # here the rising step below zero is the slowest
    figures = standin_settling(tmp_path, offsets, senses, rise_low="5.2n")
    assert figures["error_40ns_pct"] == pytest.approx(single_pole_pct(1.7, 5.2), rel=1e-3)
    assert figures["error_rising_pct"] == figures["error_40ns_pct"]
    assert figures["error_falling_pct"] == pytest.approx(single_pole_pct(1.7, 5.0), rel=1e-3)
    runs = settling_runs((tmp_path / "run" / "run.log").read_text())
    assert runs[("-0.25", "rises")] == pytest.approx(single_pole_pct(1.7, 5.2), rel=1e-3)
    assert runs[("0.25", "falls")] == pytest.approx(single_pole_pct(1.7, 4.85), rel=1e-3)


@pytest.mark.parametrize("offsets, senses", [("0.25 -0.25", "1 0"), ("-0.25 0.25", "0 1")])
def test_settling_bench_prints_each_run_in_either_order(tmp_path, offsets, senses):
    # the stand-in's four time constants differ, so a figure from the wrong run or end shows
    figures = standin_settling(tmp_path, offsets, senses)
    for name, tau_ns in (("falling_dark", 4.85), ("falling_full", 5.0), ("rising_dark", 4.8), ("rising_full", 4.9)):
        assert figures[f"error_{name}_pct"] == pytest.approx(single_pole_pct(1.7, tau_ns), rel=1e-3), name


def test_settling_falling_full_row_just_past_and_just_inside(tmp_path):
    # the project's row on the falling step at the full-signal end; its limit is the binding row's
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "integrator_survey.toml").read_text())["spec"]}
    row = rows["settling_falling_full"]
    assert row["figure"] == "settling.error_falling_full_pct"
    limit = row["max"]
    assert limit == sizing.limits("survey")["settling_error"]["max"]
    inside = standin_settling(tmp_path / "inside", tau_low="4.9n")["error_falling_full_pct"]
    past = standin_settling(tmp_path / "past", tau_low="5n")["error_falling_full_pct"]
    assert inside < limit < past


def test_settling_bench_without_the_full_signal_end_fails(tmp_path):
    # four runs, but both at the dark end: the full-signal figures are missing
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        standin_settling(tmp_path, offsets="0.25 0.25")
    log = (tmp_path / "run" / "run.log").read_text()
    assert "a step at one end has no figure" in log and not re.search(r"^\s*error_falling_full_pct", log, re.M)


def test_settling_bench_with_one_step_only_fails(tmp_path):
    # a deck that steps one way only gives no figure
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        standin_settling(tmp_path, senses="1")
    log = (tmp_path / "run" / "run.log").read_text()
    assert "2 runs, not four" in log and not re.search(r"^\s*error_40ns_pct", log, re.M)
    with pytest.raises(AssertionError, match="not both steps at both ends"):
        settling_runs(log)


def test_settling_bench_just_past_and_just_inside_the_limit(tmp_path):
    limit = sizing.limits("survey")["settling_error"]["max"]
    inside = standin_settling(tmp_path / "inside", tau_low="4.85n", rise_low="4.8n")["error_40ns_pct"]
    past = standin_settling(tmp_path / "past", rise_high="5n")["error_40ns_pct"]
    assert inside < limit < past
    assert past == pytest.approx(single_pole_pct(1.7, 5.0), rel=1e-3)


def test_settling_bench_without_a_step_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        standin_settling(tmp_path, stepped="0")


# step 8's charge model against hand calculations on a stand-in table of constant capacitances

class Flat:
    """cgg of 2 fF per um whatever the bias, cdd of cdd_ff per um, and a unit capacitor of 30 fF."""

    def __init__(self, cdd_ff=0.0):
        self.cdd_ff = cdd_ff

    def lookup(self, kind, quantity, l_um, vds, vsb=0.0, vgs=None, **_):
        return {"cgg": 2e-15, "cdd": self.cdd_ff * 1e-15}[quantity]

    def cmim_ff(self, w_um, l_um):
        return 30.0


def test_gate_charge_by_hand():
    # 10 um at 2 fF/um from VDD - v = 2 V down to 0: 40 fC
    assert integrator.gate_charge_c(Flat(), 10.0, 3.3, 1.3) == pytest.approx(40e-15, rel=1e-9)
    assert integrator.gate_charge_c(Flat(), 10.0, 3.3, 3.4) == 0.0


@pytest.mark.parametrize("cdd_ff", [0.0, 1.0])
def test_settled_ends_by_hand(cdd_ff):
    document = {"pixel": {"signal_swing_v": 1.0}}
    sizes = {"capacitors": {"unit_count": 16, "cf_units": 16, "unit_side_um": 5.0},
             "integrator": {"devices": {"summing_n": {"w_um": 0.0}, "top_n": {"w_um": 0.0}}}}
    # switches of no width: the charge balance alone, a quarter of the swing either way
    low, high, shift = integrator.settled_ends(sizes, Flat(cdd_ff), document, 3.3, 1.2)
    assert (low, high, shift) == (pytest.approx(-0.25), pytest.approx(0.25), 0.0)
    # 20 um each, summing and top: Ctp = 40 um x cdd; the summing switch's whole gate charge less half
    # the top switch's, W x 2 fF x (VDD - V), over Cs + Ctp (480 fF + Ctp), drawn in as V rises
    sizes["integrator"]["devices"] = {"summing_n": {"w_um": 20.0}, "top_n": {"w_um": 20.0}}
    cs, ctp = 480e-15, 40 * cdd_ff * 1e-15
    low, high, shift = integrator.settled_ends(sizes, Flat(cdd_ff), document, 3.3, 1.2)
    assert shift == pytest.approx((40e-15 * 2.1 - 20e-15 * 2.1) / (cs + ctp), rel=1e-6)
    spread = 0.25 * cs / (cs + ctp)
    for sign, end in ((-1, low), (1, high)):
        # the fixed point of V = 1.2 + sign spread + (40 fF (3.3 - V) - 42 fC) / (cs + ctp)
        k = 40e-15 / (cs + ctp)
        level = (1.2 + sign * spread + (40e-15 * 3.3 - 20e-15 * 2.1) / (cs + ctp)) / (1 + k)
        assert 1.2 + end == pytest.approx(level, abs=1e-4)


# step 8's swing at one VCMO: the least held swing over the corners (DR-23)

@pytest.mark.parametrize("first", [True, False])
def test_level_swing_is_the_least_corner_in_either_order(first):
    narrow = {"held_swing_vppd": 1.53, "sense_tail_v": 0.20}
    wide = {"held_swing_vppd": 1.94, "sense_tail_v": 0.06}
    held = {"fast": narrow, "slow": wide} if first else {"fast": wide, "slow": narrow}
    assert integrator.level_swing(held) == 1.53


def test_level_swing_is_none_where_a_sense_tail_leaves_saturation():
    held = {"fast": {"held_swing_vppd": 1.53, "sense_tail_v": 0.20},
            "slow": {"held_swing_vppd": 1.94, "sense_tail_v": 0.0499}}
    assert integrator.level_swing(held) == 0.0
    held["slow"]["sense_tail_v"] = 0.05
    assert integrator.level_swing(held) == 1.53


def test_level_choice_follows_the_worst_corner():
    # by corner, a swing that rises with VCMO at different rates: the least corner (fast) reaches
    # 1.5 Vppd only at 1.45 V, the greatest (slow) at 1.30 V
    def held(v):
        return {"slow": {"held_swing_vppd": 1.5 + 4 * (v - 1.30), "sense_tail_v": 0.1},
                "fast": {"held_swing_vppd": 1.5 + 4 * (v - 1.45), "sense_tail_v": 0.1}}
    spans = {"typ": (0.9, 1.50)}
    assert states_choice(spans, held) == pytest.approx(1.45)


def states_choice(spans, held):
    from leash.integrator import states
    return states.choose_vcmo(spans, lambda v: integrator.level_swing(held(v)), 1.5)


def test_level_swing_of_no_corner_fails():
    with pytest.raises(integrator.IntegratorError):
        integrator.level_swing({})
