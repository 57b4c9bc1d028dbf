"""gm/ID tables of sg13_hv_nmos and sg13_hv_pmos at every corner of the spec file.

One ngspice deck per corner loads the kit's MOS and capacitor corners once, holds one device
of each kind per length and source-bulk voltage, and sweeps VGS (inner) and VDS in one nested
DC analysis. Sources and bulks sit at 0 V and the bulks at -VSB (nmos) or +VSB (pmos), so all
devices of a kind share their gate and drain nodes. Two cap_cmim of equal area and unequal
perimeter give the capacitance per area and per perimeter. Tables go to build/gmid/CORNER.npz.
"""

import bisect
import math
import re
import sys
import time
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from leash import spice

KINDS = ("nmos", "pmos")
QUANTITIES = ("ids", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "sid", "sfl", "cjd", "cgdol")
LENGTHS_UM = {
    "nmos": (0.45, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0),
    "pmos": (0.4, 0.45, 0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0),
}
VGS = (0.0, 3.6, 0.025)
VDS = (0.05, 3.6, 0.08875)     # 41 points: a pair near the edge of saturation needs the low ones
VSB = (0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0)
W_UM = 5.0                       # one finger; every stored quantity is per um of width
CMIM_UM = ((10.0, 10.0), (5.0, 20.0))   # equal area, perimeters 40 and 50 um
OUT = Path("build/gmid")
MAX_ANSWERS = 1_000_000          # lookups kept per table, about 250 MB at most


class GmidError(ValueError):
    pass


def steps(start, stop, step):
    return np.round(start + step * np.arange(round((stop - start) / step) + 1), 6)


def device(kind, i, j):
    return f"{kind[0]}{i}_{j}"


def deck(corner):
    """The sweep deck of one corner of the spec file."""
    models = spice.kit_models() / "models"
    lines = [f"gm/ID tables at corner {corner['name']}",
             f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
             f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
             f".temp {corner['temp']}",
             "VG g 0 0", "VD d 0 0.05",
             # pmos gate and drain mirror the nmos ones
             "EGP gp 0 g 0 -1", "EDP dp 0 d 0 -1"]
    saved = []
    for j, vsb in enumerate(VSB):
        lines += [f"VBN{j} bn{j} 0 {-vsb}", f"VBP{j} bp{j} 0 {vsb}"]
        for kind, gate, drain in (("nmos", "g", "d"), ("pmos", "gp", "dp")):
            bulk = f"b{kind[0]}{j}"
            for i, length in enumerate(LENGTHS_UM[kind]):
                name = device(kind, i, j)
                lines.append(f"X{name} {drain} {gate} 0 {bulk} sg13_hv_{kind} w={W_UM}u l={length}u ng=1")
                saved += [f"@n.x{name}.nsg13_hv_{kind}[{q}]" for q in QUANTITIES]
    for k, (w, l) in enumerate(CMIM_UM):
        lines += [f"XC{k} c{k} 0 cap_cmim w={w}u l={l}u", f"VC{k} c{k} 0 1"]
        saved.append(f"@c.xc{k}.c1[capacitance]")
    lines += [".save " + " ".join(saved),
              ".dc VG {0} {1} {2} VD {0v} {1v} {2v}".format(*VGS, **dict(zip(("0v", "1v", "2v"), VDS))),
              ".end"]
    return "\n".join(lines) + "\n"


def parse(raw_path, corner):
    """Arrays of one corner from the sweep's raw file; raises on anything missing or out of shape."""
    raw = spice.read_raw(raw_path)
    traces = {}
    for name in raw:
        match = re.search(r"@(?:n\.x(\w+)\.nsg13_hv_\w+|c\.x(c\d)\.c1)\[(\w+)\]", name)
        if match:
            traces[(match.group(1) or match.group(2), match.group(3))] = name
    vgs, vds = steps(*VGS), steps(*VDS)
    shape = (len(VSB), len(vds), len(vgs))
    tables = {"vgs": vgs, "vds": vds, "vsb": np.array(VSB), "w_um": np.array(W_UM)}
    for kind in KINDS:
        tables[f"{kind}_l"] = np.array(LENGTHS_UM[kind])
        for q in QUANTITIES:
            block = np.empty((len(LENGTHS_UM[kind]),) + shape)
            for i in range(len(LENGTHS_UM[kind])):
                for j in range(len(VSB)):
                    key = (device(kind, i, j), q)
                    if key not in traces:
                        raise GmidError(f"{raw_path}: no {q} of {device(kind, i, j)}")
                    wave = raw[traces[key]]
                    if wave.size != len(vds) * len(vgs) or not np.all(np.isfinite(wave)):
                        raise GmidError(f"{raw_path}: {q} of {device(kind, i, j)} has {wave.size} points, "
                                        f"expected {len(vds) * len(vgs)} finite ones")
                    block[i, j] = wave.reshape(len(vds), len(vgs))
            # pmos currents come out with the nmos sign convention reversed
            tables[f"{kind}_{q}"] = (np.abs(block) if q == "ids" else block) / W_UM
    caps = []
    for k in range(len(CMIM_UM)):
        key = (f"c{k}", "capacitance")
        if key not in traces:
            raise GmidError(f"{raw_path}: no capacitance of cap_cmim c{k}")
        caps.append(float(raw[traces[key]][0]) * 1e15)
    (w0, l0), (w1, l1) = CMIM_UM
    perimeter = (caps[1] - caps[0]) / (2 * (w1 + l1) - 2 * (w0 + l0))
    tables["cmim_perimeter_ff_um"] = np.array(perimeter)
    tables["cmim_area_ff_um2"] = np.array((caps[0] - perimeter * 2 * (w0 + l0)) / (w0 * l0))
    for key in ("name", "process", "temp", "vdd", "cap"):
        tables[f"corner_{key}"] = np.array(corner[key])
    return tables


def build_corner(corner, out=OUT, log=print):
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator
    folder = (out / "run" / corner["name"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.start_file(folder)
    (folder / "sweep.sp").write_text(deck(corner))
    begin = time.monotonic()
    log(f"gmid: {corner['name']} started")
    NGspiceSimulator.set_compatibility_mode(None)
    code = NGspiceSimulator.run(folder / "sweep.sp", cwd=folder, exe_log=True)
    text = (folder / "sweep.log").read_text() if (folder / "sweep.log").is_file() else ""
    if code != 0 or re.search(r"^\s*Error", text, re.M):
        raise GmidError(f"ngspice failed at corner {corner['name']} (exit {code}), see {folder}/sweep.log")
    tables = parse(folder / "sweep.raw", corner)
    path = out / f"{corner['name']}.npz"
    np.savez_compressed(path, **tables)
    (folder / "sweep.raw").unlink()
    log(f"gmid: {corner['name']} done in {time.monotonic() - begin:.0f} s, {path}")
    return path


def build(document, out=OUT, log=print):
    """Tables at every corner of the spec file, one worker per corner."""
    out = Path(out)
    with ThreadPoolExecutor(max_workers=len(document["corners"])) as pool:
        return list(pool.map(lambda c: build_corner(c, out, log), document["corners"]))


class Table:
    """The tables of one corner, per um of width, with lookups against gm/ID (or ID/W, or VGS)."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            with np.load(self.path) as data:
                self.data = {key: data[key] for key in data.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
            raise GmidError(f"{self.path}: not a table ({error})") from None
        needed = ["vgs", "vds", "vsb", "cmim_area_ff_um2", "cmim_perimeter_ff_um", "corner_name",
                  "corner_temp"]
        needed += [f"{kind}_{q}" for kind in KINDS for q in QUANTITIES + ("l",)]
        missing = [key for key in needed if key not in self.data]
        if missing:
            raise GmidError(f"{self.path}: missing {', '.join(missing)}")
        self.corner = str(self.data["corner_name"])
        self.temp = float(self.data["corner_temp"])
        self.vgs, self.vds, self.vsb = self.data["vgs"], self.data["vds"], self.data["vsb"]
        self._axes = {}
        self._answers = {}

    def cmim_ff(self, w_um, l_um):
        return (float(self.data["cmim_area_ff_um2"]) * w_um * l_um
                + float(self.data["cmim_perimeter_ff_um"]) * 2 * (w_um + l_um))

    def _bracket(self, axis, value, what):
        if what not in self._axes:
            self._axes[what] = [float(x) for x in axis]
        axis = self._axes[what]
        if not (axis[0] - 1e-9 <= value <= axis[-1] + 1e-9):
            raise GmidError(f"{self.corner}: {what} = {value:g} outside the table's {axis[0]:g} to {axis[-1]:g}")
        i = min(max(bisect.bisect_left(axis, value) - 1, 0), len(axis) - 2)
        return i, min(max((value - axis[i]) / (axis[i + 1] - axis[i]), 0.0), 1.0)

    def _points(self, kind, l_um, vds, vsb):
        """The grid points around (L, VDS, VSB) with their trilinear weights."""
        if kind not in KINDS:
            raise GmidError(f"unknown device kind {kind!r}")
        il, fl = self._bracket(self.data[f"{kind}_l"], l_um, f"{kind} L (um)")
        iv, fv = self._bracket(self.vds, vds, f"{kind} VDS (V)")
        ib, fb = self._bracket(self.vsb, vsb, f"{kind} VSB (V)")
        points = []
        for i, wl in ((il, 1 - fl), (il + 1, fl)):
            for j, wb in ((ib, 1 - fb), (ib + 1, fb)):
                for k, wv in ((iv, 1 - fv), (iv + 1, fv)):
                    if wl * wb * wv > 0:
                        points.append(((i, j, k), wl * wb * wv))
        return points

    def vgs_at(self, curve, kind, gm_id=None, id_w=None, vgs=None):
        if vgs is not None:
            self._bracket(self.vgs, vgs, f"{kind} VGS (V)")
            return vgs
        ids = curve["ids"]
        if id_w is not None:
            if not ids[0] <= id_w <= ids[-1]:
                raise GmidError(f"{self.corner}: {kind} ID/W = {id_w:g} A/um outside the table's "
                                f"{ids[0]:.3g} to {ids[-1]:.3g}")
            return float(np.interp(id_w, ids, self.vgs))
        # gm/ID falls from its weak-inversion peak; search only that branch
        ratio = curve["gm"] / np.maximum(ids, 1e-30)
        peak = int(np.argmax(np.where(ids > 1e-12, ratio, 0.0)))
        branch = ratio[peak:]
        if not branch[-1] <= gm_id <= branch[0]:
            raise GmidError(f"{self.corner}: {kind} gm/ID = {gm_id:g} /V outside the table's "
                            f"{branch[-1]:.3g} to {branch[0]:.3g}")
        return float(np.interp(-gm_id, -branch, self.vgs[peak:]))

    def lookup(self, kind, quantity, l_um, vds, vsb=0.0, gm_id=None, id_w=None, vgs=None):
        """One quantity per um of width (or VGS itself, or gm_id), at gm/ID, ID/W or VGS.

        The quantity is found on each surrounding grid curve at the same ID/W and then interpolated,
        which follows the inversion level; a gm/ID is first turned into the ID/W that gives it, so
        that both kinds of query agree. At a given VGS the current is interpolated on a log scale,
        because it moves exponentially with VSB in weak inversion. Answers are kept by their exact
        arguments: the sizing asks the same question about two times in three."""
        key = (kind, quantity, l_um, vds, vsb, gm_id, id_w, vgs)
        if key in self._answers:
            return self._answers[key]
        value = self._lookup(kind, quantity, l_um, vds, vsb, gm_id, id_w, vgs)
        if len(self._answers) >= MAX_ANSWERS:
            self._answers.clear()
        self._answers[key] = value
        return value

    def _lookup(self, kind, quantity, l_um, vds, vsb, gm_id, id_w, vgs):
        if sum(x is not None for x in (gm_id, id_w, vgs)) != 1:
            raise GmidError("give exactly one of gm_id, id_w and vgs")
        if quantity not in QUANTITIES + ("vgs", "gm_id"):
            raise GmidError(f"unknown quantity {quantity!r}")
        if gm_id is not None:
            id_w = self.id_w_at(kind, l_um, vds, vsb, gm_id)
        total, logarithmic = 0.0, vgs is not None and quantity == "ids"
        for (i, j, k), weight in self._points(kind, l_um, vds, vsb):
            curve = {q: self.data[f"{kind}_{q}"][i, j, k] for q in ("ids", "gm")}
            at = self.vgs_at(curve, kind, gm_id, id_w, vgs)
            if quantity == "vgs":
                value = at
            elif quantity == "gm_id":
                # the same ratio curve that vgs_at inverts, so a gm/ID fed back gives the same VGS
                value = float(np.interp(at, self.vgs, curve["gm"] / np.maximum(curve["ids"], 1e-30)))
            else:
                value = float(np.interp(at, self.vgs, self.data[f"{kind}_{quantity}"][i, j, k]))
            total += weight * (math.log(max(value, 1e-30)) if logarithmic else value)
        return float(math.exp(total) if logarithmic else total)


    def id_w_at(self, kind, l_um, vds, vsb, gm_id):
        """The ID/W whose interpolated gm/ID is gm_id, by bisection on a log scale."""
        # from the weak-inversion peak of gm/ID up to the top of the VGS sweep
        points = self._points(kind, l_um, vds, vsb)
        peaks = []
        for (i, j, k), _ in points:
            ids, gm = self.data[f"{kind}_ids"][i, j, k], self.data[f"{kind}_gm"][i, j, k]
            peaks.append(float(ids[int(np.argmax(np.where(ids > 1e-12, gm / np.maximum(ids, 1e-30), 0.0)))]))
        low = max(peaks)
        high = min(float(self.data[f"{kind}_ids"][i, j, k][-1]) for (i, j, k), _ in points)
        ratio = lambda x: self.lookup(kind, "gm_id", l_um, vds, vsb, id_w=x)
        top, bottom = ratio(low), ratio(high)
        if not bottom <= gm_id <= top:
            raise GmidError(f"{self.corner}: {kind} gm/ID = {gm_id:g} /V outside the table's "
                            f"{bottom:.3g} to {top:.3g}")
        for _ in range(50):
            mid = math.sqrt(low * high)
            low, high = (mid, high) if ratio(mid) > gm_id else (low, mid)
        return math.sqrt(low * high)


def load(out=OUT, corners=None):
    """Tables by corner name; a missing corner is an error."""
    out = Path(out)
    names = corners or sorted(p.stem for p in out.glob("*.npz"))
    if not names:
        raise GmidError(f"no tables under {out}; run make tables")
    tables = {}
    for name in names:
        path = out / f"{name}.npz"
        if not path.is_file():
            raise GmidError(f"{path}: no such table")
        tables[name] = Table(path)
        if tables[name].corner != name:
            raise GmidError(f"{path} holds corner {tables[name].corner}, not {name}")
    return tables


def worst(tables, figure, greatest=True):
    """The corner whose figure is greatest (or least), and its value; ties go to the first name."""
    values = {name: figure(table) for name, table in sorted(tables.items())}
    pick = (max if greatest else min)(values, key=lambda name: values[name])
    return pick, values[pick]


# flicker noise falls as 1/f^efo: efo of the kit's sg13_hv PSP model cards (sg13g2_moshv_parm.lib),
# which a .noise run of one device of each kind reads back (tests/test_gmid.py)
FLICKER_EXPONENT = {"nmos": 1.0, "pmos": 1.152}


def inband(sid, sfl, gm, low_hz, high_hz, exponent=1.0):
    """Input-referred in-band noise power of one device, V², from its thermal current density and
    its flicker density at 1 Hz, which falls as 1/f^exponent."""
    if abs(exponent - 1.0) < 1e-9:
        flicker = sfl * math.log(high_hz / low_hz)
    else:
        flicker = sfl * (high_hz ** (1 - exponent) - low_hz ** (1 - exponent)) / (1 - exponent)
    return (sid * (high_hz - low_hz) + flicker) / gm ** 2
