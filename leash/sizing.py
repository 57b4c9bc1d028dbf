"""First-cut sizing of the telescopic OTA for the survey configuration.

A hand calculation from the survey estimate of the design description. The gm/ID sizing
of a later step replaces first_cut_survey() alone; everything downstream reads the
sizes.json that write_sizes() produces.
"""

import json
import math
from pathlib import Path

from leash import grid, ota

# survey estimate
SURVEY = {
    "window_ns": 40.0,          # settling window in PH2
    "error": 0.0005,            # settling error row, 0.05 %
    "k": 1.6,                   # initial error in steps, Cf kick included
    "switch_share": 0.05,       # share of tau given to the PH2 switches
    "cs_pf": 0.40,
    "cf_pf": 0.40,
    "cp_pf": 0.13,              # summing node with the large input pair
    "cl_pf": 0.08,              # CMFB sense and wiring in PH2
}

# weak-to-moderate inversion model of sg13_hv_nmos at the typical corner, from a
# single-device DC sweep (W/L = 25/2, VDS = 0.5 V): gm/ID = 11.4 at 0.95 uA per square
SLOPE_N = 1.3
UT_V = 0.02585
ISPEC_SQUARE_UA = 0.226

IBIAS_UA = 5.0
UNIT_UA = 2.5                   # current of one mirror unit
PAIR_AREA_UM2 = 50.0            # per input device, for flicker noise
PAIR_L_UM = 2.0
PAIR_UNITS = 4                  # fingers per input device, ABBA over BAAB


def gm_over_id(id_ua, w_um, l_um):
    """EKV interpolation: gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC)))."""
    ic = id_ua / (ISPEC_SQUARE_UA * w_um / l_um)
    return 2.0 / (SLOPE_N * UT_V * (1.0 + math.sqrt(1.0 + 4.0 * ic)))


def snap(value_um):
    return round(value_um * 1000.0 / grid.GRID_NM) * grid.GRID_NM / 1000.0


def first_cut_survey(estimate=SURVEY):
    """Hand sizing; returns the sizes dictionary with its predicted figures."""
    e = estimate

    # feedback factor and effective load in PH2
    beta = e["cf_pf"] / (e["cf_pf"] + e["cs_pf"] + e["cp_pf"])
    cl_eff_pf = e["cl_pf"] + e["cf_pf"] * (1.0 - beta)

    # closed-loop time constant, the switches take their share
    tau_ns = e["window_ns"] / math.log(e["k"] / e["error"])
    tau_ota_ns = tau_ns * (1.0 - e["switch_share"])
    gm1_target_us = cl_eff_pf / (beta * tau_ota_ns) * 1e3

    # input pair: area from flicker noise, current in whole mirror units
    w1 = snap(PAIR_AREA_UM2 / PAIR_L_UM)
    tail_units = 1
    while True:
        id1_ua = tail_units * UNIT_UA / 2.0
        gm1_us = gm_over_id(id1_ua, w1, PAIR_L_UM) * id1_ua
        if gm1_us >= gm1_target_us:
            break
        tail_units += 1
    load_units = round(id1_ua / UNIT_UA)

    # mirror units: nmos and pmos 2/2 um per 2.5 uA
    unit_w, unit_l = 2.0, 2.0
    cmfb_units = 1                      # each CMFB tail
    sizes = {
        "M1": (w1, PAIR_L_UM, PAIR_UNITS),
        "M2": (w1, PAIR_L_UM, PAIR_UNITS),
        # cascodes at about half the pair's current density, short for headroom
        "M3": (10.0, 1.0, 2),
        "M4": (10.0, 1.0, 2),
        "M5": (unit_w * load_units, 1.0, load_units),
        "M6": (unit_w * load_units, 1.0, load_units),
        "M7": (unit_w * load_units, unit_l, load_units),
        "M8": (unit_w * load_units, unit_l, load_units),
        "M9": (unit_w * tail_units, unit_l, tail_units),
        "MC1": (4.0, 1.0, 1),
        "MC2": (4.0, 1.0, 1),
        "MC3": (4.0, 1.0, 1),
        "MC4": (4.0, 1.0, 1),
        "MC5": (unit_w * cmfb_units, unit_l, cmfb_units),
        "MC6": (unit_w * cmfb_units, unit_l, cmfb_units),
        # CMFB loads carry one unit each, so M7 mirrors MC8 by load_units
        "MC7": (unit_w, unit_l, 1),
        "MC8": (unit_w, unit_l, 1),
        "MB0": (unit_w * IBIAS_UA / UNIT_UA, unit_l, round(IBIAS_UA / UNIT_UA)),
        "MB1": (unit_w, unit_l, 1),
        # VBPC: a narrow diode runs at about 3 times the loads' current density,
        # so the loads keep about 0.35 V across them
        "MB2": (0.6, 2.0, 1),
        "MB3": (0.6, 2.0, 1),
        # VBNC: two stacked diodes put the pair's drain about 0.45 V above its source
        "MB4": (4.0, 2.0, 1),
        "MB5": (4.0, 2.0, 1),
    }

    devices = {}
    for name, (w, l, ng) in sizes.items():
        kind, d, g, s, b, role = ota.DEVICES[name]
        devices[name] = {
            "kind": kind, "w_um": snap(w), "l_um": snap(l), "ng": ng,
            "d": d, "g": g, "s": s, "b": b, "role": role,
        }

    # supply current: tail, two CMFB tails, two bias branches, plus IBIAS
    idd_ua = (tail_units + 2 * cmfb_units + 2) * UNIT_UA
    result = {
        "config": "survey",
        "sizing": "first_cut_survey",
        "ibias_ua": IBIAS_UA,
        "devices": devices,
        "predicted": {
            "beta": round(beta, 4),
            "cl_eff_pf": round(cl_eff_pf, 4),
            "tau_ns": round(tau_ns, 3),
            "gm1_target_us": round(gm1_target_us, 1),
            "gm1_us": round(gm1_us, 1),
            "id1_ua": id1_ua,
            "iq_ua": idd_ua + IBIAS_UA,
        },
    }
    grid.check_sizes(result)
    return result


def write_sizes(path, sizes):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(sizes, indent=1) + "\n")


def read_sizes(path):
    """Read and grid-check a sizes.json; a missing or garbled file raises."""
    path = Path(path)
    try:
        sizes = json.loads(path.read_text())
    except FileNotFoundError:
        raise grid.GridError(f"{path}: no such file") from None
    except json.JSONDecodeError as bad:
        raise grid.GridError(f"{path}: not valid JSON ({bad})") from None
    grid.check_sizes(sizes)
    return sizes
