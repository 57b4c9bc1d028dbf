"""Behavioural model of the second-order hybrid loop, ideal and with the first integrator's
circuit non-idealities.

Signals are normalised to the differential full-scale peak. Every run carries a vector of
lanes (input amplitudes, or settling times for the borrow study) through the same time loop,
so one pass of the loop serves a whole sweep. Only the first integrator, the one LEASH sizes,
is given non-idealities; the second integrator, the adder and the quantizer stay ideal.
"""

import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from leash import check, clock, grid, spec, spice
from leash.integrator import settling

POINTS = 65536
WARMUP = 512
SIGNAL_BIN = 257                 # prime, so the sine is coherent and hits no quantizer pattern
LOBE = 2                         # Hann main lobe: bins on each side counted as signal
DC_BINS = 2                      # Hann leaks DC into bins 0 and 1
AMPLITUDES_DBFS = [-80, -70, -60, -50, -40, -30, -20, -10, -6, -3, -2, -1, -0.5, 0]
BORROWS = [0.0, 0.06, 0.12, 0.18]
NOISE_SEED = 11
MISMATCH_SEED = 7
NOISY_EVENTS = 2                 # PH1 sampling and PH2 transfer, each 2kT/Cs differentially
# cap_cmim mismatch of the kit: 1 % for a 1 um² unit, falling as 1/sqrt(area) (capacitors_mod_mismatch.lib)
MIM_MISMATCH_UM = 0.01
REFERENCE_SQNR_DB = 88.0         # section 2 of the reference, shown beside ours only


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Integrator:
    """The first integrator as the loop sees it; the sizing fills these."""
    cs_pf: float
    cf_pf: float
    beta: float
    cl_eff_pf: float
    gm_us: float
    gain_db: float
    tail_ua: float
    switch_share: float

    @property
    def cp_pf(self):
        return self.cf_pf / self.beta - self.cf_pf - self.cs_pf

    @property
    def cl_pf(self):
        return self.cl_eff_pf - self.cf_pf * (1.0 - self.beta)

    @property
    def tau_ns(self):
        return settling.time_constant_ns(self.cl_eff_pf, self.beta, self.gm_us, self.switch_share)

    @property
    def slew_v_per_ns(self):
        return settling.slew_v_per_ns(self.tail_ua, self.cl_eff_pf)

    @property
    def initial_error(self):
        return settling.initial_error(self.cs_pf, self.cf_pf, self.cp_pf, self.cl_pf)

    def leak(self):
        """Pole and gain of the integrator with finite OTA gain A."""
        a = 10 ** (self.gain_db / 20)
        gain = 1.0 / (1.0 + 1.0 / (a * self.beta))
        pole = (1.0 + (self.cf_pf + self.cp_pf) / (a * self.cf_pf)) * gain
        return pole, gain


# the design description's survey estimate, which the sizing replaces
SURVEY_ESTIMATE = {"cs_pf": 0.40, "cf_pf": 0.40, "beta": 0.4301, "cl_eff_pf": 0.308, "gm_us": 156.2,
                   "tail_ua": 30.0, "switch_share": 0.05}


def gain_limit(limits):
    try:
        rows = tomllib.loads(Path(limits).read_text())["spec"]
        return next(row["min"] for row in rows if row["name"] == "dc_gain")
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, StopIteration) as error:
        raise LoopError(f"{limits}: no dc_gain row to take the OTA's gain from ({error})") from None


def survey_estimate(limits=spice.LIMITS):
    """The survey estimate, with the OTA's gain at the gain row's limit."""
    return Integrator(gain_db=gain_limit(limits), **SURVEY_ESTIMATE)


def sized(path, limits=spice.LIMITS):
    """The sized first integrator at the corner that binds its settling, from sizes.json; the OTA's
    gain stays at the gain row's limit, so that the loop shows the least gain the rows allow."""
    try:
        sizes = json.loads(Path(path).read_text())
        corner = sizes["binding"]["error_pct"]
        p = sizes["predicted"][corner]
        return corner, Integrator(cs_pf=p["cs_pf"], cf_pf=p["cs_pf"] * sizes["capacitors"]["cf_units"]
                                  / sizes["capacitors"]["unit_count"], beta=p["beta"], cl_eff_pf=p["cl_eff_pf"],
                                  gm_us=p["gm1_us"], gain_db=gain_limit(limits), tail_ua=2 * p["id1_ua"],
                                  switch_share=settling.SWITCH_SHARE)
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ZeroDivisionError) as error:
        raise LoopError(f"{path}: no sized integrator to run the loop with ({error})") from None


def ntf_poles(loop):
    """Roots of z^2 + (a2 b2 - 2) z + 1 - a2 b2 + a1 a2 b1."""
    a1, a2, b1, b2 = loop["a1"], loop["a2"], loop["b1"], loop["b2"]
    return np.roots([1.0, a2 * b2 - 2.0, 1.0 - a2 * b2 + a1 * a2 * b1])


def quantize(y, levels):
    """Mid-tread quantizer of levels - 1 steps over -1 to 1; returns the code 0 .. levels - 1."""
    steps = levels - 1
    return np.clip(np.rint((y + 1.0) * steps / 2.0), 0, steps).astype(int)


def sine(amplitudes, points=POINTS, signal_bin=SIGNAL_BIN, warmup=WARMUP):
    n = np.arange(-warmup, points)
    return np.asarray(amplitudes, dtype=float)[:, None] * np.sin(2 * np.pi * signal_bin * n / points)[None, :]


EFFECTS = ("gain", "settling", "noise", "mismatch")


def simulate(loop, u, integrator=None, settle_ns=None, full_scale_v=1.0, temp_c=27.0, units=16,
             effects=None, noise_seed=NOISE_SEED, mismatch_seed=MISMATCH_SEED):
    """Run the loop on inputs u (lanes by samples). With an Integrator, the first integrator leaks
    (gain), settles for settle_ns (settling), adds kT/C noise (noise) and has mismatched units
    (mismatch); effects names those in force, for all lanes or as one set per lane.
    Returns v, x1 and x2, each lanes by samples."""
    u = np.atleast_2d(np.asarray(u, dtype=float))
    lanes, samples = u.shape
    a1, a2, b1, b2, c1, c2 = (loop[key] for key in ("a1", "a2", "b1", "b2", "c1", "c2"))
    levels = loop["levels"]
    if levels - 1 != units:
        raise LoopError(f"loop.levels = {levels} needs {levels - 1} DAC units, the integrator has {units}")
    if integrator is None:
        effects = [set()] * lanes
    elif effects is None or isinstance(effects, (set, frozenset)):
        effects = [set(EFFECTS) if effects is None else effects] * lanes
    if len(effects) != lanes or any(set(lane) - set(EFFECTS) for lane in effects):
        raise LoopError(f"expected one set of {', '.join(EFFECTS)} per lane, found {effects!r}")

    def lane_mask(effect):
        return np.array([effect in lane for lane in effects])

    # per-lane integrator
    pole = np.ones(lanes)
    gain = np.ones(lanes)
    weights = np.ones((lanes, units))
    noise = np.zeros_like(u)
    settles = lane_mask("settling")
    if integrator is not None:
        leak_pole, leak_gain = integrator.leak()
        pole = np.where(lane_mask("gain"), leak_pole, 1.0)
        gain = np.where(lane_mask("gain"), leak_gain, 1.0)
        side_um = math.sqrt(integrator.cs_pf * 1e3 / units / grid.MIM_AREA_FF_PER_UM2)
        drawn = np.random.default_rng(mismatch_seed).normal(0.0, MIM_MISMATCH_UM / side_um, units)
        weights = 1.0 + lane_mask("mismatch")[:, None] * drawn[None, :]
        sigma_v = math.sqrt(NOISY_EVENTS * 2 * check.BOLTZMANN * (temp_c + check.KELVIN) / (integrator.cs_pf * 1e-12))
        noise = np.random.default_rng(noise_seed).normal(0.0, sigma_v / full_scale_v, u.shape)
        noise *= lane_mask("noise")[:, None]
        if settles.any():
            if settle_ns is None:
                raise LoopError("a run with settling needs the settling time")
            settle_ns = np.where(settles, np.broadcast_to(np.asarray(settle_ns, dtype=float), (lanes,)), np.inf)
        k, tau, slew = integrator.initial_error, integrator.tau_ns, integrator.slew_v_per_ns
    cumulative = np.concatenate([np.zeros((lanes, 1)), np.cumsum(weights, axis=1)], axis=1)
    total = cumulative[:, -1]
    rows = np.arange(lanes)

    x1 = np.zeros(lanes)
    x2 = np.zeros(lanes)
    v_out = np.empty_like(u)
    x1_out = np.empty_like(u)
    x2_out = np.empty_like(u)
    steps = levels - 1
    for n in range(samples):
        un = u[:, n]
        code = quantize(x2 + c2 * un, levels)
        v = 2.0 * code / steps - 1.0
        v_out[:, n], x1_out[:, n], x2_out[:, n] = v, x1, x2

        # first integrator: thermometer DAC on the shared units
        dac = (2.0 * cumulative[rows, code] - total) / units
        step = a1 * (total / units * (un + noise[:, n]) - b1 * dac)
        x1_next = pole * x1 + gain * step
        if settles.any():
            delta = (x1_next - x1) * full_scale_v
            x1_next = x1_next - settling.residual(delta, tau, settle_ns, k, slew) / full_scale_v
        x2 = x2 + a2 * (x1 + c1 * un - b2 * v)
        x1 = x1_next
    return v_out, x1_out, x2_out


def band_bins(fs_hz, osr, band_low_hz, points=POINTS):
    low = max(math.ceil(band_low_hz * points / fs_hz), DC_BINS)
    high = int(points // (2 * osr))
    if high <= low:
        raise LoopError(f"the band from {band_low_hz} Hz to fs/(2 OSR) holds no bins at {points} points")
    return low, high


def spectrum(v, points=POINTS):
    """Power per bin of the last points samples under a periodic Hann window."""
    v = np.atleast_2d(v)[:, -points:]
    if v.shape[1] != points or not np.all(np.isfinite(v)):
        raise LoopError(f"expected {points} finite samples, found {v.shape[1]}")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    return np.abs(np.fft.rfft(v * window, axis=1)) ** 2


def sqnr_db(v, fs_hz, osr, band_low_hz, signal_bin=SIGNAL_BIN, points=POINTS):
    """Signal over in-band noise and distortion; the signal is the main lobe of its bin."""
    power = spectrum(v, points)
    low, high = band_bins(fs_hz, osr, band_low_hz, points)
    if not low + LOBE <= signal_bin <= high - LOBE:
        raise LoopError(f"signal bin {signal_bin} is outside the band's bins {low} to {high}")
    lobe = slice(signal_bin - LOBE, signal_bin + LOBE + 1)
    signal = power[:, lobe].sum(axis=1)
    noise = power[:, low:high + 1].sum(axis=1) - signal
    return 10 * np.log10(signal / noise)


def dbfs(amplitudes):
    return [20 * math.log10(a) for a in amplitudes]


def from_dbfs(levels):
    return [10 ** (level / 20) for level in levels]


def textbook_sqnr_db(levels, osr):
    """Peak SQNR of a pure second-order loop: 6.02 N + 1.76 - 12.9 + 50 log10(OSR)."""
    bits = math.log2(levels - 1)
    return 6.02 * bits + 1.76 - 10 * math.log10(math.pi ** 4 / 5) + 50 * math.log10(osr)


def write_report(document, name, out, sizes=None):
    """Ideal and non-ideal runs of one configuration; writes loop.md and loop_psd.png under out.
    The first integrator is the sized one from sizes (a sizes.json), or else the survey estimate."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    loop = document["loop"]
    configuration = document["configuration"][name]
    fs = configuration["clock_hz"]
    osr = loop["osr"]
    band_low = document["signal"]["band_low_hz"]
    full_scale_v = document["signal"]["full_scale_vppd"] / 2
    units = document["integrator"]["unit_count"]
    lsb = 2.0 / (loop["levels"] - 1)
    hot = spec.hottest(document["corners"])
    if sizes is None:
        corner, integrator = None, survey_estimate()
    else:
        corner, integrator = sized(sizes)
    budget = check.clock_budget(name, configuration)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # one pass of the loop: ideal and non-ideal sweeps, each non-ideality alone, and the borrow study
    amplitudes = from_dbfs(AMPLITUDES_DBFS)
    alone = [set(), {"gain"}, {"settling"}, {"noise"}, {"mismatch"}, set(EFFECTS)]
    budgets = [clock.budget(name, configuration, borrow) for borrow in BORROWS]
    overload = loop["overload"]
    lanes = ([(a, set(), budget.integrate_ns) for a in amplitudes]
             + [(a, set(EFFECTS), budget.integrate_ns) for a in amplitudes]
             + [(overload, effects, budget.integrate_ns) for effects in alone]
             + [(overload, set(EFFECTS), b.integrate_ns) for b in budgets]
             + [(overload, {"settling"}, b.integrate_ns) for b in budgets])
    v, x1, x2 = simulate(loop, sine([lane[0] for lane in lanes]), integrator, [lane[2] for lane in lanes],
                         full_scale_v, hot["temp"], units, effects=[lane[1] for lane in lanes])
    sndr = sqnr_db(v, fs, osr, band_low)
    count = len(amplitudes)
    ideal, real = sndr[:count], sndr[count:2 * count]
    alone_sndr = sndr[2 * count:2 * count + len(alone)]
    borrow_sndr = sndr[2 * count + len(alone):2 * count + len(alone) + len(budgets)]
    borrow_settling_sndr = sndr[2 * count + len(alone) + len(budgets):]
    peak = int(np.argmax(ideal))
    real_v = v[count:2 * count]

    # swing and steps of the ideal loop at the overload level
    x1_run, x2_run = x1[2 * count, WARMUP:], x2[2 * count, WARMUP:]
    x1_steps = np.abs(np.diff(x1_run))
    settle_step = configuration["settle_step_lsb"] * lsb

    fits = []
    for borrow in BORROWS:
        try:
            check.clock_budget(name, configuration, borrow)
            fits.append("holds")
        except check.InvariantError:
            fits.append("window outside PH2")
    step_v = settle_step * full_scale_v
    borrow_error = [abs(settling.residual(np.array([step_v]), integrator.tau_ns, b.integrate_ns,
                                          integrator.initial_error, integrator.slew_v_per_ns)[0]) / step_v
                    for b in budgets]

    poles = ntf_poles(loop)
    low, high = band_bins(fs, osr, band_low)
    lines = [
        f"# Behavioural loop, {name}",
        "",
        f"Written by `python -m leash loop {document['path']} --config {name}`. Each run has {POINTS} points after "
        f"{WARMUP} of warm-up, a periodic Hann window and a coherent sine in bin {SIGNAL_BIN} "
        f"({SIGNAL_BIN * fs / POINTS / 1e3:.2f} kHz). The band runs from {band_low:g} Hz to fs/(2 OSR) = "
        f"{fs / (2 * osr) / 1e3:.2f} kHz, bins {low} to {high}; bins 0 and 1 carry the window's DC lobe and are left out.",
        "",
        "## Loop",
        "",
        "| a1 | a2 | b1 | b2 | c1 | c2 | OSR | Levels |",
        "|---|---|---|---|---|---|---|---|",
        f"| {loop['a1']:g} | {loop['a2']:g} | {loop['b1']:g} | {loop['b2']:g} | {loop['c1']:g} | {loop['c2']:g} "
        f"| {osr} | {loop['levels']} |",
        "",
        "NTF poles from the coefficients: " + ", ".join(f"{p.real:.4f} {'+' if p.imag >= 0 else '-'} "
                                                        f"j{abs(p.imag):.4f}" for p in poles)
        + f" (radius {abs(poles[0]):.4f}).",
        "",
        "## Ideal SQNR against input amplitude",
        "",
        "| Input (dBFS) | Ideal SQNR (dB) | With the first integrator's non-idealities (dB) |",
        "|---|---|---|",
    ]
    lines += [f"| {level:g} | {a:.1f} | {b:.1f} |" for level, a, b in zip(AMPLITUDES_DBFS, ideal, real)]
    lines += [
        "",
        f"The ideal peak is {ideal[peak]:.1f} dB at {AMPLITUDES_DBFS[peak]:g} dBFS. The reference gives "
        f"{REFERENCE_SQNR_DB:g} dB for the same coefficients, OSR and overload level (section 2); it is shown "
        "for comparison and is not a pass mark.",
        "",
        f"## Integrator swing and steps, ideal loop at the overload level ({loop['overload']:g} of full scale)",
        "",
        "| Figure | x1 | x2 |",
        "|---|---|---|",
        f"| largest magnitude, of full scale | {np.max(np.abs(x1_run)):.3f} | {np.max(np.abs(x2_run)):.3f} |",
        f"| rms, of full scale | {np.std(x1_run):.3f} | {np.std(x2_run):.3f} |",
        f"| largest magnitude, V differential | {np.max(np.abs(x1_run)) * full_scale_v:.3f} | "
        f"{np.max(np.abs(x2_run)) * full_scale_v:.3f} |",
        "",
        f"The largest per-cycle step of x1 is {np.max(x1_steps) / lsb:.2f} LSB ({np.max(x1_steps) * full_scale_v:.3f} V "
        f"differential) against the spec file's settling step of {configuration['settle_step_lsb']} LSB "
        f"({step_v:.3f} V). {np.mean(x1_steps > settle_step + 1e-12) * 100:.2f} % of the cycles step by more.",
        "",
        "## First integrator with circuit non-idealities",
        "",
        (f"The OTA and capacitors are those of {sizes}, at the {corner} corner that binds its settling, "
         if sizes is not None else "The OTA and capacitors are the survey estimate of the design description, ")
        + "with the OTA's DC gain at the gain row's limit.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Cs, Cf per side | {integrator.cs_pf:g} pF, {integrator.cf_pf:g} pF |",
        f"| Cp, C_L (from β and C_L,eff) | {integrator.cp_pf:.3f} pF, {integrator.cl_pf:.3f} pF |",
        f"| β, C_L,eff | {integrator.beta:.4f}, {integrator.cl_eff_pf:.3f} pF |",
        f"| gm, tail current | {integrator.gm_us:.1f} uS, {integrator.tail_ua:.1f} uA |",
        f"| DC gain | {integrator.gain_db:g} dB |",
        f"| τ with {integrator.switch_share * 100:g} % for the PH2 switches | {integrator.tau_ns:.3f} ns |",
        f"| initial error k from the capacitors | {integrator.initial_error:.3f} |",
        f"| differential slew rate | {integrator.slew_v_per_ns * 1e3:.1f} V/us |",
        f"| settling time, PH2 less the comparators' fifth | {budget.integrate_ns:.2f} ns |",
        f"| kT/C | {NOISY_EVENTS} events of 2kT/Cs per cycle at {hot['temp']:g} C ({hot['name']}) |",
        f"| unit mismatch | σ = {MIM_MISMATCH_UM * 100:g} %·um / side of a {integrator.cs_pf * 1e3 / units:.1f} fF unit, "
        f"seed {MISMATCH_SEED} |",
        "",
        "The settling residual at the end of the time is kept in x1, as the next stage would sample it. "
        "The DAC takes its units in thermometer order, as D[15:0] drives them now; DWA is not modelled.",
        "",
        f"| Non-ideality at {loop['overload']:g} of full scale | SNDR (dB) |",
        "|---|---|",
    ]
    names = {"gain": "finite DC gain", "settling": "settling and slewing", "noise": "kT/C noise",
             "mismatch": "unit mismatch"}
    lines += [f"| {', '.join(names[e] for e in EFFECTS if e in lane) or 'none'} | {sndr:.1f} |"
              for lane, sndr in zip(alone, alone_sndr)]
    lines += [
        "",
        f"## Borrow study at the overload level, same integrator",
        "",
        "| Borrow | PH1 (ns) | PH2 (ns) | Settling time (ns) | Clock invariant | Error of a settling step (%) "
        "| SNDR, settling alone (dB) | SNDR, all non-idealities (dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    lines += [f"| {b.borrow:g} | {b.ph1_ns:.2f} | {b.ph2_ns:.2f} | {b.integrate_ns:.2f} | {fit} | {error * 100:.3g} | "
              f"{settling_sndr:.1f} | {sndr:.1f} |"
              for b, fit, error, settling_sndr, sndr
              in zip(budgets, fits, borrow_error, borrow_settling_sndr, borrow_sndr)]
    lines += ["", f"The PSD of the ideal and the non-ideal run at {AMPLITUDES_DBFS[peak]:g} dBFS is in loop_psd.png.", ""]
    (out / "loop.md").write_text("\n".join(lines))
    # the figures that doc/figures takes (leash.figures)
    (out / "loop.json").write_text(json.dumps({
        "ideal_peak_db": round(float(ideal[peak]), 2), "ideal_peak_dbfs": AMPLITUDES_DBFS[peak],
        "overload": loop["overload"],
        "sndr_by_effect_db": [[", ".join(names[e] for e in EFFECTS if e in lane) or "none", round(float(x), 2)]
                              for lane, x in zip(alone, alone_sndr)],
        "borrow": [{"borrow": b.borrow, "integrate_ns": round(b.integrate_ns, 3), "clock": fit,
                    "step_error_pct": float(f"{error * 100:.3g}"), "sndr_settling_db": round(float(x), 2),
                    "sndr_all_db": round(float(y), 2)}
                   for b, fit, error, x, y in zip(budgets, fits, borrow_error, borrow_settling_sndr, borrow_sndr)],
    }, indent=1) + "\n")

    # PSD plot
    power = spectrum(np.vstack([v[peak], real_v[peak]]))
    window_gain = (POINTS / 2) ** 2 / 4                   # full-scale sine's bin under the Hann window
    frequency = np.arange(power.shape[1]) * fs / POINTS
    figure, axes = pyplot.subplots(figsize=(8, 4.5))
    for row, label in zip(power, ["ideal", "first integrator non-ideal"]):
        axes.semilogx(frequency[1:], 10 * np.log10(row[1:] / window_gain + 1e-30), label=label, linewidth=0.6)
    axes.axvline(fs / (2 * osr), color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSD (dBFS per bin)")
    axes.set_title(f"{name}: {AMPLITUDES_DBFS[peak]:g} dBFS input, {POINTS} points, Hann")
    axes.set_ylim(-200, 10)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "loop_psd.png", dpi=100)
    pyplot.close(figure)
    return {"ideal_peak_db": float(ideal[peak]), "borrow_sndr_db": [float(x) for x in borrow_sndr]}
