"""Closed-loop settling of the first integrator in PH2, for the sizing and the loop; in pF, uS, uA, ns and V."""

import numpy as np

SWITCH_SHARE = 0.05             # of tau, for the PH2 charge-path switches


def feedback_factor(cs, cf, cp):
    return cf / (cf + cs + cp)


def effective_load(cl, cf, beta):
    """C_L,eff: the load and Cf seen through the summing node."""
    return cl + cf * (1 - beta)


def time_constant_ns(cl_eff, beta, gm_us, switch_share=SWITCH_SHARE):
    """Closed-loop time constant, the PH2 switches included."""
    return cl_eff / (beta * gm_us) * 1e3 / (1.0 - switch_share)


def slew_v_per_ns(tail_ua, cl_eff):
    """Differential slew rate with the whole tail steered to one side."""
    return tail_ua / cl_eff * 1e-3


def initial_error(cs, cf, cp, cl):
    """k: the Cf kick at the start of PH2 adds to the step, in steps."""
    summing = cs / (cs + cp + cf * cl / (cf + cl))
    kick = summing * cf / (cf + cl)
    return 1.0 + kick * cf / cs


def residual(delta_v, tau_ns, time_ns, k, slew):
    """What is left of a step delta_v after time_ns: linear settling from an initial error of
    k steps, or slewing first where the initial slope exceeds the slew rate."""
    initial = k * np.abs(delta_v)
    slewing = initial / tau_ns > slew
    slew_end = np.where(slewing, initial / slew - tau_ns, 0.0)
    linear = initial * np.exp(-time_ns / tau_ns)
    after_slew = np.where(time_ns < slew_end, initial - slew * time_ns,
                          slew * tau_ns * np.exp(-(time_ns - slew_end) / tau_ns))
    return np.sign(delta_v) * np.where(slewing, after_slew, linear)


def figures(cs, cf, cp, cl, gm_us, tail_ua, window_ns, step_v):
    """beta, C_L,eff, tau and k of one capacitor set, and the error left at the window's end in %
    of the step, with slewing at the tail current."""
    beta = feedback_factor(cs, cf, cp)
    cl_eff = effective_load(cl, cf, beta)
    tau_ns = time_constant_ns(cl_eff, beta, gm_us)
    k = initial_error(cs, cf, cp, cl)
    left = float(residual(np.array([step_v]), tau_ns, window_ns, k, slew_v_per_ns(tail_ua, cl_eff))[0])
    return {"beta": beta, "cl_eff_pf": cl_eff, "tau_ns": tau_ns, "k": k, "error_pct": abs(left) / step_v * 100}
