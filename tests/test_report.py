import copy
import json
import math
import shutil
import subprocess
import sys

import pytest

from leash import grid, report, spec
from conftest import ROOT, edited_spec

SPEC = ROOT / "specs/readout.toml"
CASES = ROOT / "tests/cases"
STAND_IN = json.loads((CASES / "report_predictions.json").read_text())
# the stand-in predates the gain bench's two ends of the input common mode; its one gain stands for both
for part in ("predicted", "schematic"):
    for figures in STAND_IN[part].values():
        figures["dc_gain_ends_db"] = figures.pop("dc_gain_db")
CORNERS = ["typ", "slow", "fast"]


@pytest.fixture(scope="module")
def document():
    return spec.read(SPEC)


@pytest.fixture(scope="module")
def limits(document):
    return report.tolerances(document)


def rows_of(predicted, schematic, limits, extracted=None, corners=("slow", "fast")):
    extracted = extracted or report.Extracted("not run", {})
    return report.compare(predicted, schematic, extracted, limits, list(corners))


def failed(rows):
    return {(row.figure, row.corner) for row in rows if row.failed}


# tolerances

@pytest.mark.parametrize("tolerance, predicted, measured, holds", [
    (report.Tolerance(0.1, True), 110.0 - 0.01, 100.0, True),
    (report.Tolerance(0.1, True), 110.0 + 0.01, 100.0, False),
    (report.Tolerance(0.1, True), 90.0 + 0.01, 100.0, True),
    (report.Tolerance(0.1, True), 90.0 - 0.01, 100.0, False),
    # relative to the measured value, whose sign does not matter
    (report.Tolerance(0.1, True), -110.0 + 0.01, -100.0, True),
    (report.Tolerance(0.1, True), -110.0 - 0.01, -100.0, False),
    (report.Tolerance(0.04, False, "V"), 1.5 + 0.0399, 1.5, True),
    (report.Tolerance(0.04, False, "V"), 1.5 + 0.0401, 1.5, False),
    (report.Tolerance(0.04, False, "V"), 1.5 - 0.0399, 1.5, True),
    (report.Tolerance(0.04, False, "V"), 1.5 - 0.0401, 1.5, False),
    (report.Tolerance(3.0, False, "dB"), 80.0 + 2.99, 80.0, True),
    (report.Tolerance(3.0, False, "dB"), 80.0 + 3.01, 80.0, False),
    (report.Tolerance(3.0, False, "dB"), 80.0 - 2.99, 80.0, True),
    (report.Tolerance(3.0, False, "dB"), 80.0 - 3.01, 80.0, False),
])
def test_tolerance_edges(tolerance, predicted, measured, holds):
    assert tolerance.holds(predicted, measured) is holds


@pytest.mark.parametrize("predicted, measured", [(None, 1.0), (1.0, math.nan), ("150u", 1.0), (1.0, math.inf),
                                                 (True, 1.0)])
def test_garbled_number_fails(predicted, measured):
    with pytest.raises(report.ReportError):
        report.Tolerance(0.1, False, "V").holds(predicted, measured)


def test_relative_tolerance_against_zero_fails():
    with pytest.raises(report.ReportError, match="zero"):
        report.Tolerance(0.1, True).holds(0.0, 0.0)


def test_tolerances_come_from_the_spec_file(document, limits):
    table = document["report"]
    assert limits["gm1_us"] == report.Tolerance(table["gm1_relative"], True)
    assert limits["iq_ua"] == report.Tolerance(table["current_relative"], True)
    assert limits["v_vbpc"] == report.Tolerance(table["voltage_v"], False, "V")
    assert limits["dc_gain_ends_db"] == report.Tolerance(table["gain_db"], False, "dB")
    assert limits["ota_noise_uvrms"].text() == f"±{table['noise_relative'] * 100:g} %"
    assert limits["inband_uvrms"] == report.Tolerance(table["noise_relative"], True)
    assert limits["cm_fu_reset_mhz"] == report.Tolerance(table["crossing_relative"], True)
    assert limits["diff_pm_ph1_deg"] == report.Tolerance(table["margin_deg"], False, "deg")
    assert set(limits) == {figure.key for figure in report.FIGURES} | {"inband_uvrms"} | set(report.PROBE_FIGURES)


def test_tolerances_catch_a_factor_of_two(limits):
    # a relative tolerance must refuse a factor of 2 either way, and the gain's 6 dB
    for figure in report.FIGURES:
        tolerance = limits[figure.key]
        if tolerance.relative:
            assert not tolerance.holds(2.0, 1.0) and not tolerance.holds(0.5, 1.0)
    assert not limits["dc_gain_ends_db"].holds(80.0 + 20 * math.log10(2), 80.0)


# the [report] table of the spec file

@pytest.mark.parametrize("old, new, message", [
    ("gm1_relative = 0.08\n", "", "report.gm1_relative: missing"),
    ("voltage_v = 0.04", "voltage_v = \"40m\"", "report.voltage_v: expected a number"),
    ("gain_db = 3.0", "gain_db = 0", "report.gain_db: expected a value above zero"),
    ("noise_relative = 0.15", "noise_relative = 1.5", "report.noise_relative: expected a fraction below 1"),
    ("gain_db = 3.0", "gain_db = 3.0\ngain_dB = 3.0", "report.gain_dB: unknown key"),
    ("[report]\n", "[reports]\n", "reports: unknown section"),
])
def test_garbled_report_table_fails(tmp_path, old, new, message):
    with pytest.raises(spec.SpecError) as caught:
        spec.read(edited_spec(tmp_path, old, new))
    assert message in str(caught.value)


def test_missing_report_table_fails(tmp_path):
    text = SPEC.read_text()
    path = tmp_path / "readout.toml"
    path.write_text(text[:text.index("# tolerances of `leash report`")])
    with pytest.raises(spec.SpecError, match="report: expected a table"):
        spec.read(path)


# comparison with the stand-in predictions

def test_stand_in_matches_where_the_prediction_is_sound(limits):
    rows = rows_of(STAND_IN["predicted"], STAND_IN["schematic"], limits)
    verdicts = {(row.figure, row.corner): row.verdict for row in rows}
    for key in ("gm1_us", "id1_ua", "iq_ua", "v_tail", "v_x1", "v_vbnc", "v_cmfb", "dc_gain_ends_db"):
        for corner in ("slow", "fast"):
            assert verdicts[(key, corner)] == "pass", key
    # figures without a bench are listed and never fail
    for key in ("ktc_uvrms", "tau_ns", "error_pct", "halved_error_pct"):
        assert verdicts[(key, "slow")] == "not compared"
    assert all(row.verdict != "not compared" for row in rows if row.failed)


# the halved pair's gain against its schematic run: 67.51 dB measured at slow, where the prediction
# at the nominal summing-node level read 70.94 dB; the tolerance is the gain's 3 dB
@pytest.mark.parametrize("predicted, fails", [(70.94, True), (67.51 + 3.01, True), (67.51 + 2.99, False),
                                              (67.51 - 3.01, True), (67.18, False)])
def test_halved_gain_against_its_schematic_run(predicted, fails, limits):
    rows = rows_of({"slow": {"halved_dc_gain_db": predicted}}, {"slow": {"halved_dc_gain_db": 67.51}}, limits,
                   corners=("slow",))
    assert [(row.figure, row.failed) for row in rows] == [("halved_dc_gain_db", fails)]


def test_stand_in_with_exchanged_corners_fails(limits):
    predicted = STAND_IN["predicted"]
    exchanged = {"slow": predicted["fast"], "fast": predicted["slow"]}
    bad = failed(rows_of(exchanged, STAND_IN["schematic"], limits))
    for corner in ("slow", "fast"):
        for key in ("gm1_us", "v_vbnc", "v_vbpc", "v_cmfb"):
            assert (key, corner) in bad, (key, corner)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_stand_in_with_a_noise_term_doubled_fails(limits, factor):
    # one dominant power term doubled or halved: the rms figure moves by about the root of 2
    predicted = copy.deepcopy(STAND_IN["predicted"])
    schematic = copy.deepcopy(STAND_IN["schematic"])
    for corner in ("slow", "fast"):
        predicted[corner]["ota_noise_uvrms"] = schematic[corner]["ota_noise_uvrms"]
    assert not failed(rows_of(predicted, schematic, limits)) & {("ota_noise_uvrms", "slow")}
    predicted["slow"]["ota_noise_uvrms"] *= math.sqrt(factor)
    assert ("ota_noise_uvrms", "slow") in failed(rows_of(predicted, schematic, limits))


def test_absent_keys_print_nothing(limits):
    predicted = {"slow": {"gm1_us": 133.0, "tau_ns": 7.9}}
    rows = rows_of(predicted, {"slow": {"gm1_us": 133.1, "v_tail": 0.27}}, limits, corners=["slow"])
    assert [(row.figure, row.verdict) for row in rows] == [("gm1_us", "pass"), ("tau_ns", "not compared")]


def test_table_and_extracted_columns(limits):
    predicted = {"slow": {"dc_gain_ends_db": 79.0, "gm1_us": 133.0}}
    schematic = {"slow": {"dc_gain_ends_db": 79.7, "gm1_us": 133.1}}
    extracted = report.Extracted("read", {"slow": {"dc_gain_ends_db": 75.9}})
    rows = rows_of(predicted, schematic, limits, extracted, ["slow"])
    text = report.table(rows)
    assert "| dc_gain_ends_db | slow | 79 | 79.7 | 75.9 | ±3 dB | FAIL extracted |" in text
    assert "| gm1_us | slow | 133 | 133.1 | no sign-off row | ±8 % | pass |" in text
    rows = rows_of(predicted, schematic, limits, report.Extracted("no sign-off configuration", {}), ["slow"])
    assert "| dc_gain_ends_db | slow | 79 | 79.7 | no sign-off configuration | ±3 dB | pass |" in report.table(rows)


# the noise bench's band edge

def test_noise_band_edge_per_configuration(document, tmp_path):
    assert report.band_edge_hz(document, "survey") == 156250.0
    assert report.band_edge_hz(document, "slow_scan") == 39062.5
    deck = report.noise_deck(39062.5, tmp_path).read_text()
    assert ".param fband=39062.5\n" in deck and "156.25k" not in deck


def test_noise_band_from_another_low_edge_fails(document):
    moved = copy.deepcopy(document)
    moved["signal"]["band_low_hz"] = 10.0
    with pytest.raises(report.ReportError, match="band_low_hz"):
        report.band_edge_hz(moved, "survey")


def test_noise_deck_without_its_band_edge_fails(tmp_path, monkeypatch):
    deck = tmp_path / "ota_noise.sp"
    deck.write_text(report.BENCHES["noise"].read_text().replace(".param fband=156.25k\n", ""))
    monkeypatch.setitem(report.BENCHES, "noise", deck)
    with pytest.raises(report.ReportError, match="fband"):
        report.noise_deck(156250.0, tmp_path / "run")


# the swing bench with its common-mode servo, against which the report holds the held swing

def test_held_swing_deck_turns_the_servo_on(tmp_path):
    deck = report.held_swing_deck(tmp_path).read_text()
    assert ".param cm_hold=1\n" in deck and ".param cm_hold=0" not in deck
    assert ".param cm_hold=1" not in report.BENCHES["swing"].read_text()


def test_held_swing_deck_without_its_servo_fails(tmp_path, monkeypatch):
    deck = tmp_path / "ota_swing.sp"
    deck.write_text(report.BENCHES["swing"].read_text().replace(".param cm_hold=0\n", ""))
    monkeypatch.setitem(report.BENCHES, "swing", deck)
    with pytest.raises(report.ReportError, match="cm_hold"):
        report.held_swing_deck(tmp_path / "run")


# schematic runs

def test_failed_run_fails(tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text("* no subcircuit ota in here\n")
    with pytest.raises(report.ReportError, match="schematic runs failed: slow gain"):
        report.simulate(netlist, ["slow"], ["gain"], tmp_path / "runs", 156250.0, 1, log=lambda text: None)


def test_a_run_is_kept_for_the_same_deck_only(tmp_path, monkeypatch):
    # the gain stand-in of the bench tests: a real run first, then its figures from the folder
    netlist = tmp_path / "ota.spice"
    netlist.write_text((CASES / "ota_gain_standin.spice").read_text())
    folder = tmp_path / "run"
    first = report.run_bench("gain", "typ", netlist, folder, 156250.0)
    ran = []
    monkeypatch.setattr(report.spice, "bench", lambda *args: ran.append(args) or {"dc_gain_db": -1.0})
    assert report.run_bench("gain", "typ", netlist, folder, 156250.0) == first and not ran
    # another corner, another netlist, or a garbled record runs again
    assert report.run_bench("gain", "slow", netlist, folder, 156250.0) == {"dc_gain_db": -1.0}
    netlist.write_text(netlist.read_text() + "* changed\n")
    report.run_bench("gain", "slow", netlist, folder, 156250.0)
    (folder / "figures.json").write_text("{garbled")
    report.run_bench("gain", "slow", netlist, folder, 156250.0)
    assert len(ran) == 3


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(report.ReportError, match="no such netlist"):
        report.simulate(tmp_path / "ota.spice", ["slow"], ["op"], tmp_path / "runs", 156250.0, 1)


def test_bench_without_its_figure_fails():
    with pytest.raises(report.ReportError, match="the swing bench printed no linear_swing_vppd at slow"):
        report.schematic_figures({"slow": {"swing": {"centre_gain": 80.0}}})


# extracted figures

@pytest.fixture
def signoff_root(tmp_path):
    """A root as signoff leaves it: configuration, netlist, a bench, report.json and values.csv."""
    root = tmp_path / "root"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "integrator_survey.toml").write_text("# stand-in configuration\n")
    (root / "build" / "survey" / "netlist").mkdir(parents=True)
    (root / "build" / "survey" / "netlist" / "ota.spice").write_text("* stand-in netlist\n")
    (root / "benches").mkdir()
    (root / "benches" / "ota_gain.sp").write_text("stand-in bench\n")
    folder = root / "build" / "signoff" / "integrator_survey"
    (folder / "spec").mkdir(parents=True)
    case = json.loads((CASES / "report_signoff.json").read_text())
    for key in ("build/survey/netlist/ota.spice", "benches/ota_gain.sp"):
        case["inputs"][key] = report.digest(root / key)
    (folder / "report.json").write_text(json.dumps(case))
    shutil.copy(CASES / "report_values.csv", folder / "spec" / "values.csv")
    for corner in CORNERS:
        (folder / "spec" / "probe" / corner).mkdir(parents=True)
        shutil.copy(CASES / "report_probe.txt", folder / "spec" / "probe" / corner / "run.log")
    return root


def read_extracted(root, required=False, config="survey"):
    return report.extracted(config, root / "build", CORNERS, required, root)


def test_extracted_figures_by_corner(signoff_root):
    found = read_extracted(signoff_root, required=True)
    assert found.status == "read"
    assert found.values["slow"] == {"dc_gain_ends_db": 79.686111978, "iq_ua": 43.486872645,
                                    "nominal_swing_vppd": 1.89375}
    # the schematic row of values.csv is not taken
    assert found.values["typ"]["dc_gain_ends_db"] == 80.132104476


def test_integrator_figures_by_corner(signoff_root):
    found = read_extracted(signoff_root, required=True)
    assert found.integrator["slow"]["inband_uvrms"] == 53.736783661
    assert found.integrator["fast"]["inband_uvrms"] == 39.660324684
    # the probe's figures, in the predicted units
    assert found.integrator["slow"]["cm_fu_ph1_mhz"] == pytest.approx(41.392339939)
    assert found.integrator["typ"]["diff_pm_reset_deg"] == pytest.approx(64.296179856)
    assert len(found.integrator["fast"]) == 1 + len(report.PROBE_FIGURES)


# every probe figure from its own line of the stand-in, whose sixteen values all differ; written
# out here by reading each line, not through the report's own table
PROBE_STANDIN = {
    "diff_pm_ph2_deg": 85.798737041, "diff_pm_ph1_deg": 64.61211455, "diff_pm_ph1_load_deg": 77.48306667,
    "diff_pm_reset_deg": 64.296179856, "cm_pm_ph2_deg": 87.646744655, "cm_pm_ph1_deg": 79.304143187,
    "cm_pm_ph1_load_deg": 89.265059489, "cm_pm_reset_deg": 82.424840082,
    "diff_fu_ph2_mhz": 45.205869459, "diff_fu_ph1_mhz": 234.01223675, "diff_fu_ph1_load_mhz": 110.08639323,
    "diff_fu_reset_mhz": 232.6777049, "cm_fu_ph2_mhz": 8.2012324338, "cm_fu_ph1_mhz": 41.392339939,
    "cm_fu_ph1_load_mhz": 12.851095579, "cm_fu_reset_mhz": 39.072864614,
}


def test_every_probe_figure_from_its_own_line(signoff_root):
    assert len(set(PROBE_STANDIN.values())) == len(PROBE_STANDIN) == len(report.PROBE_FIGURES)
    found = read_extracted(signoff_root, required=True)
    for corner in CORNERS:
        probed = {key: value for key, value in found.integrator[corner].items() if key in report.PROBE_FIGURES}
        assert probed == pytest.approx(PROBE_STANDIN, rel=1e-9)


# each loop state's predicted crossing within 25 % of the probe's, so that a factor of 1.5 either
# way fails, and its margin within 15 deg
@pytest.mark.parametrize("factor, fails", [(1.0, False), (1.24, False), (1.26, True), (1.5, True), (0.76, False),
                                           (0.74, True), (1 / 1.5, True)])
def test_predicted_crossing_against_the_probe(signoff_root, limits, factor, fails):
    found = read_extracted(signoff_root, required=True)
    predicted = {"slow": {"cm_fu_ph1_mhz": 41.392339939 * factor}}
    rows = rows_of(predicted, {"slow": {"cm_fu_ph1_mhz": 41.392339939}}, limits, found, corners=("slow",))
    assert [(row.figure, row.failed) for row in rows] == [("cm_fu_ph1_mhz", fails)]


@pytest.mark.parametrize("offset, fails", [(14.9, False), (15.1, True), (-14.9, False), (-15.1, True)])
def test_predicted_margin_against_the_probe(signoff_root, limits, offset, fails):
    found = read_extracted(signoff_root, required=True)
    predicted = {"typ": {"diff_pm_reset_deg": 64.296179856 + offset}}
    rows = rows_of(predicted, {"typ": {"diff_pm_reset_deg": 64.296179856}}, limits, found, corners=("typ",))
    assert [(row.figure, row.failed) for row in rows] == [("diff_pm_reset_deg", fails)]


@pytest.mark.parametrize("edit", ["missing", "nan", "garbled", "twice"])
def test_probe_log_missing_or_garbled_fails(signoff_root, edit):
    log = signoff_root / "build/signoff/integrator_survey/spec/probe/fast/run.log"
    text = log.read_text()
    if edit == "missing":
        log.unlink()
    else:
        line = "fu_cm_reset_hz = 3.9072864614e+07"
        assert line in text
        new = {"nan": "fu_cm_reset_hz = nan", "garbled": "fu_cm_reset_hz = 3.9O7e+07", "twice": line + "\n" + line}[edit]
        log.write_text(text.replace(line, new))
    with pytest.raises(report.ReportError, match="run.log"):
        read_extracted(signoff_root, required=True)


# the in-band noise predicted against the report's run of the integrator's schematic, within the
# noise tolerance of 15 % of the measured figure; the sign-off's extracted figure is printed beside
@pytest.mark.parametrize("predicted, fails", [(53.52, False), (53.7368 * 1.149, False), (53.7368 * 1.151, True),
                                              (53.7368 * 0.851, False), (53.7368 * 0.849, True)])
def test_inband_noise_against_the_schematic_figure(signoff_root, limits, predicted, fails):
    found = read_extracted(signoff_root, required=True)
    rows = rows_of({"slow": {"inband_uvrms": predicted}}, {"slow": {"inband_uvrms": 53.736783661}}, limits, found,
                   corners=("slow",))
    assert [(row.figure, row.extracted, row.failed) for row in rows] == [("inband_uvrms", 53.736783661, fails)]


# the extracted figures are printed beside, never compared: a factor of 2 from the prediction does
# not fail while the schematic agrees (miss:predictions_against_the_extraction)
def test_extracted_integrator_figures_are_printed_not_compared(signoff_root, limits):
    found = read_extracted(signoff_root, required=True)
    predicted = {"slow": {"inband_uvrms": 53.736783661 / 2, "cm_fu_ph1_mhz": 41.392339939 * 2}}
    schematic = {"slow": {"inband_uvrms": 53.736783661 / 2, "cm_fu_ph1_mhz": 41.392339939 * 2}}
    rows = rows_of(predicted, schematic, limits, found, corners=("slow",))
    assert sorted((row.figure, row.extracted, row.failed) for row in rows) == [
        ("cm_fu_ph1_mhz", pytest.approx(41.392339939), False), ("inband_uvrms", 53.736783661, False)]


def test_missing_report_is_not_run_unless_required(signoff_root):
    (signoff_root / "build/signoff/integrator_survey/report.json").unlink()
    assert read_extracted(signoff_root).status == "not run"
    with pytest.raises(report.ReportError, match="report.json: no such file"):
        read_extracted(signoff_root, required=True)


def test_configuration_without_signoff(signoff_root):
    assert read_extracted(signoff_root, config="slow_scan").status == "no sign-off configuration"
    with pytest.raises(report.ReportError, match="integrator_slow_scan.toml"):
        read_extracted(signoff_root, required=True, config="slow_scan")


def test_stale_report(signoff_root):
    (signoff_root / "build/survey/netlist/ota.spice").write_text("* another netlist\n")
    found = read_extracted(signoff_root)
    assert found.status == "stale" and "build/survey/netlist/ota.spice" in found.source
    with pytest.raises(report.ReportError, match="other versions of build/survey/netlist/ota.spice"):
        read_extracted(signoff_root, required=True)


def test_stale_bench(signoff_root):
    (signoff_root / "benches/ota_gain.sp").write_text("another bench\n")
    assert read_extracted(signoff_root).status == "stale"


def edit_report(root, change):
    path = root / "build/signoff/integrator_survey/report.json"
    path.write_text(change(path.read_text()))


def drop_row(name):
    def change(text):
        data = json.loads(text)
        data["checks"]["spec"]["items"] = [i for i in data["checks"]["spec"]["items"] if i["name"] != name]
        return json.dumps(data)
    return change


def set_text(name, text):
    def change(raw):
        data = json.loads(raw)
        for item in data["checks"]["spec"]["items"]:
            if item["name"] == name:
                item["text"] = text
        return json.dumps(data)
    return change


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:-20], "not valid JSON"),
    (lambda text: text.replace('"checks"', '"check"'), "no checks.spec.items or inputs section"),
    (lambda text: text.replace('"inputs"', '"input"'), "no checks.spec.items or inputs section"),
    (lambda text: text.replace('"items"', '"rows"'), "no checks.spec.items or inputs section"),
    (drop_row("output_swing"), "has no row output_swing"),
    (drop_row("input_noise"), "has no row input_noise"),
    (set_text("input_noise", "53.7 uVrms (at most 60) at slow; 3 values"), "states 53.7"),
    (set_text("input_noise", "integrator has no layout yet; met on the schematic"), "unparsed text"),
    (lambda text: text.replace('"text": "43.86532', '"words": "43.86532'), "without name, status and text"),
    (set_text("dc_gain", "about 80 dB"), "unparsed text"),
    (set_text("dc_gain", "80.13210 dB (at least 60) at typ; 3 values"), "worst at typ"),
    (set_text("ota_quiescent_current", "43.7 uA (at most 60) at fast; 3 values"), "states 43.7"),
    (set_text("output_swing", "there is no [[bench]] named swing yet"), "unparsed text"),
    (lambda text: text.replace('"build/survey/netlist/ota.spice"', '"build/survey/netlist/other.spice"'),
     "does not list the schematic netlist"),
])
def test_garbled_report_fails(signoff_root, change, message):
    edit_report(signoff_root, change)
    with pytest.raises(report.ReportError) as caught:
        read_extracted(signoff_root)
    assert message in str(caught.value) and "report.json" in str(caught.value)


def edit_values(root, old, new):
    path = root / "build/signoff/integrator_survey/spec/values.csv"
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,where,value,unit", "header"),
    ("dc_gain,slow,79.686111978,dB,layout", "dc_gain,slow,79.686111978,dB", "line 3: expected 5 fields"),
    ("output_swing,fast,3.26875,Vpp,layout", "output_swing,fast,3.27 V,Vpp,layout", "'3.27 V' is not a number"),
    ("ota_quiescent_current,typ,43.719817598", "ota_quiescent_current,typ,nan", "'nan' is not finite"),
    ("dc_gain_mc,typ sample 1,80.239769368", "dc_gain_mc,typ sample 1,eighty", "is not a number"),
    ("ota_quiescent_current,slow,43.486872645,uA", "ota_quiescent_current,slow,43.486872645,A", "in 'A', expected uA"),
    ("dc_gain,typ,80.5,dB,schematic", "dc_gain,typ,80.5,dB,layout", "a second layout value of dc_gain at typ"),
])
def test_garbled_values_fail(signoff_root, old, new, message):
    edit_values(signoff_root, old, new)
    with pytest.raises(report.ReportError) as caught:
        read_extracted(signoff_root)
    assert message in str(caught.value) and "values.csv" in str(caught.value)


def test_missing_values_fail(signoff_root):
    (signoff_root / "build/signoff/integrator_survey/spec/values.csv").unlink()
    with pytest.raises(report.ReportError, match="values.csv: no such file"):
        read_extracted(signoff_root)


def test_measured_row_without_values_fails(signoff_root):
    path = signoff_root / "build/signoff/integrator_survey/spec/values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("output_swing,")))
    with pytest.raises(report.ReportError, match="output_swing states a measured value"):
        read_extracted(signoff_root)


def test_missing_corner_fails_only_when_required(signoff_root):
    edit_values(signoff_root, "output_swing,fast,3.26875,Vpp,layout\n", "")
    found = read_extracted(signoff_root)
    assert "nominal_swing_vppd" not in found.values["fast"] and found.values["slow"]["nominal_swing_vppd"] == 1.89375
    with pytest.raises(report.ReportError, match="no layout value of output_swing at fast"):
        read_extracted(signoff_root, required=True)


# worst pick

@pytest.mark.parametrize("values, least, pick", [
    ({"slow": 1.0, "fast": 2.0}, True, ("slow", 1.0)),
    ({"slow": 2.0, "fast": 1.0}, True, ("fast", 1.0)),
    ({"slow": 1.0, "fast": 2.0}, False, ("fast", 2.0)),
    ({"slow": 2.0, "fast": 1.0}, False, ("slow", 2.0)),
    ({"slow": 1.0, "fast": 1.0}, True, ("fast", 1.0)),     # ties go to the first name
])
def test_pick_worst(values, least, pick):
    assert report.pick_worst(values, least) == pick


def test_pick_worst_of_nothing_fails():
    with pytest.raises(report.ReportError):
        report.pick_worst({}, True)


@pytest.mark.parametrize("slow, fast, text, passes", [
    (1.0, 2.0, "1 dB (at least 60) at slow; 2 values", True),
    (2.0, 1.0, "1 dB (at least 60) at fast; 2 values", True),
    (1.0, 2.0, "1 dB (at least 60) at fast; 2 values", False),
    (2.0, 1.0, "2 dB (at least 60) at slow; 2 values", False),
    (1.0, 2.0, "2 uA (at most 60) at fast; 2 values", True),
    (2.0, 1.0, "2 uA (at most 60) at slow; 2 values", True),
    (1.0, 2.0, "1 uA (at most 60) at slow; 2 values", False),
    (2.0, 1.0, "1 uA (at most 60) at fast; 2 values", False),
])
def test_worst_stated_by_signoff_against_values(slow, fast, text, passes):
    item = {"name": "row", "status": "pass", "text": text}
    if passes:
        report.check_worst("report.json", item, {"slow": slow, "fast": fast})
    else:
        with pytest.raises(report.ReportError):
            report.check_worst("report.json", item, {"slow": slow, "fast": fast})


# command

def leash(*arguments, path=ROOT):
    script = f"import sys; sys.path.insert(0, {str(path)!r}); from leash.__main__ import main; sys.exit(main(sys.argv[1:]))"
    return subprocess.run([sys.executable, "-c", script, *arguments], cwd=ROOT, capture_output=True, text=True)


@pytest.fixture
def build(tmp_path):
    """A build folder with the tables, the current sizes.json and its netlist, and no sign-off."""
    from leash.integrator import netlist as integrator_netlist
    from leash.ota import netlist as ota_netlist
    folder = tmp_path / "build"
    (folder / "survey").mkdir(parents=True)
    (folder / "gmid").symlink_to(ROOT / "build" / "gmid")
    sizes = grid.read_sizes(ROOT / "build/survey/sizes.json")
    grid.write_sizes(folder / "survey/sizes.json", sizes)
    ota_netlist.write_netlist(folder / "survey/netlist/ota.spice", sizes)
    integrator_netlist.write_levels(folder / "survey/netlist/levels.spice", sizes)
    return folder


def test_command_without_extracted_figures(build):
    result = leash("report", "--config", "survey", "--corner", "slow", "--bench", "op", "--jobs", "1",
                   "--build", str(build))
    table = (build / "survey/report.md").read_text()
    assert "| gm1_us | slow |" in table and "| iq_ua |" not in table
    assert "| v_cmfb | slow |" in table and "no sign-off row" in table
    assert "signoff run has left no report" in table
    assert result.returncode == (1 if "| FAIL" in table else 0), result.stderr
    assert (build / "survey/report/slow/op/run.sp").is_file()


def test_command_with_extracted_and_no_report_fails(build):
    result = leash("report", "--config", "survey", "--corner", "slow", "--bench", "op", "--extracted",
                   "--build", str(build))
    assert result.returncode == 1
    assert "report.json: no such file" in result.stderr
    assert not (build / "survey/report").exists()


def test_command_with_a_garbled_report_fails(build):
    folder = build / "signoff/integrator_survey"
    folder.mkdir(parents=True)
    (folder / "report.json").write_text("{\"checks\": ")
    result = leash("report", "--config", "survey", "--corner", "slow", "--bench", "op", "--build", str(build))
    assert result.returncode == 1
    assert f"{folder / 'report.json'}: not valid JSON" in result.stderr


@pytest.mark.parametrize("arguments, message", [
    (["--corner", "nokit"], "unknown corner 'nokit'"),
    (["--bench", "settling"], "unknown bench 'settling'"),
    (["--jobs", "0"], "--jobs 0"),
])
def test_command_refuses_unknown_choices(build, arguments, message):
    result = leash("report", "--config", "survey", "--build", str(build), *arguments)
    assert result.returncode == 1 and message in result.stderr


# the sizing's own predictions against the schematic

def test_exchanged_tables_fail_on_bias_voltages_and_gm(build, document, limits, tmp_path):
    from leash import gmid
    sizes = grid.read_sizes(build / "survey/sizes.json")
    tables = gmid.load(build / "gmid", ["slow", "fast"])
    results = report.simulate(build / "survey/netlist/ota.spice", ["slow", "fast"], ["op"], tmp_path / "runs",
                              156250.0, 2, log=lambda text: None)
    schematic = report.schematic_figures(results)
    right = report.predictions(sizes, tables, document, "survey", ["slow", "fast"])
    exchanged = report.predictions(sizes, {"slow": tables["fast"], "fast": tables["slow"]}, document, "survey",
                                   ["slow", "fast"])
    voltages = {"v_tail", "v_x1", "v_vbnc", "v_vbpc", "v_cmfb"}
    assert not {key for key, _ in failed(rows_of(right, schematic, limits))} & (voltages | {"gm1_us"})
    bad = failed(rows_of(exchanged, schematic, limits))
    for corner in ("slow", "fast"):
        assert ("gm1_us", corner) in bad
        assert {("v_vbpc", corner), ("v_cmfb", corner)} <= bad


def test_doubled_noise_term_is_caught(build, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "leash", copy / "leash", ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("benches", "signoff", "specs"):
        (copy / name).symlink_to(ROOT / name)
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/report_noise_doubled.patch")],
                             cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    arguments = ["report", "--config", "survey", "--corner", "slow", "--bench", "noise", "--jobs", "1",
                 "--build", str(build)]

    clean = leash(*arguments)
    row = next(line for line in (build / "survey/report.md").read_text().splitlines()
               if line.startswith("| ota_noise_uvrms | slow |"))
    assert clean.returncode == 0 and row.endswith("| pass |"), (clean.stderr, row)

    planted = leash(*arguments, path=copy)
    row = next(line for line in (build / "survey/report.md").read_text().splitlines()
               if line.startswith("| ota_noise_uvrms | slow |"))
    assert planted.returncode == 1 and row.endswith("| FAIL schematic |"), (planted.stderr, row)
    assert "1 comparison is outside tolerance" in planted.stderr


# the sizing's predictions against the sign-off's probe on the extracted integrator at fast (a
# fixture of that run): the PH2 differential crossing reads 37.4 MHz against 66.4 MHz predicted,
# since the prediction's wiring allowance (20 fF on each summing node, 80 fF on each output) is
# under the extraction's (DR-25)
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the sizing's wiring allowance is under the extracted integrator's")
def test_predictions_against_the_extraction(limits):
    from conftest import built_sizes
    predicted = grid.read_sizes(built_sizes())["predicted"]["fast"]
    extracted = report.probe_figures(ROOT / "tests/fixtures/extracted_probe_fast_run.txt")
    outside = [key for key in report.PROBE_FIGURES if not limits[key].holds(predicted[key], extracted[key])]
    assert not outside, outside
