"""Saturation of the OTA's devices in the integrator's static loop states, and the summing-node
span over which its pair, cascodes and tail stay saturated.

The devices are found by role from the ota subcircuit's connectivity, so that one piece of code
reads the schematic and an extracted netlist, whose devices are renamed and split into fingers
and whose nets carry piece suffixes. A device's margin is |VDS| - VDSsat from its PSP operating
point; the span is the range of summing-node level over which every margin holds the limit.
"""

import math
import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from leash import grid, spice
from leash.integrator import sizing as integrator
from leash.ota import topology as ota

ROOT = Path(__file__).resolve().parents[2]
PROBE = ROOT / "benches" / "integrator_probe.sp"

# the OTA's instance in the integrator's schematic (leash.integrator.netlist)
OTA_INSTANCE = "xota"

# pair, cascodes and tail, which set the summing-node span
ROLE_DEVICES = ("M1", "M2", "M3", "M4", "M5", "M6", "M9")
# every device of the OTA, which the static states hold: the signal path, the loads, the CMFB
# amplifier and the bias branches (DR-23)
STATE_DEVICES = tuple(ota.DEVICES)
KINDS = {model: kind for kind, model in grid.MODELS.items()}

# the op_saturation row's limit, which the span keeps too
MARGIN_V = 0.05

# clock and reset levels of the probe bench's static states; PH1 hold with the second stage's
# load has the same operating point as without it, since that load is a capacitor
STATES = {
    "ph2": {"vph1": "0", "vph1e": "0", "vph2": "high", "vph2e": "high", "vrst": "0"},
    "ph1": {"vph1": "high", "vph1e": "high", "vph2": "0", "vph2e": "0", "vrst": "0"},
    "reset": {"vph1": "high", "vph1e": "high", "vph2": "0", "vph2e": "0", "vrst": "high"},
}

# VCMI of the span's sweep; the summing nodes follow at VCMI + (VCMO - VCMI)/11
SWEEP_V = (0.4, 2.0, 0.01)

# lines of an ngspice log that void its results; an operating point that only the transient
# fallback found may be unsettled, so it voids the run too
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                     r"unable to open|^\s*undefined parameter|is not a valid|too (few|many) parameters|"
                     r"transient op", re.I | re.M)


class SaturationError(ValueError):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    line: int


@dataclass
class Subcircuit:
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Device:
    name: str       # M1 ... M9 of leash.ota.topology
    role: str
    instance: str   # the element in the netlist, one finger of an extracted device
    model: str

    def vector(self, path, quantity):
        return f"@n.{path}.{self.instance}.n{self.model}[{quantity}]".lower()

    def label(self):
        return f"{self.name} ({self.role}) {self.instance}"


def statements(text, source):
    """Card lines with their continuations joined and comments dropped, each with its line number."""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.sub(r"\s+(\$\s|;).*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise SaturationError(f"{source}:{number}: a continuation line with nothing before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:])
        else:
            cards.append((number, line))
    return cards


def subcircuits(text, source):
    """The subcircuits of a netlist by lower-case name, and its top-level elements under ''. Like
    ngspice, the first definition of a name holds and later ones are ignored."""
    found = {"": Subcircuit([])}
    current, ignored = "", False
    for number, line in statements(text, source):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current:
                raise SaturationError(f"{source}:{number}: .subckt inside .subckt {current}")
            if len(words) < 2:
                raise SaturationError(f"{source}:{number}: .subckt without a name")
            current = words[1].lower()
            ignored = current in found
            if not ignored:
                found[current] = Subcircuit([w for w in words[2:] if "=" not in w and w.lower() != "params:"])
        elif head == ".ends":
            if not current:
                raise SaturationError(f"{source}:{number}: .ends outside a subcircuit")
            current, ignored = "", False
        elif head[0] == "x" and not ignored:
            # node and model words carry no '='; parameters do
            words = [w for w in words if "=" not in w and w.lower() != "params:"]
            if len(words) < 3:
                raise SaturationError(f"{source}:{number}: unparsed instance line {line!r}")
            found[current].elements.append(Element(words[0], words[1:-1], words[-1].lower(), number))
    if current:
        raise SaturationError(f"{source}: .subckt {current} has no .ends")
    return found


def read_netlist(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SaturationError(f"{path}: cannot read the netlist ({error})") from None
    return subcircuits(text, path)


def base_net(net):
    # an extracted net's pieces are NET__PIECE
    return net.split("__", 1)[0].upper()


def ota_view(cells, source):
    """The OTA's elements, the map from its nets to theirs, and whether it is a subcircuit: the ota
    subcircuit, or else an integrator that extraction has flattened, whose OTA nets are XOTA_NET and
    whose OTA ports are the integrator's own nets."""
    if "ota" in cells:
        return cells["ota"].elements, lambda net: net, True
    if "integrator" in cells and not any(element.model == "ota" for element in cells["integrator"].elements):
        ports = dict(zip(ota.PORTS, integrator.OTA_NETS))
        return cells["integrator"].elements, lambda net: ports.get(net, f"XOTA_{net}"), False
    raise SaturationError(f"{source}: no .subckt ota, and no flat integrator")


def find_devices(cells, source, names=ROLE_DEVICES):
    """Every finger of the named devices of leash.ota.topology in the ota subcircuit, or in the flat
    extracted integrator, by role."""
    elements, net_of, _ = ota_view(cells, source)
    found = {name: [] for name in names}
    for element in elements:
        if element.model in cells:
            raise SaturationError(f"{source}:{element.line}: {element.name} is an instance of {element.model}; "
                                  "the ota subcircuit must be flat")
        kind = KINDS.get(element.model)
        if kind is None:
            continue
        if len(element.nodes) != 4:
            raise SaturationError(f"{source}:{element.line}: {element.name} has {len(element.nodes)} nodes, "
                                  f"an {element.model} has four")
        drain, gate, source_net, bulk = map(base_net, element.nodes)
        for name in names:
            want_kind, want_drain, want_gate, want_source, want_bulk, role = ota.DEVICES[name]
            want_drain, want_gate, want_source, want_bulk = map(net_of, (want_drain, want_gate, want_source,
                                                                         want_bulk))
            # an extracted finger may have its drain and source the other way round
            if (kind, gate, bulk) == (want_kind, want_gate, want_bulk) and \
                    {drain, source_net} == {want_drain, want_source}:
                found[name].append(Device(name, role, element.name, element.model))
    missing = [f"{name} ({ota.DEVICES[name][5]})" for name, devices in found.items() if not devices]
    if missing:
        raise SaturationError(f"{source}: the OTA has no {', '.join(missing)}")
    return [device for name in names for device in found[name]]


def instance_of(cell, model, source, where):
    """The one element of a subcircuit (or the top level) that instantiates model."""
    names = [element.name for element in cell.elements if element.model == model]
    if len(names) != 1:
        raise SaturationError(f"{source}: {where} has {len(names)} instances of {model}, expected one")
    return names[0].lower()


def probe_circuit(path=PROBE):
    """The probe bench's circuit, from below its title to its control block."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SaturationError(f"{path}: cannot read the probe bench ({error})") from None
    lines = text.splitlines(keepends=True)
    body = "".join(lines[1:])
    if not re.search(r"^\.control\b", body, re.M):
        raise SaturationError(f"{path}: no .control block")
    return body[:re.search(r"^\.control\b", body, re.M).start()]


@dataclass
class Circuit:
    """The devices and the path to the OTA inside the probe bench, for one netlist."""
    netlist: Path
    devices: list
    path: str
    flat: bool = False

    def vectors(self):
        return [device.vector(self.path, quantity) for device in self.devices for quantity in ("vds", "vdss")]


def circuit(netlist, probe=PROBE, names=ROLE_DEVICES):
    cells = read_netlist(netlist)
    devices = find_devices(cells, netlist, names)
    if "integrator" not in cells:
        raise SaturationError(f"{netlist}: no .subckt integrator")
    top = subcircuits(probe_circuit(probe), probe)[""]
    path = instance_of(top, "integrator", probe, "the probe bench")
    if not ota_view(cells, netlist)[2]:
        return Circuit(Path(netlist), devices, path, flat=True)
    path += "." + instance_of(cells["integrator"], "ota", netlist, "the integrator")
    return Circuit(Path(netlist), devices, path)


def inner_nets(body, work):
    """The bench's names of the OTA's inner nets, v(xdut.xota.x1), as the flat extracted
    integrator has them, v(xdut.xota_x1)."""
    if not work.flat:
        return body
    return re.sub(rf"\b({re.escape(work.path)})\.({OTA_INSTANCE})\.", r"\1.\2_", body, flags=re.I)


def parameter_names(text):
    names = []
    for line in text.splitlines():
        if line.strip().lower().startswith(".param"):
            names += [name.lower() for name in re.findall(r"(\w+)\s*=", line.strip()[6:])]
    return names


def corner_parameters(header, circuit_text):
    """The header's .param lines that set what the bench's circuit also sets, to follow it, since the
    last .param wins."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise SaturationError(f"{header}: cannot read the header ({error})") from None
    again = [line for line in text.splitlines() if line.strip().lower().startswith(".param")
             and set(parameter_names(line)) & set(parameter_names(circuit_text))]
    if not again:
        return []
    # ngspice forgets one of the last parameters for each one defined twice, so spares follow
    count = sum(len(parameter_names(line)) for line in again)
    return again + [".param " + " ".join(f"saturation_spare{n}=0" for n in range(count))]


def deck(title, header, work, probe, analyses):
    """A deck of the probe bench's circuit around the netlist, with the analyses' control lines."""
    vectors = work.vectors() + ["v(sump)", "v(sumn)"]
    body = inner_nets(probe_circuit(probe).rstrip("\n"), work)
    lines = [title,
             f".include {Path(header).resolve()}",
             f".include {work.netlist.resolve()}",
             body,
             *corner_parameters(header, body),
             ".csparam clock_high={vdd}",
             *(".save " + " ".join(vectors[i:i + 8]) for i in range(0, len(vectors), 8)),
             ".control",
             "set filetype=binary"]
    return "\n".join(lines + analyses + [".endc", ".end"]) + "\n"


def state_lines(state):
    return [f"alter {source} dc = {'const.clock_high' if level == 'high' else level}"
            for source, level in STATES[state].items()]


def states_deck(header, work, probe=PROBE):
    analyses = []
    for state in STATES:
        # after destroy all, a failed op cannot leave the last state's vectors to be written again
        analyses += state_lines(state) + ["op", f"write {state}.raw", "destroy all"]
    return deck("Saturation margins of the OTA in the integrator's static loop states", header, work, probe,
                analyses)


def span_deck(header, work, probe=PROBE):
    start, stop, step = SWEEP_V
    analyses = state_lines("ph2") + [f"dc vcmi {start} {stop} {step}", "write span.raw", "destroy all"]
    return deck("Saturated input span of the OTA, VCMI swept in the integrator's PH2 state", header, work,
                probe, analyses)


def run_ngspice(text, folder, name):
    """Run a deck in folder on one thread; returns the CPU seconds of the run. Raises on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    # under signoff its own start file loads the OSDI models; elsewhere the project's does
    if not os.environ.get("SPICE_USERINIT_DIR"):
        spice.start_file(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
    except OSError as error:
        raise spice.SimulationError(f"cannot start ngspice ({error})") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = folder / f"{name}.log"
    log.write_text(done.stdout)
    if done.returncode != 0 or FAILURE.search(done.stdout):
        raise spice.SimulationError(f"ngspice failed in {folder}, see {log}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def read_vectors(path, names, points=None):
    """The named vectors of a raw file, each finite and all of one length."""
    raw = spice.read_raw(path)
    # ngspice writes a device's quantity as v(@n...[vds]) or i(@n...[ids])
    plain = {re.sub(r"^[vi]\((@.*)\)$", r"\1", name).lower(): values for name, values in raw.items()}
    vectors = {}
    for name in names:
        key = name.lower()
        if key not in plain:
            raise SaturationError(f"{path}: no vector {name}")
        values = plain[key]
        if values.size == 0 or not all(math.isfinite(value) for value in values):
            raise SaturationError(f"{path}: {name} is empty or not finite")
        if points is not None and values.size != points:
            raise SaturationError(f"{path}: {name} has {values.size} points, expected {points}")
        vectors[name] = values
    return vectors


def margins(vectors, work, index=0):
    """|VDS| - VDSsat of every device at one point, with |VDS| and VDSsat."""
    found = {}
    for device in work.devices:
        vds = abs(float(vectors[device.vector(work.path, "vds")][index]))
        vdss = float(vectors[device.vector(work.path, "vdss")][index])
        if not vdss > 0:
            raise SaturationError(f"{device.label()}: VDSsat of {vdss} V")
        found[device.label()] = (vds - vdss, vds, vdss)
    return found


def least(values):
    """The name and value of the least of named numbers."""
    if not values:
        raise SaturationError("nothing to take the least of")
    name = min(values, key=values.get)
    return name, values[name]


def state_margins(folder, work):
    """Each state's margins by device, from the raw files of the states' run."""
    names = work.vectors()
    return {state: margins(read_vectors(Path(folder) / f"{state}.raw", names, points=1), work)
            for state in STATES}


def summary(by_state):
    """Figures and text lines: the least margin of each state and overall, and where each sits."""
    figures, lines, where = {}, [], {}
    for state, by_device in by_state.items():
        device, margin = least({label: values[0] for label, values in by_device.items()})
        _, vds, vdss = by_device[device]
        figures[f"sat_margin_{state}_v"] = margin
        where[state] = device
        lines.append(f"{state}: least margin {margin:.4f} V at {device}, |VDS| {vds:.4f} V, VDSsat {vdss:.4f} V")
    state, margin = least({state: figures[f"sat_margin_{state}_v"] for state in by_state})
    figures["sat_margin_v"] = margin
    lines.append(f"least margin of all states {margin:.4f} V, {state} state, {where[state]}")
    return figures, lines


def run_states(header, netlist, folder, probe=PROBE):
    work = circuit(netlist, probe, STATE_DEVICES)
    folder = Path(folder)
    for state in STATES:
        (folder / f"{state}.raw").unlink(missing_ok=True)
    seconds = run_ngspice(states_deck(header, work, probe), folder, "states")
    figures, lines = summary(state_margins(folder, work))
    return figures, lines + [f"ngspice CPU time {seconds:.1f} s"]


def saturated_span(levels, least_margins, limit=MARGIN_V):
    """The span of levels over which the least margin holds at or above limit: the run of points
    around the best one, each end interpolated to where the margin crosses the limit. The levels
    rise along the sweep."""
    if len(levels) != len(least_margins) or len(levels) < 3:
        raise SaturationError(f"a sweep of {len(levels)} levels and {len(least_margins)} margins")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise SaturationError("the summing-node level does not rise along the sweep")
    best = max(range(len(levels)), key=lambda i: least_margins[i])
    if least_margins[best] < limit:
        # no level keeps every device saturated: the span shrinks to the best point
        return levels[best], levels[best]

    def crossing(inside, outside):
        a, b = least_margins[inside], least_margins[outside]
        return levels[inside] + (levels[outside] - levels[inside]) * (a - limit) / (a - b)

    low = best
    while low > 0 and least_margins[low - 1] >= limit:
        low -= 1
    high = best
    while high < len(levels) - 1 and least_margins[high + 1] >= limit:
        high += 1
    if low == 0 or high == len(levels) - 1:
        raise SaturationError(f"the span reaches the end of the sweep at {levels[low if low == 0 else high]:.3f} V; "
                              "widen the sweep")
    return crossing(low, low - 1), crossing(high, high + 1)


def span_margin(sum_low, sum_high, span_low, span_high):
    """The lesser distance of the settled summing-node levels inside the span's ends."""
    return min(sum_low - span_low, span_high - sum_high)


def sweep_margins(path, work):
    """Summing-node level, least margin and the device that sets it, at each point of the sweep."""
    names = work.vectors() + ["v(sump)", "v(sumn)"]
    vectors = read_vectors(path, names)
    points = {values.size for values in vectors.values()}
    if len(points) != 1:
        raise SaturationError(f"{path}: vectors of unequal length")
    count = points.pop()
    levels, least_margins, devices = [], [], []
    for i in range(count):
        device, margin = least({label: values[0] for label, values in margins(vectors, work, i).items()})
        levels.append(float(vectors["v(sump)"][i] + vectors["v(sumn)"][i]) / 2)
        least_margins.append(margin)
        devices.append(device)
    return levels, least_margins, devices


def settled_levels(log):
    """sum_low_v and sum_high_v as the settling bench printed them."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise SaturationError(f"{log}: cannot read the settling bench's output ({error})") from None
    found = {}
    for name in ("sum_low_v", "sum_high_v"):
        values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise SaturationError(f"{log}: {len(values)} lines of {name}, expected one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise SaturationError(f"{log}: unparsed {name} = {values[0]}") from None
        if not math.isfinite(found[name]):
            raise SaturationError(f"{log}: {name} = {values[0]}")
    if found["sum_low_v"] > found["sum_high_v"]:
        raise SaturationError(f"{log}: sum_low_v above sum_high_v")
    return found["sum_low_v"], found["sum_high_v"]


def deck_header(deck_path, folder):
    """The models, options, temperature and parameters of a deck that signoff ran, as a header file:
    the lines between its title and its .include of the cells."""
    try:
        lines = Path(deck_path).read_text().splitlines()
    except OSError as error:
        raise SaturationError(f"{deck_path}: cannot read the deck signoff ran ({error})") from None
    end = next((i for i, line in enumerate(lines) if re.fullmatch(r"\.include\s+\S*cells\.spice", line.strip())),
               None)
    if end is None or end < 2:
        raise SaturationError(f"{deck_path}: no header before an .include of cells.spice")
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines[1:end]) + "\n")
    return path


def run_span(header, netlist, folder, log, probe=PROBE):
    work = circuit(netlist, probe)
    sum_low, sum_high = settled_levels(log)
    folder = Path(folder)
    (folder / "span.raw").unlink(missing_ok=True)
    seconds = run_ngspice(span_deck(header, work, probe), folder, "span")
    levels, least_margins, devices = sweep_margins(folder / "span.raw", work)
    span_low, span_high = saturated_span(levels, least_margins)
    figures = {"span_low_v": span_low, "span_high_v": span_high,
               "sum_span_margin_v": span_margin(sum_low, sum_high, span_low, span_high)}
    lines = [f"summing node settles from {sum_low:.4f} V to {sum_high:.4f} V; every margin at or above "
             f"{MARGIN_V} V from {span_low:.4f} V to {span_high:.4f} V"]
    if span_low == span_high:
        lines.append(f"no point of the sweep keeps every margin at {MARGIN_V} V; the span is its best point")
    else:
        below = max(i for i, level in enumerate(levels) if level < span_low)
        above = min(i for i, level in enumerate(levels) if level > span_high)
        lines.append(f"the low end is set by {devices[below]}, the high end by {devices[above]}")
    return figures, lines + [f"ngspice CPU time {seconds:.1f} s"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SaturationError(f"${name} is not set; give the path, or run under signoff")
    return value


def main(action, header=None, netlist=None, folder=None, log=None, out=print):
    """states: the command bench; span: the settling bench's post script."""
    netlist = netlist or environment("SIGNOFF_NETLIST")
    folder = Path(folder or environment("SIGNOFF_DIR"))
    if action == "states":
        figures, lines = run_states(header or environment("SIGNOFF_HEADER"), netlist, folder / "saturation")
    else:
        # signoff writes no header file for a deck's post script, so the deck it ran gives one
        work = folder / "span"
        figures, lines = run_span(header or deck_header(folder / "run.sp", work), netlist, work,
                                  log or folder / "run.log")
    for line in lines:
        out(line)
    for name, value in figures.items():
        out(f"{name} = {value:.5f}")
    return figures
