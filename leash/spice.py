"""ngspice runs for the project's own checks: one folder and one thread per run."""

import os
import re
import tomllib
from pathlib import Path

from spicelib import RawRead

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "integrator_survey.limits.toml"
# VCMI and VCMO of the survey sizing, which the benches take as parameters
LEVELS = Path(__file__).resolve().parent.parent / "build" / "survey" / "netlist" / "levels.spice"

# one thread per ngspice run
os.environ["OMP_NUM_THREADS"] = "1"

OSDI = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]


class SimulationError(RuntimeError):
    pass


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (path / "models" / "cornerMOShv.lib").is_file():
        raise SimulationError(f"no sg13g2 models under {path}")
    return path


def corners(limits=LIMITS):
    """The corners of the locked limits, by name."""
    try:
        table = tomllib.loads(Path(limits).read_text())
        return {corner["name"]: corner for corner in table["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SimulationError(f"{limits}: cannot read its corners ({error})") from None


def header(corner, limits=LIMITS):
    """Model, temperature and supply lines of one corner of the locked limits."""
    table = corners(limits)
    if corner not in table:
        raise SimulationError(f"unknown corner {corner!r}, expected one of {', '.join(table)}")
    c = table[corner]
    models = kit_models() / "models"
    return "\n".join([
        f".lib {models}/cornerMOShv.lib mos_{c['process']}",
        f".lib {models}/cornerCAP.lib cap_{c.get('cap', 'typ')}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]) + "\n"


def start_file(folder):
    """The kit's OSDI models for a run in this folder."""
    osdi = kit_models() / "osdi"
    # ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n"
                                            + "".join(f"osdi '{osdi}/{name}.osdi'\n" for name in OSDI))


def run_text(deck, folder, raw=False):
    """Run a deck through spicelib in its own folder with one thread; returns what ngspice printed.
    The raw file is run.raw when raw is set."""
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start_file(folder)
    (folder / "run.sp").write_text(deck)
    NGspiceSimulator.set_compatibility_mode(None)
    code = NGspiceSimulator.run(folder / "run.sp", cwd=folder, exe_log=True)
    log = folder / "run.log"
    output = (log.read_text() if log.is_file() else "") + (folder / "run.exe.log").read_text()
    if not raw:
        (folder / "run.raw").unlink(missing_ok=True)
    # figures may be named error_..., so only a line that starts with the word counts
    if code != 0 or re.search(r"^\s*error\b", output, re.I | re.M):
        raise SimulationError(f"ngspice failed in {folder}, see run.log")
    return output


def read_raw(path):
    """Traces of a real binary raw file with one plot, by name; spicelib's reader needs too much
    memory for the table sweeps."""
    import numpy as np
    path = Path(path)
    try:
        data = path.read_bytes()
        head, body = data.split(b"Binary:\n", 1)
        lines = head.decode("ascii").splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        if any(line.startswith("Flags:") and "complex" in line for line in lines):
            raise ValueError("complex data")
        start = lines.index("Variables:") + 1
        names = [line.split()[1] for line in lines[start:start + count]]
        values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    except (OSError, ValueError, StopIteration, IndexError, UnicodeDecodeError) as error:
        raise SimulationError(f"{path}: not a real binary raw file ({error})") from None
    return {name: values[:, i] for i, name in enumerate(names)}


def run(deck, folder):
    """Run a deck in its own folder with one thread; returns the raw file's reader."""
    run_text(deck, folder, raw=True)
    raw = Path(folder) / "run.raw"
    if not raw.is_file():
        raise SimulationError(f"ngspice wrote no raw file in {folder}")
    return RawRead(str(raw), verbose=False)


def run_printed(deck, folder):
    """Run a deck that prints its figures as 'name = value'; returns them by name."""
    figures = {}
    for line in run_text(deck, folder, raw=False).splitlines():
        match = re.fullmatch(r"\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unparsed figure in {folder}: {line!r}") from None
    return figures


def bench_deck(path, corner, netlist, levels=None):
    """A bench deck as signoff runs it: its title, the corner's header with the sizing's VCMI and
    VCMO (the survey's levels.spice unless levels names another, as signoff's [spice] include) and
    the cells' netlists (one path or a list)."""
    levels = Path(levels or LEVELS)
    if not levels.is_file():
        raise SimulationError(f"{levels}: no levels file; run make netlist")
    lines = Path(path).read_text().splitlines(keepends=True)
    netlists = [netlist] if isinstance(netlist, (str, Path)) else list(netlist)
    includes = "".join(f".include {Path(n).resolve()}\n" for n in [levels] + netlists)
    return lines[0] + header(corner) + includes + "".join(lines[1:])


def bench(path, corner, netlist, folder, levels=None):
    return run_printed(bench_deck(path, corner, netlist, levels), folder)
