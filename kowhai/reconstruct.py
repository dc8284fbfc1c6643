import numpy as np

from .checks import check_gain
from .correct import correct, n0
from .words import WIDTH, check_words, unpack_bits

Q15_ONE = 1 << 15


def multipliers(ga, gb):
    """Horner multiplier for adding decision c = 1..12 (the first is unused): bank A for odd c, bank B for even c."""
    ga = check_gain(ga, "ga")
    gb = check_gain(gb, "gb")
    return np.array([ga if c % 2 else gb for c in range(1, WIDTH + 1)])


def product_weights(ga, gb):
    """Weight of each decision, d1 first, as the product of the multipliers that follow it."""
    steps = multipliers(ga, gb)
    weights = np.ones(WIDTH)
    for c in range(WIDTH - 2, -1, -1):
        weights[c] = weights[c + 1] * steps[c + 1]
    return weights


def exact_weights(ga, gb):
    """Flip-around weights (g_c - 1) times the gains of every later step, d1 first, step 12 being bank B."""
    gains = multipliers(ga, gb)
    later = product_weights(ga, gb)
    return (gains - 1.0) * later


def radix_words(ga, gb):
    """Multipliers that make the product form proportional to the exact flip-around weights of banks ga and gb."""
    ga = check_gain(ga, "ga")
    gb = check_gain(gb, "gb")
    words = ga * (gb - 1.0) / (ga - 1.0), gb * (ga - 1.0) / (gb - 1.0)
    if not all(1.0 < word < 2.0 for word in words):
        raise ValueError(f"radix words {words[0]:.5f} and {words[1]:.5f} of ga = {ga} and gb = {gb} fall outside (1, 2)")
    return words


def reconstruct(words, ga, gb):
    """Radix value D of each raw word in Horner form, D = D*g + d', over d1..d12."""
    bits = unpack_bits(words)
    steps = multipliers(ga, gb)

    value = bits[..., 0].astype(float)
    for c in range(1, WIDTH):
        value = value * steps[c] + bits[..., c]
    return value


def full_scale_sum(ga, gb):
    weights = product_weights(ga, gb)
    return weights.sum() + weights[-1]


def requantize(values, ga, gb, bits=10):
    scale = 1 << bits
    codes = np.floor(scale * np.asarray(values, dtype=float) / full_scale_sum(ga, gb))
    return np.clip(codes, 0, scale - 1).astype(np.int64)


def to_codes(words, ga, gb, corrected=True, bits=10):
    """Output codes of raw words with multipliers ga and gb, corrected with n0 of their mean."""
    array = check_words(words)
    if corrected:
        array = correct(array, n0(0.5 * (check_gain(ga, "ga") + check_gain(gb, "gb"))))
    return requantize(reconstruct(array, ga, gb), ga, gb, bits)


def to_q15(value):
    """Radix word as the logic's unsigned 1.15 integer."""
    number = float(value)
    if not (0.0 <= number < 2.0):
        raise ValueError(f"{number} does not fit unsigned 1.15")
    return min(int(round(number * Q15_ONE)), 2 * Q15_ONE - 1)


def from_q15(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not (0 <= code < 2 * Q15_ONE):
        raise ValueError(f"an unsigned 1.15 word is an integer in 0..65535, got {code!r}")
    return int(code) / Q15_ONE
