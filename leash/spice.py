"""ngspice runs for the project's own checks: one folder and one thread per run."""

import os
import subprocess
from pathlib import Path

from spicelib import RawRead

CORNERS = {
    "typ": {"process": "tt", "vdd": 3.3, "temp": 27, "cap": "typ"},
    "slow": {"process": "ss", "vdd": 3.0, "temp": 85, "cap": "wcs"},
    "fast": {"process": "ff", "vdd": 3.6, "temp": -40, "cap": "bcs"},
}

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


def header(corner):
    """Model, temperature and supply lines of one corner."""
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    c = CORNERS[corner]
    models = kit_models() / "models"
    return "\n".join([
        f".lib {models}/cornerMOShv.lib mos_{c['process']}",
        f".lib {models}/cornerCAP.lib cap_{c['cap']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]) + "\n"


def run(deck, folder):
    """Run a deck in its own folder with one thread; returns the raw file's reader."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit_models() / "osdi"
    (folder / ".spiceinit").write_text("".join(f"osdi '{osdi}/{name}.osdi'\n" for name in OSDI))
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "-r", "run.raw", "run.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    raw = folder / "run.raw"
    if result.returncode != 0 or not raw.is_file() or "rror" in result.stdout + result.stderr:
        raise SimulationError(f"ngspice failed in {folder}, see run.log")
    return RawRead(str(raw), verbose=False)
