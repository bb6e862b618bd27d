"""The threshold comparator's offset allowance: how far its offset may move from the simulated one
before the model's rows over all codes fail (longest conversion, missing codes, DNL)."""
import numpy as np

T_MAX_US = 2.0
DNL_MAX_LSB = 0.5
STEP_V = 2e-3
REACH_V = 16e-3
RESOLUTION_V = 0.25e-3


class AllowanceError(ValueError):
    """A search that has no passing start or a sweep that lacks its figures."""


def rows_hold(sweep):
    """True when a model sweep keeps every conversion within T_MAX_US, misses no code and keeps its
    worst |DNL| within DNL_MAX_LSB."""
    try:
        t_max = float(np.max(sweep["t_us"]))
        dnl = max(abs(v) for v in sweep["dnl"].values())
        missing = len(sweep["missing"])
    except (KeyError, TypeError, ValueError) as e:
        raise AllowanceError(f"the sweep lacks a figure: {e}") from e
    return t_max <= T_MAX_US and missing == 0 and dnl <= DNL_MAX_LSB


def edge(passes, sign, step=STEP_V, reach=REACH_V, resolution=RESOLUTION_V):
    """The furthest shift d (of the given sign) with passes(d) true, walking out from 0 in steps
    and halving the first failing step down to the resolution. Returns sign x reach if every
    step passes."""
    good = 0.0
    while good < reach:
        trial = min(good + step, reach)
        if not passes(sign * trial):
            bad = trial
            while bad - good > resolution:
                mid = 0.5 * (good + bad)
                if passes(sign * mid):
                    good = mid
                else:
                    bad = mid
            return sign * good
        good = trial
    return sign * good


def allowance(passes, **search):
    """(lo, hi): the shifts below and above 0 that the model's rows allow. passes(0) must hold."""
    if not passes(0.0):
        raise AllowanceError("the model's rows fail at the simulated offset itself")
    return edge(passes, -1.0, **search), edge(passes, 1.0, **search)


def threshold_allowance(params, sweep):
    """(lo, hi) in volts for the threshold comparator's offset, from the model's parameters at a
    corner and the model bench's sweep function."""
    nominal = params["vos_th"]

    def passes(shift):
        return rows_hold(sweep(dict(params, vos_th=nominal + shift)))

    return allowance(passes)
