"""Transistors and MIM capacitors of a subcircuit netlist that leash writes, for the layout scripts."""

MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}


def read_netlist(path, skip=()):
    """Transistors and capacitors of the file's subcircuit instances, those named in skip left out."""
    devices, capacitors = [], []
    with open(path) as file:
        for line in file:
            words = line.split()
            if not words or not words[0].startswith("X") or words[0] in skip:
                continue
            values = dict(word.split("=", 1) for word in words if "=" in word)
            name = words[0][1:]
            if "cap_cmim" in words:
                if values["w"] != values["l"]:
                    raise ValueError(f"{path}: {name} is not square, the layouts draw square units")
                capacitors.append({"name": name, "top": words[1], "bottom": words[2],
                                   "m": int(values.get("m", "1")), "side_um": float(values["w"].rstrip("u"))})
                continue
            model = words[5]
            if model not in MODELS:
                raise ValueError(f"{path}: unknown model {model} in {line.strip()}")
            devices.append({"name": name, "kind": MODELS[model], "d": words[1], "g": words[2], "s": words[3],
                            "b": words[4], "w_um": float(values["w"].rstrip("u")),
                            "l_um": float(values["l"].rstrip("u")), "ng": int(values["ng"])})
    if not devices or not capacitors:
        raise ValueError(f"{path}: no devices or no capacitors read")
    return devices, capacitors
