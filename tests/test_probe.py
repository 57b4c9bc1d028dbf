import copy
import math
import re

import numpy as np
import pytest

from leash import grid, spice
from leash.ota import sizing
from conftest import ROOT, built_sizes

BENCH = ROOT / "benches" / "integrator_probe.sp"
STATES = ["ph2", "ph1", "ph1_load", "reset"]
FIGURES = ([f"pm_{mode}_deg" for mode in ("diff", "cm")]
           + [f"pm_{mode}_{state}_deg" for mode in ("diff", "cm") for state in STATES]
           + [f"fu_{mode}_{state}_hz" for mode in ("diff", "cm") for state in STATES]
           + [f"crossings_{mode}_{state}" for mode in ("diff", "cm") for state in STATES]
           + ["out_dist_v"])
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def probe(netlists, tmp_path_factory):
    return spice.bench(BENCH, "typ", netlists, tmp_path_factory.mktemp("probe"))


@pytest.fixture(scope="module")
def open_loop(netlists, tmp_path_factory):
    return spice.bench(ROOT / "tests/cases/probe_open_loop.sp", "typ", netlists,
                       tmp_path_factory.mktemp("open_loop"))


def ph2_only(edits):
    """A copy of the bench with pieces of text replaced, probing the PH2 state alone."""
    text = BENCH.read_text()
    for old, new in edits + [("while state < 4", "while state < 1")]:
        assert old in text, old
        text = text.replace(old, new)
    return text


def test_resistor_takes_its_ac_value_in_ac_only(tmp_path):
    deck = "\n".join([
        "Resistor with a separate AC value",
        "I1 0 a 1n",
        "R1 a 0 1G ac=1T noisy=0",
        "V2 b 0 0 ac 1",
        "R2 b c 1G ac=1T noisy=0",
        "C2 c 0 1p",
        ".control",
        "op",
        "let dc_v = v(a)",
        "print dc_v",
        "ac lin 1 10 10",
        "let ac_gain = mag(v(c))",
        "print ac_gain",
        ".endc",
        ".end",
    ]) + "\n"
    figures = spice.run_printed(deck, tmp_path)
    # 1 nA through 1 G, and the RC low pass of 1 T and 1 pF at 10 Hz
    assert figures["dc_v"] == pytest.approx(1.0, rel=1e-6)
    low_pass = 1 / math.hypot(1, 2 * math.pi * 10 * 1e12 * 1e-12)
    assert figures["ac_gain"] == pytest.approx(low_pass, rel=1e-4)


def test_bench_at_typ(probe):
    assert sorted(probe) == sorted(FIGURES)
    assert all(math.isfinite(value) for value in probe.values())
    for mode in ("diff", "cm"):
        margins = [probe[f"pm_{mode}_{state}_deg"] for state in STATES]
        # a margin under zero is a figure too: the loop is unstable there
        assert all(-180 < margin <= 180 for margin in margins), margins
        assert probe[f"pm_{mode}_deg"] == min(margins)
        assert all(1e6 < probe[f"fu_{mode}_{state}_hz"] < 1e9 for state in STATES)
        assert all(probe[f"crossings_{mode}_{state}"] == 1 for state in STATES)
    assert probe["out_dist_v"] >= 0


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "miss:outputs_near_vcmo_at_typ: the PH2 outputs sit 10.4 mV from VCMO at typ against "
    "the 10 mV this case allows: the 2/4 um sense pairs have about half the 2/2 um pairs' gm, so "
    "the loads' current error at rest moves the common mode twice as far (DR-23); the row "
    "ph2_output_distance holds 0.1 V"))
def test_outputs_near_vcmo_at_typ(probe):
    assert probe["out_dist_v"] < 0.01


def test_loops_stable_at_typ(probe):
    assert all(probe[f"pm_{mode}_{state}_deg"] > 0 for mode in ("diff", "cm") for state in STATES)


def test_bench_against_open_loop(probe, open_loop):
    # the open loop's own T leaves out the backward current, 5 % in common mode at typ, and sits
    # a few degrees off; its two-port through the probe's formula agrees within a tenth
    assert probe["pm_diff_ph2_deg"] == pytest.approx(open_loop["pm_diff_ph2_deg"], abs=2)
    assert probe["pm_cm_ph2_deg"] == pytest.approx(open_loop["pm_cm_ph2_deg"], abs=4)
    assert probe["fu_diff_ph2_hz"] == pytest.approx(open_loop["fu_diff_ph2_hz"], rel=0.01)
    assert probe["pm_diff_ph2_deg"] == pytest.approx(open_loop["pm_diff_ph2_two_port_deg"], abs=0.1)
    assert probe["pm_cm_ph2_deg"] == pytest.approx(open_loop["pm_cm_ph2_two_port_deg"], abs=0.1)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "miss:cm_crossing_against_open_loop: with the split-load CMFB the open loop's own T crosses "
    "the PH2 common-mode unity 1.0 % under the probe at typ (7.60 against 7.67 MHz), just outside "
    "the 1 % this case allows; it came within it on a trial sizing with 29.04 um summing and top "
    "switches against today's 30.56 um; the two-port margins agree within 0.1 deg"))
def test_cm_crossing_against_open_loop(probe, open_loop):
    assert probe["fu_cm_ph2_hz"] == pytest.approx(open_loop["fu_cm_ph2_hz"], rel=0.01)


@pytest.mark.parametrize("edits", [
    [("IPRP 0 outp 0", "IPRP outp 0 0"), ("IPRN 0 outn 0", "IPRN outn 0 0")],
    [("VPRP outp otap 0", "VPRP otap outp 0"), ("VPRN outn otan 0", "VPRN otan outn 0")],
], ids=["injection", "sense"])
def test_swapped_probe_is_caught(edits, netlists, open_loop, tmp_path):
    path = tmp_path / "probe.sp"
    path.write_text(ph2_only(edits))
    try:
        figures = spice.bench(path, "typ", netlists, tmp_path / "run")
    except spice.SimulationError:
        assert "\nerror: " in (tmp_path / "run" / "run.log").read_text()
        return
    assert abs(figures["pm_diff_ph2_deg"] - open_loop["pm_diff_ph2_deg"]) > 2


def test_missing_crossing_voids_the_run(netlists, tmp_path):
    path = tmp_path / "probe.sp"
    path.write_text(ph2_only([("ac dec 50 10 10G", "ac dec 50 10 1Meg")]))
    with pytest.raises(spice.SimulationError):
        spice.bench(path, "typ", netlists, tmp_path / "run")
    assert "error: no unity crossing" in (tmp_path / "run" / "run.log").read_text()


# margin arithmetic on stand-in loops of bench elements; every state and both modes see the same
# loop, so each figure is the loop's own

def stand_in(name, folder, edits=()):
    """The bench on a stand-in loop, with pieces of the stand-in's text replaced."""
    text = (CASES / f"probe_loop_{name}.spice").read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stand_in.spice").write_text(text)
    return spice.bench(BENCH, "typ", [CASES / "probe_loop_parts.spice", folder / "stand_in.spice"], folder / "run")


def margins_by_hand(loop, points=400001):
    """Every unity crossing of T(j2 pi f) from 10 Hz to 10 GHz, with 180 less the distance of its
    phase (unwrapped from 10 Hz) from zero, and the same clearance over all points of gain above 1."""
    f = np.logspace(1, 10, points)
    t = loop(2j * np.pi * f)
    db, angle = 20 * np.log10(abs(t)), np.degrees(np.unwrap(np.angle(t)))
    edges = np.nonzero(np.sign(db[:-1]) != np.sign(db[1:]))[0]
    part = db[edges] / (db[edges] - db[edges + 1])
    at = angle[edges] + part * (angle[edges + 1] - angle[edges])
    hz = np.exp(np.log(f[edges]) + part * np.log(f[edges + 1] / f[edges]))
    return hz, 180 - abs(at), 180 - abs(angle[db > 0]).max()


def pole(f):
    return lambda s: 1 / (1 + s / (2 * np.pi * f))


def biquad(f, za, zb):
    w = 2 * np.pi * f
    return lambda s: (s**2 + 2 * za * w * s + w**2) / (s**2 + 2 * zb * w * s + w**2)


def lead(z, pl):
    return lambda s: (1 + s / (2 * np.pi * z)) / (1 + s / (2 * np.pi * pl))


def product(gain, *sections):
    return lambda s: gain * np.prod([section(s) for section in sections], axis=0)


LOOPS = {
    "fifth_order": product(1000, *[pole(1e6)] * 5),
    "notch": product(1e4, pole(10e3), pole(30e6), biquad(1e6, 0.05, 0.5)),
    "two_crossings": product(2000, pole(1e3), pole(50e6), biquad(5e6, 0.5, 0.1)),
    "conditional": product(1e7, *[pole(1e3)] * 3, pole(50e6), *[lead(100e3, 100e6)] * 2),
    "dip_first": product(1000, pole(1e3), pole(50e6), biquad(300e3, 0.05, 0.5)),
}


def test_fifth_order_loop_fails(tmp_path):
    # reduced modulo 360 its -377 deg would read as a margin of 163 deg
    hz, margin, clearance = margins_by_hand(LOOPS["fifth_order"])
    assert hz == pytest.approx([3.854e6], rel=1e-3) and margin == pytest.approx([-197.26], abs=0.01)
    figures = stand_in("fifth_order", tmp_path)
    for mode in ("diff", "cm"):
        assert figures[f"pm_{mode}_deg"] == pytest.approx(margin[0], abs=0.1)
        assert figures[f"pm_{mode}_deg"] < 0
        assert figures[f"fu_{mode}_ph2_hz"] == pytest.approx(hz[0], rel=1e-3)
    assert "phase passes 180 deg" in (tmp_path / "run" / "run.log").read_text()


def test_notch_before_the_crossing(tmp_path):
    hz, margin, clearance = margins_by_hand(LOOPS["notch"])
    assert len(hz) == 1 and margin[0] == pytest.approx(31.58, abs=0.01)
    figures = stand_in("notch", tmp_path)
    for mode in ("diff", "cm"):
        assert figures[f"pm_{mode}_deg"] == pytest.approx(margin[0], abs=0.1)
        assert figures[f"fu_{mode}_ph2_hz"] == pytest.approx(hz[0], rel=1e-3)
        assert figures[f"crossings_{mode}_ph2"] == 1


# Falls through 1, rises through it and falls again: the least margin at the last crossing (a
# peak before it) and at the first (a notch after it), so the least is taken in both orders.
@pytest.mark.parametrize("name, least, value", [("two_crossings", 2, 43.92), ("dip_first", 0, 35.66)])
def test_least_of_three_crossings(name, least, value, tmp_path):
    hz, margin, clearance = margins_by_hand(LOOPS[name])
    assert len(hz) == 3 and margin[least] == min(margin) < max(margin)
    assert margin[least] == pytest.approx(value, abs=0.01)
    figures = stand_in(name, tmp_path)
    for mode in ("diff", "cm"):
        # 50 points a decade read a sharp feature's phase within a few tenths of a degree
        assert figures[f"pm_{mode}_deg"] == pytest.approx(margin[least], abs=0.5)
        assert figures[f"fu_{mode}_ph2_hz"] == pytest.approx(hz[least], rel=2e-3)
        assert figures[f"crossings_{mode}_ph2"] == 3


@pytest.mark.parametrize("gain", [7.6, 8.4])
def test_crossing_just_inside_and_just_past_180(gain, tmp_path):
    # K/(1 + s/p)^3 reaches -180 deg where its gain is K/8
    hz, margin, clearance = margins_by_hand(product(gain, *[pole(1e6)] * 3))
    assert len(hz) == 1 and (margin[0] > 0) == (gain < 8)
    figures = stand_in("third_order", tmp_path, [(" -8.4\n", f" -{gain}\n")])
    assert figures["pm_cm_deg"] == pytest.approx(margin[0], abs=0.1)
    assert (figures["pm_cm_deg"] > 0) == (gain < 8)
    passed = "phase passes 180 deg" in (tmp_path / "run" / "run.log").read_text()
    assert passed == (gain > 8)


def test_phase_beyond_180_at_high_gain_fails(tmp_path):
    # the one crossing has 76.5 deg, but the phase passes -180 deg where the gain is far above 1
    hz, margin, clearance = margins_by_hand(LOOPS["conditional"])
    assert len(hz) == 1 and margin[0] == pytest.approx(76.54, abs=0.01) and clearance == pytest.approx(-62.06, abs=0.01)
    figures = stand_in("conditional", tmp_path)
    for mode in ("diff", "cm"):
        assert figures[f"pm_{mode}_deg"] == pytest.approx(clearance, abs=0.1)
    assert "phase passes 180 deg by -62" in (tmp_path / "run" / "run.log").read_text()


@pytest.mark.parametrize("name, says", [
    ("positive", "error: loop gain not positive at the sweep's start"),
    ("open", "argument out of range for divide"),
])
def test_garbled_loop_voids_the_run(name, says, tmp_path):
    with pytest.raises(spice.SimulationError):
        stand_in(name, tmp_path)
    log = (tmp_path / "run" / "run.log").read_text()
    assert says in log
    assert not re.search(r"^\s*pm_", log, re.M)


def test_each_state_prints_its_own_margin(tmp_path):
    gains = {"ph2": 2, "ph1": 4, "ph1_load": 4, "reset": 6}
    figures = stand_in("states", tmp_path)
    for mode in ("diff", "cm"):
        for state, gain in gains.items():
            hz, margin, clearance = margins_by_hand(product(gain, *[pole(1e6)] * 3))
            assert len(hz) == 1
            assert figures[f"pm_{mode}_{state}_deg"] == pytest.approx(margin[0], abs=0.1), (mode, state)
            assert figures[f"fu_{mode}_{state}_hz"] == pytest.approx(hz[0], rel=1e-3), (mode, state)
        assert figures[f"pm_{mode}_deg"] == pytest.approx(figures[f"pm_{mode}_reset_deg"], abs=1e-9)


# the bench's own arithmetic on synthetic vectors: its figures block and its output-distance
# block, cut from the bench's text and run on values set by the test

def bench_block(first, last):
    """The lines of the bench's control block from the one that starts with first to the next one
    that is last, both included."""
    lines = BENCH.read_text().split(".control", 1)[1].splitlines()
    start = next(n for n, line in enumerate(lines) if line.startswith(first))
    end = next(n for n in range(start + 1, len(lines)) if lines[n] == last)
    return "\n".join(lines[start:end + 1])


def synthetic(pm, tmp_path):
    values = " ".join(f"{value}" for value in pm)
    deck = "\n".join([
        "Probe figures on synthetic vectors",
        "R1 a 0 1",
        ".control",
        "let failed = 0",
        "let out_dist_v = 0.001",
        f"compose pm values {values}",
        f"compose fu values {' '.join(f'{1e7 * (n + 1):g}' for n in range(8))}",
        "compose count values 1 1 1 1 1 1 1 1",
        bench_block("* figures only from a run", "end"),
        ".endc",
        ".end",
        ""])
    return spice.run_printed(deck, tmp_path)


@pytest.mark.parametrize("least", range(8))
def test_least_of_states_in_each_state_in_turn(least, tmp_path):
    pm = [70.0 + n for n in range(8)]
    pm[least] = 40.0 + least
    figures = synthetic(pm, tmp_path)
    assert figures["pm_diff_deg"] == min(pm[:4])
    assert figures["pm_cm_deg"] == min(pm[4:])
    names = [f"pm_{mode}_{state}_deg" for mode in ("diff", "cm") for state in STATES]
    assert [figures[name] for name in names] == pm


@pytest.mark.parametrize("outp, outn, distance", [
    (1.65, 1.58, 0.05), (1.62, 1.53, 0.07), (1.53, 1.62, 0.07), (1.58, 1.65, 0.05)],
    ids=["p-above", "n-below", "p-below", "n-above"])
def test_output_distance_takes_the_larger_side(outp, outn, distance, tmp_path):
    deck = "\n".join([
        "Probe output distance on synthetic levels",
        ".param vcmo=1.6",
        ".csparam vcmo={vcmo}",
        f"VP outp 0 {outp}",
        f"VN outn 0 {outn}",
        ".control",
        "let out_dist_v = 0",
        bench_block("op", "end"),
        "setplot const",
        "print out_dist_v",
        ".endc",
        ".end",
        ""])
    assert spice.run_printed(deck, tmp_path)["out_dist_v"] == pytest.approx(distance, abs=1e-9)


# one load for the probe bench and the sizing's PH1-hold-with-load state

def test_probe_takes_the_sizings_load():
    from leash import gmid, spec
    sizes = grid.read_sizes(built_sizes())
    caps = sizes["capacitors"]
    typ = gmid.load(ROOT / "build" / "gmid", corners=["typ"])["typ"]
    document = spec.read(ROOT / "specs" / "readout.toml")
    by_hand = 0.31 * caps["unit_count"] * typ.cmim_ff(caps["unit_side_um"], caps["unit_side_um"]) * 1e-3
    assert caps["load_pf"] == pytest.approx(by_hand, rel=1e-5)
    levels = (ROOT / "build" / "survey" / "netlist" / "levels.spice").read_text()
    assert re.findall(r"\bcload=(\S+)p\b", levels) == [f"{caps['load_pf']:.6g}"]
    bench = (ROOT / "benches" / "integrator_probe.sp").read_text()
    assert not re.search(r"^\s*\.param\b.*\bcload\s*=", bench, re.M | re.I)
    assert ".csparam cload={cload}" in bench
    # the prediction of PH1 hold with load moves with load_pf, and no other state does
    doubled = copy.deepcopy(sizes)
    doubled["capacitors"]["load_pf"] *= 2
    one, two = (sizing.predict(s, typ, document, "survey", halved=False, ends=False, sense=False)
                for s in (sizes, doubled))
    assert two["cm_fu_ph1_load_mhz"] < 0.8 * one["cm_fu_ph1_load_mhz"]
    assert two["diff_fu_ph1_load_mhz"] < 0.9 * one["diff_fu_ph1_load_mhz"]
    for state in ("ph2", "ph1", "reset"):
        assert two[f"cm_fu_{state}_mhz"] == one[f"cm_fu_{state}_mhz"]


def test_predicted_crossings_against_the_probe(probe):
    # step 7's prediction of every state of both loops at typ within 20 % of the probe, which a
    # second stage's load counted twice (38 % low in PH1 hold with load) fails
    predicted = grid.read_sizes(built_sizes())["predicted"]["typ"]
    for loop in ("cm", "diff"):
        for state in STATES:
            assert predicted[f"{loop}_fu_{state}_mhz"] * 1e6 == pytest.approx(probe[f"fu_{loop}_{state}_hz"], rel=0.2), \
                (loop, state)
