import math
import re
import struct
import tomllib

import pytest

from leash import grid, spice
from leash.integrator import sizing as integrator
from leash.ota import topology as ota
from leash.ota import saturation
from leash.__main__ import main as leash_main
from conftest import ROOT, built_sizes

STANDIN = ROOT / "tests" / "cases" / "ota_extracted_standin.spice"
SCHEMATIC_NAMES = {name: [f"X{name}"] for name in saturation.ROLE_DEVICES}
STANDIN_NAMES = {"M1": ["X0", "X7"], "M2": ["X2", "X11"], "M3": ["X4", "X12"], "M4": ["X5"],
                 "M5": ["X6", "X13"], "M6": ["X8"], "M9": ["X14", "X15", "X16"]}
# settled summing-node levels of the settling bench at typ
SETTLED_TYP = (1.038, 1.462)


def by_role(devices):
    found = {}
    for device in devices:
        found.setdefault(device.name, []).append(device.instance)
    return found


def write_raw(path, vectors):
    """A real binary raw file of one plot, as ngspice writes it."""
    names = list(vectors)
    points = len(vectors[names[0]])
    head = ("Title: stand-in\nDate: today\nPlotname: Operating Point\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {points}\nVariables:\n"
            + "".join(f"\t{i}\t{name}\tvoltage\n" for i, name in enumerate(names)) + "Binary:\n")
    body = b"".join(struct.pack(f"<{len(names)}d", *(vectors[name][i] for name in names)) for i in range(points))
    path.write_bytes(head.encode("ascii") + body)


@pytest.fixture(scope="module")
def cells(netlists, tmp_path_factory):
    """One file of both subcircuits, as signoff's $SIGNOFF_NETLIST holds them."""
    path = tmp_path_factory.mktemp("cells") / "cells.spice"
    path.write_text("".join(netlist.read_text() for netlist in netlists))
    return path


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    # as signoff's header, with its [spice] include of the sizing's VCMI and VCMO
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text(spice.header("typ") + f".include {spice.LEVELS}\n")
    return path


@pytest.fixture(scope="module")
def states_run(cells, header, tmp_path_factory):
    """The command bench at typ on the schematic: its printed lines and its run folder."""
    folder = tmp_path_factory.mktemp("states")
    lines = []
    figures = saturation.main("states", header, cells, folder, out=lines.append)
    return figures, lines, folder / "saturation"


@pytest.fixture(scope="module")
def span_run(cells, header, tmp_path_factory):
    folder = tmp_path_factory.mktemp("span")
    (folder / "run.log").write_text("error_40ns_pct = 0.032\nsum_low_v = {}\nsum_high_v = {}\n".format(*SETTLED_TYP))
    lines = []
    figures = saturation.main("span", header, cells, folder, out=lines.append)
    return figures, lines, folder / "span"


# device finder

def test_finder_on_schematic(cells):
    work = saturation.circuit(cells)
    assert work.path == "xdut.xota"
    assert by_role(work.devices) == SCHEMATIC_NAMES
    roles = {device.name: device.role for device in work.devices}
    assert roles == {"M1": "input pair", "M2": "input pair", "M3": "NMOS cascode", "M4": "NMOS cascode",
                     "M5": "PMOS cascode", "M6": "PMOS cascode", "M9": "tail"}
    assert work.vectors()[:2] == ["@n.xdut.xota.xm1.nsg13_hv_nmos[vds]", "@n.xdut.xota.xm1.nsg13_hv_nmos[vdss]"]
    assert "@n.xdut.xota.xm5.nsg13_hv_pmos[vdss]" in work.vectors()


def test_finder_on_extracted_standin():
    cells = saturation.read_netlist(STANDIN)
    devices = saturation.find_devices(cells, STANDIN)
    # fingers with drain and source either way, the dummy and the bias and CMFB devices left out
    assert by_role(devices) == STANDIN_NAMES


@pytest.mark.parametrize("first", ["standin", "schematic"])
def test_first_definition_of_the_ota_holds(first, netlists, tmp_path):
    # as in signoff's netlist of an integrator around an extracted OTA, whose schematic follows
    ota, integrator = (netlist.read_text() for netlist in netlists)
    parts = [STANDIN.read_text(), ota] if first == "standin" else [ota, STANDIN.read_text()]
    path = tmp_path / "cells.spice"
    path.write_text("".join(parts) + integrator)
    expected = STANDIN_NAMES if first == "standin" else SCHEMATIC_NAMES
    assert by_role(saturation.circuit(path).devices) == expected


def flat_integrator(tmp_path, drop=()):
    """The stand-in's OTA flattened into an integrator as extraction leaves it: its inner nets
    XOTA_NET in pieces, its ports on the integrator's nets, one switch beside it."""
    ports = dict(zip(ota.PORTS, integrator.OTA_NETS))
    lines = []
    for line in STANDIN.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")) or words[0] in drop:
            continue
        if line.startswith("+"):
            lines.append(line)
            continue
        nets = []
        for net in words[1:5]:
            base, _, piece = net.partition("__")
            nets.append(ports.get(base.upper(), f"xota_{base}") + (f"__{piece}" if piece else ""))
        lines.append(" ".join([words[0]] + nets + words[5:]))
    path = tmp_path / "integrator.spice"
    path.write_text(".subckt integrator " + " ".join(integrator.PORTS) + "\n" + "\n".join(lines)
                    + "\nX99 tp__a_1_1t0 PH2E__label9xt0 SUMP__label3xt4 VSS sg13_hv_nmos w=4u l=0.45u\n"
                    + ".ends integrator\n")
    return path


def test_finder_on_flat_extracted_integrator(tmp_path):
    path = flat_integrator(tmp_path)
    work = saturation.circuit(path)
    assert by_role(work.devices) == STANDIN_NAMES
    assert work.path == "xdut"
    assert work.vectors()[:2] == ["@n.xdut.x0.nsg13_hv_nmos[vds]", "@n.xdut.x0.nsg13_hv_nmos[vdss]"]


def test_inner_nets_follow_the_flat_integrator(tmp_path, cells):
    body = "V1 a 0 1\n.nodeset v(xdut.xota.x1)=0.9 v(xdut.xota.tail)=0.5 v(xdut.sump)=1.2\n"
    flat = saturation.inner_nets(body, saturation.circuit(flat_integrator(tmp_path)))
    assert flat == "V1 a 0 1\n.nodeset v(xdut.xota_x1)=0.9 v(xdut.xota_tail)=0.5 v(xdut.sump)=1.2\n"
    assert saturation.inner_nets(body, saturation.circuit(cells)) == body


def test_flat_integrator_missing_a_role_fails(tmp_path):
    path = flat_integrator(tmp_path, drop=("X8",))
    with pytest.raises(saturation.SaturationError, match=r"has no M6 \(PMOS cascode\)$"):
        saturation.circuit(path)


def test_integrator_whose_ota_is_missing_fails(netlists, tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(netlists[1].read_text())
    with pytest.raises(saturation.SaturationError, match="no .subckt ota, and no flat integrator"):
        saturation.circuit(path)


def test_standin_without_integrator_is_refused():
    with pytest.raises(saturation.SaturationError, match="no .subckt integrator"):
        saturation.circuit(STANDIN)


def standin_without(tmp_path, *devices):
    lines = [line for line in STANDIN.read_text().splitlines() if line.split()[:1] not in ([d] for d in devices)]
    path = tmp_path / "ota.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_role_fails(tmp_path):
    path = standin_without(tmp_path, "X8")
    with pytest.raises(saturation.SaturationError, match=r"has no M6 \(PMOS cascode\)$"):
        saturation.find_devices(saturation.read_netlist(path), path)


def test_one_finger_gone_leaves_the_others(tmp_path):
    path = standin_without(tmp_path, "X16")
    assert by_role(saturation.find_devices(saturation.read_netlist(path), path))["M9"] == ["X14", "X15"]


def test_every_tail_finger_gone_names_the_tail(tmp_path):
    path = standin_without(tmp_path, "X14", "X15", "X16")
    with pytest.raises(saturation.SaturationError, match=r"has no M9 \(tail\)$"):
        saturation.find_devices(saturation.read_netlist(path), path)


@pytest.mark.parametrize("edit, message", [
    ((".ends ota", ""), "has no .ends"),
    (("X4 OUTN__label5xt0 vbnc__a_1_1t0 x1__a_10_20t1 VSS__label0xt5", "X4 OUTN__label5xt0 vbnc__a_1_1t0 VSS__label0xt5"),
     "X4 has 3 nodes"),
    (("* Stand-in", "+ w=1u\n* Stand-in"), "continuation line with nothing before it"),
    (("Rw0 INP", ".subckt inner a b\n.ends inner\nXI a b inner\nRw0 INP"), "must be flat|inside .subckt"),
    (("X0 ", "X0\n"), "unparsed instance line"),
], ids=["no_ends", "three_nodes", "lone_continuation", "hierarchy", "broken_line"])
def test_garbled_netlist_fails(edit, message, tmp_path):
    old, new = edit
    text = STANDIN.read_text()
    assert old in text
    path = tmp_path / "ota.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(saturation.SaturationError, match=message):
        saturation.find_devices(saturation.read_netlist(path), path)


def test_missing_or_unreadable_netlist_fails(tmp_path):
    with pytest.raises(saturation.SaturationError, match="cannot read the netlist"):
        saturation.read_netlist(tmp_path / "none.spice")
    junk = tmp_path / "junk.spice"
    junk.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(saturation.SaturationError, match="cannot read the netlist"):
        saturation.read_netlist(junk)
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(saturation.SaturationError, match="no .subckt ota"):
        saturation.find_devices(saturation.read_netlist(empty), empty)


def test_command_without_netlist_exits_non_zero(header, tmp_path, capsys):
    code = leash_main(["saturation", "states", "--header", str(header), "--netlist", str(tmp_path / "none.spice"),
                       "--dir", str(tmp_path)])
    printed = capsys.readouterr()
    assert code == 1
    assert "cannot read the netlist" in printed.err
    assert "=" not in printed.out


def test_command_needs_signoff_paths(monkeypatch, tmp_path):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(saturation.SaturationError, match=r"\$SIGNOFF_NETLIST is not set"):
        saturation.main("states", folder=tmp_path)


def test_span_without_the_deck_signoff_ran_fails(cells, tmp_path):
    lines = []
    with pytest.raises(saturation.SaturationError, match="cannot read the deck signoff ran"):
        saturation.main("span", netlist=cells, folder=tmp_path, out=lines.append)
    assert lines == []


# least of devices, of states and of the span's ends

@pytest.mark.parametrize("values, name, value", [
    ({"a": 0.2, "b": 0.1}, "b", 0.1),
    ({"b": 0.1, "a": 0.2}, "b", 0.1),
    ({"a": -0.02, "b": 0.3, "c": 0.01}, "a", -0.02),
    ({"c": 0.01, "b": 0.3, "a": -0.02}, "a", -0.02),
])
def test_least_in_either_order(values, name, value):
    assert saturation.least(values) == (name, value)


def test_least_of_nothing_fails():
    with pytest.raises(saturation.SaturationError):
        saturation.least({})


@pytest.mark.parametrize("lowest", list(saturation.STATES))
def test_least_state_and_device(lowest):
    by_state = {}
    for i, state in enumerate(saturation.STATES):
        # the least device differs from state to state, and the lowest state holds the least of all
        base = 0.02 if state == lowest else 0.2 + 0.01 * i
        by_state[state] = {f"M{j} ({state})": (base + 0.05 * ((j + i) % 3), 0.5, 0.1) for j in range(3)}
    figures, lines = saturation.summary(by_state)
    assert figures["sat_margin_v"] == pytest.approx(0.02)
    assert figures[f"sat_margin_{lowest}_v"] == pytest.approx(0.02)
    for i, state in enumerate(saturation.STATES):
        if state != lowest:
            assert figures[f"sat_margin_{state}_v"] == pytest.approx(0.2 + 0.01 * i)
    where = next(f"M{j} ({lowest})" for j in range(3) if (j + list(saturation.STATES).index(lowest)) % 3 == 0)
    assert lines[-1] == f"least margin of all states 0.0200 V, {lowest} state, {where}"
    assert all("=" not in line for line in lines)


@pytest.mark.parametrize("sums, spans, expected", [
    ((1.00, 1.30), (0.95, 1.40), 0.05),     # the low end binds
    ((1.05, 1.38), (0.95, 1.40), 0.02),     # the high end binds
    ((0.94, 1.30), (0.95, 1.40), -0.01),    # below the span
    ((1.00, 1.41), (0.95, 1.40), -0.01),    # above the span
])
def test_span_margin_takes_the_lesser_end(sums, spans, expected):
    assert saturation.span_margin(*sums, *spans) == pytest.approx(expected)


def test_just_past_the_limits():
    # 0.1 mV short of 0.05 V beyond VDSsat, and of the span's end
    work = saturation.Circuit(STANDIN, [saturation.Device("M1", "input pair", "x0", "sg13_hv_nmos")], "xdut.xota")
    vds, vdss = [name for name in work.vectors()]
    found = saturation.margins({vds: [-0.1499], vdss: [0.1]}, work)
    (margin, magnitude, saturation_voltage), = found.values()
    assert margin == pytest.approx(0.0499) and margin < saturation.MARGIN_V
    assert magnitude == pytest.approx(0.1499) and saturation_voltage == 0.1
    assert saturation.span_margin(1.0, 1.4001, 0.9, 1.4) == pytest.approx(-0.0001)
    assert saturation.span_margin(1.0, 1.4001, 0.9, 1.4) < 0


def test_span_ends_are_interpolated_at_the_limit():
    levels = [0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5]
    margins = [-0.1, 0.0, 0.1, 0.2, 0.15, 0.1, 0.0499, -0.05]
    low, high = saturation.saturated_span(levels, margins)
    assert low == pytest.approx(0.95)
    # 0.0499 is outside: the end lies between 1.3 and 1.4, just under 1.4
    assert 1.39 < high < 1.4
    # a point exactly at the limit is inside, and the end is that point
    margins[6] = 0.05
    assert saturation.saturated_span(levels, margins)[1] == pytest.approx(1.4)


def test_span_at_the_sweep_end_fails():
    with pytest.raises(saturation.SaturationError, match="end of the sweep"):
        saturation.saturated_span([1.0, 1.1, 1.2, 1.3], [0.1, 0.2, 0.1, -0.1])
    with pytest.raises(saturation.SaturationError, match="does not rise"):
        saturation.saturated_span([1.0, 1.2, 1.1, 1.3], [-0.1, 0.2, 0.1, -0.1])


def test_empty_span_is_its_best_point():
    assert saturation.saturated_span([1.0, 1.1, 1.2, 1.3], [-0.1, 0.03, 0.01, -0.1]) == (1.1, 1.1)


def test_limits_agree_with_the_configuration():
    config = tomllib.loads((ROOT / "signoff" / "integrator_survey.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    assert rows["op_saturation"]["min"] == saturation.MARGIN_V
    assert rows["op_saturation_mc"]["min"] == saturation.MARGIN_V
    assert rows["op_saturation_mc"]["samples"] == 20
    assert rows["summing_node_span"]["min"] == 0
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert benches["saturation"]["command"].endswith("-m leash saturation states")
    assert benches["settling"]["post"].endswith("-m leash saturation span")


# ngspice output

def test_missing_or_garbled_raw_fails(cells, tmp_path):
    work = saturation.circuit(cells)
    with pytest.raises(spice.SimulationError):
        saturation.state_margins(tmp_path, work)
    for state in saturation.STATES:
        (tmp_path / f"{state}.raw").write_text("Title: nothing\nBinary:\n")
    with pytest.raises(spice.SimulationError):
        saturation.state_margins(tmp_path, work)


def test_raw_without_a_vector_or_with_nan_fails(cells, tmp_path):
    work = saturation.circuit(cells)
    names = work.vectors()
    full = {f"v({name})": [0.4] if name.endswith("[vds]") else [0.1] for name in names}
    write_raw(tmp_path / "ph2.raw", full)
    assert saturation.read_vectors(tmp_path / "ph2.raw", names, points=1)
    write_raw(tmp_path / "ph2.raw", {key: value for key, value in full.items() if "xm9" not in key})
    with pytest.raises(saturation.SaturationError, match="no vector .*xm9"):
        saturation.read_vectors(tmp_path / "ph2.raw", names, points=1)
    write_raw(tmp_path / "ph2.raw", full | {f"v({names[0]})": [math.nan]})
    with pytest.raises(saturation.SaturationError, match="not finite"):
        saturation.read_vectors(tmp_path / "ph2.raw", names, points=1)
    write_raw(tmp_path / "ph2.raw", full | {f"v({names[1]})": [0.0]})
    with pytest.raises(saturation.SaturationError, match="VDSsat of 0.0 V"):
        saturation.margins(saturation.read_vectors(tmp_path / "ph2.raw", names), work)


def test_states_from_stand_in_raws(cells, tmp_path):
    work = saturation.circuit(cells)
    for k, state in enumerate(saturation.STATES):
        vectors = {}
        for device in work.devices:
            vds = 0.4 - 0.1 * k if device.name == "M2" else 0.5
            vectors[f"v({device.vector(work.path, 'vds')})"] = [-vds if device.name == "M5" else vds]
            vectors[f"v({device.vector(work.path, 'vdss')})"] = [0.12]
        write_raw(tmp_path / f"{state}.raw", vectors)
    figures, lines = saturation.summary(saturation.state_margins(tmp_path, work))
    assert figures["sat_margin_ph2_v"] == pytest.approx(0.28)
    assert figures["sat_margin_ph1_v"] == pytest.approx(0.18)
    assert figures["sat_margin_reset_v"] == pytest.approx(0.08)
    assert figures["sat_margin_v"] == pytest.approx(0.08)
    assert lines[-1].endswith("reset state, M2 (input pair) XM2")


def test_run_without_ngspice_output_fails(cells, header, tmp_path, monkeypatch):
    # ngspice that writes nothing: no figure, an exception
    monkeypatch.setattr(saturation, "run_ngspice", lambda text, folder, name: 0.0)
    lines = []
    with pytest.raises(spice.SimulationError):
        saturation.main("states", header, cells, tmp_path, out=lines.append)
    assert lines == []


def test_ngspice_error_fails(tmp_path):
    deck = "Broken deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nalter vnone dc = 1\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        saturation.run_ngspice(deck, tmp_path, "broken")


@pytest.mark.parametrize("text, message", [
    ("error_40ns_pct = 0.03\n", "0 lines of sum_low_v"),
    ("sum_low_v = 1.0\nsum_high_v = 1.3\nsum_low_v = 1.0\n", "2 lines of sum_low_v"),
    ("sum_low_v = nan\nsum_high_v = 1.3\n", "sum_low_v = nan"),
    ("sum_low_v = 1.0V\nsum_high_v = 1.3\n", "unparsed sum_low_v"),
    ("sum_low_v = 1.4\nsum_high_v = 1.3\n", "above"),
])
def test_settled_levels_garbled_fail(text, message, tmp_path):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(saturation.SaturationError, match=message):
        saturation.settled_levels(tmp_path / "run.log")


def test_settled_levels_as_ngspice_prints(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("error_40ns_pct = 3.2e-02\nsum_low_v = 9.734500000e-01\nsum_high_v = 1.4070000000e+00\n")
    assert saturation.settled_levels(log) == (0.97345, 1.407)
    with pytest.raises(saturation.SaturationError, match="cannot read"):
        saturation.settled_levels(tmp_path / "none.log")


@pytest.mark.parametrize("offsets", ["0.25 -0.25", "-0.25 0.25"])
def test_settling_bench_prints_both_ends_in_either_order(offsets, tmp_path):
    # the settling bench's stand-in integrator with summing nodes at VCMI + REFcm - INcm, 20 mV apart
    standin = (ROOT / "tests" / "cases" / "settling_standin.spice").read_text()
    old = "RS sump vcmi 1k\nRT sumn vcmi 1k\n"
    assert old in standin
    level = "v(vcmi) + (v(refp) + v(refn)) / 2 - v(inp)"
    (tmp_path / "standin.spice").write_text(standin.replace(
        old, f"BSP sump 0 v = {level} + 0.01\nBSN sumn 0 v = {level} - 0.01\n"))
    text = (ROOT / "benches" / "integrator_settling.sp").read_text()
    assert text.count("foreach offset 0.25 -0.25") == 1
    deck = tmp_path / "settling.sp"
    deck.write_text(text.replace("foreach offset 0.25 -0.25", f"foreach offset {offsets}"))
    figures = spice.bench(deck, "typ", tmp_path / "standin.spice", tmp_path / "run")
    vcmi = grid.read_sizes(built_sizes())["levels"]["vcmi"]
    assert figures["sum_low_v"] == pytest.approx(vcmi - 0.25, abs=1e-6)
    assert figures["sum_high_v"] == pytest.approx(vcmi + 0.25, abs=1e-6)
    assert saturation.settled_levels(tmp_path / "run" / "run.log") == pytest.approx((vcmi - 0.25, vcmi + 0.25),
                                                                                      abs=1e-6)
    assert figures["error_40ns_pct"] > 0


def test_header_of_the_deck_signoff_ran(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt, 3.3 V, 27 C\n.lib models.lib mos_tt\n.option seed=1\n.temp 27\n.param vdd=3.3\n"
                    ".include cells.spice\n.param vcmi=1.1\n.end\n")
    path = saturation.deck_header(deck, tmp_path / "span")
    assert path.read_text() == ".lib models.lib mos_tt\n.option seed=1\n.temp 27\n.param vdd=3.3\n"
    deck.write_text("* run\n.lib models.lib mos_tt\n.end\n")
    with pytest.raises(saturation.SaturationError, match="no header"):
        saturation.deck_header(deck, tmp_path / "span")
    with pytest.raises(saturation.SaturationError, match="cannot read"):
        saturation.deck_header(tmp_path / "none.sp", tmp_path / "span")


def test_corner_parameters_follow_the_bench(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.3\n.param vcmo=1.3\n")
    lines = saturation.corner_parameters(header, ".param vcmi=1.1 vcmo=1.6 ibias=5u\nVDD vdd 0 {vdd}\n")
    assert lines == [".param vcmo=1.3", ".param saturation_spare0=0"]
    assert saturation.corner_parameters(header, ".param vcmi=1.1\n") == []


# the real integrator at typ

def test_states_at_typ(states_run):
    figures, lines, folder = states_run
    assert sorted(figures) == sorted(["sat_margin_v"] + [f"sat_margin_{state}_v" for state in saturation.STATES])
    assert figures["sat_margin_v"] == min(figures[f"sat_margin_{state}_v"] for state in saturation.STATES)
    # PH2 and PH1 hold differ only in what the top plates join, not in the OTA's levels
    assert figures["sat_margin_ph2_v"] > 0.1
    assert figures["sat_margin_ph1_v"] == pytest.approx(figures["sat_margin_ph2_v"], abs=0.01)
    text = [line for line in lines if "=" not in line]
    state = min(saturation.STATES, key=lambda name: figures[f"sat_margin_{name}_v"])
    assert re.fullmatch(rf"least margin of all states -?\d\.\d{{4}} V, {state} state, (M[BC]?\d+) \(.*\) X\1",
                        text[-2])
    assert text[-1].startswith("ngspice CPU time")
    printed = dict(line.split(" = ") for line in lines if "=" in line)
    assert {name: float(value) for name, value in printed.items()} == pytest.approx(figures, abs=1e-5)
    assert all((folder / f"{state}.raw").is_file() for state in saturation.STATES)


def test_pair_against_its_nodes_and_gm(cells, header, tmp_path):
    """The pair's VDS against v(x1) - v(tail) of the same operating point, and its VDSsat against
    2 ID/gm, which moves between the weak-inversion 2nUT and the square law's overdrive."""
    work = saturation.circuit(cells)
    extra = ["v(xdut.xota.x1)", "v(xdut.xota.tail)", "@n.xdut.xota.xm1.nsg13_hv_nmos[gm]",
             "@n.xdut.xota.xm1.nsg13_hv_nmos[ids]"]
    analyses = saturation.state_lines("ph2") + ["op", "write check.raw"]
    deck = saturation.deck("Pair of the OTA in PH2", header, work, saturation.PROBE, analyses)
    deck = deck.replace(".control", ".save " + " ".join(extra) + "\n.control", 1)
    saturation.run_ngspice(deck, tmp_path, "check")
    vectors = saturation.read_vectors(tmp_path / "check.raw", work.vectors() + extra, points=1)
    found = saturation.margins(vectors, work)
    margin, vds, vdss = found["M1 (input pair) XM1"]
    x1, tail = float(vectors["v(xdut.xota.x1)"][0]), float(vectors["v(xdut.xota.tail)"][0])
    assert vds == pytest.approx(x1 - tail, abs=1e-4)
    assert 0.2 < vds < 0.6
    hand = 2 * abs(float(vectors["@n.xdut.xota.xm1.nsg13_hv_nmos[ids]"][0])) / float(
        vectors["@n.xdut.xota.xm1.nsg13_hv_nmos[gm]"][0])
    assert 0.7 < vdss / hand < 1.6
    assert margin == pytest.approx(vds - vdss)


def test_span_at_typ(span_run, states_run, cells):
    figures, lines, folder = span_run
    assert sorted(figures) == ["span_high_v", "span_low_v", "sum_span_margin_v"]
    assert 0.6 < figures["span_low_v"] < 1.146 < figures["span_high_v"] < 1.7
    assert figures["sum_span_margin_v"] == pytest.approx(
        min(SETTLED_TYP[0] - figures["span_low_v"], figures["span_high_v"] - SETTLED_TYP[1]))
    # the tail runs out of VDS below the span, the pair above it
    assert re.search(r"low end is set by M9 \(tail\) XM9, the high end by M[12] \(input pair\)", "\n".join(lines))
    # the sweep's point at the probe's own level against the PH2 operating point
    work = saturation.circuit(cells)
    levels, least_margins, devices = saturation.sweep_margins(folder / "span.raw", work)
    ph2 = saturation.read_vectors(states_run[2] / "ph2.raw", ["v(sump)", "v(sumn)"], points=1)
    level = float(ph2["v(sump)"][0] + ph2["v(sumn)"][0]) / 2
    nearest = min(range(len(levels)), key=lambda i: abs(levels[i] - level))
    assert abs(levels[nearest] - level) < 1e-3
    ph2_roles = saturation.margins(saturation.read_vectors(states_run[2] / "ph2.raw", work.vectors(), points=1), work)
    assert least_margins[nearest] == pytest.approx(min(m[0] for m in ph2_roles.values()), abs=2e-3)


def test_states_hold_every_device_of_the_ota(cells, states_run):
    # the signal path, the loads, the CMFB amplifier and the bias branches (DR-23), one finger each
    work = saturation.circuit(cells, names=saturation.STATE_DEVICES)
    assert by_role(work.devices) == {name: [f"X{name}"] for name in ota.DEVICES}
    by_state = saturation.state_margins(states_run[2], work)
    assert all(len(by_device) == len(ota.DEVICES) for by_device in by_state.values())
    assert states_run[0]["sat_margin_v"] == pytest.approx(
        min(values[0] for by_device in by_state.values() for values in by_device.values()), abs=1e-5)
