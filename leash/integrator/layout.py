"""Layout of the first integrator, drawn by KLayout from its netlist and the OTA's own layout.

Run as klayout -zz -r leash/integrator/layout.py -rd netlist=SPICE -rd ota=GDS -rd out=GDS. From the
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
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "layout"))

from draw import TRACK, TRACK_PITCH, WIRE_END, Sheet, via3, via4  # noqa: E402
from rows import PIN_LENGTH, Part, Region, draw_regions, outer_margin, pack  # noqa: E402
from schematic import read_netlist  # noqa: E402

# capacitor array: rows of one net each, common-centroid in y, dummies all round
PLATE_SPACE = 250                   # between Metal5 plates, M5.e
# the upper half is the lower one turned over with P and N exchanged, so that each side's rows
# meet the dummy ring and the array's surroundings alike; every group's rows sum to 34
ROW_PATTERN = ["CP", "CN", "FN", "FP", "FP", "FN", "CN", "CP", "CN", "CP", "FP", "FN", "FN", "FP", "CP", "CN"]
COLUMNS = 4
PLATE = 600                         # the PCell's Metal5 beyond the MIM, MIM.c
TOP_INSET = 265                     # the PCell's TopMetal1 inside the MIM
RING_EXTENSION = 1200               # dummy ring's Metal5 outside the plates, for its TopVia1
TOP_NETS = {"CP": "TP", "CN": "TN", "FP": "SUMP", "FN": "SUMN"}

# band over the array and band under the OTA, from the bottom
BAND = ["OUTP", "OUTN", "TP", "TN", "SUMP", "SUMN"]
JOGS = ["VSS", "VDD", "OUTP", "OUTN", "SUMP", "SUMN"]
# TopMetal2 collectors from the array's middle, each side's pair apart from the other's
COLLECTORS = {"TP": -7000, "SUMP": -3000, "SUMN": 3000, "TN": 7000}
# Cf rows' bottom plates reach the band through one Metal4 line each, in an outer column
OUT_COLUMNS = {"OUTP": 1, "OUTN": COLUMNS}
BAR_PITCH = 1000
BAR_HEIGHT = 700                    # TopVia1 in Metal5, TV1.c
TOP_PAD = 1900                      # TopMetal1 around TopVia2, TV2.c
TOP_LINE = 2000                     # TopMetal2, TM2.a

# OTA port: integrator net
OTA_NETS = {"INP": "SUMN", "INN": "SUMP", "SENP": "OUTP", "SENN": "OUTN", "VSS": "VSS", "VDD": "VDD",
            "OUTP": "OTAP", "OUTN": "OTAN", "VCMO": "VCMO", "IBIAS": "IBIAS"}
UNIT_ORDER = ["IDB", "NG", "IG", "NH", "IH", "SINP", "SRHP", "SRLP", "SINN", "SRHN", "SRLN"]
TOP_ORDER = ["STOPP", "SSUMP", "SRSTP", "SRSTN", "SSUMN", "STOPN"]
GAP = 1000
PAD = 600                           # Metal3 and Metal4 of a via stack, Mn.d's area and the endcaps


def unit_of(name):
    match = re.match(r"^(IDB|NG|IG|NH|IH)(\d+)", name) or re.match(r"^(SIN|SRH|SRL)[PN](\d+)", name)
    return int(match.group(2)) if match else None


def order_key(name, order):
    for index, prefix in enumerate(order):
        if re.sub(r"\d+", "", name).startswith(prefix):
            return (index, name)
    raise ValueError(f"device {name} has no place in the row order")


def regions_of(sheet, devices, order, width):
    """An NMOS region below a PMOS region, each of its devices in order."""
    regions = []
    for kind, supply in (("nmos", "VSS"), ("pmos", "VDD")):
        chosen = [device for device in devices if device["kind"] == kind]
        if not chosen:
            continue
        chosen.sort(key=lambda device: order_key(device["name"], order))
        parts = [Part(sheet, device) for device in chosen]
        regions.append(Region(kind, pack(parts, width), supply))
    return regions


class Array:
    """The unit capacitor array: where each unit sits, and its bottom-plate line."""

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

        # column pitch on the slot grid; the lines that fit under one plate
        plate = self.side + 2 * PLATE
        self.pitch = TRACK_PITCH * -(-(plate + PLATE_SPACE) // TRACK_PITCH)
        self.line_slots = (self.side + PLATE + TRACK_PITCH // 2 - 100) // TRACK_PITCH + 1

    def mim(self, row, column):
        return self.left + column * self.pitch, self.bottom + row * self.pitch

    def slot(self, column, index):
        return self.left - TRACK_PITCH // 2 + column * self.pitch + index * TRACK_PITCH

    @property
    def plates(self):
        """Box of all Metal5 plates."""
        x, y = self.mim(0, 0)
        right, top = self.mim(self.rows - 1, self.columns - 1)
        return pya.Box(x - PLATE, y - PLATE, right + self.side + PLATE, top + self.side + PLATE)


def draw_array(sheet, array):
    """Units, their top-plate bars and collectors, the Cf rows' joined plates, and the dummy ring.

    Returns the TopMetal2 collectors as {net: (x, lowest TopVia2)}.
    """
    side = f"{array.side / 1000:g}u"
    cmim = sheet.pcell("cmim", {"w": side, "l": side})
    for row in range(array.rows):
        for column in range(array.columns):
            sheet.place(cmim, pya.Trans(*array.mim(row, column)))

    # top plates: a TopMetal1 bar a row, a TopMetal2 collector a net
    middle = (array.mim(1, 1)[0] + array.mim(1, COLUMNS)[0] + array.side) // 2
    collectors = {net: [middle + offset, None] for net, offset in COLLECTORS.items()}
    for row in range(1, array.rows - 1):
        left, y = array.mim(row, 1)
        right = array.mim(row, COLUMNS)[0] + array.side
        sheet.box("TopMetal1", left + TOP_INSET, y + TOP_INSET, right - TOP_INSET, y + array.side - TOP_INSET)
        top, bottom = array.units[(row, 1)]
        collector = collectors[top]
        centre = y + array.side // 2
        sheet.square("TopVia2", collector[0], centre, 900)
        collector[1] = centre if collector[1] is None else min(collector[1], centre)
        if bottom in OUT_COLUMNS:
            sheet.box("Metal5", left - PLATE, y - PLATE, right + PLATE, y + array.side + PLATE)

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


def line_slots(array):
    """Slot of each Cs unit's bottom-plate line in its column, and of the Cf rows' Metal4 line in
    its outer column.

    A column's P units take the slots on one side and its N units those on the other, three slots
    apart, with the Cf line of an outer column in the middle one, and neighbouring columns face
    each other with the same side. In PH1 every plate of a side joins its input line, so a line's
    coupling to its own side's lines costs the column nothing, while one to the other side's lines
    kicks both inputs. A unit's P and N lines lie mirrored about the gap, so that one unit faces
    itself across it, and the four units of each group of four in the code take the four places
    of a side, one in each column, so that the wiring loads the code's first units as it loads its
    last. The units that face themselves across the gap are 0, 7, 10 and 13: two in each half of
    the code, and none of the last two, which a full-signal pixel (codes 14 and 15) would leave
    at the other reference from the rest, where their P-to-N coupling kicks the inputs hardest.
    """
    slots = {}
    for column in range(1, COLUMNS + 1):
        nets = [array.units[(row, column)][1] for row in range(1, array.rows - 1)]
        singles = [net for net in nets if net not in OUT_COLUMNS]
        sides = {side: [net for net in singles if net.startswith("B" + side)] for side in "PN"}
        count = len(sides["P"])
        if len(sides["N"]) != count or 2 * count != len(singles):
            raise ValueError(f"column {column}: bottom plates {singles} are not P and N pairs")
        if 2 * count + 3 > array.line_slots:
            raise ValueError(f"column {column}: {2 * count + 3} slots needed, {array.line_slots} under the plates")
        first, second = ("P", "N") if column % 2 else ("N", "P")
        for side, base, step in ((first, 0, 1), (second, 2 * count + 2, -1)):
            for net in sides[side]:
                place = (unit_number(net) // COLUMNS + column + 2) % count
                slots[(column, net)] = array.slot(column, base + step * place)
        for net, outer in OUT_COLUMNS.items():
            if outer == column:
                slots[(column, net)] = array.slot(column, count + 1)
    return slots


def unit_number(net):
    return int(re.sub(r"\D", "", net))


def read_ota(sheet, path):
    """The OTA's layout as a subcell without its labels, its port points and its trunks' lower ends."""
    source = pya.Layout()
    source.read(path)
    top = source.top_cell()
    cell = sheet.layout.create_cell("integrator_ota")
    cell.copy_tree(top)
    metal3 = pya.Region(top.begin_shapes_rec(source.find_layer(30, 0))).merged()
    ports = {}
    for index in source.layer_indexes():
        info = source.get_info(index)
        if info.datatype != 25:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            trunks = [polygon.bbox() for polygon in metal3.each() if polygon.bbox().contains(point)]
            if info.layer != 30 or len(trunks) != 1:
                raise ValueError(f"{path}: port {shape.text.string} is not on one Metal3 trunk")
            ports[shape.text.string] = (point, trunks[0])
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


def bars(names, bottom):
    """y of each net's Metal5 bar in a band from bottom."""
    return {net: bottom + BAR_HEIGHT // 2 + BAR_PITCH * index for index, net in enumerate(names)}


def join(sheet, y, xs):
    sheet.box("Metal5", min(xs) - 310, y - BAR_HEIGHT // 2, max(xs) + 310, y + BAR_HEIGHT // 2)


class Wires:
    """Vertical Metal4 wires, each named by its net, so that two nets on one x that overlap are caught."""

    def __init__(self, sheet):
        self.sheet = sheet
        self.drawn = []

    def line(self, net, x, first, second):
        low, high = min(first, second) - WIRE_END, max(first, second) + WIRE_END
        self.sheet.box("Metal4", x - TRACK // 2, low, x + TRACK // 2, high)
        self.drawn.append((net, x, low, high))

    def check(self):
        for index, (net, x, low, high) in enumerate(self.drawn):
            for other, x2, low2, high2 in self.drawn[index + 1:]:
                if other != net and abs(x - x2) < TRACK_PITCH and low < high2 + 300 and low2 < high + 300:
                    raise ValueError(f"Metal4 wires of {net} and {other} meet at x = {x} nm")


def main(netlist_path, ota_path, out_path):
    devices, capacitors = read_netlist(netlist_path, skip=("XOTA",))
    sheet = Sheet("integrator")
    ota_cell, ota_box, ota_ports = read_ota(sheet, ota_path)

    # x frame: slots on the TRACK_PITCH grid from 0, the OTA's own slots on it too
    array = Array(capacitors, TRACK_PITCH // 2, 0)
    width = (array.plates.right + RING_EXTENSION - outer_margin("pmos")) // TRACK_PITCH * TRACK_PITCH
    overall_left = array.plates.left - RING_EXTENSION
    overall_right = array.plates.right + RING_EXTENSION
    ota_x = overall_left + (overall_right - overall_left - ota_box.width()) // 2
    ota_x -= (ota_ports["INP"][0].x + ota_x) % TRACK_PITCH

    # bottom-plate lines; the supplies run straight from the slices to the band under the OTA
    slots = line_slots(array)
    straight = {"VSS": 2 * TRACK_PITCH, "VDD": 4 * TRACK_PITCH}
    fixed_slices = dict(straight)
    for (column, net), x in slots.items():
        if net not in OUT_COLUMNS:
            fixed_slices[net] = x
    outs = {net: slots[(column, net)] for net, column in OUT_COLUMNS.items()}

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
        slice_regions += regions_of(sheet, units[unit], UNIT_ORDER + ["IPH"], width)
    slice_ports = ["INP", "INN", "REFP", "REFN", "PH1", "PH2", "VDD", "VSS"] + [f"D{i}" for i in sorted(units)]
    # no other trunk runs under a bottom-plate line, so that every line has the same surroundings
    lines_x = {x for net, x in fixed_slices.items() if net not in straight}
    slice_trunks, slices_top = draw_regions(sheet, slice_regions, width, 0, slice_ports, fixed_slices, lines_x)
    for net in slice_ports:
        x, low, _ = slice_trunks[net]
        pin(sheet, net, "Metal3", x, low + PIN_LENGTH // 2)

    # capacitor array over the slices. Each Cs unit's line runs from the foot of the slices,
    # whatever its slice, up to its plate: in PH1 a plate's wiring takes charge from the column
    # line as the plate comes back from REFP or REFN, and lines of unequal length load the code's
    # first units unlike its last, which the loop turns into an offset (DR-26). Above the plate
    # a line would only load the Cf line beside it. Under the array it runs on Metal2, not Metal4,
    # since it passes under the Cf rows, whose Metal5 is an output, and every femtofarad on the
    # outputs slows PH2 (DR-28).
    array.bottom = slices_top + GAP + RING_EXTENSION + PLATE
    collectors = draw_array(sheet, array)
    wires = Wires(sheet)
    step = slices_top + GAP // 2
    for (row, column), (top, bottom) in array.units.items():
        if bottom in OUT_COLUMNS:
            continue
        x = slots[(column, bottom)]
        y = array.mim(row, column)[1] - PLATE // 2
        _, _, high = slice_trunks[bottom]
        via4(sheet, x, y)
        via3(sheet, x, high - WIRE_END)
        wires.line(bottom, x, WIRE_END, step)
        for level, metals in ((y, ("Metal3", "Metal4")), (step, ("Metal3",))):
            for metal in metals:
                sheet.box(metal, x - TRACK // 2, level - PAD // 2, x + TRACK // 2, level + PAD // 2)
            via3(sheet, x, level)
            sheet.via2(x, level)
        sheet.box("Metal2", x - TRACK // 2, step - WIRE_END, x + TRACK // 2, y + WIRE_END)

    # top-plate, summing and reset switches over the band, their trunks clear of the lines through it
    band_bottom = array.plates.top + RING_EXTENSION + GAP
    bar_y = bars(BAND, band_bottom)
    band_top = bar_y[BAND[-1]] + BAR_HEIGHT // 2 + GAP
    top_regions = regions_of(sheet, top_devices, TOP_ORDER, width)
    top_ports = ["VCMI", "PH1E", "PH2E", "RST"]
    # clear of the array's lines and the supplies, and of the OTA's ports, whose wires leave the
    # band under the OTA upwards where the switches' wires arrive
    ota_ports_x = {ota_ports[port][0].x + ota_x - ota_box.left for port, net in OTA_NETS.items() if net in JOGS}
    blocked = set(outs.values()) | set(straight.values()) | ota_ports_x
    top_trunks, switches_top = draw_regions(sheet, top_regions, width, band_top, top_ports + BAND,
                                            {"VSS": straight["VSS"]}, blocked)
    for net in top_ports:
        x, _, high = top_trunks[net]
        pin(sheet, net, "Metal3", x, high - PIN_LENGTH // 2)

    # band: a Metal5 bar a net, from the Cf rows' lines and the collectors to the switches' trunks
    for net, x in outs.items():
        rows = [row for (row, column), (_, bottom) in array.units.items()
                if bottom == net and column == OUT_COLUMNS[net]]
        for row in rows:
            via4(sheet, x, array.mim(row, 0)[1] - PLATE // 2)
        wires.line(net, x, array.mim(min(rows), 0)[1] - PLATE // 2, bar_y[net])
        via4(sheet, x, bar_y[net])
    for net, (x, lowest) in collectors.items():
        y = bar_y[net]
        sheet.box("TopMetal2", x - TOP_LINE // 2, lowest - TOP_LINE // 2, x + TOP_LINE // 2, y + TOP_LINE // 2)
        sheet.square("TopVia2", x, y, 900)
        sheet.square("TopMetal1", x, y, TOP_PAD)
        sheet.square("TopVia1", x, y, 420)
        sheet.square("Metal5", x, y, 620)
    rising = {}
    for net in BAND:
        x, _, high = top_trunks[net]
        rising[net] = x
        via4(sheet, x, bar_y[net])
        via3(sheet, x, high - WIRE_END)
        join(sheet, bar_y[net], [outs[net] if net in outs else collectors[net][0], x])
        if net in ("TP", "TN"):
            wires.line(net, x, bar_y[net], high - WIRE_END)
    for net in ("SUMP", "SUMN", "OUTP", "OUTN"):
        pin(sheet, net, "Metal4", rising[net], band_top - GAP // 2)

    # supplies straight up from the slices, through the switches' ring tie
    for net, x in straight.items():
        _, _, high = slice_trunks[net]
        via3(sheet, x, high - WIRE_END)
        rising[net] = x
        bar_y[net] = high - WIRE_END
    via4(sheet, straight["VSS"], array.mim(0, 0)[1] + array.side // 2)
    via3(sheet, straight["VSS"], top_trunks["VSS"][2] - WIRE_END)

    # band under the OTA: the OTA's trunks reached from their lower ends
    jog_y = bars(JOGS, switches_top + GAP)
    ota_y = jog_y[JOGS[-1]] + BAR_HEIGHT // 2 + GAP - ota_box.bottom
    sheet.place(ota_cell, pya.Trans(ota_x - ota_box.left, ota_y))
    for port, net in OTA_NETS.items():
        point, trunk = ota_ports[port]
        x = point.x + ota_x - ota_box.left
        if net in JOGS:
            y = trunk.bottom + ota_y + WIRE_END
            via3(sheet, x, y)
            wires.line(net, x, jog_y[net], y)
            via4(sheet, x, jog_y[net])
            wires.line(net, rising[net], bar_y[net], jog_y[net])
            via4(sheet, rising[net], jog_y[net])
            join(sheet, jog_y[net], [x, rising[net]])
        else:
            y = point.y + ota_y
            via3(sheet, x, y)
            wires.line(net, x, y - PIN_LENGTH // 2, y + PIN_LENGTH // 2)
            pin(sheet, net, "Metal4", x, y)
    wires.check()

    origin = sheet.cell.bbox()
    sheet.cell.transform(pya.Trans(-origin.left, -origin.bottom))
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    sheet.write(out_path)
    size = sheet.cell.dbbox()
    print(f"integrator: {size.width():.2f} x {size.height():.2f} um, {len(devices)} devices and "
          f"{sum(capacitor['m'] for capacitor in capacitors)} units besides the OTA")


main(netlist, ota, out)  # noqa: F821, set by -rd netlist=... -rd ota=... -rd out=...
