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


def edited_spec(tmp_path, old, new):
    """The committed spec file with one piece of text replaced, written to tmp_path."""
    text = (ROOT / "specs" / "readout.toml").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "readout.toml"
    path.write_text(text.replace(old, new))
    return path
