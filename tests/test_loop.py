import json
import math
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from leash import check, clock, loop, spec
from leash.integrator import settling
from conftest import ROOT, built_sizes

SPEC = ROOT / "specs/readout.toml"
FS = 10e6


@pytest.fixture(scope="module")
def document():
    return spec.read(SPEC)


@pytest.fixture(scope="module")
def estimate():
    return loop.survey_estimate()


def pure_second_order(document):
    coefficients = dict(document["loop"])
    coefficients.update(b2=2.0, c1=2.0)
    return coefficients


# NTF

def test_ntf_poles_of_the_reference(document):
    poles = sorted(loop.ntf_poles(document["loop"]), key=lambda p: p.imag)
    assert poles[0] == pytest.approx(0.2 - 0.6j, abs=1e-12)
    assert poles[1] == pytest.approx(0.2 + 0.6j, abs=1e-12)
    assert abs(poles[0]) == pytest.approx(math.sqrt(0.4))


def test_pure_second_order_has_poles_at_zero(document):
    assert np.allclose(loop.ntf_poles(pure_second_order(document)), 0.0)


# SQNR routine against the textbook and a synthetic sine

def test_pure_second_order_against_textbook(document):
    coefficients = pure_second_order(document)
    amplitude = 0.5
    v, _, _ = loop.simulate(coefficients, loop.sine([amplitude]))
    simulated = loop.sqnr_db(v, FS, 32, 20.0)[0]
    # 6.02 N + 1.76 - 12.9 + 50 log10(OSR) at full scale, N = 4 for 16 steps
    textbook = 6.02 * 4 + 1.76 - 12.9 + 50 * math.log10(32) + 20 * math.log10(amplitude)
    assert loop.textbook_sqnr_db(17, 32) == pytest.approx(textbook - 20 * math.log10(amplitude), abs=0.01)
    assert simulated == pytest.approx(textbook, abs=3.0)


def test_spectrum_routine_on_sine_with_white_noise():
    amplitude, sigma = 0.5, 1e-3
    n = np.arange(loop.POINTS)
    signal = amplitude * np.sin(2 * np.pi * loop.SIGNAL_BIN * n / loop.POINTS)
    noisy = signal + np.random.default_rng(3).normal(0.0, sigma, loop.POINTS)
    # white noise spreads evenly up to fs/2; the band holds (fs/64 - 20 Hz) of it
    hand = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * (FS / 64 - 20.0) / (FS / 2)))
    assert loop.sqnr_db(noisy, FS, 32, 20.0)[0] == pytest.approx(hand, abs=0.5)


def test_ideal_peak_near_the_reference(document):
    v, _, _ = loop.simulate(document["loop"], loop.sine([10 ** (-0.5 / 20)]))
    # the prototype of this model gave 87.8 dB; 88 dB is the reference's, never a pass mark
    assert 85.0 < loop.sqnr_db(v, FS, 32, 20.0)[0] < 91.0


@pytest.mark.parametrize("points", [loop.POINTS - 1, 1000])
def test_short_record_fails(points):
    with pytest.raises(loop.LoopError, match="expected"):
        loop.sqnr_db(np.zeros(points), FS, 32, 20.0)


def test_non_finite_record_fails():
    record = np.zeros(loop.POINTS)
    record[10] = np.nan
    with pytest.raises(loop.LoopError, match="finite"):
        loop.sqnr_db(record, FS, 32, 20.0)


def test_signal_outside_the_band_fails():
    record = loop.sine([0.5])[0, loop.WARMUP:]
    with pytest.raises(loop.LoopError, match="outside the band"):
        loop.sqnr_db(record, FS, 32, 20.0, signal_bin=1030)


def test_band_without_bins_fails():
    with pytest.raises(loop.LoopError, match="holds no bins"):
        loop.band_bins(FS, 32, 5e6)


# quantizer

@pytest.mark.parametrize("y, code", [
    (0.0, 8), (1.0, 16), (-1.0, 0), (3.0, 16), (-3.0, 0),
    (0.0624, 8), (0.0626, 9),           # either side of the threshold half an LSB up
    (-0.0626, 7),
])
def test_quantizer_codes(y, code):
    assert loop.quantize(np.array([y]), 17)[0] == code


def test_levels_must_match_the_units(document):
    with pytest.raises(loop.LoopError, match="DAC units"):
        loop.simulate(document["loop"], loop.sine([0.5]), units=15)


# integrator of the survey estimate

def test_initial_error_by_hand(estimate):
    cs, cf, cp, cl = 0.40, 0.40, estimate.cp_pf, estimate.cl_pf
    assert cp == pytest.approx(0.13, abs=2e-3)
    assert cl == pytest.approx(0.08, abs=2e-3)
    # summing node jumps by Cs / (Cs + Cp + Cf C_L / (Cf + C_L)) of the step, the output by
    # Cf / (Cf + C_L) of that, the wrong way
    series = 0.40 * 0.08 / 0.48
    kick = 0.40 / (0.40 + 0.13 + series) * 0.40 / 0.48
    assert estimate.initial_error == pytest.approx(1 + kick, rel=0.01)
    assert estimate.initial_error == pytest.approx(1.56, abs=0.01)


def test_time_constant_by_hand(estimate):
    # C_L,eff / (beta gm), then 5 % of tau for the switches
    tau_ota = 0.308e-12 / (0.4301 * estimate.gm_us * 1e-6) * 1e9
    assert estimate.tau_ns == pytest.approx(tau_ota / 0.95, rel=1e-3)
    assert 4.0 < estimate.tau_ns < 5.2


def test_leaky_integrator_settles_at_the_ota_gain(estimate):
    # a held input u gives a final output of A u
    pole, gain = estimate.leak()
    step = 1e-6
    final = gain * step / (1 - pole)
    assert final == pytest.approx(10 ** (estimate.gain_db / 20) * step, rel=1e-9)
    assert pole < 1
    pole, gain = replace(estimate, gain_db=200).leak()
    assert pole == pytest.approx(1, abs=1e-9) and gain == pytest.approx(1, abs=1e-9)


def test_linear_settling_by_hand():
    residual = settling.residual(np.array([0.25, -0.25]), 5.0, 40.0, 1.6, 1.0)
    assert residual[0] == pytest.approx(0.25 * 1.6 * math.exp(-8))
    assert residual[1] == pytest.approx(-residual[0])


def test_slewing_starts_just_past_the_slew_rate():
    tau, k, slew = 5.0, 1.6, 0.1
    edge = slew * tau / k                 # largest step that settles linearly
    inside = settling.residual(np.array([edge * 0.999]), tau, 40.0, k, slew)[0]
    past = settling.residual(np.array([edge * 1.01]), tau, 40.0, k, slew)[0]
    assert inside == pytest.approx(k * edge * 0.999 * math.exp(-8))
    # slewing for k 1.01 edge / slew - tau, then linear from slew tau
    slew_end = k * edge * 1.01 / slew - tau
    assert past == pytest.approx(slew * tau * math.exp(-(40.0 - slew_end) / tau))
    assert past > inside


def test_still_slewing_at_the_end():
    residual = settling.residual(np.array([2.0]), 5.0, 10.0, 1.5, 0.1)[0]
    assert residual == pytest.approx(1.5 * 2.0 - 0.1 * 10.0)


def test_borrow_lengthens_the_settling_time(document):
    survey = document["configuration"]["survey"]
    times = [clock.budget("survey", survey, b).integrate_ns for b in (0.0, 0.06, 0.12, 0.18)]
    assert times == sorted(times) and times[2] == pytest.approx(0.8 * 54.88)
    errors = [settling.residual(np.array([0.25]), 4.8, t, 1.56, 1.0)[0] for t in reversed(times)]
    assert errors == sorted(errors)


def test_ktc_noise_alone_against_hand(document, estimate):
    amplitude = 0.9
    lanes = [set(), {"noise"}]
    v, _, _ = loop.simulate(document["loop"], loop.sine([amplitude] * 2), estimate, 40.0, 1.0, 85.0,
                            effects=lanes)
    ideal, noisy = loop.sqnr_db(v, FS, 32, 20.0)
    # quantization noise of the ideal run plus 2n kT/(Cs OSR), n = 2
    signal = amplitude ** 2 / 2
    quantization = signal / 10 ** (ideal / 10)
    ktc = 4 * check.BOLTZMANN * (85 + check.KELVIN) / 0.40e-12 / 32
    assert math.sqrt(ktc) * 1e6 == pytest.approx(39.3, abs=0.1)
    assert noisy == pytest.approx(10 * math.log10(signal / (quantization + ktc)), abs=0.5)


def test_mismatch_alone_against_static_dac_error(document, estimate):
    # the DAC's error enters at the input with STF = 1, so the ideal output minus the DAC's
    # static error at each code is a second estimate of the mismatched loop's output
    lanes = [set(), {"mismatch"}]
    v, _, _ = loop.simulate(document["loop"], loop.sine([0.9] * 2), estimate, 40.0, effects=lanes)
    side = math.sqrt(estimate.cs_pf * 1e3 / 16 / 1.5)
    weights = 1 + np.random.default_rng(loop.MISMATCH_SEED).normal(0, loop.MIM_MISMATCH_UM / side, 16)
    codes = np.rint((v[0] + 1) * 8).astype(int)
    cumulative = np.concatenate([[0.0], np.cumsum(weights)])
    dac = (2 * cumulative[codes] - weights.sum()) / weights.sum()
    second = v[0] - (dac - v[0])
    simulated, estimated = loop.sqnr_db(np.vstack([v[1], second]), FS, 32, 20.0)
    assert simulated == pytest.approx(estimated, abs=1.5)
    assert simulated < loop.sqnr_db(v[0], FS, 32, 20.0)[0] - 3


def test_largest_step_is_the_largest_input_error(document):
    u = loop.sine([0.9])
    v, x1, _ = loop.simulate(document["loop"], u)
    assert np.max(np.abs(np.diff(x1[0]))) == pytest.approx(np.max(np.abs(u[0, :-1] - v[0, :-1])))


@pytest.mark.parametrize("effects", [[{"gain"}], [{"leak"}], "gain"])
def test_garbled_effects_fail(document, estimate, effects):
    with pytest.raises(loop.LoopError):
        loop.simulate(document["loop"], loop.sine([0.5, 0.5]), estimate, 40.0, effects=effects)


def test_settling_needs_a_time(document, estimate):
    with pytest.raises(loop.LoopError, match="settling time"):
        loop.simulate(document["loop"], loop.sine([0.5]), estimate)


def test_survey_estimate_needs_the_gain_row(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("kind = 'analog'\n[[spec]]\nname = 'settling_error'\nmax = 0.05\n")
    with pytest.raises(loop.LoopError, match="dc_gain"):
        loop.survey_estimate(limits)


# integrator of the sizing

SIZES = ROOT / "build" / "survey" / "sizes.json"


def survey_sizes():
    return json.loads(built_sizes().read_text())


def test_sized_integrator_is_the_binding_corner():
    sizes = survey_sizes()
    corner, integrator = loop.sized(SIZES)
    assert corner == sizes["binding"]["error_pct"]
    predicted = sizes["predicted"][corner]
    assert isinstance(integrator, loop.Integrator)
    assert integrator.cs_pf == predicted["cs_pf"]
    assert integrator.beta == predicted["beta"]
    assert integrator.gm_us == predicted["gm1_us"]


def broken_sizes(path, damage):
    sizes = survey_sizes()
    if damage == "no_binding":
        del sizes["binding"]
    elif damage == "unknown_corner":
        sizes["binding"]["error_pct"] = "nominal"
    elif damage == "no_figure":
        for figures in sizes["predicted"].values():
            del figures["beta"]
    path.write_text(json.dumps(sizes))
    return path


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_binding", "unknown_corner", "no_figure"])
def test_missing_or_garbled_sizes_fail(tmp_path, damage):
    if damage == "missing":
        path = tmp_path / "sizes.json"
    elif damage == "garbled":
        path = ROOT / "tests/cases/sizes_garbled.json"
    else:
        path = broken_sizes(tmp_path / "sizes.json", damage)
    with pytest.raises(loop.LoopError, match="no sized integrator"):
        loop.sized(path)


# command

def test_loop_command_writes_report_and_plot(tmp_path):
    result = subprocess.run([sys.executable, "-m", "leash", "loop", str(SPEC), "--config", "slow_scan",
                             "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    report = (tmp_path / "loop.md").read_text()
    assert "0.2000 + j0.6000" in report and "beside" not in report
    assert "| 0.12 | 175.12 | 222.88 |" in report
    assert (tmp_path / "loop_psd.png").read_bytes()[:4] == b"\x89PNG"


def test_loop_command_stops_on_a_failed_invariant(tmp_path):
    broken = tmp_path / "readout.toml"
    broken.write_text(SPEC.read_text().replace("c1 = 1.6", "c1 = 1.7"))
    result = subprocess.run([sys.executable, "-m", "leash", "loop", str(broken), "--config", "survey",
                             "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and "c1" in result.stderr and "b2" in result.stderr
    assert not (tmp_path / "out" / "loop.md").exists()
