import math

import numpy as np


def check_gain(value, name="g"):
    """Return a radix as a float, refusing anything outside (1, 2)."""
    try:
        gain = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not (1.0 < gain < 2.0):
        raise ValueError(f"{name} = {gain} lies outside (1, 2)")
    return gain


def check_levels(levels, name="vin"):
    array = np.asarray(levels, dtype=float)
    if array.ndim > 1:
        raise ValueError(f"{name} must be a scalar or a 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def check_finite(value, name):
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    return number
