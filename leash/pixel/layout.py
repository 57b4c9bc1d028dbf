"""Layout of the pixel column, drawn by KLayout from its netlist.

Run as klayout -zz -r leash/pixel/layout.py -rd netlist=SPICE -rd out=GDS. The parts stack in one
column, the column's NMOS and PMOS at the bottom edge and the pixels above them in pairs, whose
reset devices share one NWell between the two pixels' NMOS. Each photodiode stand-in lies over its
own pixel's NMOS, and COL runs the whole height on one Metal3 trunk.
"""

import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "layout"))
sys.path.insert(0, os.path.dirname(os.path.dirname(HERE)))

from draw import TRACK, TRACK_PITCH, WIRE_END, Sheet, via3, via4  # noqa: E402
from leash.pixel.topology import PIXELS, PORTS  # noqa: E402
from rows import EDGE, PIN_LENGTH, Part, Region, draw_regions, pack  # noqa: E402
from schematic import read_netlist  # noqa: E402

# devices of each region, in row order
COLUMN_NMOS = ["MCS", "MB", "MIN", "MSN"]
COLUMN_PMOS = ["MIP", "MSP"]
PIXEL_NMOS = ["MSEL", "MSF"]
PIXEL_PMOS = ["MRST"]
SUPPLIES = {"nmos": "VSS", "pmos": "VDD"}

# photodiode stand-in: its Metal5 plate is VSS, its TopMetal1 is reached from an island beside it
PLATE = 600                 # the PCell's Metal5 beyond the MIM, MIM.c
ISLAND = 620                # Metal5 around TopVia1, TV1.c
TOP_VIA1 = 420
TOP_STRIP = 1640            # TopMetal1, TM1.a
ISLAND_SPACE = 1200         # island centre to the MIM, past the plate and M5.b
VIA4_DROP = 500             # Via4 under the island, beside its TopVia1
MIN_LINE = 600              # Metal4 line length for M4.d's area at TRACK width


def regions_of(sheet, devices, width):
    """Regions from the bottom edge, and the NMOS region that each pixel's follower lies in."""
    by_name = {device["name"]: device for device in devices}
    placed = set()

    def region(kind, names):
        missing = [name for name in names if name not in by_name]
        if missing:
            raise ValueError(f"netlist has no devices {missing}")
        placed.update(names)
        return Region(kind, pack([Part(sheet, by_name[name]) for name in names], width), SUPPLIES[kind])

    regions = [region("nmos", COLUMN_NMOS), region("pmos", COLUMN_PMOS)]
    follower_region = {}
    # pixels from the top edge down, so that pixel 0 stands highest
    order = list(range(PIXELS - 1, -1, -1))
    for pair in [order[index:index + 2] for index in range(0, len(order), 2)]:
        low = pair[0]
        follower_region[low] = len(regions)
        regions.append(region("nmos", [f"{name}{low}" for name in PIXEL_NMOS]))
        regions.append(region("pmos", [f"{name}{pixel}" for pixel in pair for name in PIXEL_PMOS]))
        if len(pair) == 2:
            follower_region[pair[1]] = len(regions)
            regions.append(region("nmos", [f"{name}{pair[1]}" for name in PIXEL_NMOS]))
    left = sorted(set(by_name) - placed)
    if left:
        raise ValueError(f"devices {left} have no place in the floorplan")
    return regions, follower_region


def drop(sheet, trunk, y):
    """A Metal4 line from a Via4 at (trunk's x, y) to a Via3 on the trunk, at least MIN_LINE long."""
    x, low, high = trunk
    target = min(max(y - MIN_LINE, low + WIRE_END), high - WIRE_END)
    if abs(target - y) < MIN_LINE:
        target = min(max(y + MIN_LINE, low + WIRE_END), high - WIRE_END)
    via3(sheet, x, target)
    first, second = min(y, target) - WIRE_END, max(y, target) + WIRE_END
    if second - first < MIN_LINE + 2 * WIRE_END:
        raise ValueError(f"trunk at x = {x} nm is too short for a Metal4 line")
    sheet.box("Metal4", x - TRACK // 2, first, x + TRACK // 2, second)


def photodiode(sheet, side, mim_left, centre, island_x, top_trunk, plate_trunk):
    """One cap_cmim, its top plate wired to top_trunk through an island, its plate to plate_trunk."""
    mim_bottom = centre - side // 2
    value = f"{side / 1000:g}u"
    sheet.place(sheet.pcell("cmim", {"w": value, "l": value}), pya.Trans(mim_left, mim_bottom))

    # top plate: TopMetal1 strip to the island, TopVia1, Metal5, Via4
    half = TOP_STRIP // 2
    sheet.box("TopMetal1", island_x - half, centre - half, mim_left + side // 2, centre + half)
    sheet.square("TopVia1", island_x, centre, TOP_VIA1)
    sheet.box("Metal5", island_x - ISLAND // 2, centre - VIA4_DROP - ISLAND // 2,
              island_x + ISLAND // 2, centre + ISLAND // 2)
    via4(sheet, island_x, centre - VIA4_DROP)
    drop(sheet, top_trunk, centre - VIA4_DROP)

    # plate: Via4 in its margin under the MIM
    y = mim_bottom - PLATE // 2
    via4(sheet, plate_trunk[0], y)
    drop(sheet, plate_trunk, y)


def main(netlist_path, out_path):
    devices, capacitors = read_netlist(netlist_path)
    photodiodes = {}
    for capacitor in capacitors:
        pixel = capacitor["top"][len("PD"):]
        if capacitor["name"] != f"CPD{pixel}" or not pixel.isdigit() or capacitor["bottom"] != "VSS" \
                or capacitor["m"] != 1:
            raise ValueError(f"{capacitor['name']} from {capacitor['top']} to {capacitor['bottom']} is no photodiode")
        photodiodes[int(pixel)] = round(capacitor["side_um"] * 1000)
    if sorted(photodiodes) != list(range(PIXELS)):
        raise ValueError(f"photodiodes of pixels {sorted(photodiodes)}, expected {PIXELS}")
    sheet = Sheet("pixel_column")

    # width: the widest device, or the photodiode and its island right of two PD trunk slots
    side = max(photodiodes.values())
    devices_width = max(Part(sheet, device).width for device in devices) + 2 * EDGE
    diode_width = 3 * TRACK_PITCH + ISLAND_SPACE + side + PLATE
    width = -(-max(devices_width, diode_width) // TRACK_PITCH) * TRACK_PITCH

    # photodiodes at the right edge, the PD trunks left of them and VSS under their plates
    mim_left = width - PLATE - side
    island_slot = (mim_left - ISLAND_SPACE) // TRACK_PITCH * TRACK_PITCH
    fixed = {f"PD{pixel}": island_slot - TRACK_PITCH * (pixel % 2) for pixel in range(PIXELS)}
    fixed["VSS"] = (mim_left + side // 2) // TRACK_PITCH * TRACK_PITCH

    regions, follower_region = regions_of(sheet, devices, width)
    trunks, _ = draw_regions(sheet, regions, width, 0, PORTS, fixed)
    for pixel, diode_side in photodiodes.items():
        region = regions[follower_region[pixel]]
        centre = (region.bottom + region.top) // 2
        net = f"PD{pixel}"
        photodiode(sheet, diode_side, mim_left, centre, fixed[net], trunks[net], trunks["VSS"])

    # each port once, at its trunk's lower end
    for net in PORTS:
        x, low, _ = trunks[net]
        sheet.port(net, "Metal3", pya.Box(x - TRACK // 2, low, x + TRACK // 2, low + PIN_LENGTH))

    origin = sheet.cell.bbox()
    sheet.cell.transform(pya.Trans(-origin.left, -origin.bottom))
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    sheet.write(out_path)
    size = sheet.cell.dbbox()
    print(f"pixel_column: {size.width():.2f} x {size.height():.2f} um, {len(devices)} devices and "
          f"{len(capacitors)} photodiodes")


main(netlist, out)  # noqa: F821, set by -rd netlist=... -rd out=...
