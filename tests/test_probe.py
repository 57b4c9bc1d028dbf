import math

import pytest

from leash import spice
from conftest import ROOT

BENCH = ROOT / "benches" / "integrator_probe.sp"
STATES = ["ph2", "ph1", "ph1_load", "reset"]
FIGURES = ([f"pm_{mode}_deg" for mode in ("diff", "cm")]
           + [f"pm_{mode}_{state}_deg" for mode in ("diff", "cm") for state in STATES]
           + [f"fu_{mode}_{state}_hz" for mode in ("diff", "cm") for state in STATES]
           + ["out_dist_v"])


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
        assert all(-180 < margin < 180 for margin in margins), margins
        assert probe[f"pm_{mode}_deg"] == min(margins)
        assert all(1e6 < probe[f"fu_{mode}_{state}_hz"] < 1e9 for state in STATES)
    assert 0 <= probe["out_dist_v"] < 0.01


@pytest.mark.xfail(strict=True, reason=(
    "miss:probe_loops_stable_at_typ: the common-mode loop has -0.4 deg in the reset state at typ "
    "(DR-16 of the design review)"))
def test_loops_stable_at_typ(probe):
    assert all(probe[f"pm_{mode}_{state}_deg"] > 0 for mode in ("diff", "cm") for state in STATES)


def test_bench_against_open_loop(probe, open_loop):
    # the open loop's own T leaves out the backward current, 5 % in common mode at typ, and sits
    # a few degrees off; its two-port through the probe's formula agrees within a tenth
    assert probe["pm_diff_ph2_deg"] == pytest.approx(open_loop["pm_diff_ph2_deg"], abs=2)
    assert probe["pm_cm_ph2_deg"] == pytest.approx(open_loop["pm_cm_ph2_deg"], abs=4)
    assert probe["fu_diff_ph2_hz"] == pytest.approx(open_loop["fu_diff_ph2_hz"], rel=0.01)
    assert probe["fu_cm_ph2_hz"] == pytest.approx(open_loop["fu_cm_ph2_hz"], rel=0.01)
    assert probe["pm_diff_ph2_deg"] == pytest.approx(open_loop["pm_diff_ph2_two_port_deg"], abs=0.1)
    assert probe["pm_cm_ph2_deg"] == pytest.approx(open_loop["pm_cm_ph2_two_port_deg"], abs=0.1)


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
    path.write_text(ph2_only([("ac dec 100 10 10G", "ac dec 100 10 1Meg")]))
    with pytest.raises(spice.SimulationError):
        spice.bench(path, "typ", netlists, tmp_path / "run")
    assert "error: no unity crossing" in (tmp_path / "run" / "run.log").read_text()
