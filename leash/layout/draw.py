"""Placing and routing helpers for KLayout layouts in the IHP SG13G2 kit.

Coordinates are whole database units of 1 nm. Transistors and taps are instances of the
kit's SG13_dev PCells; what is drawn here is their gate contacts, the routing, and the
implant, oxide and well layers that join the devices of one region.
"""

import math

import pya

GRID = 5

# layer: (number, datatype of the drawing)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
PIN = 2
LABEL = 25

# cuts and wires
CONT = 160
VIA = 190
VIA_PAD = 290
STUB = 160
TRACK = 260
TRACK_PITCH = 480
WIRE_END = 150

# gate contact row above the Activ, from the Activ edge
GATE_POLY_BOTTOM = 130                          # Gat.d
GATE_CONT_BOTTOM = 200                          # Cnt.e, and M1.b to the S/D strips
GATE_POLY_TOP = GATE_CONT_BOTTOM + CONT + 70    # Cnt.d
M1_MIN_AREA = 90000                             # M1.d, in nm2

MOS_PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}


def nm(value_um):
    return int(round(value_um * 1000))


def snap_up(value):
    return GRID * math.ceil(value / GRID)


def snap_down(value):
    return GRID * math.floor(value / GRID)


def pcell_value(value_nm):
    return f"{value_nm / 1000:g}u"


class Sheet:
    """The top cell, its layers and the kit's PCell variants."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)
        self.variants = {}

    def layer(self, name, purpose=0):
        number, _ = LAYERS[name]
        return self.layout.layer(number, purpose)

    def pcell(self, name, parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", parameters)
            if cell is None:
                raise RuntimeError(f"no PCell {name} in SG13_dev: is KLAYOUT_PATH set to the kit's klayout folder?")
            self.variants[key] = cell
        return self.variants[key]

    def place(self, cell, trans):
        self.cell.insert(pya.CellInstArray(cell.cell_index(), trans))

    def box(self, name, left, bottom, right, top, purpose=0):
        shape = pya.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.cell.shapes(self.layer(name, purpose)).insert(shape)

    def square(self, name, x, y, size):
        half = size // 2
        self.box(name, x - half, y - half, x - half + size, y - half + size)

    def via1(self, x, y):
        self.square("Metal1", x, y, VIA_PAD)
        self.square("Via1", x, y, VIA)

    def via2(self, x, y):
        self.square("Via2", x, y, VIA)

    def stub(self, x, first, second):
        """A vertical Metal1 wire."""
        self.box("Metal1", x - STUB // 2, first, x + STUB // 2, second)

    def track(self, y, first, second):
        """A horizontal Metal2 wire."""
        self.box("Metal2", first, y - TRACK // 2, second, y + TRACK // 2)

    def trunk(self, x, first, second):
        """A vertical Metal3 wire."""
        self.box("Metal3", x - TRACK // 2, first, x + TRACK // 2, second)

    def port(self, name, metal, box):
        """Pin shape and text of one port, on a piece of metal already drawn."""
        self.cell.shapes(self.layer(metal, PIN)).insert(box)
        self.cell.shapes(self.layer(metal, LABEL)).insert(pya.Text(name, pya.Trans(box.center().x, box.center().y)))

    def write(self, path):
        self.layout.cleanup()
        self.layout.write(path)


class Transistor:
    """One kit transistor with all its fingers, read back from the PCell's own geometry."""

    def __init__(self, sheet, kind, finger_width, length, fingers):
        self.sheet = sheet
        self.kind = kind
        self.fingers = fingers
        parameters = {"w": pcell_value(finger_width * fingers), "l": pcell_value(length), "ng": str(fingers)}
        self.cell = sheet.pcell(MOS_PCELLS[kind], parameters)

        def boxes(name):
            shapes = self.cell.shapes(sheet.layer(name))
            return sorted((shape.bbox() for shape in shapes.each()), key=lambda box: box.left)

        self.activ = self.cell.bbox_per_layer(sheet.layer("Activ"))
        self.strips = boxes("Metal1")
        self.gates = boxes("GatPoly")
        if len(self.strips) != fingers + 1 or len(self.gates) != fingers:
            raise RuntimeError(f"{MOS_PCELLS[kind]} {parameters}: expected {fingers + 1} S/D strips "
                               f"and {fingers} gates, found {len(self.strips)} and {len(self.gates)}")

        # gate contact row, from the Activ's top edge
        span = self.gates[-1].right - self.gates[0].left
        self.bar_height = max(CONT, snap_up(M1_MIN_AREA / span))
        self.height = self.activ.height() + max(GATE_CONT_BOTTOM + self.bar_height, GATE_POLY_TOP)

    @property
    def width(self):
        return self.activ.width()

    def place(self, x, y, mirror=False):
        """Place with the Activ's lower left at (x, y) and contact the gates; mirror swaps left and right."""
        if mirror:
            trans = pya.Trans(pya.Trans.M90, x + self.activ.right, y - self.activ.bottom)
        else:
            trans = pya.Trans(x - self.activ.left, y - self.activ.bottom)
        self.sheet.place(self.cell, trans)
        return PlacedTransistor(self, trans)


class PlacedTransistor:
    """A placed transistor: its S/D strip centres from the source on, and its gate contact row."""

    def __init__(self, transistor, trans):
        sheet = transistor.sheet
        activ = trans * transistor.activ
        self.strips = [(trans * strip).center().x for strip in transistor.strips]
        gates = [trans * gate for gate in transistor.gates]
        left = min(gate.left for gate in gates)
        right = max(gate.right for gate in gates)

        # poly bar joining the fingers, one contact each
        edge = activ.top
        sheet.box("GatPoly", left, edge + GATE_POLY_BOTTOM, right, edge + GATE_POLY_TOP)
        for gate in gates:
            x = snap_down(gate.center().x) - CONT // 2
            sheet.box("Cont", x, edge + GATE_CONT_BOTTOM, x + CONT, edge + GATE_CONT_BOTTOM + CONT)
        self.gate_bottom = edge + GATE_CONT_BOTTOM
        sheet.box("Metal1", left, self.gate_bottom, right, self.gate_bottom + transistor.bar_height)
        self.gate_x = snap_down((left + right) // 2)


# contact columns of a tap PCell start 70 nm in and repeat every 340 nm
TAP_CONT_PITCH = 340
TAP_SIDE_REMAINDER = 60


def via3(sheet, x, y):
    sheet.square("Via3", x, y, 190)


def via4(sheet, x, y):
    sheet.square("Via4", x, y, 190)
    sheet.square("Metal4", x, y, TRACK)
    sheet.square("Metal5", x, y, TRACK)


def tap_side_length(length):
    """The shortest side, at least length long, whose tap contacts start 120 nm from its ends.

    The ring's sides abut its top and bottom pieces, and both PCells centre their own
    contacts; at these lengths the contacts across each joint keep the 180 nm of Cnt.b.
    """
    steps = math.ceil((length - TAP_SIDE_REMAINDER) / TAP_CONT_PITCH)
    return steps * TAP_CONT_PITCH + TAP_SIDE_REMAINDER


def tap_ring(sheet, pcell, inner, thickness):
    """A closed ring of four tap PCells around the box inner, with Metal1 over all its contacts.

    The height of inner must come from tap_side_length. Returns the outer box.
    """
    outer = inner.enlarged(thickness, thickness)
    if inner.height() != tap_side_length(inner.height()):
        raise ValueError(f"tap ring side of {inner.height()} nm, expected {tap_side_length(inner.height())}")
    across = {"w": pcell_value(outer.width()), "l": pcell_value(thickness)}
    side = {"w": pcell_value(thickness), "l": pcell_value(inner.height())}
    sheet.place(sheet.pcell(pcell, across), pya.Trans(outer.left, outer.bottom))
    sheet.place(sheet.pcell(pcell, across), pya.Trans(outer.left, inner.top))
    sheet.place(sheet.pcell(pcell, side), pya.Trans(outer.left, inner.bottom))
    sheet.place(sheet.pcell(pcell, side), pya.Trans(inner.right, inner.bottom))

    # one Metal1 frame, the pieces' own strips do not meet at the corners
    inset = 20
    frame = pya.Region(outer.enlarged(-inset, -inset)) - pya.Region(inner.enlarged(inset, inset))
    sheet.cell.shapes(sheet.layer("Metal1")).insert(frame)
    return outer
