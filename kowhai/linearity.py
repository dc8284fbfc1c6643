from dataclasses import dataclass

import numpy as np

from .checks import check_gain


def transition_step(k, g):
    """Step of transition #k (k trailing ones turning to zeros) in units of the unit weight."""
    if isinstance(k, bool) or not isinstance(k, (int, np.integer)) or not 0 <= k < 12:
        raise ValueError(f"transition number must be an integer in 0..11, got {k!r}")
    gain = check_gain(g)
    return gain**k - sum(gain**i for i in range(k))


@dataclass(frozen=True)
class RampScan:
    nonmonotonic: int
    dnl: np.ndarray
    worst_dnl: float
    worst_code: int


def scan_ramp(codes, bits=10):
    """Monotonicity and DNL of output codes taken along a rising ramp.

    A non-monotonic transition is a step between neighbouring samples where the code falls.
    DNL comes from hit counts and is NaN for the lowest and highest codes hit and for codes outside them.
    """
    array = np.asarray(codes)
    if array.dtype == bool or not np.issubdtype(array.dtype, np.integer):
        raise ValueError(f"codes must be integers, got dtype {array.dtype}")
    if array.ndim != 1:
        raise ValueError("codes must be a 1-D record")
    size = 1 << bits
    if array.size and (array.min() < 0 or array.max() >= size):
        raise ValueError(f"codes must lie in 0..{size - 1}")
    low, high = (int(array.min()), int(array.max())) if array.size else (0, 0)
    if high - low < 2:
        raise ValueError("the ramp must reach at least three codes")

    nonmonotonic = int(np.count_nonzero(np.diff(array) < 0))

    hits = np.bincount(array, minlength=size).astype(float)
    inner = slice(low + 1, high)
    dnl = np.full(size, np.nan)
    dnl[inner] = hits[inner] / hits[inner].mean() - 1.0
    worst_code = int(np.nanargmax(np.abs(dnl)))
    return RampScan(nonmonotonic, dnl, float(dnl[worst_code]), worst_code)
