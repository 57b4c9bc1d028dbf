"""Invariants of the spec file, run before any sizing."""

from leash import clock, grid, spec

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
STF_TOLERANCE = 1e-9
# thermal noise terms of switches, OTA and references, section 3.1 of the reference
NOISE_TERMS = 5


class InvariantError(ValueError):
    pass


def stf(loop):
    """c2 = 1, c1 = b2 and b1 = 1, which make the signal transfer function 1."""
    for key, value, other, target in (("c2", loop["c2"], "1", 1.0),
                                      ("c1", loop["c1"], "b2", loop["b2"]),
                                      ("b1", loop["b1"], "1", 1.0)):
        if abs(value - target) > STF_TOLERANCE:
            shown = f"b2 = {target!r}" if other == "b2" else other
            raise InvariantError(f"loop.{key} = {value!r} and {shown}: STF = 1 needs {key} equal to "
                                 f"{other} within {STF_TOLERANCE:g}")


def clock_budget(name, configuration, borrow=None):
    """The clock budget of one configuration; raises when a phase or the settling window does not fit."""
    b = clock.budget(name, configuration, borrow)
    where = f"configuration.{name}"
    total = b.ph1_ns + b.ph2_ns + 2 * b.tdly2_ns
    if abs(total - b.period_ns) > 1e-9 * b.period_ns:
        raise InvariantError(f"{where}: PH1 + PH2 + 2 Tdly2 = {total} ns and T = {b.period_ns} ns differ")
    for phase, width in (("PH1", b.ph1_ns), ("PH2", b.ph2_ns)):
        if width <= 0:
            raise InvariantError(f"{where}.tdly2_ns = {b.tdly2_ns:g} ns and borrow = {b.borrow:g} "
                                 f"leave {phase} = {width:.3f} ns, which must be positive")
    need = b.window_ns + b.comparator_ns
    if need > b.ph2_ns:
        raise InvariantError(f"{where}.settle_window_ns = {b.window_ns:g} ns plus the comparators' fifth "
                             f"of PH2 ({b.comparator_ns:.3f} ns) is {need:.3f} ns, more than "
                             f"PH2 = {b.ph2_ns:.3f} ns at borrow = {b.borrow:g}")
    return b


def noise_power_v2(cs_f, temp_c, osr):
    """5kT/(Cs OSR), the in-band power of the sampled noise terms."""
    return NOISE_TERMS * BOLTZMANN * (temp_c + KELVIN) / (cs_f * osr)


def allowed_power_v2(document):
    return document["noise"]["ktc_share"] * (document["noise"]["budget_uvrms"] * 1e-6) ** 2


def min_cs(document):
    """Smallest Cs per side with 5kT/(Cs OSR) within ktc_share of the budget's power at the hottest corner."""
    corner = spec.hottest(document["corners"])
    kt = BOLTZMANN * (corner["temp"] + KELVIN)
    cs = NOISE_TERMS * kt / (document["loop"]["osr"] * allowed_power_v2(document))
    return cs, corner


def noise(document, cs_f):
    """Raise when Cs per side lets 5kT/(Cs OSR) exceed ktc_share of the budget's power."""
    corner = spec.hottest(document["corners"])
    osr = document["loop"]["osr"]
    power = noise_power_v2(cs_f, corner["temp"], osr)
    allowed = allowed_power_v2(document)
    if power > allowed:
        raise InvariantError(f"noise.budget_uvrms: Cs = {cs_f * 1e12:.4f} pF per side gives 5kT/(Cs OSR) = "
                             f"{power ** 0.5 * 1e6:.2f} uVrms at {corner['name']} ({corner['temp']:g} C), "
                             f"above ktc_share x budget = {allowed ** 0.5 * 1e6:.2f} uVrms")
    return power


def kit_grid(document, cs_f):
    """Draw the capacitors that the spec file implies as square cap_cmim on the grid."""
    unit_ff = cs_f * 1e15 / document["integrator"]["unit_count"]
    sides = {"integrator unit capacitor": grid.square_mim_side(unit_ff),
             "pixel photodiode capacitor": grid.square_mim_side(document["pixel"]["pd_cap_ff"])}
    for name, side in sides.items():
        try:
            grid.check_mim(name, side, side)
        except grid.GridError as error:
            raise InvariantError(f"kit grid: {error}") from None
    return sides


def run(path, out=print):
    """All four invariants of a spec file; returns the spec, raises on the first failure."""
    document = spec.read(path)
    stf(document["loop"])
    out("STF equals 1: c2 = 1, c1 = b2, b1 = 1")

    budgets = [clock_budget(name, configuration) for name, configuration in document["configuration"].items()]
    out("clock budget: both phases positive, the settling window and the comparators inside PH2")
    out(clock.table(budgets))

    cs, corner = min_cs(document)
    noise(document, cs)
    out(f"noise: smallest Cs per side {cs * 1e12:.4f} pF at {corner['name']} ({corner['temp']:g} C), "
        f"5kT/(Cs OSR) = {noise_power_v2(cs, corner['temp'], document['loop']['osr']) ** 0.5 * 1e6:.2f} uVrms")

    sides = kit_grid(document, cs)
    out("kit grid: " + ", ".join(f"{name} {side:g} um square" for name, side in sides.items()))
    return document
