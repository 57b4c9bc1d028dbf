"""The kit's threshold mismatch of the sg13_hv devices, from the mismatch parameters that its
models' mismatch runs read: one sigma of a device's VT shift is A / sqrt(W L)."""

import math
import os
import re
from pathlib import Path

LIBRARY = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_mismatch.lib"


class MismatchError(ValueError):
    pass


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MismatchError("$PDK_ROOT is not set")
    return Path(root) / LIBRARY


def vt_coefficient(kind, path=None):
    """A of the kind's VT mismatch in V um: sg13g2_hv_KIND_delvto_mm of the library."""
    path = Path(path) if path else library()
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MismatchError(f"{path}: cannot read the mismatch parameters ({error})") from None
    name = f"sg13g2_hv_{kind}_delvto_mm"
    found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise MismatchError(f"{path}: {len(found)} lines of {name}, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise MismatchError(f"{path}: unparsed {name} = {found[0]}") from None
    if not 0 < value < 1:
        raise MismatchError(f"{path}: {name} = {value} V um")
    return value


def pair_offset_sigma(kind, w_um, l_um, path=None):
    """One sigma of a pair's input offset from VT mismatch alone: sqrt(2) A / sqrt(W L)."""
    return math.sqrt(2) * vt_coefficient(kind, path) / math.sqrt(w_um * l_um)
