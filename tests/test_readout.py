import re

import pytest

from leash import spice
from conftest import ROOT, row_max

READOUT = ROOT / "benches/joint_readout.sp"
INPUT_LOAD = ROOT / "benches/integrator_input_load.sp"
STANDIN = ROOT / "tests/cases/readout_standin.spice"


def standin(tmp_path, offset=0.0, gain_error=0.0, text=None):
    text = text or STANDIN.read_text()
    assert text.count(".param offset=0 gain_error=0") == 1
    path = tmp_path / "standin.spice"
    path.write_text(text.replace(".param offset=0 gain_error=0", f".param offset={offset} gain_error={gain_error}"))
    return path


def readout(tmp_path, **kwargs):
    return spice.bench(READOUT, "typ", [standin(tmp_path, **kwargs)], tmp_path / "run")


# the stand-in's reading is its sampled input's mean, offset + (1 + gain_error) u, u = 0 and 0.8 V

@pytest.mark.parametrize("offset", [0.126, 0.124], ids=["past", "within"])
def test_offset_just_past_and_within_the_row(offset, tmp_path):
    figures = readout(tmp_path, offset=offset)
    assert figures["dark_lines_v"] == pytest.approx(0, abs=1e-9)
    assert figures["signal_lines_v"] == pytest.approx(0.8, abs=1e-9)
    assert figures["dark_reading_v"] == pytest.approx(offset, abs=1e-4)
    assert figures["signal_reading_v"] == pytest.approx(0.8 + offset, abs=1e-4)
    assert figures["readout_error_v"] == pytest.approx(offset, abs=1e-4)
    assert (figures["readout_error_v"] > row_max("joint_readout")) == (offset > 0.125)


@pytest.mark.parametrize("offset, gain_error, dark, signal", [
    (0.05, -0.0625, 0.05, 0.0),     # the dark pixel's error the greater
    (0.0, 0.1, 0.0, 0.08),          # the full signal's
], ids=["dark", "signal"])
def test_error_is_the_greater_of_either_pixel(offset, gain_error, dark, signal, tmp_path):
    figures = readout(tmp_path, offset=offset, gain_error=gain_error)
    assert figures["dark_reading_v"] - figures["dark_lines_v"] == pytest.approx(dark, abs=1e-4)
    assert figures["signal_reading_v"] - figures["signal_lines_v"] == pytest.approx(signal, abs=1e-4)
    assert figures["readout_error_v"] == pytest.approx(max(abs(dark), abs(signal)), abs=1e-4)


def test_readout_without_the_integrator_fails(tmp_path):
    text = STANDIN.read_text()
    path = tmp_path / "columns.spice"
    path.write_text(text[:text.index(".subckt integrator")])
    with pytest.raises(spice.SimulationError):
        spice.bench(READOUT, "typ", [path], tmp_path / "run")


def test_readout_of_a_loop_that_runs_away_fails(tmp_path):
    # the DAC's sign turned over: the code runs to an end, which gives no reading
    text = STANDIN.read_text()
    assert text.count("+ v(s) - v(dac) - v(x)") == 1
    path = standin(tmp_path, text=text.replace("+ v(s) - v(dac) - v(x)", "+ v(s) + v(dac) - v(x)"))
    with pytest.raises(spice.SimulationError):
        spice.bench(READOUT, "typ", [path], tmp_path / "run")
    log = (tmp_path / "run" / "run.log").read_text()
    assert "the loop overloaded" in log and not re.search(r"^\s*readout_error_v", log, re.M)


# the input-load bench on a stand-in of known capacitance, unequal on the two sides

INPUT_STANDIN = """\
.subckt integrator VDD VSS INP INN REFP REFN VCMI VCMO IBIAS PH1 PH1E PH2 PH2E RST D0 D1 D2 D3 D4 D5
+ D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OTAP OTAN OUTP OUTN SUMP SUMN
CP inp 0 1.234p
CN inn 0 0.567p
EP otap 0 vcmo 0 1
EN otan 0 vcmo 0 1
RIB ibias 0 1k
.ends integrator
"""


def test_input_load_against_known_capacitors(tmp_path):
    path = tmp_path / "integrator.spice"
    path.write_text(INPUT_STANDIN)
    figures = spice.bench(INPUT_LOAD, "typ", [path], tmp_path / "run")
    assert figures["cin_p_pf"] == pytest.approx(1.234, rel=1e-3)
    assert figures["cin_n_pf"] == pytest.approx(0.567, rel=1e-3)


def test_input_load_without_the_integrator_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.bench(INPUT_LOAD, "typ", [], tmp_path / "run")
