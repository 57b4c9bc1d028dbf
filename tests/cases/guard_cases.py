# Writes layouts for the guard-ring tests: run under klayout -zz with -rd gds=OTA -rd out=FOLDER,
# KLAYOUT_PATH set to the kit's klayout folder. Beside them, expected.json names the device and
# the ring that each case's message must name.
import json
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "leash", "layout"))

from draw import Sheet, Transistor, tap_ring, tap_side_length  # noqa: E402

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
LATCH_UP_DISTANCE = 20000
NEAR = 10


def um(value):
    return f"{value / 1000:.3f}"


def box_name(box):
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)})"


class Ota:
    """The built OTA read afresh, its transistor and tap instances and their Activ boxes."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.read(gds)  # noqa: F821, set by -rd gds=...
        self.top = self.layout.top_cell()
        self.activ = self.layout.layer(*ACTIV)

    def instances(self, cell):
        found = [instance for instance in self.top.each_inst() if instance.cell.basic_name() == cell]
        return sorted(found, key=lambda instance: (self.box(instance).bottom, self.box(instance).left))

    def box(self, instance):
        return instance.cell.bbox_per_layer(self.activ).transformed(instance.cplx_trans)

    def device(self, instance, kind="nmos"):
        return f"{kind} {instance.cell.basic_name()} at ({um(self.box(instance).center().x)}, " \
               f"{um(self.box(instance).center().y)})"

    def ring(self, cell, kind):
        outer = pya.Box()
        for instance in self.instances(cell):
            outer += self.box(instance)
        return f"{kind} ring {box_name(outer)}"

    def flatten(self, cell):
        """The tap pieces of one ring drawn in the top cell; returns the left side's Activ box."""
        pieces = self.instances(cell)
        left = min(pieces, key=lambda instance: (self.box(instance).left, -self.box(instance).height()))
        side = self.box(left)
        for instance in pieces:
            instance.flatten()
        return side

    def remove(self, layer, inside):
        """Erase the top cell's shapes of a layer that lie inside the box."""
        shapes = self.top.shapes(self.layout.layer(*layer))
        doomed = [shape for shape in shapes.each() if shape.bbox().inside(inside)]
        for shape in doomed:
            shapes.erase(shape)

    def write(self, name):
        self.layout.write(os.path.join(out, f"{name}.gds"))  # noqa: F821, set by -rd out=...


expected = {}

# ptap ring cut through its left side
ota = Ota()
device = ota.device(ota.instances("nmosHV")[0])
ring = ota.ring("ptap1", "ptap")
side = ota.flatten("ptap1")
middle = side.center().y
cut = pya.Box(side.left - 100, middle - 500, side.right + 100, middle + 500)
activ = ota.top.shapes(ota.activ)
remaining = pya.Region(activ) - pya.Region(cut)
activ.clear()
activ.insert(remaining)
ota.remove(CONT, cut)
ota.write("ring_cut")
expected["ring_cut"] = {"device": device, "ring": ring}

# one NMOS moved to the right of everything
ota = Ota()
moved = ota.instances("nmosHV")[0]
moved.transform(pya.Trans(ota.top.bbox().right + 5000 - ota.box(moved).left, 0))
ota.write("device_moved")
expected["device_moved"] = {"device": ota.device(moved), "ring": ota.ring("ptap1", "ptap")}

# ntap ring without the Via1 cuts that tie it to VDD
ota = Ota()
device = ota.device(ota.instances("pmosHV")[0], "pmos")
ring = ota.ring("ntap1", "ntap")
outer = pya.Box()
for instance in ota.instances("ntap1"):
    outer += ota.box(instance)
ota.remove(VIA1, outer)
ota.write("ring_floating")
expected["ring_floating"] = {"device": device, "ring": ring}

# ptap ring without the contacts of its left side
ota = Ota()
device = ota.device(ota.instances("nmosHV")[0])
ring = ota.ring("ptap1", "ptap")
side = ota.flatten("ptap1")
ota.remove(CONT, side)
ota.write("contacts_removed")
expected["contacts_removed"] = {"device": device, "ring": ring}


def ring_sheet(name, supply="VSS", device_top=None):
    """A ptap ring around a hole of about 44 um with its Metal1 labelled supply, and a small NMOS
    unless device_top is None.

    The NMOS stands in the middle of the hole's width with its Activ's top edge device_top above
    the hole's bottom, so that this edge is its farthest point from the ring.
    """
    sheet = Sheet("guard")
    side = tap_side_length(44000)
    inner = pya.Box(0, 0, side, side)
    outer = tap_ring(sheet, "ptap1", inner, 400)
    label = pya.Box(outer.left + 20, side // 2, inner.left - 20, side // 2 + 400)
    sheet.port(supply, "Metal1", label)
    names = {"ring": f"ptap ring {box_name(outer)}"}
    if device_top is not None:
        transistor = Transistor(sheet, "nmos", 1000, 500, 1)
        x = side // 2 - transistor.width // 2
        transistor.place(x, device_top - transistor.activ.height())
        box = pya.Box(x, device_top - transistor.activ.height(), x + transistor.width, device_top)
        names["device"] = f"nmos nmosHV at ({um(box.center().x)}, {um(box.center().y)})"
    sheet.write(os.path.join(out, f"{name}.gds"))  # noqa: F821
    return names


expected["distance_past"] = ring_sheet("distance_past", device_top=LATCH_UP_DISTANCE + NEAR)
expected["distance_inside"] = ring_sheet("distance_inside", device_top=LATCH_UP_DISTANCE - NEAR)
expected["wrong_supply"] = ring_sheet("wrong_supply", supply="VDD", device_top=LATCH_UP_DISTANCE - NEAR)
expected["no_devices"] = ring_sheet("no_devices")

with open(os.path.join(out, "expected.json"), "w") as file:  # noqa: F821
    json.dump(expected, file, indent=1)
