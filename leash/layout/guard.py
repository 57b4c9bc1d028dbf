# Guard-ring rule of a layout's top cell: run by leash.guard under klayout -zz with -rd gds=GDS.
#
# Each MOS device must lie in a closed tap ring of its own kind that is contacted all round,
# tied to its supply's label, and no farther from any of the device's Activ than the kit's
# latch-up distance. The layout is checked flat, as written: the kit's PCells are not re-run.
import sys

import pya

# layer: (number, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
LABEL = 25

# metals from Metal1 up, each with the cut that joins it to the one below
METALS = [
    ("Metal1", (8, 0), (6, 0)),
    ("Metal2", (10, 0), (19, 0)),
    ("Metal3", (30, 0), (29, 0)),
    ("Metal4", (50, 0), (49, 0)),
    ("Metal5", (67, 0), (66, 0)),
    ("TopMetal1", (126, 0), (125, 0)),
    ("TopMetal2", (134, 0), (133, 0)),
]

TAP = {"nmos": "ptap", "pmos": "ntap"}
SUPPLY = {"ptap": "VSS", "ntap": "VDD"}

# SG13G2 Layout Rules Rev. 0.4, section 7.2.2 "Additional Rules for Substrate and NWell Ties",
# LU.a and LU.b: 20.00 um at most from any portion of P+ or N+ Activ to its NWell or substrate tie
LATCH_UP_DISTANCE = 20000

# The tap PCells space their contacts 0.34 um apart, and the OTA's rings of four abutted PCells
# keep 0.35 um across the joints. Twice the PCell spacing leaves room for such joints and fails
# any longer bare stretch; the kit's own bound (LU.c1, LU.d1) allows 6 um of tie past a contact.
CONTACT_GAP = 680

# sizing modes: corners cut inside the true distance, so that no point past it passes; corners kept
DIAMOND = 0
SQUARE = 2

# side of the squares polygons are filed under for searches by box
PITCH = 10000


def um(value):
    return f"{value / 1000:.3f}"


def point_name(point):
    return f"({um(point.x)}, {um(point.y)})"


def box_name(box):
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)})"


def fail(message):
    print(f"error: {message}")
    sys.exit(2)


def contour_edges(points):
    points = list(points)
    return [pya.Edge(points[index], points[(index + 1) % len(points)]) for index in range(len(points))]


def contour_distance(first, second):
    """Least distance between two closed contours that do not cross."""
    first, second = list(first), list(second)
    return min(min(edge.euclidian_distance(point) for edge in contour_edges(first) for point in second),
               min(edge.euclidian_distance(point) for edge in contour_edges(second) for point in first))


class Grid:
    """Polygons filed under the grid squares their boxes cover."""

    def __init__(self, polygons):
        self.polygons = list(polygons)
        self.boxes = [polygon.bbox() for polygon in self.polygons]
        self.squares = {}
        for index, box in enumerate(self.boxes):
            for square in self.covering(box):
                self.squares.setdefault(square, []).append(index)

    @staticmethod
    def covering(box):
        return [(x, y) for x in range(box.left // PITCH, box.right // PITCH + 1)
                for y in range(box.bottom // PITCH, box.top // PITCH + 1)]

    def near(self, box):
        """Indices, in filing order, of the polygons whose boxes touch the box."""
        squares = self.covering(box)
        if len(squares) == 1:
            found = self.squares.get(squares[0], ())
        else:
            found = sorted(set().union(*(self.squares.get(square, ()) for square in squares)))
        return [index for index in found if self.boxes[index].touches(box)]

    def touching(self, polygon):
        """Indices of the polygons that overlap or touch the polygon, as Region.interacting finds them."""
        return [index for index in self.near(polygon.bbox()) if self.polygons[index].touches(polygon)]


class Nets:
    """Conductor polygons, each as (level, index), joined into nets."""

    def __init__(self):
        self.parent = {}

    def root(self, node):
        while self.parent.get(node, node) != node:
            node = self.parent[node]
        return node

    def join(self, nodes):
        roots = [self.root(node) for node in nodes]
        for root in roots[1:]:
            if root != roots[0]:
                self.parent[root] = roots[0]


class Device:
    def __init__(self, polygon, kind, cell):
        self.polygon = polygon
        self.kind = kind
        self.cell = cell

    @property
    def name(self):
        return f"{self.kind} {self.cell} at {point_name(self.polygon.bbox().center())}"


class Ring:
    """One hole of a closed tap polygon, and the problems of the ring around it."""

    def __init__(self, kind, polygon, hole):
        self.kind = kind
        self.polygon = polygon
        self.region = pya.Region(polygon)
        self.hole = pya.Polygon(list(hole))
        self.problems = []

    @property
    def box(self):
        return box_name(self.polygon.bbox())

    @property
    def name(self):
        return f"{self.kind} ring {self.box}"

    def check_contacts(self, contacts):
        """A contact along each side, and no gap between contacts longer than CONTACT_GAP.

        Contacts are placed at their nearest point of the ring's middle line, the hole grown by
        half the ring's width, and the gaps are measured along that line. Contacts farther than
        the ring's width from that line belong to another hole of the same tap.
        """
        width = contour_distance(self.hole.each_point_hull(), self.polygon.each_point_hull())
        middle = self.hole.sized(width // 2, width // 2, SQUARE)
        edges = contour_edges(middle.each_point_hull())
        starts = [0.0]
        for edge in edges:
            starts.append(starts[-1] + edge.length())
        perimeter = starts.pop()

        places = []
        within = [0] * len(edges)
        for contact in contacts.inside(self.region).each():
            centre = contact.bbox().center()
            index = min(range(len(edges)), key=lambda index: edges[index].euclidian_distance(centre))
            edge = edges[index]
            if edge.euclidian_distance(centre) > width:
                continue
            along = min(max((centre - edge.p1).sprod(edge.d()) / edge.length(), 0.0), edge.length())
            places.append(starts[index] + along)
            if 0 < along < edge.length():
                within[index] += 1
        if not places:
            self.problems.append(f"{self.name} has no contact")
            return

        # sides shorter than the gap are left to the gap check
        for index, edge in enumerate(edges):
            if within[index] == 0 and edge.length() > CONTACT_GAP:
                self.problems.append(f"{self.name} has no contact along its side from "
                                     f"{point_name(edge.p1)} to {point_name(edge.p2)}")

        places.sort()
        for first, second in zip(places, places[1:] + [places[0] + perimeter]):
            if second - first > CONTACT_GAP:
                self.problems.append(f"{self.name} has a gap of {um(second - first)} um between contacts "
                                     f"at {point_name(point_at(edges, starts, first))} "
                                     f"and {point_name(point_at(edges, starts, second % perimeter))}")

    def check_tie(self, labels):
        supply = SUPPLY[self.kind]
        others = sorted(labels - {supply})
        if not labels:
            self.problems.append(f"{self.name} is floating: its net has no label")
        elif supply not in labels:
            self.problems.append(f"{self.name} is tied to {', '.join(others)}, not {supply}")
        elif others:
            self.problems.append(f"{self.name} ties {supply} to {', '.join(others)}")


def point_at(edges, starts, place):
    index = max(index for index in range(len(edges)) if starts[index] <= place)
    edge = edges[index]
    share = (place - starts[index]) / edge.length()
    return pya.Point(round(edge.p1.x + share * edge.dx()), round(edge.p1.y + share * edge.dy()))


def read():
    layout = pya.Layout()
    try:
        layout.read(gds)  # noqa: F821, set by -rd gds=...
    except Exception as error:
        fail(f"cannot read {gds}: {error}")  # noqa: F821
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{len(tops)} top cells")
    return layout, tops[0]


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index)).merged()


def find_devices(layout, top, activ, nwell, channels):
    """Devices by the Activ polygon their channels lie in, each named after the cell drawing most of it."""
    cells, pieces = [], []
    index = layout.find_layer(*ACTIV)
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        polygon = shapes.shape().polygon
        if polygon is not None:
            cells.append(shapes.cell().basic_name())
            pieces.append(polygon.transformed(shapes.trans()))
        shapes.next()
    drawn = Grid(pieces)

    devices = []
    for polygon in activ.interacting(channels).each():
        region = pya.Region(polygon)
        areas = {}
        for index in drawn.near(polygon.bbox()):
            piece = pieces[index]
            if piece.bbox().overlaps(polygon.bbox()):
                areas[cells[index]] = areas.get(cells[index], 0) + (region & pya.Region(piece)).area()
        cell = max(areas, key=lambda cell: areas[cell])
        kind = "nmos" if region.interacting(nwell).is_empty() else "pmos"
        devices.append(Device(polygon, kind, cell))
    return sorted(devices, key=lambda device: (device.kind, device.polygon.bbox().center().y,
                                               device.polygon.bbox().center().x))


def find_rings(taps):
    rings = []
    for kind, region in taps.items():
        for polygon in region.each():
            for hole in range(polygon.holes()):
                rings.append(Ring(kind, polygon, polygon.each_point_hole(hole)))
    return rings


def tie(rings, layout, top, diffusion, poly):
    """Check each ring's net, joined from the ring through the cuts and metals, for its supply's label.

    A cut joins the conductors it touches on the levels below and above it, if it touches both;
    a cut touching only one side joins nothing. The nets of the whole layout are found once.
    """
    grids = {"diffusion": Grid(diffusion.each()), "GatPoly": Grid(poly.each())}
    nets = Nets()
    below = ("diffusion", "GatPoly")
    for name, drawing, cut in METALS:
        grids[name] = Grid(flat(layout, top, drawing).each())
        for polygon in flat(layout, top, cut).each():
            lower = [(level, index) for level in below for index in grids[level].touching(polygon)]
            upper = [(name, index) for index in grids[name].touching(polygon)]
            if lower and upper:
                nets.join(lower + upper)
        below = (name,)

    # labels of the top cell only
    labels = {}
    for name, drawing, _ in METALS:
        index = layout.find_layer(drawing[0], LABEL)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                probe = pya.Polygon(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                for conductor in grids[name].touching(probe):
                    labels.setdefault(nets.root((name, conductor)), set()).add(shape.text.string)

    for ring in rings:
        roots = {nets.root(("diffusion", index)) for index in grids["diffusion"].touching(ring.polygon)}
        ring.check_tie(set().union(*(labels.get(root, set()) for root in roots)))


def enclosing(device, rings, nwell):
    """The innermost ring of the device's kind around it, in the device's own NWell for PMOS.

    Returns the ring, or None and why.
    """
    region = pya.Region(device.polygon)
    around = [ring for ring in rings
              if ring.kind == TAP[device.kind] and device.polygon.bbox().inside(ring.hole.bbox())
              and not region.inside(pya.Region(ring.hole)).is_empty()]
    if device.kind == "pmos":
        well = nwell.interacting(region)
        inside = [ring for ring in around if not ring.region.inside(well).is_empty()]
        if around and not inside:
            return None, f"lies in {around[0].name}, which is not in the device's NWell"
        around = inside
    if not around:
        return None, None
    return min(around, key=lambda ring: ring.hole.area()), None


def nearest_tap(device, taps):
    """Why the device lies in no ring, naming the nearest tap of its kind."""
    tap = TAP[device.kind]
    if taps.is_empty():
        return f"lies in no closed {tap} ring: the layout has no {tap}"
    polygon = min(taps.each(), key=lambda polygon: contour_distance(polygon.each_point_hull(),
                                                                     device.polygon.each_point_hull()))
    if polygon.holes() == 0:
        return f"lies in no closed {tap} ring: the nearest {tap} ring {box_name(polygon.bbox())} is open"
    return f"lies outside the nearest {tap} ring {box_name(polygon.bbox())}"


def farthest(device, ring):
    """Distance of the device's farthest Activ point from the ring, to the nm."""
    region = pya.Region(device.polygon)

    def covered(distance):
        return (region - ring.region.sized(distance, distance, DIAMOND)).is_empty()

    low, high = 0, 1000
    while not covered(high):
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def main():
    layout, top = read()
    activ = flat(layout, top, ACTIV)
    poly = flat(layout, top, GATPOLY)
    psd = flat(layout, top, PSD)
    nwell = flat(layout, top, NWELL)
    channels = activ & poly

    devices = find_devices(layout, top, activ, nwell, channels)
    if not devices:
        fail(f"no MOS device in top cell {top.name}")

    # tap rings, their contacts and their ties
    tap_activ = activ.not_interacting(channels)
    taps = {"ptap": ((tap_activ & psd) - nwell).merged(), "ntap": ((tap_activ & nwell) - psd).merged()}
    rings = find_rings(taps)
    contacts = flat(layout, top, METALS[0][2])
    for ring in rings:
        ring.check_contacts(contacts)
    tie(rings, layout, top, (activ - poly).merged(), poly)

    violations = 0
    for device in devices:
        ring, why = enclosing(device, rings, nwell)
        if ring is None:
            print(f"device {device.name} ring none")
            print(f"violation {device.name}: {why or nearest_tap(device, taps[TAP[device.kind]])}")
            violations += 1
            continue

        distance = farthest(device, ring)
        print(f"device {device.name} ring {ring.kind} {ring.box} distance {um(distance)}")
        problems = list(ring.problems)
        if distance > LATCH_UP_DISTANCE:
            problems.append(f"its Activ reaches {um(distance)} um from {ring.name}, "
                            f"past the latch-up distance of {um(LATCH_UP_DISTANCE)} um")
        for problem in problems:
            print(f"violation {device.name}: {problem}")
        violations += len(problems)

    print(f"summary {len(devices)} devices {len(rings)} rings {violations} violations")
    sys.exit(1 if violations else 0)


main()
