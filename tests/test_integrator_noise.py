import math
import re
import shutil
import subprocess

import pytest

from leash import gmid, grid, report, spice
from conftest import ROOT, built_sizes

BENCH = ROOT / "benches" / "integrator_noise.sp"
FIGURES = ("ota_term_uvrms", "ktc_noise_uvrms", "ktc_tran_uvrms", "ktc_term_uvrms", "inband_uvrms")
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
OSR = 32


@pytest.fixture(scope="module")
def typical(netlists, tmp_path_factory):
    return spice.bench(BENCH, "typ", netlists, tmp_path_factory.mktemp("typical"))


def sampling_capacitance_f(integrator, corner):
    """Cs per side: the P side's unit cap_cmim of the integrator netlist at the corner's capacitance."""
    units = re.findall(r"^XCP\d+ TP BP\d+ cap_cmim w=(\S+)u l=(\S+)u$", integrator.read_text(), re.M)
    assert len(units) == 16
    table = gmid.Table(ROOT / gmid.OUT / f"{corner}.npz")
    return sum(table.cmim_ff(float(w), float(l)) for w, l in units) * 1e-15


def ktc_uvrms(capacitance_f, corner):
    """2n kT/(C OSR) with n = 2, in uVrms."""
    kelvin = spice.corners()[corner]["temp"] + KELVIN
    return math.sqrt(4 * BOLTZMANN * kelvin / (capacitance_f * OSR)) * 1e6


def test_bench_prints_its_figures(typical):
    assert sorted(typical) == sorted(FIGURES)
    for name in FIGURES:
        assert math.isfinite(typical[name]) and typical[name] > 0, name
    assert typical["ktc_term_uvrms"] == max(typical["ktc_noise_uvrms"], typical["ktc_tran_uvrms"])
    power = typical["ota_term_uvrms"] ** 2 + typical["ktc_term_uvrms"] ** 2
    assert typical["inband_uvrms"] ** 2 == pytest.approx(power, rel=1e-5)


def test_ota_term_against_the_otas_own_bench(typical, netlists, tmp_path):
    # second method: the OTA's own noise bench, input-referred, times the sizing's noise gain
    # (Cs + Cf + Cp)/Cs; the switches' noise and the drawn Cp are what the two leave apart
    fband = re.search(r"^\.param fband=(\S+)$", BENCH.read_text(), re.M).group(1)
    deck = report.noise_deck(float(fband.replace("k", "e3")), tmp_path)
    ota = spice.bench(deck, "typ", netlists[:1], tmp_path / "ota")["ota_noise_uvrms"]
    gain = grid.read_sizes(built_sizes())["predicted"]["typ"]["noise_gain"]
    # (Cs + Cf + Cp)/Cs with Cp under Cs/2: 2.32 at typ with the survey sizes of today
    assert 2.0 < gain < 2.5
    # a factor of 2 in the referral either way falls outside
    assert typical["ota_term_uvrms"] == pytest.approx(gain * ota, rel=0.25)


def test_ktc_noise_term_against_hand(typical, netlists):
    # every device of the cell noisy in the static PH1 state, read as the top plates less the mean
    # of their bottom plates: 2n kT/(Cs OSR) on Cs alone
    hand = ktc_uvrms(sampling_capacitance_f(netlists[1], "typ"), "typ")
    assert typical["ktc_noise_uvrms"] == pytest.approx(hand, rel=0.10)


# Rn charges Cs and its bottom plates' parasitics together, and the switches' own noise is not in
# the transient, so the term reads under kT/Cs
@pytest.mark.xfail(strict=True, reason=(
    "miss:ktc_tran_term_against_hand: the transient kT/C term reads 19 to 22 % under 2n kT/(Cs OSR) on Cs alone; "
    "it is within 10 % of the hand value on the port's capacitance, which holds the bottom plates' parasitics"))
def test_ktc_tran_term_against_hand(typical, netlists):
    hand = ktc_uvrms(sampling_capacitance_f(netlists[1], "typ"), "typ")
    assert typical["ktc_tran_uvrms"] == pytest.approx(hand, rel=0.10)


def test_ktc_tran_term_against_port_capacitance(typical, netlists, tmp_path):
    # the capacitance that Rn charges: Cs and the parasitics of its bottom plates
    circuit = BENCH.read_text().split(".control")[0]
    deck = tmp_path / "port.sp"
    deck.write_text(circuit + "\n".join([
        ".control",
        "alter vph1 dc = $&vdd", "alter vph1e dc = $&vdd", "alter vph2 dc = 0", "alter vph2e dc = 0",
        "alter vrefp ac = 0", "alter vcol ac = 1",
        "ac lin 1 1k 1k",
        "let port_f = real(abs(imag(i(bnoisep))) / (2 * pi * frequency))",
        "print port_f",
        ".endc", ".end", ""]))
    port_f = spice.bench(deck, "typ", netlists, tmp_path / "run")["port_f"]
    assert port_f > sampling_capacitance_f(netlists[1], "typ")
    assert typical["ktc_tran_uvrms"] == pytest.approx(ktc_uvrms(port_f, "typ"), rel=0.10)


def planted(name, netlists, tmp_path, edits=()):
    """The bench with a planted patch of tests/cases applied to a copy, and its transient shortened
    to 30 time constants, since only the .noise term is read."""
    copy = tmp_path / "copy"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(BENCH, copy / "benches")
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/cases" / name)],
                             cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    path = copy / "benches" / "integrator_noise.sp"
    text = path.read_text()
    for old, new in list(edits) + [(".param settle=10 window=300", ".param settle=10 window=30")]:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path.write_text(text)
    return spice.bench(path, "typ", netlists, tmp_path / "run")


@pytest.mark.parametrize("name", ["integrator_noise_one_side.patch", "integrator_noise_one_event.patch"])
def test_planted_ktc_noise_term_falls_outside_hand(name, netlists, tmp_path):
    figures = planted(name, netlists, tmp_path)
    hand = ktc_uvrms(sampling_capacitance_f(netlists[1], "typ"), "typ")
    assert abs(figures["ktc_noise_uvrms"] / hand - 1) > 0.10


def pick(noise, tran, tmp_path):
    """The bench's larger-of block, cut from its text, on two given terms."""
    lines = BENCH.read_text().split(".control", 1)[1].splitlines()
    start = lines.index("let ktc_term_uvrms = ktc_tran_uvrms")
    end = lines.index("end", start)
    deck = "\n".join(["Larger of two kT/C terms", "R1 a 0 1", ".control", "let ota_term_uvrms = 20",
                      f"let ktc_noise_uvrms = {noise}", f"let ktc_tran_uvrms = {tran}"]
                     + lines[start:end + 2] + ["print ktc_term_uvrms inband_uvrms", ".endc", ".end", ""])
    return spice.run_printed(deck, tmp_path)


@pytest.mark.parametrize("noise, tran", [(31.4, 26.5), (26.5, 31.4)])
def test_the_larger_term_counts_in_either_order(noise, tran, tmp_path):
    figures = pick(noise, tran, tmp_path)
    assert figures["ktc_term_uvrms"] == pytest.approx(31.4, abs=1e-9)
    assert figures["inband_uvrms"] == pytest.approx(math.hypot(20, 31.4), rel=1e-6)


def test_readout_without_noise_fails(netlists, tmp_path):
    # a readout that carries nothing voids the run rather than print a zero term
    text = BENCH.read_text()
    assert text.count("noise v(sampled) vrefp") == 1 and text.count("\n.control\n") == 1
    path = tmp_path / "bench.sp"
    path.write_text(text.replace("noise v(sampled) vrefp", "noise v(quiet) vrefp")
                    .replace("\n.control\n", "\nRQUIET quiet 0 1k noisy=0\n.control\n"))
    with pytest.raises(spice.SimulationError):
        spice.bench(path, "typ", netlists, tmp_path / "run")
    log = (tmp_path / "run" / "run.log").read_text()
    assert "error: the sampled readout carries no noise" in log
    assert not re.search(r"^\s*ktc_", log, re.M)


def test_bench_without_the_integrator_fails(netlists, tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.bench(BENCH, "typ", netlists[:1], tmp_path)


def test_noise_uses_the_resistors_ac_value(tmp_path):
    figures = spice.run_printed((ROOT / "tests/cases/resistor_ac_noise.sp").read_text(), tmp_path)
    # DC: 100G || 1T; AC: 10T || 1T, with R1 the only noisy resistor
    assert figures["dc_v"] == pytest.approx(10e-12 * 1e11 * 1e12 / 1.1e12, rel=1e-6)
    parallel = 1e13 * 1e12 / 1.1e13
    density = math.sqrt(4 * BOLTZMANN * (27 + KELVIN) / 1e12) * parallel
    assert figures["density"] == pytest.approx(density, rel=1e-3)
