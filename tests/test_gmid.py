import math
import numpy as np
import pytest

from conftest import ROOT, built_sizes
from leash import gmid, grid, spice

CORNERS = ("typ", "slow", "fast")
KINDS = ("nmos", "pmos")


@pytest.fixture(scope="module")
def tables():
    return gmid.load(ROOT / "build" / "gmid", corners=list(CORNERS))


@pytest.fixture(scope="module")
def typ(tables):
    return tables["typ"]


def curve(table, kind, i, j, k):
    """Current and gm against VGS at one grid point (length, VSB, VDS), per um."""
    return table.data[f"{kind}_ids"][i, j, k], table.data[f"{kind}_gm"][i, j, k]


def gm_id_range(ids, gm):
    # the weak-inversion floor of 1 pA/um keeps leakage out of the peak
    ratio = gm / ids
    peak = int(np.argmax(np.where(ids > 1e-12, ratio, 0.0)))
    return ratio[-1], ratio[peak]


# edges

# one length a step above each kind's shortest, so that the shorter neighbour is in the bracket
EDGE_LENGTH = {"nmos": 0.5, "pmos": 0.45}
BIAS = {"l_um": 1.0, "vds": 1.1, "vsb": 0.5, "vgs": 1.2}
AXES = {"l_um": "L (um)", "vds": "VDS (V)", "vsb": "VSB (V)", "vgs": "VGS (V)"}


def grid_edges(table, kind, axis):
    values = {"l_um": table.data[f"{kind}_l"], "vds": table.vds, "vsb": table.vsb, "vgs": table.vgs}[axis]
    return float(values[0]), float(values[-1])


@pytest.mark.parametrize("kind, shortest", [("nmos", 0.45), ("pmos", 0.40)])
def test_shortest_length(typ, kind, shortest):
    assert grid_edges(typ, kind, "l_um") == (shortest, 8.0)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("axis", AXES)
@pytest.mark.parametrize("side", ["low", "high"])
def test_grid_edge(typ, kind, axis, side):
    low, high = grid_edges(typ, kind, axis)
    edge, outward = (low, -1.0) if side == "low" else (high, 1.0)
    inside, outside = edge - outward * 1e-3, edge + outward * 1e-3

    def query(value):
        bias = dict(BIAS, **{axis: value})
        return typ.lookup(kind, "ids", bias["l_um"], bias["vds"], bias["vsb"], vgs=bias["vgs"])

    assert query(inside) >= 0
    with pytest.raises(gmid.GmidError) as error:
        query(outside)
    message = str(error.value)
    assert f"{kind} {AXES[axis]}" in message and f"{outside:g}" in message, message


def on_grid(table, kind):
    lengths = list(table.data[f"{kind}_l"])
    i, j, k = lengths.index(EDGE_LENGTH[kind]), 1, 5
    return (i, j, k), (lengths[i], float(table.vds[k]), float(table.vsb[j]))


def current_edges(table, kind, i, j, k, query):
    """Range of ID/W or gm/ID on one grid curve, lowest first."""
    ids, gm = curve(table, kind, i, j, k)
    return (ids[0], ids[-1]) if query == "id_w" else gm_id_range(ids, gm)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("query, name", [("id_w", "ID/W"), ("gm_id", "gm/ID")])
def test_current_edge(typ, kind, side, query, name):
    (i, j, k), (l_um, vds, vsb) = on_grid(typ, kind)
    low, high = current_edges(typ, kind, i, j, k, query)
    edge, outward = (low, -1.0) if side == "low" else (high, 1.0)
    inside, outside = edge * (1 - outward * 1e-3), edge * (1 + outward * 1e-3)

    vgs = typ.lookup(kind, "vgs", l_um, vds, vsb, **{query: inside})
    assert typ.vgs[0] <= vgs <= typ.vgs[-1]
    with pytest.raises(gmid.GmidError) as error:
        typ.lookup(kind, "vgs", l_um, vds, vsb, **{query: outside})
    message = str(error.value)
    assert f"{kind} {name}" in message and f"{outside:g}" in message, message


# lookup sanity

POINTS = {"on_grid": (1.0, None, 0.5), "off_grid": (1.2, 0.93, 0.27)}


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("point", POINTS)
@pytest.mark.parametrize("id_w", [1e-8, 1e-7, 1e-6])
def test_gm_id_round_trip(typ, kind, point, id_w):
    l_um, vds, vsb = POINTS[point]
    vds = float(typ.vds[5]) if vds is None else vds
    gm_id = typ.lookup(kind, "gm_id", l_um, vds, vsb, id_w=id_w)
    back = typ.lookup(kind, "ids", l_um, vds, vsb, gm_id=gm_id)
    assert abs(back / id_w - 1) <= 5e-3, f"gm/ID {gm_id:.4g} /V gives back {back:.5g} A/um"


def test_kept_answers_equal_fresh_ones(tables):
    # the same questions to a table that keeps its answers and to one just loaded
    kept, fresh = tables["slow"], gmid.Table(ROOT / "build" / "gmid" / "slow.npz")
    questions = [("nmos", "gm", 0.6, 0.93, 0.27, {"id_w": 2e-7}), ("pmos", "ids", 1.0, 0.5, 0.0, {"vgs": 1.1}),
                 ("nmos", "vgs", 0.45, 1.2, 1.0, {"gm_id": 12.0})]
    for kind, quantity, l_um, vds, vsb, at in questions * 2:
        assert kept.lookup(kind, quantity, l_um, vds, vsb, **at) == fresh._lookup(
            kind, quantity, l_um, vds, vsb, at.get("gm_id"), at.get("id_w"), at.get("vgs"))
    # a question outside the table fails every time it is asked
    for _ in range(2):
        with pytest.raises(gmid.GmidError, match="outside"):
            kept.lookup("nmos", "gm", 0.6, 4.0, 0.0, id_w=2e-7)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("quantity", gmid.QUANTITIES)
@pytest.mark.parametrize("index", [(3, 1, 5, 40), (-1, -1, -1, -1)])
def test_grid_point_is_stored_value(typ, kind, quantity, index):
    i, j, k, m = index
    l_um = float(typ.data[f"{kind}_l"][i])
    stored = typ.data[f"{kind}_{quantity}"][i, j, k, m]
    value = typ.lookup(kind, quantity, l_um, float(typ.vds[k]), float(typ.vsb[j]), vgs=float(typ.vgs[m]))
    assert value == pytest.approx(stored, rel=1e-12, abs=0)


# worst corner


class Figure:
    def __init__(self, value):
        self.value = value


@pytest.mark.parametrize("greatest", [True, False])
@pytest.mark.parametrize("values", [{"slow": 2.0, "fast": 1.0}, {"slow": 1.0, "fast": 2.0}])
def test_worst_ignores_order(values, greatest):
    forward = {name: Figure(values[name]) for name in ("slow", "fast")}
    backward = {name: Figure(values[name]) for name in ("fast", "slow")}
    expected = max(values, key=values.get) if greatest else min(values, key=values.get)
    for tables in (forward, backward):
        assert gmid.worst(tables, lambda table: table.value, greatest) == (expected, values[expected])


@pytest.mark.parametrize("greatest, expected", [(True, "slow"), (False, "fast")])
def test_worst_of_real_tables(tables, greatest, expected):
    forward = {name: tables[name] for name in ("slow", "fast", "typ")}
    backward = {name: tables[name] for name in ("typ", "fast", "slow")}
    for chosen in (forward, backward):
        assert gmid.worst(chosen, lambda table: table.temp, greatest)[0] == expected


# missing or garbled input


def small_table(path, name="typ", drop=()):
    """A table of the real keys on a tiny grid."""
    arrays = {"vgs": np.array([0.0, 0.5, 1.0]), "vds": np.array([0.05, 1.0]), "vsb": np.array([0.0, 1.0]),
              "w_um": np.array(5.0), "cmim_area_ff_um2": np.array(1.5), "cmim_perimeter_ff_um": np.array(0.1)}
    for kind in KINDS:
        arrays[f"{kind}_l"] = np.array([0.5, 1.0])
        for q in gmid.QUANTITIES:
            arrays[f"{kind}_{q}"] = np.linspace(1e-9, 1e-6, 24).reshape(2, 2, 2, 3)
    for key, value in (("name", name), ("process", "tt"), ("temp", 27.0), ("vdd", 3.3), ("cap", "typ")):
        arrays[f"corner_{key}"] = np.array(value)
    np.savez_compressed(path, **{key: value for key, value in arrays.items() if key not in drop})
    return path


def test_small_table_loads(tmp_path):
    small_table(tmp_path / "typ.npz")
    assert gmid.load(tmp_path)["typ"].corner == "typ"


def test_missing_corner_file(tmp_path):
    small_table(tmp_path / "typ.npz")
    with pytest.raises(gmid.GmidError, match="slow.npz"):
        gmid.load(tmp_path, corners=["typ", "slow"])


def test_no_tables(tmp_path):
    with pytest.raises(gmid.GmidError, match="no tables"):
        gmid.load(tmp_path)


@pytest.mark.parametrize("damage", ["truncated", "garbage", "flipped"])
def test_garbled_table(tmp_path, damage):
    path = small_table(tmp_path / "typ.npz")
    data = path.read_bytes()
    if damage == "truncated":
        path.write_bytes(data[:len(data) // 2])
    elif damage == "garbage":
        path.write_bytes(b"not a table\n" * 40)
    else:
        # bytes in the middle of the compressed members
        middle = len(data) // 2
        path.write_bytes(data[:middle] + bytes(b ^ 0xFF for b in data[middle:middle + 64]) + data[middle + 64:])
    with pytest.raises(gmid.GmidError):
        gmid.load(tmp_path, corners=["typ"])


@pytest.mark.parametrize("key", ["nmos_gds", "pmos_sfl", "vsb", "corner_temp"])
def test_table_missing_key(tmp_path, key):
    small_table(tmp_path / "typ.npz", drop=(key,))
    with pytest.raises(gmid.GmidError, match=key):
        gmid.load(tmp_path, corners=["typ"])


def test_corner_name_differs_from_file(tmp_path):
    small_table(tmp_path / "slow.npz", name="fast")
    with pytest.raises(gmid.GmidError, match="holds corner fast"):
        gmid.load(tmp_path, corners=["slow"])
    with pytest.raises(gmid.GmidError, match="holds corner fast"):
        gmid.load(tmp_path)


def raw_file(path, names, values, flags="real", points=None):
    """A binary raw file in ngspice's layout."""
    lines = ["Title: raw file of test_gmid", "Date: none", "Plotname: Operating Point", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(values)}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode("ascii") + np.asarray(values, "<f8").tobytes())
    return path


def test_raw_file_reads(tmp_path):
    raw = spice.read_raw(raw_file(tmp_path / "run.raw", ["v(a)", "v(b)"], [[1.0, 2.0]]))
    assert raw["v(a)"][0] == 1.0 and raw["v(b)"][0] == 2.0


@pytest.mark.parametrize("damage", ["garbage", "short_body", "no_count", "complex", "missing"])
def test_garbled_raw_file(tmp_path, damage):
    path = tmp_path / "run.raw"
    if damage == "garbage":
        path.write_bytes(b"\x00\x17 not a raw file\n")
    elif damage == "short_body":
        raw_file(path, ["v(a)", "v(b)"], [[1.0, 2.0]], points=3)
    elif damage == "no_count":
        raw_file(path, ["v(a)"], [[1.0]])
        path.write_bytes(path.read_bytes().replace(b"No. Variables: 1\n", b""))
    elif damage == "complex":
        raw_file(path, ["v(a)"], [[1.0, 0.0]], flags="complex")
    with pytest.raises(spice.SimulationError):
        spice.read_raw(path)


# second simulation: operating point

OPERATING_POINTS = {"nmos": {"vgs": 0.83, "vds": 0.93, "vsb": 0.27},
                    "pmos": {"vgs": 0.9, "vds": 1.1, "vsb": 0.4}}
SAVED = ("ids", "gm", "gds", "cgg")
W_UM, L_UM = 10.0, 1.2


def operating_deck(corner, kind):
    bias = OPERATING_POINTS[kind]
    sign = 1 if kind == "nmos" else -1
    device = f"@n.xm.nsg13_hv_{kind}"
    return "\n".join([
        f"operating point of one sg13_hv_{kind} against the gm/ID tables",
        spice.header(corner).rstrip("\n"),
        f"VG g 0 {sign * bias['vgs']}",
        f"VD d 0 {sign * bias['vds']}",
        f"VB b 0 {-sign * bias['vsb']}",
        # two fingers of 5 um like the tables, at a length between their grid points
        f"XM d g 0 b sg13_hv_{kind} w={W_UM:g}u l={L_UM:g}u ng=2",
        ".save " + " ".join(f"{device}[{q}]" for q in SAVED),
        ".op",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    runs = {}

    def operating_point(corner, kind):
        if (corner, kind) not in runs:
            folder = tmp_path_factory.mktemp(f"op_{corner}_{kind}")
            spice.run_text(operating_deck(corner, kind), folder, raw=True)
            raw = spice.read_raw(folder / "run.raw")
            device = f"@n.xm.nsg13_hv_{kind}"
            names = {q: f"i({device}[ids])" if q == "ids" else f"{device}[{q}]" for q in SAVED}
            missing = [name for name in names.values() if name not in raw]
            assert not missing, f"no {', '.join(missing)} in {folder}/run.raw"
            runs[(corner, kind)] = {q: float(raw[name][0]) for q, name in names.items()}
        return runs[(corner, kind)]
    return operating_point


# at a fixed VGS the lookup interpolates between the grid's lengths and its 0.5 V steps of VSB,
# and misses the device at L = 1.2 um; only the nmos cgg holds 2 %
LOOKUP_AT_VGS = pytest.mark.xfail(strict=True, reason=(
    "miss:operating_point_matches_table: a lookup at a fixed VGS between grid lengths (1.0 and 1.5 um) and VSB steps "
    "(0.5 V) misses the device's ids, gm, gds and pmos cgg by 2.5 to 59 %"))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind, quantity", [
    pytest.param(kind, quantity, marks=() if (kind, quantity) == ("nmos", "cgg") else LOOKUP_AT_VGS)
    for quantity in SAVED for kind in KINDS])
def test_operating_point_matches_table(tables, simulated, corner, kind, quantity):
    bias = OPERATING_POINTS[kind]
    figures = simulated(corner, kind)
    # the tables hold the magnitude of the pmos current
    value = abs(figures[quantity]) if quantity == "ids" else figures[quantity]
    table = tables[corner].lookup(kind, quantity, L_UM, bias["vds"], bias["vsb"], vgs=bias["vgs"]) * W_UM
    # a plain ratio: pytest.approx adds an absolute 1e-12, wider than any capacitance here
    assert abs(table / value - 1) <= 0.02, \
        f"{corner} {kind} {quantity}: simulated {value:.5g}, table {table:.5g} ({table / value - 1:+.1%})"


# second simulation: in-band noise of the input pair device (DR-4 of the design review)

NOISE_BAND_HZ = (20.0, 10e6 / (2 * 32))
NOISE_DEVICE = {"w_um": 25.0, "l_um": 2.0, "ng": 5, "id_a": 7.5e-6, "vds": 0.5, "vsb": 0.3}


def noise_deck(vgs):
    d = NOISE_DEVICE
    device = "@n.xm.nsg13_hv_nmos"
    low, high = NOISE_BAND_HZ
    return "\n".join([
        "input-referred noise of one sg13_hv_nmos against the gm/ID tables",
        spice.header("slow").rstrip("\n"),
        f"VG g 0 {vgs:.6f} ac 1",
        f"VD supply 0 {d['vds']}",
        "VSENSE supply d 0",
        # one volt per ampere of drain current, so the gain to out is gm
        "HOUT out 0 VSENSE 1",
        f"VB b 0 {-d['vsb']}",
        f"XM d g 0 b sg13_hv_nmos w={d['w_um']:g}u l={d['l_um']:g}u ng={d['ng']}",
        "",
        ".control",
        "op",
        "let id_ua = i(vsense) * 1e6",
        f"let gm_us = {device}[gm] * 1e6",
        "print id_ua gm_us",
        f"noise v(out) vg dec 20 {low:g} {high:g}",
        "setplot noise1",
        "let density_20hz_v2 = inoise_spectrum[0]^2",
        "let density_200hz_v2 = inoise_spectrum[20]^2",
        "print density_20hz_v2 density_200hz_v2",
        "setplot noise2",
        "let noise_in_v2 = inoise_total^2",
        "print noise_in_v2",
        ".endc",
        ".end",
    ]) + "\n"


def test_inband_noise_matches_table(tables, tmp_path):
    d = NOISE_DEVICE
    table = tables["slow"]
    at = dict(l_um=d["l_um"], vds=d["vds"], vsb=d["vsb"], id_w=d["id_a"] / d["w_um"])
    vgs = table.lookup("nmos", "vgs", **at)
    sid, sfl, gm = (table.lookup("nmos", q, **at) * d["w_um"] for q in ("sid", "sfl", "gm"))
    predicted = gmid.inband(sid, sfl, gm, *NOISE_BAND_HZ)

    figures = spice.run_printed(noise_deck(vgs), tmp_path)
    needed = ("id_ua", "gm_us", "density_20hz_v2", "density_200hz_v2", "noise_in_v2")
    missing = [name for name in needed if name not in figures]
    assert not missing, f"ngspice printed no {', '.join(missing)}"
    simulated = figures["noise_in_v2"]
    # 1/f flicker gives a tenfold density from 200 Hz down to 20 Hz
    slope = figures["density_20hz_v2"] / figures["density_200hz_v2"]
    assert abs(predicted / simulated - 1) <= 0.10, (
        f"in-band input noise: simulated {simulated:.4g} V², tables {predicted:.4g} V² "
        f"({predicted / simulated - 1:+.1%}); VGS {vgs:.4f} V, ID {figures['id_ua']:.3f} uA, "
        f"gm {figures['gm_us']:.2f} uS against {gm * 1e6:.2f} uS, density ratio 20 Hz / 200 Hz {slope:.3f}")
    print(f"in-band input noise: simulated {simulated:.4g} V², tables {predicted:.4g} V², "
          f"ID {figures['id_ua']:.3f} uA, density ratio 20 Hz / 200 Hz {slope:.3f}")


# second simulation as the sizing uses the tables: the sized input device at its predicted bias

SERVO_GAIN = 1e4                 # holds the drain within 0.1 mV of its VDS


@pytest.fixture(scope="module")
def sized():
    return grid.read_sizes(built_sizes())


def input_device_deck(corner, device, current_a, vds, vsb, title="sized input device against the gm/ID tables"):
    """One nmos fed by a current source, its gate servoed so that the drain sits at vds."""
    saved = "@n.xm.nsg13_hv_nmos"
    return "\n".join([
        title,
        spice.header(corner).rstrip("\n"),
        f"IB 0 d {current_a:.9g}",
        f"VREF ref 0 {vds:.6f}",
        # bounded to 0 to 3.6 V; unbounded, ngspice's operating point at this gain ends with the gate
        # near 1e5 V, and a hard clamp can hold it at 0 V where its slope is zero
        f"BG g 0 V = 1.8 + 1.8 * tanh({SERVO_GAIN:g} * (v(d) - v(ref)) / 1.8)",
        f"VB b 0 {-vsb:.6f}",
        f"XM d g 0 b sg13_hv_nmos w={device['w_um']:g}u l={device['l_um']:g}u ng={device['ng']}",
        "",
        ".control",
        "op",
        "let vgs = v(g)",
        "let vds = v(d)",
        f"let ids = {saved}[ids]",
        f"let gm = {saved}[gm]",
        f"let gds = {saved}[gds]",
        f"let cgg = {saved}[cgg]",
        "print vgs vds ids gm gds cgg",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module")
def input_device(sized, tmp_path_factory):
    runs = {}

    def operating_point(corner):
        if corner not in runs:
            predicted = sized["predicted"][corner]
            bias = {"current_a": predicted["id1_ua"] * 1e-6, "vds": predicted["vds1"], "vsb": predicted["v_tail"]}
            deck = input_device_deck(corner, sized["devices"]["M1"], **bias)
            figures = spice.run_printed(deck, tmp_path_factory.mktemp(f"input_device_{corner}"))
            missing = [name for name in ("vgs", "vds", "ids", "gm", "gds", "cgg") if name not in figures]
            assert not missing, f"ngspice printed no {', '.join(missing)}"
            runs[corner] = bias, figures
        return runs[corner]
    return operating_point


@pytest.mark.parametrize("corner", CORNERS)
def test_input_device_bias(input_device, corner):
    bias, figures = input_device(corner)
    assert abs(figures["ids"] / bias["current_a"] - 1) <= 1e-3, (figures["ids"], bias["current_a"])
    assert abs(figures["vds"] - bias["vds"]) <= 1e-3, (figures["vds"], bias["vds"])


# M1's fingers of 12.21 um against the tables' 5 um: gm at fast, gds and cgg at every corner miss the 2 % tolerance
FINGER_WIDTH = pytest.mark.xfail(strict=True, reason=(
    "miss:sized_input_device_matches_table: the tables are drawn from 5 um fingers, and M1's 17.25 um fingers "
    "differ from them by 3.2 to 4.1 % in gds (every corner) and 2.2 to 2.8 % in cgg (typ, fast)"))
FINGER_WIDTH_MISSES = {("gds", corner) for corner in CORNERS} | {("cgg", "typ"), ("cgg", "fast")}
QUANTITIES_AT_BIAS = ("vgs", "gm", "gds", "cgg")


def assert_matches_table(table, figures, quantity, corner, width_um):
    """VGS within 10 mV; gm, gds and cgg per um, times width_um, within 2 %."""
    if quantity == "vgs":
        assert abs(table - figures["vgs"]) <= 0.010, (
            f"{corner} VGS: simulated {figures['vgs']:.4f} V, table {table:.4f} V "
            f"({(table - figures['vgs']) * 1e3:+.1f} mV)")
    else:
        table *= width_um
        simulated = figures[quantity]
        assert abs(table / simulated - 1) <= 0.02, \
            f"{corner} {quantity}: simulated {simulated:.5g}, table {table:.5g} ({table / simulated - 1:+.2%})"


@pytest.mark.parametrize("quantity, corner", [
    pytest.param(quantity, corner, marks=FINGER_WIDTH if (quantity, corner) in FINGER_WIDTH_MISSES else ())
    for corner in CORNERS for quantity in QUANTITIES_AT_BIAS])
def test_sized_input_device_matches_table(tables, sized, input_device, corner, quantity):
    bias, figures = input_device(corner)
    m1 = sized["devices"]["M1"]
    table = tables[corner].lookup("nmos", quantity, m1["l_um"], bias["vds"], bias["vsb"],
                                  id_w=bias["current_a"] / m1["w_um"])
    assert_matches_table(table, figures, quantity, corner, m1["w_um"])


# second simulation in the tables' own fingers: one device at M1's length, current density and bias

TABLE_DEVICE = {"w_um": 10.0, "ng": 2}


@pytest.fixture(scope="module")
def table_device(sized, tmp_path_factory):
    runs = {}

    def operating_point(corner):
        if corner not in runs:
            predicted = sized["predicted"][corner]
            m1 = sized["devices"]["M1"]
            device = dict(TABLE_DEVICE, l_um=m1["l_um"])
            id_w = predicted["id1_ua"] * 1e-6 / m1["w_um"]
            bias = {"current_a": id_w * device["w_um"], "vds": predicted["vds1"], "vsb": predicted["v_tail"]}
            deck = input_device_deck(corner, device, **bias,
                                     title="one sg13_hv_nmos of 5 um fingers at the sized input device's bias")
            figures = spice.run_printed(deck, tmp_path_factory.mktemp(f"table_device_{corner}"))
            missing = [name for name in ("vgs", "vds", "ids", "gm", "gds", "cgg") if name not in figures]
            assert not missing, f"ngspice printed no {', '.join(missing)}"
            assert abs(figures["ids"] / bias["current_a"] - 1) <= 1e-3, (figures["ids"], bias["current_a"])
            assert abs(figures["vds"] - bias["vds"]) <= 1e-3, (figures["vds"], bias["vds"])
            runs[corner] = dict(bias, id_w=id_w, **device), figures
        return runs[corner]
    return operating_point


@pytest.mark.parametrize("quantity, corner", [
    (quantity, corner) for corner in CORNERS for quantity in QUANTITIES_AT_BIAS])
def test_table_device_at_sized_bias_matches_table(tables, table_device, corner, quantity):
    bias, figures = table_device(corner)
    table = tables[corner].lookup("nmos", quantity, bias["l_um"], bias["vds"], bias["vsb"], id_w=bias["id_w"])
    assert_matches_table(table, figures, quantity, corner, bias["w_um"])


# flicker exponent of each kind, read back from a .noise run of one device at the slow corner:
# the drain current's noise density at 10 Hz and 100 Hz, where flicker noise is all of it
@pytest.mark.parametrize("kind, bias", [("nmos", "VG g 0 dc 0.8 ac 1\nVD dd 0 0.4"),
                                        ("pmos", "VG g 0 dc -0.9 ac 1\nVD dd 0 -0.4")])
def test_flicker_exponent_against_noise_run(kind, bias, tmp_path):
    deck = (f"flicker exponent\n{spice.header('slow')}XM d g 0 0 sg13_hv_{kind} w=4u l=2u ng=1\n{bias}\n"
            "VM dd d 0\nHOUT out 0 VM 1\nROUT out 0 1\n.control\nnoise v(out) VG dec 1 10 100\nsetplot noise1\n"
            "let low = onoise_spectrum[0]\nlet high = onoise_spectrum[1]\nprint low high\n.endc\n.end\n")
    figures = spice.run_printed(deck, tmp_path)
    exponent = 2 * math.log10(figures["low"] / figures["high"])
    assert exponent == pytest.approx(gmid.FLICKER_EXPONENT[kind], abs=0.01)


@pytest.mark.parametrize("exponent", [1.0, 1.152])
def test_inband_flicker_against_a_sum(exponent):
    # the integral of sfl / f^exponent from 20 Hz to 156.25 kHz, summed on a fine log grid
    low, high, n = 20.0, 156250.0, 200000
    ratio = (high / low) ** (1 / n)
    total = sum(1e-20 * (low * ratio ** (k + 0.5)) ** -exponent * low * ratio ** k * (ratio - 1) for k in range(n))
    assert gmid.inband(0.0, 1e-20, 1.0, low, high, exponent) == pytest.approx(total, rel=1e-6)
    if exponent > 1:
        assert gmid.inband(0.0, 1e-20, 1.0, low, high, exponent) < gmid.inband(0.0, 1e-20, 1.0, low, high)
