import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def built_sizes(config="survey"):
    """Path of a configuration's sizes.json as make built it; the tests run after make."""
    import pytest
    path = ROOT / "build" / config / "sizes.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make sizes before the tests")
    return path
