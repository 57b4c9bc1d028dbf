import math
import re
import shutil
import subprocess
import sys

import pytest

from leash import grid, netlist, spice
from leash.integrator import netlist as integrator_netlist
from leash.ota import netlist as ota_netlist
from conftest import ROOT, built_sizes

BENCH = ROOT / "benches" / "integrator_kick.sp"
STANDIN = ROOT / "tests" / "cases" / "kick_standin.spice"
FIGURES = ("kick_level_v", "kick_peak_v", "kick_period_s", "kick_ratio")
LIMIT = 0.1
# the design's count (DR-16): the ratio is read five of the ringing's own periods in; the hand
# ratios below use this count, not the bench's, so that a bench reading another count fails them
PERIODS = 5
LONGEST = float(re.search(r"^\.param periods=\d+ longest=(\d+)n$", BENCH.read_text(), re.M).group(1)) * 1e-9

# writes ota.spice and integrator.spice with the leash package of the working folder
WRITER = """
import sys
from leash import grid
from leash.integrator import netlist as integrator_netlist
from leash.ota import netlist as ota_netlist
sizes = grid.read_sizes(sys.argv[1])
ota_netlist.write_netlist(sys.argv[2], sizes)
integrator_netlist.write_integrator(sys.argv[3], sizes)
"""


def test_bench_reads_five_periods():
    assert re.findall(r"^\.param periods=(\d+) ", BENCH.read_text(), re.M) == [str(PERIODS)]


def vcmo():
    return grid.read_sizes(built_sizes())["levels"]["vcmo"]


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
def split_removed(tmp_path_factory):
    return patched_netlists(tmp_path_factory.mktemp("split"), "cmfb_split_removed.patch")


@pytest.fixture(scope="module")
def delayed(tmp_path_factory):
    return patched_netlists(tmp_path_factory.mktemp("delayed"), "cmfb_sense_delayed.patch")


@pytest.fixture(scope="module")
def delayed_long(tmp_path_factory):
    return patched_netlists(tmp_path_factory.mktemp("delayed_long"), "cmfb_sense_delayed_long.patch")


# integrator at the fast corner

def test_bench_at_fast(fast):
    assert sorted(fast) == sorted(FIGURES)
    assert all(math.isfinite(value) for value in fast.values())
    assert fast["kick_level_v"] == pytest.approx(vcmo(), abs=0.1)
    assert fast["kick_peak_v"] > 1e-3
    # zero when the loop does not ring
    assert fast["kick_period_s"] == 0 or 1e-9 < fast["kick_period_s"] < 50e-9
    assert fast["kick_ratio"] > 0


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
    "miss:halved_cmfb_tails_grow: halving MC5 and MC6 leaves the redesigned reset loop at "
    "the fast corner decaying, kick_ratio 0.056, against the growth the case asks"))
def test_halved_cmfb_tails_grow(halved, tmp_path):
    figures = spice.bench(BENCH, "fast", halved, tmp_path)
    assert figures["kick_ratio"] > 1


# The split load is the common-mode loop's compensation (DR-16); without it the kick test must fail.
def test_patch_removes_the_split_and_strengthens_the_cmfb_pairs_alone(split_removed, netlists):
    clean, planted = netlists[0].read_text().splitlines(), split_removed[0].read_text().splitlines()
    changed = {a.split()[0]: (a.split(), b.split()) for a, b in zip(clean, planted) if a != b}
    assert len(clean) == len(planted) and sorted(changed) == ["XM7", "XM8", "XMC1", "XMC2", "XMC3", "XMC4", "XMC7", "XMC8"]
    for name in ("XM7", "XM8"):
        before, after = changed[name]
        assert before[2] == "VBP" and after[2] == "CMFB" and before[:2] + before[3:] == after[:2] + after[3:]
    for name in ("XMC1", "XMC2", "XMC3", "XMC4"):
        before, after = changed[name]
        assert after[6:9] == ["w=4.000u", "l=1.000u", "ng=1"] and before[:6] == after[:6]
    for name in ("XMC7", "XMC8"):
        before, after = changed[name]
        assert after[6:9] == ["w=1.000u", "l=2.000u", "ng=1"] and before[:6] == after[:6]
    assert split_removed[1].read_text() == netlists[1].read_text()


@pytest.fixture(scope="module")
def uncompensated(split_removed, tmp_path_factory):
    return spice.bench(BENCH, "fast", split_removed, tmp_path_factory.mktemp("uncompensated"))


def test_kick_test_fails_without_the_compensation(uncompensated):
    assert uncompensated["kick_ratio"] > LIMIT


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "miss:kick_grows_without_the_compensation: without the split load, with 4/1 um CMFB pairs and "
    "1/2 um CMFB diodes, the reset loop at the fast corner decays to kick_ratio 0.223 five periods "
    "on; it fails the kick test's 0.1 but does not grow"))
def test_kick_grows_without_the_compensation(uncompensated):
    assert uncompensated["kick_ratio"] > 1


# bench arithmetic on the stand-in

@pytest.mark.parametrize("zeta, period", [(0.02, 10e-9), (0.05, 17e-9), (0.1, 25e-9)])
def test_decaying_ringing_against_hand(tmp_path, zeta, period):
    figures = standin_kick(tmp_path, zeta=zeta, period=f"{period * 1e9:g}n")
    assert figures["kick_ratio"] == pytest.approx(hand_ratio(zeta), rel=0.03)
    assert figures["kick_period_s"] == pytest.approx(period, rel=0.01)
    assert figures["kick_level_v"] == pytest.approx(vcmo(), abs=1e-6)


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


def test_settling_without_ringing_against_hand(tmp_path):
    # resistors in place of the inductors: the kick decays without ringing, with tau = C / (1/R + G)
    figures = standin_kick(tmp_path, standin_edits=[("LP outp vcmo {inductance}", "RP outp vcmo 1meg"),
                                                    ("LN outn vcmo {inductance}", "RN outn vcmo 1meg")])
    log = (tmp_path / "run" / "run.log").read_text()
    assert "no ringing" in log
    assert figures["kick_period_s"] == 0
    natural = 2 * math.pi / (17e-9 * math.sqrt(1 - 0.05 ** 2))
    tau = 100e-15 / (1 / 1e6 + 2 * 0.05 * natural * 100e-15)
    # the late window starts one longest period (50 ns) before the search's end, two after the kick
    assert figures["kick_ratio"] == pytest.approx(math.exp(-LONGEST / tau), rel=0.05)
    assert figures["kick_ratio"] < LIMIT


def test_growth_without_ringing_gives_a_ratio_above_one(tmp_path):
    # a negative resistance in place of each inductor: the kick grows without crossing back
    figures = standin_kick(tmp_path, standin_edits=[("LP outp vcmo {inductance}", "RP outp vcmo -20k"),
                                                    ("LN outn vcmo {inductance}", "RN outn vcmo -20k")])
    assert figures["kick_period_s"] == 0
    assert figures["kick_ratio"] > 1


def test_ringing_slower_than_the_run_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        standin_kick(tmp_path, period=f"{LONGEST * 1.2e9:g}n")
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
@pytest.mark.xfail(strict=True, raises=(AssertionError, spice.SimulationError), reason=(
    "miss:delayed_cmfb_sense_grows: a 4 ns delay in the CMFB's sense leaves the redesigned "
    "reset loop at the fast corner stable, decaying to kick_ratio 1.6e-5; a 10 ns delay grows "
    "(test_long_delayed_cmfb_sense_grows)"))
def test_delayed_cmfb_sense_grows(delayed, tmp_path):
    figures = spice.bench(BENCH, "fast", delayed, tmp_path)
    assert figures["kick_ratio"] > 1


def test_long_delayed_cmfb_sense_grows(delayed_long, tmp_path):
    assert "TD=10n" in delayed_long[1].read_text()
    figures = spice.bench(BENCH, "fast", delayed_long, tmp_path)
    assert figures["kick_ratio"] > 1
