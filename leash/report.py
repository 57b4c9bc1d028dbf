"""The sizing's predicted figures of the telescopic OTA held against simulation of its schematic
netlist at each corner, and against the extracted figures that `signoff run` left.

Tolerances come from the spec file's [report] table. A figure that the sizing predicts but no
bench measures yet is listed without a verdict and never fails.
"""

import csv
import dataclasses
import hashlib
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from leash import grid, spice
from leash.ota import operating

ROOT = Path(__file__).resolve().parent.parent
BENCHES = {
    "op": None,
    "gain": ROOT / "benches" / "ota_gain.sp",
    "supply": ROOT / "benches" / "ota_supply.sp",
    "swing": ROOT / "benches" / "ota_swing.sp",
    "noise": ROOT / "benches" / "ota_noise.sp",
    "sense": ROOT / "benches" / "ota_sense.sp",
    # the integrator's schematic around the OTA's
    "probe": ROOT / "benches" / "integrator_probe.sp",
    "inband": ROOT / "benches" / "integrator_noise.sp",
}
INTEGRATOR_BENCHES = ("probe", "inband")
NOISE_LOW_HZ = 20.0             # the noise bench's own lower edge


@dataclass(frozen=True)
class Figure:
    key: str            # predicted key
    bench: str
    printed: str        # what the bench prints, or the operating point's key
    tolerance: str      # key of the spec file's [report] table
    scale: float = 1.0  # to the predicted unit


FIGURES = [
    Figure("gm1_us", "op", "gm1_us", "gm1_relative"),
    Figure("id1_ua", "op", "id1_ua", "current_relative"),
    Figure("iq_ua", "supply", "iq_ua", "current_relative"),
    Figure("v_tail", "op", "v_tail", "voltage_v"),
    Figure("v_x1", "op", "v_x1", "voltage_v"),
    Figure("v_vbnc", "op", "v_vbnc", "voltage_v"),
    Figure("v_vbpc", "op", "v_vbpc", "voltage_v"),
    Figure("v_cmfb", "op", "v_cmfb", "voltage_v"),
    Figure("dc_gain_ends_db", "gain", "dc_gain_db", "gain_db"),
    # the swing bench with its common-mode servo on (held_swing_deck)
    Figure("swing_vppd", "swing", "linear_swing_vppd", "swing_relative"),
    Figure("ota_noise_uvrms", "noise", "ota_noise_uvrms", "noise_relative"),
    Figure("sense_range_v", "sense", "sense_range_v", "sense_relative"),
    # the planted input-pair fault: the gain bench on a schematic with the pair's width halved
    Figure("halved_dc_gain_db", "halved_gain", "dc_gain_db", "gain_db"),
    Figure("inband_uvrms", "inband", "inband_uvrms", "noise_relative"),
]
# each loop state's crossing and margin, predicted (step 7) against the probe bench at each
# corner: predicted key, printed figure, scale to the predicted unit, tolerance
PROBE_STATES = ("ph2", "ph1", "ph1_load", "reset")
PROBE_FIGURES = {f"{loop}_{kind}_{state}_{unit}": (f"{kind}_{loop}_{state}_{printed}", scale, tolerance)
                 for loop in ("cm", "diff") for state in PROBE_STATES
                 for kind, unit, printed, scale, tolerance in (("fu", "mhz", "hz", 1e-6, "crossing_relative"),
                                                               ("pm", "deg", "deg", 1.0, "margin_deg"))}
FIGURES += [Figure(key, "probe", printed, tolerance, scale) for key, (printed, scale, tolerance) in PROBE_FIGURES.items()]
# the in-band noise and the probe's figures are held to the integrator's schematic; the sign-off
# judges them on the extracted integrator, whose wiring the sizing's allowance leaves out (DR-25), so
# the report prints those beside and does not compare them (miss:predictions_against_the_extraction)
PRINTED_EXTRACTED = ("inband_uvrms", *PROBE_FIGURES)
# integrator figures without a bench of the report's, printed beside the others
# nominal_swing_vppd: the matched OTA's swing, whose common mode rises once the sense pairs are
# steered; at slow the bench's gain dips to within 0.6 dB of the row there, so its figure is 1.9 or
# 3.0 Vppd by that margin, and it is printed, not compared (miss:nominal_swing_against_the_bench)
NOT_COMPARED = ["nominal_swing_vppd", "ktc_uvrms", "tau_ns", "error_pct", "halved_error_pct", "halved_tau_ns"]

# rows of the sign-off report: predicted key, unit in values.csv
EXTRACTED = {"dc_gain": ("dc_gain_ends_db", "dB"), "ota_quiescent_current": ("iq_ua", "uA"),
             "output_swing": ("nominal_swing_vppd", "Vpp")}
# integrator rows that the sign-off judges on the integrator's extracted netlist; the report
# compares them, and the probe run's figures, in its extracted column with the tolerance of the
# figure named
INTEGRATOR_ROWS = {"input_noise": ("inband_uvrms", "uVrms", "noise_relative")}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class ReportError(ValueError):
    pass


# tolerances

@dataclass(frozen=True)
class Tolerance:
    value: float
    relative: bool
    unit: str = ""

    def holds(self, predicted, measured):
        for name, number in (("predicted", predicted), ("measured", measured)):
            if not isinstance(number, (int, float)) or isinstance(number, bool) or not math.isfinite(number):
                raise ReportError(f"{name} value {number!r} is not a finite number")
        if self.relative:
            if measured == 0:
                raise ReportError("a relative tolerance against a measured value of zero")
            return abs(predicted - measured) <= self.value * abs(measured)
        return abs(predicted - measured) <= self.value

    def text(self):
        if self.relative:
            return f"±{self.value * 100:g} %"
        return f"±{self.value:g} {self.unit}"


def tolerances(document):
    """Tolerance of each figure, from the spec file's [report] table."""
    table = document["report"]
    units = {"voltage_v": "V", "gain_db": "dB"}
    out = {}
    named = [(figure.key, figure.tolerance) for figure in FIGURES]
    named += [(key, tolerance) for key, _, tolerance in INTEGRATOR_ROWS.values()]
    named += [(key, tolerance) for key, (_, _, tolerance) in PROBE_FIGURES.items()]
    units["margin_deg"] = "deg"
    for key, name in named:
        out[key] = Tolerance(table[name], name.endswith("_relative"), units.get(name, ""))
    return out


# predictions

def predictions(sizes, tables, document, config, corners):
    """Predicted figures at each corner, from that corner's table."""
    from leash.ota import sizing
    out = {}
    for corner in corners:
        if corner not in tables:
            raise ReportError(f"no gm/ID table of corner {corner}")
        try:
            figures = sizing.predict(sizes, tables[corner], document, config)
        except (KeyError, StopIteration) as error:
            raise ReportError(f"the sizing cannot predict the figures of sizes.json at {corner} "
                              f"({type(error).__name__}: {error})") from None
        for key, value in figures.items():
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ReportError(f"the prediction of {key} at {corner} is {value!r}, not a finite number")
        out[corner] = figures
    return out


# schematic benches

def band_edge_hz(document, config):
    if document["signal"]["band_low_hz"] != NOISE_LOW_HZ:
        raise ReportError(f"signal.band_low_hz is {document['signal']['band_low_hz']:g}, but the noise bench "
                          f"integrates from {NOISE_LOW_HZ:g} Hz")
    return document["configuration"][config]["clock_hz"] / (2 * document["loop"]["osr"])


def rewritten_deck(bench, line, replacement, folder):
    """A bench's deck with its one line `line` (a regular expression) replaced, written to folder;
    returns its path."""
    text = BENCHES[bench].read_text()
    pattern = re.compile(rf"^{line}$", re.M)
    if len(pattern.findall(text)) != 1:
        raise ReportError(f"{BENCHES[bench]}: expected one line '{line}'")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / BENCHES[bench].name
    path.write_text(pattern.sub(replacement, text))
    return path


def noise_deck(fband_hz, folder):
    """The noise bench with its band edge set; returns the path of the rewritten deck."""
    return rewritten_deck("noise", r"\.param fband=\S+", f".param fband={fband_hz:.9g}", folder)


def held_swing_deck(folder):
    """The swing bench with its common-mode servo on; returns the path of the rewritten deck."""
    return rewritten_deck("swing", r"\.param cm_hold=0", ".param cm_hold=1", folder)


def run_bench(bench, corner, netlist, folder, fband_hz, levels=None):
    """One schematic run, or its figures from the same folder when the same run made them: the
    deck as ngspice would read it (header, netlist and levels included) is the key, so that the
    report against the extracted OTA does not repeat make's schematic runs."""
    folder = Path(folder)
    if bench == "op":
        key = digest_text(bench, spice.bench_deck(operating.SUPPLY_BENCH, corner, netlist, levels),
                          Path(netlist).read_text(), Path(levels or spice.LEVELS).read_text(), sorted(operating.NODES.items()))
        run = lambda: operating.ota_bias(netlist, corner, folder, levels)
    else:
        decks = {"noise": lambda: noise_deck(fband_hz, folder), "swing": lambda: held_swing_deck(folder)}
        deck = decks[bench]() if bench in decks else BENCHES[bench]
        key = digest_text(bench, spice.bench_deck(deck, corner, netlist, levels), Path(netlist).read_text(),
                          Path(levels or spice.LEVELS).read_text())
        run = lambda: spice.bench(deck, corner, netlist, folder, levels)
    kept = folder / "figures.json"
    try:
        cached = json.loads(kept.read_text())
        if cached.get("key") == key and isinstance(cached.get("figures"), dict):
            return cached["figures"]
    except (OSError, json.JSONDecodeError):
        pass
    kept.unlink(missing_ok=True)
    figures = run()
    kept.write_text(json.dumps({"key": key, "figures": figures}))
    return figures


def digest_text(*parts):
    return hashlib.sha256("\0".join(str(part) for part in parts).encode()).hexdigest()


def simulate(netlist, corners, benches, folder, fband_hz, jobs, log=print, levels=None):
    """Every bench at every corner in a pool of at most jobs workers, one folder per run under
    folder/CORNER/BENCH; returns {corner: {bench: figures}}. A failed run is an error."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ReportError(f"{netlist}: no such netlist")
    tasks = [(corner, bench) for corner in corners for bench in benches]
    results = {corner: {} for corner in corners}
    failures = []
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(tasks)))) as pool:
        futures = {pool.submit(run_bench, bench, corner, netlist, Path(folder) / corner / bench, fband_hz, levels):
                   (corner, bench) for corner, bench in tasks}
        for done, future in enumerate(as_completed(futures), 1):
            corner, bench = futures[future]
            try:
                results[corner][bench] = future.result()
                log(f"report: {corner} {bench} done ({done} of {len(tasks)})")
            except (spice.SimulationError, OSError) as error:
                failures.append(f"{corner} {bench}: {error}")
                log(f"report: {corner} {bench} failed ({done} of {len(tasks)})")
    if failures:
        raise ReportError("schematic runs failed: " + "; ".join(sorted(failures)))
    return results


def schematic_figures(results):
    """Bench results as figures by predicted key, {corner: {key: value}}."""
    out = {}
    for corner, benches in results.items():
        out[corner] = {}
        for figure in FIGURES:
            if figure.bench not in benches:
                continue
            printed = benches[figure.bench]
            if figure.printed not in printed:
                raise ReportError(f"the {figure.bench} bench printed no {figure.printed} at {corner}")
            out[corner][figure.key] = printed[figure.printed] * figure.scale
    return out


# extracted figures

@dataclass
class Extracted:
    status: str                     # "read", "not run", "stale" or "no sign-off configuration"
    values: dict                    # {corner: {key: value}}
    source: str = ""
    integrator: dict = dataclasses.field(default_factory=dict)   # INTEGRATOR_ROWS' and the probe's, {corner: {key: value}}


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def read_signoff_report(path):
    """The spec rows of signoff's report.json by name, and its inputs; garbled is an error."""
    try:
        report = json.loads(Path(path).read_text())
        items = report["checks"]["spec"]["items"]
        inputs = report["inputs"]
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not valid JSON ({error})") from None
    except (KeyError, TypeError):
        raise ReportError(f"{path}: no checks.spec.items or inputs section") from None
    if not isinstance(items, list) or not isinstance(inputs, dict):
        raise ReportError(f"{path}: checks.spec.items is not a list or inputs is not a table")
    rows = {}
    for item in items:
        if not (isinstance(item, dict) and all(isinstance(item.get(k), str) for k in ("name", "status", "text"))):
            raise ReportError(f"{path}: a spec item without name, status and text: {item!r}")
        rows[item["name"]] = item
    for name in list(EXTRACTED) + list(INTEGRATOR_ROWS):
        if name not in rows:
            raise ReportError(f"{path}: checks.spec.items has no row {name}")
    return rows, inputs


def read_values(path, corners, mapped=EXTRACTED, netlist_kind="layout"):
    """Values of the mapped rows on one kind of netlist at each corner, {row: {corner: value}};
    garbled is an error."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ReportError(f"{path}: no such file") from None
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise ReportError(f"{path}: header {header!r}, expected {','.join(VALUES_HEADER)}")
    values = {row: {} for row in mapped}
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(VALUES_HEADER):
            raise ReportError(f"{path}: line {number}: expected {len(VALUES_HEADER)} fields, found {fields!r}")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}: line {number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}: line {number}: value {text!r} is not finite")
        if row not in mapped or where not in corners or netlist != netlist_kind:
            continue
        if unit != mapped[row][1]:
            raise ReportError(f"{path}: line {number}: {row} in {unit!r}, expected {mapped[row][1]}")
        if where in values[row]:
            raise ReportError(f"{path}: line {number}: a second {netlist_kind} value of {row} at {where}")
        values[row][where] = value
    return values


WORST = re.compile(r"^(\S+) (\S+) \((at least|at most) [^)]*\) at (\S+);")


def pick_worst(values, least):
    """The corner with the least (or greatest) value and that value; ties go to the first name."""
    if not values:
        raise ReportError("no values to pick the worst from")
    names = sorted(values)
    pick = (min if least else max)(names, key=lambda name: values[name])
    return pick, values[pick]


def check_worst(report_path, item, values):
    """The worst value that report.json states for a row must be the worst of values.csv."""
    match = WORST.match(item["text"])
    if not values:
        if match:
            raise ReportError(f"{report_path}: row {item['name']} states a measured value, but values.csv "
                              f"holds none at the corners")
        return
    if not match:
        raise ReportError(f"{report_path}: row {item['name']}: unparsed text {item['text']!r}")
    try:
        stated = float(match.group(1))
    except ValueError:
        raise ReportError(f"{report_path}: row {item['name']}: {match.group(1)!r} is not a number") from None
    corner, value = pick_worst(values, least=match.group(3) == "at least")
    if match.group(4) != corner and values.get(match.group(4)) != value:
        raise ReportError(f"{report_path}: row {item['name']} has its worst at {match.group(4)}, values.csv "
                          f"at {corner}")
    if not math.isclose(stated, value, rel_tol=1e-5, abs_tol=1e-9):
        raise ReportError(f"{report_path}: row {item['name']} states {stated:g}, values.csv's worst is {value:g}")


def extracted(config, build, corners, required=False, root=ROOT):
    """The extracted figures of the configuration's sign-off run, or why there are none. Paths in
    report.json's inputs are relative to root, where signoff runs."""
    name = f"integrator_{config}"
    configuration = Path(root) / "signoff" / f"{name}.toml"
    report_path = Path(build) / "signoff" / name / "report.json"
    if not configuration.is_file():
        if required:
            raise ReportError(f"{configuration}: no such sign-off configuration, so no extracted figures")
        return Extracted("no sign-off configuration", {})
    if not report_path.is_file():
        if required:
            raise ReportError(f"{report_path}: no such file; signoff run has not run on {name}")
        return Extracted("not run", {})
    rows, inputs = read_signoff_report(report_path)
    values = read_values(report_path.parent / "spec" / "values.csv", corners)
    integrator = read_values(report_path.parent / "spec" / "values.csv", corners, INTEGRATOR_ROWS)
    for row in EXTRACTED:
        check_worst(report_path, rows[row], values[row])
    for row in INTEGRATOR_ROWS:
        check_worst(report_path, rows[row], integrator[row])

    # figures of another netlist, layout or bench are not comparable
    netlist = os.path.relpath(Path(build) / config / "netlist" / "ota.spice", root)
    if netlist not in inputs:
        raise ReportError(f"{report_path}: inputs does not list the schematic netlist {netlist}")
    stale = []
    for key, recorded in sorted(inputs.items()):
        if not key.startswith(("build/", "benches/")):
            continue
        path = Path(root) / key
        if not path.is_file() or digest(path) != recorded:
            stale.append(key)
    if stale:
        if required:
            raise ReportError(f"{report_path}: signoff ran on other versions of {', '.join(stale)}")
        return Extracted("stale", {}, f"{report_path}, changed since: {', '.join(stale)}")

    figures = {corner: {} for corner in corners}
    for row, (key, _) in EXTRACTED.items():
        for corner in corners:
            if corner in values[row]:
                figures[corner][key] = values[row][corner]
            elif required:
                raise ReportError(f"{report_path}: no layout value of {row} at {corner}")
    integrator_figures = {corner: {} for corner in corners}
    for row, (key, _, _) in INTEGRATOR_ROWS.items():
        for corner in corners:
            if corner in integrator[row]:
                integrator_figures[corner][key] = integrator[row][corner]
            elif required:
                raise ReportError(f"{report_path}: no layout value of {row} at {corner}")
    for corner in corners:
        integrator_figures[corner].update(probe_figures(report_path.parent / "spec" / "probe" / corner / "run.log"))
    return Extracted("read", figures, str(report_path), integrator_figures)


def probe_figures(log):
    """Each loop state's crossing and margin as the sign-off's probe run printed them, in the
    predicted units; a missing, failed or garbled run is an error."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise ReportError(f"{log}: cannot read the probe bench's run ({error})") from None
    figures = {}
    for key, (printed, scale, _) in PROBE_FIGURES.items():
        found = re.findall(rf"^\s*{printed}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"{log}: {len(found)} lines of {printed}, expected one")
        try:
            value = float(found[0]) * scale
        except ValueError:
            raise ReportError(f"{log}: unparsed {printed} = {found[0]}") from None
        if not math.isfinite(value):
            raise ReportError(f"{log}: {printed} = {found[0]}")
        figures[key] = value
    return figures


# the table

@dataclass
class Row:
    figure: str
    corner: str
    predicted: float
    schematic: object       # float, or "not compared"
    extracted: object       # float, or a word saying why there is none
    tolerance: str
    verdict: str
    failed: bool


def count(comparisons):
    return f"{comparisons} comparison{'' if comparisons == 1 else 's'} {'is' if comparisons == 1 else 'are'}"


def number(value):
    return f"{value:.4g}" if isinstance(value, float) or isinstance(value, int) else str(value)


def compare(predicted, schematic, extracted_figures, limits, corners):
    """One row per predicted figure and corner: figures with a bench first, then those without."""
    extracted_keys = [key for key, _ in EXTRACTED.values()]
    rows = []
    for figure in FIGURES:
        for corner in corners:
            if figure.key not in predicted[corner] or figure.key not in schematic.get(corner, {}):
                continue
            tolerance = limits[figure.key]
            p, s = predicted[corner][figure.key], schematic[corner][figure.key]
            failures = [] if tolerance.holds(p, s) else ["schematic"]
            if figure.key in PRINTED_EXTRACTED:
                e = extracted_figures.integrator.get(corner, {}).get(figure.key, extracted_figures.status) \
                    if extracted_figures.status == "read" else extracted_figures.status
            elif figure.key not in extracted_keys:
                e = "no sign-off row"
            elif extracted_figures.status != "read":
                e = extracted_figures.status
            else:
                e = extracted_figures.values.get(corner, {}).get(figure.key, "no value")
                if e != "no value" and not tolerance.holds(p, e):
                    failures.append("extracted")
            verdict = "FAIL " + " and ".join(failures) if failures else "pass"
            rows.append(Row(figure.key, corner, p, s, e, tolerance.text(), verdict, bool(failures)))
    for key in NOT_COMPARED:
        for corner in corners:
            if key in predicted[corner]:
                p = predicted[corner][key]
                rows.append(Row(key, corner, p, "not compared", "not compared", "", "not compared", False))
    return rows


def table(rows):
    lines = ["| Figure | Corner | Predicted | Schematic | Extracted | Tolerance | Verdict |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.figure} | {row.corner} | {number(row.predicted)} | {number(row.schematic)} | "
                     f"{number(row.extracted)} | {row.tolerance} | {row.verdict} |")
    return "\n".join(lines)


def write(path, config, rows, corners, benches, extracted_figures, command):
    failed = sum(row.failed for row in rows)
    compared = sum(row.verdict != "not compared" for row in rows)
    source = {"read": f"Extracted figures come from {extracted_figures.source}; those of "
                      f"{', '.join(key for key, _, _ in INTEGRATOR_ROWS.values())} and the probe's are its "
                      f"rows {', '.join(INTEGRATOR_ROWS)} and its probe runs, on the integrator's extracted "
                      f"netlist.",
              "not run": "signoff run has left no report for this configuration, so no extracted figure is compared.",
              "stale": f"The sign-off report is stale ({extracted_figures.source}), so no extracted figure is compared.",
              "no sign-off configuration": "This configuration has no sign-off configuration, so no extracted figure exists."}
    text = "\n".join([
        f"# Predicted against simulated figures of the OTA, {config}",
        "",
        f"Written by `{command}`. Corners: {', '.join(corners)}. Schematic benches: {', '.join(benches)}. "
        + source[extracted_figures.status],
        "",
        table(rows),
        "",
        f"{failed} of {count(compared)} outside tolerance." if failed
        else f"All {count(compared)} within tolerance.",
        "",
    ])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return text


def write_netlist(path, sizes):
    from leash.ota import netlist as ota_netlist
    path.parent.mkdir(parents=True, exist_ok=True)
    ota_netlist.write_netlist(path, sizes)


def run(config, spec_path="specs/readout.toml", build="build", corners=None, benches=None,
        jobs=None, required=False, command=None, log=None):
    """The report of one configuration; prints and writes it, returns the number of failed rows."""
    from leash import gmid, spec
    from leash.ota import sizing
    log = log or (lambda text: print(text, file=sys.stderr, flush=True))
    build = Path(build)
    document = spec.read(spec_path)
    names = [corner["name"] for corner in document["corners"]]
    corners = corners or names
    for corner in corners:
        if corner not in names:
            raise ReportError(f"unknown corner {corner!r}, expected one of {', '.join(names)}")
    # the integrator is sized and signed off at survey only, so its benches run there
    signed = (ROOT / "signoff" / f"integrator_{config}.toml").is_file()
    benches = benches or [bench for bench in BENCHES if bench not in INTEGRATOR_BENCHES or signed]
    for bench in benches:
        if bench not in BENCHES:
            raise ReportError(f"unknown bench {bench!r}, expected one of {', '.join(BENCHES)}")
    limits = tolerances(document)
    fband_hz = band_edge_hz(document, config)

    # signoff's worst value is over all its corners, so all are read
    extracted_figures = extracted(config, build, names, required)
    sizes = grid.read_sizes(build / config / "sizes.json")
    tables = gmid.load(build / "gmid", corners)
    predicted = predictions(sizes, tables, document, config, corners)
    netlist = build / config / "netlist" / "ota.spice"

    jobs = jobs or os.cpu_count() or 1
    levels = build / config / "netlist" / "levels.spice"
    ota_benches = [bench for bench in benches if bench not in INTEGRATOR_BENCHES]
    results = simulate(netlist, corners, ota_benches, build / config / "report", fband_hz, jobs, log, levels)
    integrator_benches = [bench for bench in benches if bench in INTEGRATOR_BENCHES]
    if integrator_benches:
        cells = build / config / "report" / "integrator_cells.spice"
        cells.parent.mkdir(parents=True, exist_ok=True)
        cells.write_text(netlist.read_text() + (build / config / "netlist" / "integrator.spice").read_text())
        for corner, figures in simulate(cells, corners, integrator_benches, build / config / "report", fband_hz,
                                        jobs, log, levels).items():
            results[corner].update(figures)
    if "gain" in benches:
        halved = build / config / "report" / "halved" / "ota.spice"
        write_netlist(halved, sizing.halve_pair(sizes))
        for corner, figures in simulate(halved, corners, ["gain"], halved.parent, fband_hz, jobs, log,
                                        levels).items():
            results[corner]["halved_gain"] = figures["gain"]
    rows = compare(predicted, schematic_figures(results), extracted_figures, limits, corners)
    command = command or f"python -m leash report --config {config}"
    described = benches + (["gain on the halved input pair"] if "gain" in benches else [])
    print(write(build / config / "report.md", config, rows, corners, described, extracted_figures, command))
    return sum(row.failed for row in rows)
