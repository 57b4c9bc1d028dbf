"""Guard rings of a layout: every transistor in a closed, contacted tap ring tied to its supply,
within the kit's latch-up distance of it. The rule is leash/layout/guard.py, run by KLayout."""

import os
import re
import subprocess
from pathlib import Path

SCRIPT = Path(__file__).parent / "layout" / "guard.py"
TIMEOUT = 300

NUMBER = r"-?\d+\.\d{3}"
DEVICE = rf"(?:nmos|pmos) \S+ at \({NUMBER}, {NUMBER}\)"
RING = rf"(?:ptap|ntap) \({NUMBER}, {NUMBER}; {NUMBER}, {NUMBER}\)"
LINES = {
    "device": re.compile(rf"device (?P<device>{DEVICE}) "
                         rf"ring (?:none|(?P<ring>{RING}) distance (?P<distance>{NUMBER}))"),
    "violation": re.compile(rf"violation (?P<device>{DEVICE}): (?P<problem>.+)"),
    "summary": re.compile(r"summary (?P<devices>\d+) devices (?P<rings>\d+) rings (?P<violations>\d+) violations"),
    "error": re.compile(r"error: (?P<message>.+)"),
}


class GuardError(ValueError):
    def __init__(self, message, violations=()):
        super().__init__(message)
        self.violations = list(violations)


def run_rule(gds):
    """The rule's finished process and its output lines, each parsed as (kind, fields)."""
    # without the kit's PCell library the layout is checked as written, not as the PCells redraw it
    environment = {name: value for name, value in os.environ.items() if name != "KLAYOUT_PATH"}
    try:
        result = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"gds={gds}"], capture_output=True,
                                text=True, env=environment, timeout=TIMEOUT)
    except FileNotFoundError:
        raise GuardError(f"{gds}: klayout is not on PATH")
    except subprocess.TimeoutExpired:
        raise GuardError(f"{gds}: the guard-ring rule took longer than {TIMEOUT} s")

    lines = []
    for line in result.stdout.splitlines():
        for kind, pattern in LINES.items():
            match = pattern.fullmatch(line)
            if match:
                lines.append((kind, match.groupdict()))
                break
        else:
            raise GuardError(f"{gds}: unparsed line from the guard-ring rule: {line!r}")
    return result, lines


def check_guard_rings(gds):
    """Raise GuardError unless every device passes; returns (device, ring, distance in um) of each device."""
    gds = Path(gds)
    if not gds.is_file():
        raise GuardError(f"{gds}: no such layout")
    result, lines = run_rule(gds)
    output = (result.stdout + result.stderr).strip()

    errors = [fields["message"] for kind, fields in lines if kind == "error"]
    if errors:
        raise GuardError(f"{gds}: " + "; ".join(errors))
    devices = [fields for kind, fields in lines if kind == "device"]
    violations = [f"{fields['device']}: {fields['problem']}" for kind, fields in lines if kind == "violation"]
    summary = lines[-1][1] if lines and lines[-1][0] == "summary" else None
    if summary is None or result.returncode not in (0, 1):
        raise GuardError(f"{gds}: the guard-ring rule stopped (exit {result.returncode}): {output}")
    if (int(summary["devices"]), int(summary["violations"])) != (len(devices), len(violations)) \
            or result.returncode != (1 if violations else 0):
        raise GuardError(f"{gds}: the guard-ring rule's summary, exit {result.returncode}, does not match its "
                         f"{len(devices)} devices and {len(violations)} violations: {output}")
    if violations:
        raise GuardError(f"{gds}: {len(violations)} guard-ring violations: " + "; ".join(violations), violations)
    alone = [fields["device"] for fields in devices if fields["ring"] is None]
    if alone:
        raise GuardError(f"{gds}: the guard-ring rule found no ring for {', '.join(alone)} but no violation")
    return [(fields["device"], fields["ring"].replace(" ", " ring ", 1), float(fields["distance"]))
            for fields in devices]
