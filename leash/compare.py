"""Predicted figures against simulated ones."""

import math


class CompareError(ValueError):
    pass


def relative_error(predicted, simulated):
    for name, value in (("predicted", predicted), ("simulated", simulated)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise CompareError(f"{name} value {value!r} is not a finite number")
    if simulated == 0:
        raise CompareError("simulated value is zero")
    return abs(predicted - simulated) / abs(simulated)


def within(predicted, simulated, tolerance):
    return relative_error(predicted, simulated) <= tolerance
