import numpy as np

WIDTH = 12
FULL = (1 << WIDTH) - 1


def check_words(words):
    """Return raw words as an int64 array, refusing anything that is not a 12-bit unsigned integer."""
    array = np.asarray(words)
    if array.dtype == bool or not np.issubdtype(array.dtype, np.integer):
        raise ValueError(f"raw words must be integers, got dtype {array.dtype}")
    array = array.astype(np.int64)
    if array.size and (array.min() < 0 or array.max() > FULL):
        raise ValueError(f"raw words must lie in 0..{FULL} ({WIDTH} bits)")
    return array


def pack_word(decisions):
    """Pack twelve decisions, d1 first, into a word with d1 as bit 11; decisions are +1/-1 or 1/0."""
    values = list(decisions)
    if len(values) != WIDTH:
        raise ValueError(f"a word takes {WIDTH} decisions, got {len(values)}")
    allowed = {-1, 1} if -1 in values else {0, 1}
    if not set(values) <= allowed:
        raise ValueError(f"decisions must all be +1/-1 or all 1/0, got {values}")

    word = 0
    for value in values:
        word = (word << 1) | (1 if value == 1 else 0)
    return word


def unpack_bits(words):
    """Bits of each word as an array of shape (..., 12), d1 first."""
    array = check_words(words)
    shifts = np.arange(WIDTH - 1, -1, -1)
    return (array[..., None] >> shifts) & 1
