"""Reader of the spec file, specs/readout.toml.

Every key is checked for presence and type, and unknown keys are refused, so a misspelt key
stops the run instead of falling back to a default. Errors name the file, the key and what
was expected.
"""

import tomllib
from pathlib import Path

KITS = {"ihp-sg13g2": {"sg13_hv_nmos", "sg13_hv_pmos"}}
PROCESSES = {"tt", "ss", "ff", "sf", "fs"}
PASSIVE_CORNERS = {"typ", "wcs", "bcs"}
CONFIGURATIONS = ("survey", "slow_scan")

NUMBER = "a number"
WHOLE = "a whole number"
TEXT = "a string"

SECTIONS = {
    "loop": {"a1": NUMBER, "a2": NUMBER, "b1": NUMBER, "b2": NUMBER, "c1": NUMBER, "c2": NUMBER,
             "osr": WHOLE, "levels": WHOLE, "overload": NUMBER},
    "signal": {"full_scale_vppd": NUMBER, "band_low_hz": NUMBER},
    "supply": {"vdd": NUMBER, "kit": TEXT, "devices": "a list of device names"},
    "noise": {"budget_uvrms": NUMBER, "ktc_share": NUMBER},
    "integrator": {"unit_count": WHOLE, "second_stage_cs_ratio": NUMBER},
    "pixel": {"pd_cap_ff": NUMBER, "column_rows": WHOLE, "column_cap_per_row_ff": NUMBER,
              "signal_swing_v": NUMBER, "read_window_us": NUMBER},
    # tolerances of the report's predicted figures against simulated ones
    "report": {"gm1_relative": NUMBER, "current_relative": NUMBER, "swing_relative": NUMBER,
               "noise_relative": NUMBER, "sense_relative": NUMBER, "voltage_v": NUMBER, "gain_db": NUMBER,
               "crossing_relative": NUMBER, "margin_deg": NUMBER},
}
CONFIGURATION = {"clock_hz": NUMBER, "borrow": NUMBER, "tdly2_ns": NUMBER,
                 "settle_window_ns": NUMBER, "settle_step_lsb": WHOLE}
CORNER = {"name": TEXT, "process": TEXT, "temp": NUMBER, "vdd": NUMBER, "res": TEXT, "cap": TEXT}

# values that must be above zero
POSITIVE = {"a1", "a2", "b1", "b2", "c1", "c2", "osr", "overload", "full_scale_vppd", "vdd",
            "budget_uvrms", "ktc_share", "unit_count", "second_stage_cs_ratio", "pd_cap_ff",
            "column_rows", "column_cap_per_row_ff", "signal_swing_v", "read_window_us",
            "clock_hz", "tdly2_ns", "settle_window_ns", "settle_step_lsb", "gm1_relative",
            "current_relative", "swing_relative", "noise_relative", "sense_relative", "voltage_v", "gain_db",
            "crossing_relative", "margin_deg"}


class SpecError(ValueError):
    pass


def _fits(value, expected):
    if expected == NUMBER:
        return isinstance(value, (int, float)) and not isinstance(value, bool)
    if expected == WHOLE:
        return isinstance(value, int) and not isinstance(value, bool)
    if expected == TEXT:
        return isinstance(value, str)
    return isinstance(value, list) and all(isinstance(item, str) for item in value)


def _table(path, where, table, keys):
    if not isinstance(table, dict):
        raise SpecError(f"{path}: {where}: expected a table, found {table!r}")
    for key in table:
        if key not in keys:
            raise SpecError(f"{path}: {where}.{key}: unknown key, expected one of {', '.join(keys)}")
    checked = {}
    for key, expected in keys.items():
        if key not in table:
            raise SpecError(f"{path}: {where}.{key}: missing, expected {expected}")
        value = table[key]
        if not _fits(value, expected):
            raise SpecError(f"{path}: {where}.{key}: expected {expected}, found {value!r}")
        if key in POSITIVE and value <= 0:
            raise SpecError(f"{path}: {where}.{key}: expected a value above zero, found {value!r}")
        checked[key] = float(value) if expected == NUMBER else value
    return checked


def read(path):
    """The spec file as a dictionary of checked sections; raises SpecError."""
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None

    known = set(SECTIONS) | {"corner", "configuration"}
    for key in raw:
        if key not in known:
            raise SpecError(f"{path}: {key}: unknown section, expected one of {', '.join(sorted(known))}")
    spec = {}
    for section, keys in SECTIONS.items():
        spec[section] = _table(path, section, raw.get(section), keys)

    # kit and devices
    kit = spec["supply"]["kit"]
    if kit not in KITS:
        raise SpecError(f"{path}: supply.kit: unknown kit {kit!r}, expected one of {', '.join(KITS)}")
    for device in spec["supply"]["devices"]:
        if device not in KITS[kit]:
            raise SpecError(f"{path}: supply.devices: unknown device {device!r} of {kit}, "
                            f"expected one of {', '.join(sorted(KITS[kit]))}")
    if not spec["supply"]["devices"]:
        raise SpecError(f"{path}: supply.devices: expected at least one device, found none")
    for key, value in spec["report"].items():
        if key.endswith("_relative") and value >= 1:
            raise SpecError(f"{path}: report.{key}: expected a fraction below 1, found {value}")
    if spec["noise"]["ktc_share"] > 1:
        raise SpecError(f"{path}: noise.ktc_share: expected at most 1, found {spec['noise']['ktc_share']}")

    # corners
    corners = raw.get("corner")
    if not isinstance(corners, list) or not corners:
        raise SpecError(f"{path}: corner: expected a list of [[corner]] tables, found {corners!r}")
    spec["corners"] = []
    for index, table in enumerate(corners):
        corner = _table(path, f"corner[{index}]", table, CORNER)
        if corner["process"] not in PROCESSES:
            raise SpecError(f"{path}: corner[{index}].process: unknown process {corner['process']!r}, "
                            f"expected one of {', '.join(sorted(PROCESSES))}")
        for key in ("res", "cap"):
            if corner[key] not in PASSIVE_CORNERS:
                raise SpecError(f"{path}: corner[{index}].{key}: unknown corner {corner[key]!r}, "
                                f"expected one of {', '.join(sorted(PASSIVE_CORNERS))}")
        if any(corner["name"] == other["name"] for other in spec["corners"]):
            raise SpecError(f"{path}: corner[{index}].name: {corner['name']!r} appears twice")
        spec["corners"].append(corner)

    # configurations
    configurations = raw.get("configuration")
    if not isinstance(configurations, dict):
        raise SpecError(f"{path}: configuration: expected tables {', '.join(CONFIGURATIONS)}, "
                        f"found {configurations!r}")
    for name in configurations:
        if name not in CONFIGURATIONS:
            raise SpecError(f"{path}: configuration.{name}: unknown configuration, "
                            f"expected one of {', '.join(CONFIGURATIONS)}")
    spec["configuration"] = {}
    for name in CONFIGURATIONS:
        table = _table(path, f"configuration.{name}", configurations.get(name), CONFIGURATION)
        if not 0 <= table["borrow"] < 1:
            raise SpecError(f"{path}: configuration.{name}.borrow: expected a fraction from 0 to "
                            f"under 1, found {table['borrow']}")
        spec["configuration"][name] = table

    spec["path"] = str(path)
    return spec


def hottest(corners):
    """The corner with the highest temperature; the first of equals."""
    if not corners:
        raise SpecError("no corners to pick the hottest from")
    return max(corners, key=lambda corner: corner["temp"])
