"""Layout of the fully differential telescopic OTA, drawn by KLayout from sizes.json.

Run as klayout -zz -r leash/ota/layout.py -rd sizes=SIZES -rd out=GDS. The NMOS devices
stand in rows inside a ptap guard ring, the PMOS devices in rows inside an NWell with an
ntap ring above them. Under each row runs a channel of Metal2 tracks for its sources and
drains and over it one for its gates; Metal1 stubs reach the tracks, and Metal3 trunks over
the devices join each net's tracks and carry the port labels.
"""

import json
import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "layout"))
sys.path.insert(0, os.path.dirname(os.path.dirname(HERE)))

from draw import (  # noqa: E402
    STUB, TRACK, TRACK_PITCH, WIRE_END, Sheet, Transistor, nm, snap_down,
)
from leash.ota.topology import PORTS  # noqa: E402
from rows import (  # noqa: E402
    CLEARANCE, DEVICE_GAP, EDGE, PIN_LENGTH, RING_GAP, TAP_WIDTH, WELL_MARGIN, WELL_SPACE, enclose,
)

# row groups of each region from the bottom, by role
ROW_GROUPS = {
    "nmos": [
        ("CMFB pair", "CMFB tail", "bias diode", "bias mirror", "NMOS cascode bias"),
        ("tail",),
        ("input pair",),
        ("NMOS cascode",),
    ],
    "pmos": [
        ("PMOS cascode",),
        ("PMOS load", "CMFB-driven load"),
        ("CMFB load", "PMOS cascode bias", "bias mirror", "PMOS load bias"),
    ],
}
# roles placed right after the device of the other role that shares their drain
BESIDE = {"CMFB-driven load": "PMOS load"}
PAIR_ROLE = "input pair"
PAIR_PATTERN = "ABBA"

# row widths tried, from a pair row (or DEFAULT_ROW) to all devices of a kind in one row
ROW_STEPS = 20
ASPECT = 3
DEFAULT_ROW = 20000


class Part:
    """One transistor instance in a row: a whole device, a share of its fingers, or a pair unit."""

    def __init__(self, transistor, nets, mirror=False):
        self.transistor = transistor
        self.nets = nets
        self.mirror = mirror

    @property
    def width(self):
        return self.transistor.width

    def strip_nets(self):
        return [self.nets["s"] if index % 2 == 0 else self.nets["d"] for index in range(self.transistor.fingers + 1)]


class Region:
    """The rows of one kind inside their tap ring, with a channel under each row and over the last."""

    def __init__(self, kind, rows, supply, bottom):
        self.kind = kind
        self.rows = rows
        self.supply = supply
        self.bottom = bottom
        self.channels, self.bottoms, self.top = stack(rows, bottom)
        self.ring = None
        self.stubs = [[] for _ in self.channels]

    @property
    def tie_x(self):
        return self.ring.right - TAP_WIDTH[self.kind] // 2


def row_width(row):
    return sum(part.width for part in row) + DEVICE_GAP * (len(row) - 1)


def unique(items):
    return list(dict.fromkeys(items))


def device_parts(sheet, device, limit):
    """The device as one part, or split into parts of whole fingers no wider than limit."""
    fingers = device["ng"]
    finger_width = nm(device["w_um"] / fingers)
    length = nm(device["l_um"])
    nets = {terminal: device[terminal] for terminal in ("d", "g", "s")}
    count = 1
    while True:
        shares = [fingers // count + (1 if index < fingers % count else 0) for index in range(count)]
        parts = [Part(Transistor(sheet, device["kind"], finger_width, length, share), nets) for share in shares]
        if count == fingers or max(part.width for part in parts) <= limit:
            return parts
        count += 1


def pair_rows(sheet, devices):
    """Common-centroid rows of the input pair, one finger a unit, a shorted dummy at each end."""
    names = [name for name, device in devices.items() if device["role"] == PAIR_ROLE]
    if not names:
        return []
    if len(names) != 2:
        raise ValueError(f"input pair: expected two devices, found {names}")
    first, second = (devices[name] for name in names)
    for key in ("kind", "w_um", "l_um", "ng", "b"):
        if first[key] != second[key]:
            raise ValueError(f"input pair {names[0]} and {names[1]} differ in {key}")
    fingers = first["ng"]
    unit = Transistor(sheet, first["kind"], nm(first["w_um"] / fingers), nm(first["l_um"]), 1)
    bulk = first["b"]
    dummy = {"d": bulk, "g": bulk, "s": bulk}
    units = {"A": first, "B": second}

    sequence = (PAIR_PATTERN * fingers)[:fingers]
    rows = []
    for letters in (sequence, sequence.translate(str.maketrans("AB", "BA"))):
        row = [Part(unit, dummy)]
        for index, letter in enumerate(letters):
            nets = {terminal: units[letter][terminal] for terminal in ("d", "g", "s")}
            row.append(Part(unit, nets, mirror=2 * index >= len(letters)))
        row.append(Part(unit, dummy, mirror=True))
        rows.append(row)
    return rows


def pack(parts, limit):
    rows = []
    for part in parts:
        if rows and row_width(rows[-1] + [part]) <= limit:
            rows[-1].append(part)
        else:
            rows.append([part])
    return rows


def order(devices):
    """The devices in file order, each of a BESIDE role moved after the last partner on its drain."""
    placed = [device for device in devices if device["role"] not in BESIDE]
    for device in devices:
        if device["role"] in BESIDE:
            partners = [index for index, other in enumerate(placed)
                        if other["role"] == BESIDE[device["role"]] and other["d"] == device["d"]]
            placed.insert(partners[-1] + 1 if partners else len(placed), device)
    return placed


def plan(sheet, devices, pair, limit):
    """Rows of parts of each kind from the bottom; roles that no group names get rows on top."""
    rows = {}
    for kind, groups in ROW_GROUPS.items():
        known = {role for group in groups for role in group}
        others = tuple(sorted({device["role"] for device in devices.values()
                               if device["kind"] == kind and device["role"] not in known}))
        rows[kind] = []
        for group in groups + [others]:
            if PAIR_ROLE in group:
                rows[kind] += [row for row in pair if row[0].transistor.kind == kind]
            members = [device for device in devices.values()
                       if device["kind"] == kind and device["role"] in group and device["role"] != PAIR_ROLE]
            parts = []
            for device in order(members):
                parts += device_parts(sheet, device, limit)
            rows[kind] += pack(parts, limit)
    return rows


def footprint(rows):
    """Area of the regions and rings, weighed up for a side more than ASPECT times the other."""
    margin = 2 * (RING_GAP + TAP_WIDTH["pmos"] + WELL_MARGIN)
    width = max(row_width(row) for kind in rows for row in rows[kind]) + 2 * EDGE + margin
    height = sum(stack(rows[kind], 0)[2] for kind in rows) + 2 * margin
    aspect = max(width, height) / min(width, height)
    return width * height * max(1, aspect / ASPECT) ** 0.5


def stack(rows, bottom):
    """Track centres of each channel and the Activ bottom of each row, upwards from bottom.

    Returns them and the top of the last channel.
    """
    channels = []
    bottoms = []
    gate_nets = []
    y = bottom
    for index in range(len(rows) + 1):
        row = rows[index] if index < len(rows) else []
        tracks = {}
        track = y + CLEARANCE
        for group, nets in (("gate", gate_nets), ("sd", unique(net for part in row for net in part.strip_nets()))):
            for net in nets:
                tracks[(group, net)] = track
                track += TRACK_PITCH
        y = track - TRACK_PITCH + CLEARANCE
        channels.append(tracks)
        if row:
            bottoms.append(y)
            y += max(part.transistor.height for part in row)
            gate_nets = unique(part.nets["g"] for part in row)
    return channels, bottoms, y


def place(region, width):
    """Place each row centred in width, and note the stubs from its strips and gates to the channels."""
    for index, (row, bottom) in enumerate(zip(region.rows, region.bottoms)):
        under, over = region.channels[index], region.channels[index + 1]
        x = snap_down(EDGE + (width - 2 * EDGE - row_width(row)) // 2)
        for part in row:
            placed = part.transistor.place(x, bottom, part.mirror)
            for net, strip in zip(part.strip_nets(), placed.strips):
                region.stubs[index].append((net, strip, bottom + STUB, under[("sd", net)]))
            net = part.nets["g"]
            region.stubs[index + 1].append((net, placed.gate_x, placed.gate_bottom, over[("gate", net)]))
            x += part.width + DEVICE_GAP


def bulk_net(devices, kind):
    nets = {device["b"] for device in devices.values() if device["kind"] == kind}
    if len(nets) != 1:
        raise ValueError(f"{kind} devices have bulk nets {sorted(nets)}, the layout has one ring each")
    return nets.pop()


def route(sheet, regions, width):
    """Stubs and tracks of every channel, the Metal3 trunks with the port labels, and the ring ties."""
    tracks = []
    for region in regions:
        for channel, stubs in zip(region.channels, region.stubs):
            vias = {}
            for net, x, start, y in stubs:
                sheet.stub(x, start, y)
                sheet.via1(x, y)
                vias.setdefault(y, []).append(x)
            for (_, net), y in channel.items():
                # the supply's tracks reach over the ring's right side
                if net == region.supply:
                    sheet.via1(region.tie_x, y)
                    vias[y].append(region.tie_x)
                tracks.append((net, y, vias[y]))

    # trunks over the devices, each in the free slot nearest the middle of its vias
    count = {}
    for net, _, _ in tracks:
        count[net] = count.get(net, 0) + 1
    missing = [port for port in PORTS if port not in count]
    if missing:
        raise ValueError(f"ports {missing} reach no device")
    nets = [net for net in count if count[net] > 1 or net in PORTS]
    slots = [TRACK_PITCH * (index + 1) for index in range(max(width // TRACK_PITCH - 1, len(nets)))]
    trunks = {}
    for net in sorted(nets, key=lambda net: -count[net]):
        xs = sorted(x for name, _, vias in tracks if name == net for x in vias)
        middle = xs[len(xs) // 2]
        trunks[net] = min(slots, key=lambda slot: abs(slot - middle))
        slots.remove(trunks[net])

    ends = {}
    for net, y, xs in tracks:
        if net in trunks:
            xs = xs + [trunks[net]]
            sheet.via2(trunks[net], y)
            low, high = ends.get(net, (y, y))
            ends[net] = (min(low, y), max(high, y))
        first, last = min(xs) - WIRE_END, max(xs) + WIRE_END
        sheet.track(y, first, max(last, first + 4 * WIRE_END))

    for net, x in trunks.items():
        low, high = ends[net]
        low, high = low - WIRE_END, max(high + WIRE_END, low - WIRE_END + 2 * PIN_LENGTH)
        sheet.trunk(x, low, high)
        if net in PORTS:
            sheet.port(net, "Metal3", pya.Box(x - TRACK // 2, high - PIN_LENGTH, x + TRACK // 2, high))


def main(sizes_path, out_path):
    with open(sizes_path) as file:
        devices = json.load(file)["devices"]
    sheet = Sheet("ota")
    pair = pair_rows(sheet, devices)
    whole = plan(sheet, devices, pair, float("inf"))
    narrowest = max((row_width(row) for row in pair), default=DEFAULT_ROW)
    widest = max(sum(row_width(row) + DEVICE_GAP for row in rows) for rows in whole.values())
    limits = [narrowest + max(0, widest - narrowest) * step // ROW_STEPS for step in range(ROW_STEPS + 1)]
    plans = [plan(sheet, devices, pair, limit) for limit in limits]
    # also the widths that pull each row's first part into the row below it
    pulls = {row_width(low + high[:1])
             for rows in plans for kind in rows for low, high in zip(rows[kind], rows[kind][1:])}
    plans += [plan(sheet, devices, pair, limit) for limit in sorted(pulls - set(limits))]
    rows = min(plans, key=footprint)
    width = max(row_width(row) for kind in rows for row in rows[kind]) + 2 * EDGE

    # NMOS in the ptap ring, PMOS in the NWell above
    regions = []
    bottom = TAP_WIDTH["nmos"] + RING_GAP
    for kind in ("nmos", "pmos"):
        region = Region(kind, rows[kind], bulk_net(devices, kind), bottom)
        place(region, width)
        enclose(sheet, region, width)
        regions.append(region)
        bottom = region.ring.top + WELL_SPACE + WELL_MARGIN + TAP_WIDTH["pmos"] + RING_GAP

    route(sheet, regions, width)
    origin = sheet.cell.bbox()
    sheet.cell.transform(pya.Trans(-origin.left, -origin.bottom))
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    sheet.write(out_path)
    size = sheet.cell.dbbox()
    print(f"ota: {size.width():.2f} x {size.height():.2f} um, {len(devices)} devices")


main(sizes, out)  # noqa: F821, set by -rd sizes=... -rd out=...
