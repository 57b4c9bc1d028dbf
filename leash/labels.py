"""Port labels of a layout: every port labelled exactly once, on metal, in the top cell."""

import subprocess
from pathlib import Path

SCRIPT = Path(__file__).parent / "layout" / "ports.py"


class LabelError(ValueError):
    pass


def read_labels(gds):
    """(metal, text, on metal) for each label of the top cell."""
    gds = Path(gds)
    if not gds.is_file():
        raise LabelError(f"{gds}: no such layout")
    result = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"gds={gds}"],
                            capture_output=True, text=True)
    lines = result.stdout.splitlines()
    if result.returncode != 0 or not lines or not lines[0].startswith("top "):
        raise LabelError(f"{gds}: cannot read the layout ({(result.stdout + result.stderr).strip()})")
    labels = []
    for line in lines[1:]:
        words = line.split()
        if len(words) != 4 or words[0] != "label" or words[3] not in ("on", "off"):
            raise LabelError(f"{gds}: unparsed line from the label reader: {line!r}")
        labels.append((words[1], words[2], words[3] == "on"))
    return lines[0].split()[1], labels


def check_port_labels(gds, ports, top="ota"):
    """Raise LabelError unless each port has exactly one label, and it lies on its metal."""
    cell, labels = read_labels(gds)
    if cell != top:
        raise LabelError(f"{gds}: top cell is {cell}, expected {top}")
    problems = []
    for metal, text, on_metal in labels:
        if text in ports and not on_metal:
            problems.append(f"label {text} on {metal} lies off the metal")
    for port in ports:
        count = sum(1 for _, text, _ in labels if text == port)
        if count != 1:
            problems.append(f"port {port} has {count} labels")
    if problems:
        raise LabelError(f"{gds}: " + "; ".join(problems))
