import numpy as np

from .checks import check_gain
from .words import FULL, check_words


def n0(g):
    """Run length of the non-monotonic transition: the smallest k with g**k > 1/(2 - g)."""
    gain = check_gain(g)
    limit = 1.0 / (2.0 - gain)
    k = 1
    while gain**k <= limit:
        k += 1
    return k


def _holds_run(words, length):
    run = words.copy()
    for shift in range(1, length):
        run &= words >> shift
    return run != 0


def correct(words, run_length):
    """Subtract one from a word holding run_length ones and add one to a word holding run_length zeros.

    A word holding both runs keeps its value, since either run alone breaks the ideal converter's monotonicity,
    and 0 and 4095 follow the rule (to 1 and 4094).
    """
    array = check_words(words)
    if isinstance(run_length, bool) or not isinstance(run_length, (int, np.integer)) or run_length < 1:
        raise ValueError(f"run length must be a positive integer, got {run_length!r}")

    ones = _holds_run(array, run_length)
    zeros = _holds_run(FULL & ~array, run_length)
    return array - ones.astype(np.int64) + zeros.astype(np.int64)
