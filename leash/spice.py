"""ngspice runs for the project's own checks: one folder and one thread per run."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

from spicelib import RawRead

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "integrator_survey.limits.toml"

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


def run_text(deck, folder, raw=False):
    """Run a deck in its own folder with one thread; returns what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit_models() / "osdi"
    (folder / ".spiceinit").write_text("".join(f"osdi '{osdi}/{name}.osdi'\n" for name in OSDI))
    (folder / "run.sp").write_text(deck)
    command = ["ngspice", "-b"] + (["-r", "run.raw"] if raw else []) + ["run.sp"]
    result = subprocess.run(command, cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0 or "rror" in output:
        raise SimulationError(f"ngspice failed in {folder}, see run.log")
    return output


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


def bench_deck(path, corner, netlist):
    """A bench deck as signoff runs it: its title, the corner's header and the cell's netlist."""
    lines = Path(path).read_text().splitlines(keepends=True)
    return lines[0] + header(corner) + f".include {Path(netlist).resolve()}\n" + "".join(lines[1:])


def bench(path, corner, netlist, folder):
    return run_printed(bench_deck(path, corner, netlist), folder)
