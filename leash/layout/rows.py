"""Rows of transistors inside tap rings, with packed Metal2 channels and shared Metal3 trunks.

Each region holds rows of one kind inside its own tap ring, and regions stack upwards. Under
each row runs a channel of Metal2 tracks for its sources and drains, over it one for its gates;
nets whose x spans do not overlap share a track. A net that reaches more than one track gets a
vertical Metal3 trunk, and trunks whose channel spans do not overlap share an x slot. Slots lie
on one grid of TRACK_PITCH from x = 0, so that wires of other layers can land on them.
"""

import pya

from draw import GATE_CONT_BOTTOM, STUB, TRACK_PITCH, WIRE_END, Transistor, nm, snap_down, tap_ring, tap_side_length

TAP_PCELLS = {"nmos": "ptap1", "pmos": "ntap1"}
DEVICE_GAP = 600
EDGE = 620                  # region edge to Activ, past the PCells' own oxide and well
CLEARANCE = 330             # channel edge to its nearest track centre
RING_GAP = 300              # region oxide to the ring's Activ, TGO.b
TAP_WIDTH = {"nmos": 400, "pmos": 1000}     # the ntap's nBuLay needs 1 um, NBL.a
WELL_MARGIN = 240           # NW.e
WELL_SPACE = 1000           # ptap ring to NWell
TRACK_SPACE = 400           # between the ends of two nets on one track
PIN_LENGTH = 500


class Part:
    """One transistor of a row with its drain, gate and source nets."""

    def __init__(self, sheet, device):
        self.name = device["name"]
        self.nets = {terminal: device[terminal] for terminal in ("d", "g", "s")}
        fingers = device["ng"]
        self.transistor = Transistor(sheet, device["kind"], nm(device["w_um"] / fingers), nm(device["l_um"]),
                                     fingers)

    @property
    def width(self):
        return self.transistor.width

    def strip_nets(self):
        return [self.nets["s"] if index % 2 == 0 else self.nets["d"]
                for index in range(self.transistor.fingers + 1)]


class Region:
    """Rows of one kind in one tap ring; supply is the ring's net."""

    def __init__(self, kind, rows, supply):
        self.kind = kind
        self.rows = rows
        self.supply = supply
        self.stubs = []         # (channel, group, net, x, part index) before y is known
        self.channels = []      # per channel: {(group, net): track index}
        self.track_counts = []
        self.bottom = self.top = None
        self.track_y = []
        self.ring = None

    @property
    def tie_x(self):
        """Centre of the ring's right side, where the supply's tracks reach it."""
        return self.width + RING_GAP + TAP_WIDTH[self.kind] // 2


def row_width(row):
    return sum(part.width for part in row) + DEVICE_GAP * (len(row) - 1)


def pack(parts, width):
    """The parts in order, in rows that fit a region of width."""
    rows = []
    for part in parts:
        if rows and row_width(rows[-1] + [part]) <= width - 2 * EDGE:
            rows[-1].append(part)
        else:
            rows.append([part])
    return rows


def place_x(region, width):
    """x of each part, centred in width, and the stubs that each row sends to its two channels."""
    region.width = width
    region.x = []
    for index, row in enumerate(region.rows):
        if row_width(row) > width - 2 * EDGE:
            raise ValueError(f"row of {[part.name for part in row]} is {row_width(row)} nm wide, "
                             f"the region {width - 2 * EDGE}")
        x = snap_down(EDGE + (width - 2 * EDGE - row_width(row)) // 2)
        xs = []
        for part in row:
            xs.append(x)
            x += part.width + DEVICE_GAP
        region.x.append(xs)

    for index, row in enumerate(region.rows):
        for part, x in zip(row, region.x[index]):
            activ = part.transistor.activ
            for net, strip in zip(part.strip_nets(), part.transistor.strips):
                region.stubs.append((index, "sd", net, x - activ.left + strip.center().x, part))
            gates = part.transistor.gates
            middle = (gates[0].left + gates[-1].right) // 2
            region.stubs.append((index + 1, "gate", part.nets["g"], snap_down(x - activ.left + middle), part))

    # a ring whose supply no device reaches gets a track of its own under the first row
    if not any(net == region.supply for _, _, net, _, _ in region.stubs):
        region.stubs.append((0, "sd", region.supply, region.tie_x, None))


def spans(regions):
    """Each (region, channel, group, net): the x of its stubs."""
    found = {}
    for number, region in enumerate(regions):
        for channel, group, net, x, _ in region.stubs:
            found.setdefault((number, channel, group, net), []).append(x)
    return found


def assign_trunks(regions, width, ports, fixed, blocked=()):
    """x slot of each net that needs a trunk, with its span of channels (counted over all regions).

    fixed maps a net to its x; every other trunk takes the free slot, outside blocked, nearest the
    middle of its stubs.
    """
    found = spans(regions)
    order = {}
    count = 0
    for number, region in enumerate(regions):
        for channel in range(len(region.rows) + 1):
            order[(number, channel)] = count
            count += 1
    reach = {}
    for (number, channel, group, net), xs in found.items():
        reach.setdefault(net, []).append((order[(number, channel)], xs))
    trunks = {}
    taken = []      # (x, first, last)
    nets = [net for net in reach if len(reach[net]) > 1 or net in ports or net in fixed]
    nets.sort(key=lambda net: (net not in fixed, -len(reach[net]), net))
    slots = [TRACK_PITCH * index for index in range(1, width // TRACK_PITCH)]
    for net in nets:
        first = min(channel for channel, _ in reach[net])
        last = max(channel for channel, _ in reach[net])
        free = [x for x in slots if all(x != other or last < low or first > high for other, low, high in taken)]
        if net not in fixed:
            free = [x for x in free if x not in blocked]
        if net in fixed:
            x = fixed[net]
            if x not in free:
                raise ValueError(f"trunk of {net} at {x} nm: the slot is taken or off the grid")
        else:
            xs = sorted(x for _, group in reach[net] for x in group)
            middle = xs[len(xs) // 2]
            if not free:
                raise ValueError(f"no free trunk slot for {net}")
            x = min(free, key=lambda slot: abs(slot - middle))
        taken.append((x, first, last))
        trunks[net] = (x, first, last)
    return trunks


def pack_tracks(regions, trunks):
    """Track index of each (group, net) in each channel; gates below, sources and drains above."""
    found = spans(regions)
    for number, region in enumerate(regions):
        region.channels = []
        region.track_counts = []
        for channel in range(len(region.rows) + 1):
            tracks = {}
            count = 0
            for group in ("gate", "sd"):
                intervals = []
                for (owner, place, kind, net), xs in found.items():
                    if owner != number or place != channel or kind != group:
                        continue
                    xs = list(xs)
                    if net in trunks:
                        xs.append(trunks[net][0])
                    if net == region.supply:
                        xs.append(region.tie_x)
                    intervals.append((net, xs))
                lanes = []      # right end of each track
                for net, xs in sorted(intervals, key=lambda item: min(item[1])):
                    left = min(xs) - WIRE_END
                    right = max(max(xs) + WIRE_END, left + 4 * WIRE_END)
                    for lane, end in enumerate(lanes):
                        if end + TRACK_SPACE <= left:
                            lanes[lane] = right
                            tracks[(group, net)] = count + lane
                            break
                    else:
                        tracks[(group, net)] = count + len(lanes)
                        lanes.append(right)
                count += len(lanes)
            region.channels.append(tracks)
            region.track_counts.append(count)


def stack(region, bottom):
    """y of each channel's tracks and each row's Activ bottom, from bottom up."""
    region.bottom = bottom
    region.track_y = []
    region.row_bottom = []
    y = bottom
    for channel, count in enumerate(region.track_counts):
        region.track_y.append([y + CLEARANCE + TRACK_PITCH * track for track in range(count)])
        y += 2 * CLEARANCE + TRACK_PITCH * max(count - 1, 0)
        if channel < len(region.rows):
            region.row_bottom.append(y)
            y += max(part.transistor.height for part in region.rows[channel])
    region.top = y


def enclose(sheet, region, width):
    """Oxide and implant over the region, its tap ring, and the NWell for PMOS."""
    sheet.box("ThickGateOx", 0, region.bottom, width, region.top)
    if region.kind == "pmos":
        sheet.box("pSD", 0, region.bottom, width, region.top)
    bottom = region.bottom - RING_GAP
    top = bottom + tap_side_length(region.top + RING_GAP - bottom)
    inner = pya.Box(-RING_GAP, bottom, width + RING_GAP, top)
    region.ring = tap_ring(sheet, TAP_PCELLS[region.kind], inner, TAP_WIDTH[region.kind])
    if region.kind == "pmos":
        well = region.ring.enlarged(WELL_MARGIN, WELL_MARGIN)
        sheet.box("NWell", well.left, well.bottom, well.right, well.top)


def outer_margin(kind):
    """From a region's bottom to the outer edge of its ring, or of its well."""
    return RING_GAP + TAP_WIDTH[kind] + (WELL_MARGIN if kind == "pmos" else 0)


def draw_regions(sheet, regions, width, bottom, ports=(), fixed=None, blocked=()):
    """Place, enclose and route the regions upwards from bottom.

    Returns the trunks as {net: (x, low, high)} in nm, and the top of the last ring or well.
    """
    fixed = fixed or {}
    for region in regions:
        place_x(region, width)
    trunks = assign_trunks(regions, width, ports, fixed, blocked)
    pack_tracks(regions, trunks)

    y = bottom
    previous = None
    for region in regions:
        if previous is None:
            y += outer_margin(region.kind)
        else:
            y = previous.ring.top + (WELL_MARGIN if previous.kind == "pmos" else 0) + WELL_SPACE
            y += outer_margin(region.kind)
        stack(region, y)
        enclose(sheet, region, width)
        for index, row in enumerate(region.rows):
            for part, x in zip(row, region.x[index]):
                part.transistor.place(x, region.row_bottom[index])
        previous = region

    # stubs, vias and tracks
    ends = {}
    for number, region in enumerate(regions):
        lines = {}
        for channel, group, net, x, part in region.stubs:
            y = region.track_y[channel][region.channels[channel][(group, net)]]
            if part is None:
                lines.setdefault((channel, group, net), [])
                continue
            if group == "sd":
                row_bottom = region.row_bottom[channel]
                sheet.stub(x, row_bottom + STUB, y)
            else:
                row_bottom = region.row_bottom[channel - 1]
                gate_bottom = row_bottom + part.transistor.activ.height() + GATE_CONT_BOTTOM
                sheet.stub(x, gate_bottom, y)
            sheet.via1(x, y)
            lines.setdefault((channel, group, net), []).append(x)
        for (channel, group, net), xs in lines.items():
            y = region.track_y[channel][region.channels[channel][(group, net)]]
            if net == region.supply:
                sheet.via1(region.tie_x, y)
                xs = xs + [region.tie_x]
            if net in trunks:
                x = trunks[net][0]
                sheet.via2(x, y)
                xs = xs + [x]
                low, high = ends.get(net, (y, y))
                ends[net] = (min(low, y), max(high, y))
            first, last = min(xs) - WIRE_END, max(xs) + WIRE_END
            sheet.track(y, first, max(last, first + 4 * WIRE_END))

    placed = {}
    for net, (x, _, _) in trunks.items():
        low, high = ends[net]
        low, high = low - WIRE_END, max(high + WIRE_END, low - WIRE_END + 2 * PIN_LENGTH)
        sheet.trunk(x, low, high)
        placed[net] = (x, low, high)
    top = regions[-1].ring.top + (WELL_MARGIN if regions[-1].kind == "pmos" else 0)
    return placed, top
