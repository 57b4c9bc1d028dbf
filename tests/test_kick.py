import math
import re
import shutil
import subprocess
import sys

import pytest

from leash import netlist, spice
from conftest import ROOT, built_sizes

BENCH = ROOT / "benches" / "integrator_kick.sp"
STANDIN = ROOT / "tests" / "cases" / "kick_standin.spice"
FIGURES = ("kick_level_v", "kick_peak_v", "kick_period_s", "kick_ratio")
LIMIT = 0.1
PERIODS = int(re.search(r"^\.param periods=(\d+) ", BENCH.read_text(), re.M).group(1))

# writes ota.spice and integrator.spice with the leash package of the working folder
WRITER = """
import sys
from leash import netlist, sizing
sizes = sizing.read_sizes(sys.argv[1])
netlist.write_netlist(sys.argv[2], sizes)
netlist.write_integrator(sys.argv[3], sizes)
"""


def hand_ratio(zeta):
    """Decay of a second-order ringing over the bench's N periods."""
    return math.exp(-PERIODS * 2 * math.pi * zeta / math.sqrt(1 - zeta * zeta))


def zeta_for(ratio):
    x = -math.log(ratio) / (2 * math.pi * PERIODS)
    return x / math.sqrt(1 + x * x)


def replaced(text, edits):
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def standin_kick(folder, edits=(), standin_edits=(), **params):
    """The kick bench run on the stand-in integrator of tests/cases, with its parameters set and
    pieces of the bench's and the stand-in's text replaced."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kick.sp").write_text(replaced(BENCH.read_text(), edits))
    standin = replaced(STANDIN.read_text(), standin_edits)
    for key, value in params.items():
        standin, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", standin)
        assert count == 1, key
    (folder / "standin.spice").write_text(standin)
    return spice.bench(folder / "kick.sp", "fast", folder / "standin.spice", folder / "run")


@pytest.fixture(scope="module")
def fast(netlists, tmp_path_factory):
    return spice.bench(BENCH, "fast", netlists, tmp_path_factory.mktemp("kick"))


def patched_netlists(folder, patch):
    """Netlists written from the survey sizes by a copy of the package with a planted fault."""
    copy = folder / "copy"
    shutil.copytree(ROOT / "leash", copy / "leash", ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/cases" / patch)],
                             cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    ota, integrator = folder / "ota.spice", folder / "integrator.spice"
    written = subprocess.run([sys.executable, "-c", WRITER, str(built_sizes()), str(ota), str(integrator)],
                             cwd=copy, capture_output=True, text=True)
    assert written.returncode == 0, written.stdout + written.stderr
    return [ota, integrator]


@pytest.fixture(scope="module")
def halved(tmp_path_factory):
    return patched_netlists(tmp_path_factory.mktemp("halved"), "cmfb_tail_halved.patch")


@pytest.fixture(scope="module")
def delayed(tmp_path_factory):
    return patched_netlists(tmp_path_factory.mktemp("delayed"), "cmfb_sense_delayed.patch")


# integrator at the fast corner

def test_bench_at_fast(fast):
    assert sorted(fast) == sorted(FIGURES)
    assert all(math.isfinite(value) for value in fast.values())
    assert fast["kick_level_v"] == pytest.approx(1.6, abs=0.1)
    assert fast["kick_peak_v"] > 1e-3
    assert 1e-9 < fast["kick_period_s"] < 50e-9
    assert fast["kick_ratio"] > 0


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "miss:kick_decays_in_reset: a 2 uA, 2 ns common-mode kick into both outputs in reset at the fast "
    "corner grows, kick_ratio 1.57 five periods of 15.4 ns after a ringing peak of 80 mV (DR-16 of "
    "the design review)"))
def test_kick_decays_in_reset(fast):
    assert fast["kick_ratio"] <= LIMIT


# planted weakness

def test_patch_halves_the_cmfb_tails_alone(halved, netlists):
    text = netlists[0].read_text()
    expected = text
    for name in ("XMC5", "XMC6"):
        line = re.search(rf"^{name} .*$", text, re.M).group(0)
        width = float(re.search(r" w=(\S+)u ", line).group(1))
        expected = expected.replace(line, line.replace(f" w={netlist.um(width)} ", f" w={netlist.um(width / 2)} "))
    assert expected != text
    assert halved[0].read_text() == expected
    assert halved[1].read_text() == netlists[1].read_text()


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "miss:kick_grows_with_cmfb_tail_halved: halving MC5 and MC6 steadies the reset loop at the fast "
    "corner instead of weakening it, kick_ratio 3.9e-4 five periods of 29.1 ns after a ringing peak "
    "of 48 mV, outputs at 1.527 V, so the planted weakness does not show that the kick test can fail"))
def test_halved_cmfb_tails_grow(halved, tmp_path):
    figures = spice.bench(BENCH, "fast", halved, tmp_path)
    assert figures["kick_ratio"] > 1


# bench arithmetic on the stand-in

@pytest.mark.parametrize("zeta, period", [(0.02, 10e-9), (0.05, 17e-9), (0.1, 25e-9)])
def test_decaying_ringing_against_hand(tmp_path, zeta, period):
    figures = standin_kick(tmp_path, zeta=zeta, period=f"{period * 1e9:g}n")
    assert figures["kick_ratio"] == pytest.approx(hand_ratio(zeta), rel=0.03)
    assert figures["kick_period_s"] == pytest.approx(period, rel=0.01)
    assert figures["kick_level_v"] == pytest.approx(1.6, abs=1e-6)


def test_growing_ringing_gives_a_ratio_above_one(tmp_path):
    figures = standin_kick(tmp_path, zeta=-0.02)
    assert figures["kick_ratio"] > 1
    assert figures["kick_ratio"] == pytest.approx(hand_ratio(-0.02), rel=0.03)


def test_ringing_just_inside_and_just_past_the_limit(tmp_path):
    inside = standin_kick(tmp_path / "inside", zeta=zeta_for(0.09))["kick_ratio"]
    past = standin_kick(tmp_path / "past", zeta=zeta_for(0.11))["kick_ratio"]
    assert inside <= LIMIT < past


def test_missing_kick_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        standin_kick(tmp_path, edits=[("kick=2u", "kick=0")])
    log = (tmp_path / "run" / "run.log").read_text()
    assert "error: no kick seen" in log
    assert "kick_ratio" not in log


def test_settling_without_ringing_fails(tmp_path):
    # resistors in place of the inductors: the kick decays without crossing the settled level
    with pytest.raises(spice.SimulationError):
        standin_kick(tmp_path, standin_edits=[("LP outp vcmo {inductance}", "RP outp vcmo 100k"),
                                              ("LN outn vcmo {inductance}", "RN outn vcmo 100k")])
    log = (tmp_path / "run" / "run.log").read_text()
    assert re.search(r"^kick_period_s = 0\.0+e\+00$", log, re.M)
    assert "no ringing" in log
    assert "kick_ratio" not in log


def test_ringing_slower_than_the_run_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        standin_kick(tmp_path, period="60n")
    log = (tmp_path / "run" / "run.log").read_text()
    assert "longer than the run covers" in log
    assert "kick_ratio" not in log


def test_patch_delays_the_cmfb_sense_alone(delayed, netlists):
    assert delayed[0].read_text() == netlists[0].read_text()
    clean, planted = netlists[1].read_text().splitlines(), delayed[1].read_text().splitlines()
    ota = "XOTA VDD VSS SUMN SUMP OTAP OTAN OUTP OUTN VCMO IBIAS ota"
    at = clean.index(ota)
    assert planted[at] == "XOTA VDD VSS SUMN SUMP OTAP OTAN DELP DELN VCMO IBIAS ota"
    added = planted[at + 1:at + 9]
    assert {line.split()[0] for line in added} == {"EDP", "RDP", "TDP", "RTP", "EDN", "RDN", "TDN", "RTN"}
    assert planted[:at] + planted[at + 9:] == clean[:at] + clean[at + 1:]


# The halved tails above steady the loop, so a second weakness delays the CMFB's sense instead.
def test_delayed_cmfb_sense_grows(delayed, tmp_path):
    figures = spice.bench(BENCH, "fast", delayed, tmp_path)
    assert figures["kick_ratio"] > 1
