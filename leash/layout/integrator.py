"""Layout of the first integrator, drawn by KLayout from its netlist and the OTA's own layout.

Run as klayout -zz -r leash/layout/integrator.py -rd netlist=SPICE -rd ota=GDS -rd out=GDS. From the
bottom up stand the sixteen unit slices (each unit's gating and bottom-plate switches, NMOS and
PMOS in rings of their own), the capacitor array in its ring of dummies, a band of Metal5 bars
that joins the array to what lies above, the top-plate, summing and reset switches, and the OTA,
placed whole. The netlist is the one that leash writes from sizes.json, so layout and schematic
list the same devices.
"""

import os
import re
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from draw import TRACK, TRACK_PITCH, WIRE_END, Sheet  # noqa: E402
from rows import PIN_LENGTH, RING_GAP, TAP_WIDTH, WELL_MARGIN, DEVICE_GAP, EDGE, Part, Region, draw_regions, row_width  # noqa: E402

MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}

# capacitor array: rows of one net each, common-centroid in y, dummies all round
PITCH = 12 * TRACK_PITCH            # Metal5 plates 5.51 um, M5.e 0.24 um apart
ROW_PATTERN = ["CP", "CN", "FP", "FN", "FN", "FP", "CN", "CP"] * 2
COLUMNS = 4
PLATE = 600                         # the PCell's Metal5 beyond the MIM, MIM.c
TOP_INSET = 265                     # the PCell's TopMetal1 inside the MIM
RING_EXTENSION = 1200               # dummy ring's Metal5 outside the plates, for its TopVia1
TOP_NETS = {"CP": "TP", "CN": "TN", "FP": "SUMP", "FN": "SUMN"}
LINE_SLOTS = 11                     # Metal4 lines under one column

# band over the array, from the bottom
BAND = ["VSS", "VDD", "OUTP", "OUTN", "TP", "TN", "SUMP", "SUMN"]
BAR_PITCH = 1000
BAR_HEIGHT = 700                    # TopVia1 in Metal5, TV1.c
TOP_PAD = 1900                      # TopMetal1 around TopVia2, TV2.c
TOP_LINE = 2000                     # TopMetal2, TM2.a
TOP_LINE_PITCH = 4200

# OTA port: integrator net
OTA_NETS = {"INP": "SUMN", "INN": "SUMP", "SENP": "OUTP", "SENN": "OUTN", "VSS": "VSS", "VDD": "VDD",
            "OUTP": "OTAP", "OUTN": "OTAN", "VCMO": "VCMO", "IBIAS": "IBIAS"}
UNIT_ORDER = ["IDB", "NG", "IG", "NH", "IH", "SINP", "SRHP", "SRLP", "SINN", "SRHN", "SRLN"]
TOP_ORDER = ["STOPP", "SSUMP", "SRSTP", "SRSTN", "SSUMN", "STOPN"]
GAP = 1000
REGION_WIDTH = 68 * TRACK_PITCH - 240


def read_netlist(path):
    """Transistors and capacitors of the integrator subcircuit, the OTA left out."""
    devices, capacitors = [], []
    with open(path) as file:
        for line in file:
            words = line.split()
            if not words or not words[0].startswith("X") or words[0] == "XOTA":
                continue
            values = dict(word.split("=", 1) for word in words if "=" in word)
            name = words[0][1:]
            if "cap_cmim" in words:
                capacitors.append({"name": name, "top": words[1], "bottom": words[2],
                                   "m": int(values.get("m", "1")), "side_um": float(values["w"].rstrip("u"))})
                continue
            model = words[5]
            if model not in MODELS:
                raise ValueError(f"{path}: unknown model {model} in {line.strip()}")
            devices.append({"name": name, "kind": MODELS[model], "d": words[1], "g": words[2], "s": words[3],
                            "b": words[4], "w_um": float(values["w"].rstrip("u")),
                            "l_um": float(values["l"].rstrip("u")), "ng": int(values["ng"])})
    if not devices or not capacitors:
        raise ValueError(f"{path}: no devices or no capacitors read")
    return devices, capacitors


def unit_of(name):
    match = re.match(r"^(IDB|NG|IG|NH|IH)(\d+)", name) or re.match(r"^(SIN|SRH|SRL)[PN](\d+)", name)
    return int(match.group(2)) if match else None


def order_key(name, order):
    for index, prefix in enumerate(order):
        if re.sub(r"\d+", "", name).startswith(prefix):
            return (index, name)
    raise ValueError(f"device {name} has no place in the row order")


def pack(parts, width):
    rows = []
    for part in parts:
        if rows and row_width(rows[-1] + [part]) <= width - 2 * EDGE:
            rows[-1].append(part)
        else:
            rows.append([part])
    return rows


def regions_of(sheet, devices, order):
    """An NMOS region below a PMOS region, each of its devices in order."""
    regions = []
    for kind, supply in (("nmos", "VSS"), ("pmos", "VDD")):
        chosen = [device for device in devices if device["kind"] == kind]
        if not chosen:
            continue
        chosen.sort(key=lambda device: order_key(device["name"], order))
        parts = [Part(sheet, device) for device in chosen]
        regions.append(Region(kind, pack(parts, REGION_WIDTH), supply))
    return regions


class Array:
    """The unit capacitor array: where each unit sits, and its Metal4 line."""

    def __init__(self, capacitors, left, bottom):
        self.left = left            # MIM lower left of column 0, row 0 (dummies)
        self.bottom = bottom
        self.side = None
        singles = {"TP": [], "TN": []}
        feedback = {}
        for capacitor in capacitors:
            side = round(capacitor["side_um"] * 1000)
            if self.side not in (None, side):
                raise ValueError("unit capacitors of more than one size")
            self.side = side
            if capacitor["m"] == 1:
                singles[capacitor["top"]].append(capacitor)
            else:
                feedback[capacitor["top"]] = capacitor
        rows = len(ROW_PATTERN)
        for kind in ("CP", "CN"):
            count = len(singles[TOP_NETS[kind]])
            if count != ROW_PATTERN.count(kind) * COLUMNS:
                raise ValueError(f"{count} units on {TOP_NETS[kind]}, the array holds {ROW_PATTERN.count(kind) * COLUMNS}")
        for kind in ("FP", "FN"):
            if feedback[TOP_NETS[kind]]["m"] != ROW_PATTERN.count(kind) * COLUMNS:
                raise ValueError(f"Cf on {TOP_NETS[kind]} is not {ROW_PATTERN.count(kind) * COLUMNS} units")

        # (row, column): top net, bottom net; rows and columns count the dummies
        self.units = {}
        taken = {"CP": 0, "CN": 0}
        for row, kind in enumerate(ROW_PATTERN, start=1):
            for column in range(1, COLUMNS + 1):
                if kind in taken:
                    capacitor = singles[TOP_NETS[kind]][taken[kind]]
                    taken[kind] += 1
                    self.units[(row, column)] = (capacitor["top"], capacitor["bottom"])
                else:
                    capacitor = feedback[TOP_NETS[kind]]
                    self.units[(row, column)] = (capacitor["top"], capacitor["bottom"])
        self.rows = rows + 2
        self.columns = COLUMNS + 2

    def mim(self, row, column):
        return self.left + column * PITCH, self.bottom + row * PITCH

    def slot(self, column, index):
        return self.left - TRACK_PITCH // 2 + column * PITCH + index * TRACK_PITCH

    @property
    def plates(self):
        """Box of all Metal5 plates."""
        x, y = self.mim(0, 0)
        right, top = self.mim(self.rows - 1, self.columns - 1)
        return pya.Box(x - PLATE, y - PLATE, right + self.side + PLATE, top + self.side + PLATE)


def line(sheet, layer, x, first, second, width=TRACK):
    """A vertical wire that ends WIRE_END past both of its vias."""
    sheet.box(layer, x - width // 2, min(first, second) - WIRE_END, x + width // 2, max(first, second) + WIRE_END)


def via3(sheet, x, y):
    sheet.square("Via3", x, y, 190)


def via4(sheet, x, y):
    sheet.square("Via4", x, y, 190)
    sheet.square("Metal4", x, y, TRACK)
    sheet.square("Metal5", x, y, TRACK)


def draw_array(sheet, array):
    """Units, their top-plate bars and collectors, and the dummy ring.

    Returns the TopMetal2 collectors as {net: (x, lowest TopVia2)}.
    """
    side = f"{array.side / 1000:g}u"
    cmim = sheet.pcell("cmim", {"w": side, "l": side})
    for row in range(array.rows):
        for column in range(array.columns):
            sheet.place(cmim, pya.Trans(*array.mim(row, column)))

    # top plates: a TopMetal1 bar a row, a TopMetal2 collector a net
    middle = (array.mim(1, 1)[0] + array.mim(1, COLUMNS)[0] + array.side) // 2
    collectors = {net: [middle + offset * TOP_LINE_PITCH // 2, None]
                  for net, offset in (("TP", -3), ("SUMP", -1), ("SUMN", 1), ("TN", 3))}
    for row in range(1, array.rows - 1):
        left, y = array.mim(row, 1)
        right = array.mim(row, COLUMNS)[0] + array.side
        sheet.box("TopMetal1", left + TOP_INSET, y + TOP_INSET, right - TOP_INSET, y + array.side - TOP_INSET)
        collector = collectors[array.units[(row, 1)][0]]
        centre = y + array.side // 2
        sheet.square("TopVia2", collector[0], centre, 900)
        collector[1] = centre if collector[1] is None else min(collector[1], centre)

    # dummy ring: plates joined on Metal5, top plates on TopMetal1, shorted by TopVia1 outside the plates
    plates = array.plates
    first_left, first_bottom = array.mim(1, 1)
    last_right, last_top = array.mim(array.rows - 2, array.columns - 2)
    real = pya.Box(first_left - PLATE - 250, first_bottom - PLATE - 250,
                   last_right + array.side + PLATE + 250, last_top + array.side + PLATE + 250)
    ring = pya.Region(plates.enlarged(RING_EXTENSION, RING_EXTENSION)) - pya.Region(real)
    sheet.cell.shapes(sheet.layer("Metal5")).insert(ring)
    corner_left, corner_bottom = array.mim(0, 0)
    corner_right, corner_top = array.mim(array.rows - 1, array.columns - 1)
    outer = pya.Box(plates.left - 1300, corner_bottom + TOP_INSET,
                    plates.right + 1300, corner_top + array.side - TOP_INSET)
    hole = pya.Box(corner_left + array.side - TOP_INSET, corner_bottom + array.side - TOP_INSET,
                   corner_right + TOP_INSET, corner_top + TOP_INSET)
    sheet.cell.shapes(sheet.layer("TopMetal1")).insert(pya.Region(outer) - pya.Region(hole))
    for x in (plates.left - PLATE, plates.right + PLATE):
        for row in range(array.rows):
            sheet.square("TopVia1", x, array.mim(row, 0)[1] + array.side // 2, 420)
    return {net: tuple(value) for net, value in collectors.items()}


def line_slots(array, avoid):
    """Metal4 slot of each bottom plate net in each column: Cs units first, then OUTP and OUTN
    on slots that no wire leaving the band upwards takes."""
    slots = {}
    for column in range(1, COLUMNS + 1):
        nets = [array.units[(row, column)][1] for row in range(1, array.rows - 1)]
        singles = [net for net in nets if net not in ("OUTP", "OUTN")]
        for index, net in enumerate(singles):
            slots[(column, net)] = array.slot(column, index)
        spare = [array.slot(column, index) for index in range(len(singles), LINE_SLOTS)]
        spare = [x for x in spare if x not in avoid]
        if len(spare) < 2:
            raise ValueError(f"column {column}: no two slots for OUTP and OUTN")
        slots[(column, "OUTP")], slots[(column, "OUTN")] = spare[-2], spare[-1]
    return slots


def read_ota(sheet, path):
    """The OTA's layout as a subcell without its labels, and its port boxes."""
    source = pya.Layout()
    source.read(path)
    top = source.top_cell()
    cell = sheet.layout.create_cell("integrator_ota")
    cell.copy_tree(top)
    ports = {}
    for index in source.layer_indexes():
        info = source.get_info(index)
        if info.datatype == 25:
            for shape in top.shapes(index).each():
                if shape.is_text():
                    ports[shape.text.string] = shape.text.trans.disp
    for index in sheet.layout.layer_indexes():
        if sheet.layout.get_info(index).datatype in (2, 25):
            cell.shapes(index).clear()
    missing = set(OTA_NETS) - set(ports)
    if missing:
        raise ValueError(f"{path}: no label for OTA ports {sorted(missing)}")
    return cell, top.bbox(), ports


def pin(sheet, name, metal, x, y):
    """A port's pin and label on a wire of TRACK width through (x, y)."""
    sheet.port(name, metal, pya.Box(x - TRACK // 2, y - PIN_LENGTH // 2, x + TRACK // 2, y + PIN_LENGTH // 2))


def main(netlist_path, ota_path, out_path):
    devices, capacitors = read_netlist(netlist_path)
    sheet = Sheet("integrator")
    ota_cell, ota_box, ota_ports = read_ota(sheet, ota_path)

    # x frame: slots on the TRACK_PITCH grid from 0, the OTA's own slots on it too
    array = Array(capacitors, TRACK_PITCH // 2, 0)
    width = REGION_WIDTH
    overall_left = array.plates.left - RING_EXTENSION
    overall_right = array.plates.right + RING_EXTENSION
    ota_x = overall_left + (overall_right - overall_left - ota_box.width()) // 2
    offset = (ota_ports["INP"].x + ota_x) % TRACK_PITCH
    ota_x -= offset
    ota_x_of = {port: point.x + ota_x for port, point in ota_ports.items()}
    upward = {OTA_NETS[port]: x for port, x in ota_x_of.items() if OTA_NETS[port] in BAND}

    # bottom-plate lines and the band's wires
    slots = line_slots(array, set(upward.values()))
    fixed_slices = {"VSS": 2 * TRACK_PITCH, "VDD": 4 * TRACK_PITCH}
    for (column, net), x in slots.items():
        if net not in ("OUTP", "OUTN"):
            fixed_slices[net] = x
    downward = {net: [x for (column, other), x in slots.items() if other == net] for net in ("OUTP", "OUTN")}
    downward["VSS"] = [fixed_slices["VSS"]]
    downward["VDD"] = [fixed_slices["VDD"]]
    taken = {x for xs in downward.values() for x in xs} | set(upward.values())
    collectors_x = {net: (array.mim(1, 1)[0] + array.mim(1, COLUMNS)[0] + array.side) // 2 + offset_ * TOP_LINE_PITCH // 2
                    for net, offset_ in (("TP", -3), ("SUMP", -1), ("SUMN", 1), ("TN", 3))}
    for net in ("TP", "TN"):
        free = [TRACK_PITCH * index for index in range(1, width // TRACK_PITCH) if TRACK_PITCH * index not in taken]
        upward[net] = min(free, key=lambda x: abs(x - collectors_x[net]))
        taken.add(upward[net])

    # unit slices, unit 0 nearest the array
    units = {}
    for device in devices:
        unit = unit_of(device["name"])
        if unit is not None:
            units.setdefault(unit, []).append(device)
    others = [device for device in devices if unit_of(device["name"]) is None]
    units[max(units)] += [device for device in others if device["name"].startswith("IPH1")]
    top_devices = [device for device in others if not device["name"].startswith("IPH1")]
    slice_regions = []
    for unit in sorted(units, reverse=True):
        slice_regions += regions_of(sheet, units[unit], UNIT_ORDER + ["IPH"])
    slice_ports = ["INP", "INN", "REFP", "REFN", "PH1", "PH2", "VDD", "VSS"] + [f"D{i}" for i in sorted(units)]
    slice_trunks, slices_top = draw_regions(sheet, slice_regions, width, 0, slice_ports, fixed_slices)
    for net in slice_ports:
        x, low, _ = slice_trunks[net]
        pin(sheet, net, "Metal3", x, low + PIN_LENGTH // 2)

    # capacitor array over the slices
    array.bottom = slices_top + GAP + RING_EXTENSION + PLATE
    collectors = draw_array(sheet, array)
    for (row, column), (top, bottom) in array.units.items():
        x = slots[(column, bottom)]
        y = array.mim(row, column)[1] - PLATE // 2
        via4(sheet, x, y)
        if bottom in ("OUTP", "OUTN"):
            continue
        _, _, high = slice_trunks[bottom]
        via3(sheet, x, high - WIRE_END)
        line(sheet, "Metal4", x, high - WIRE_END, y)

    # band: a Metal5 bar a net, joining the wires from below to those going up
    band_bottom = array.plates.top + RING_EXTENSION + GAP
    bar_y = {net: band_bottom + BAR_HEIGHT // 2 + BAR_PITCH * index for index, net in enumerate(BAND)}
    reach = {net: [] for net in BAND}
    for net in ("VSS", "VDD"):
        x, _, high = slice_trunks[net]
        via3(sheet, x, high - WIRE_END)
        line(sheet, "Metal4", x, high - WIRE_END, bar_y[net])
        via4(sheet, x, bar_y[net])
        reach[net].append(x)
    # the dummy ring on VSS
    via4(sheet, fixed_slices["VSS"], array.mim(0, 0)[1] + array.side // 2)
    for (row, column), (top, bottom) in array.units.items():
        if bottom in ("OUTP", "OUTN"):
            x = slots[(column, bottom)]
            line(sheet, "Metal4", x, array.mim(row, column)[1] - PLATE // 2, bar_y[bottom])
            if x not in reach[bottom]:
                via4(sheet, x, bar_y[bottom])
                reach[bottom].append(x)
    for net, (x, lowest) in collectors.items():
        y = bar_y[net]
        sheet.box("TopMetal2", x - TOP_LINE // 2, lowest - TOP_LINE // 2, x + TOP_LINE // 2, y + TOP_LINE // 2)
        sheet.square("TopVia2", x, y, 900)
        sheet.square("TopMetal1", x, y, TOP_PAD)
        sheet.square("TopVia1", x, y, 420)
        sheet.square("Metal5", x, y, 620)
        reach[net].append(x)
    for net, x in upward.items():
        via4(sheet, x, bar_y[net])
        reach[net].append(x)
    for net, xs in reach.items():
        y = bar_y[net]
        sheet.box("Metal5", min(xs) - 310, y - BAR_HEIGHT // 2, max(xs) + 310, y + BAR_HEIGHT // 2)
    band_top = bar_y[BAND[-1]] + BAR_HEIGHT // 2 + GAP

    # top-plate, summing and reset switches
    top_regions = regions_of(sheet, top_devices, TOP_ORDER)
    fixed_top = {net: upward[net] for net in ("VSS", "OUTP", "OUTN", "TP", "TN", "SUMP", "SUMN")}
    top_ports = ["VCMI", "PH1E", "PH2E", "RST"]
    top_trunks, switches_top = draw_regions(sheet, top_regions, width, band_top, top_ports, fixed_top)
    for net in top_ports:
        x, _, high = top_trunks[net]
        pin(sheet, net, "Metal3", x, high - PIN_LENGTH // 2)

    # the OTA, placed whole, and the wires up to its ports
    ota_y = switches_top + GAP - ota_box.bottom
    sheet.place(ota_cell, pya.Trans(ota_x - ota_box.left, ota_y))
    for port, net in OTA_NETS.items():
        x = ota_x_of[port] - ota_box.left
        y = ota_ports[port].y + ota_y
        via3(sheet, x, y)
        if net in upward:
            start = bar_y[net]
            line(sheet, "Metal4", x, start, y)
            if net in top_trunks:
                via3(sheet, x, top_trunks[net][2] - WIRE_END)
            if net in ("SUMP", "SUMN", "OUTP", "OUTN"):
                pin(sheet, net, "Metal4", x, band_top - GAP // 2)
        else:
            line(sheet, "Metal4", x, y - PIN_LENGTH // 2, y + PIN_LENGTH // 2)
            pin(sheet, net, "Metal4", x, y)
    for net in ("TP", "TN"):
        x, _, high = top_trunks[net]
        via3(sheet, x, high - WIRE_END)
        line(sheet, "Metal4", x, bar_y[net], high - WIRE_END)

    origin = sheet.cell.bbox()
    sheet.cell.transform(pya.Trans(-origin.left, -origin.bottom))
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    sheet.write(out_path)
    size = sheet.cell.dbbox()
    print(f"integrator: {size.width():.2f} x {size.height():.2f} um, {len(devices)} devices and "
          f"{sum(capacitor['m'] for capacitor in capacitors)} units besides the OTA")


main(netlist, ota, out)  # noqa: F821, set by -rd netlist=... -rd ota=... -rd out=...
