import numpy as np
import pytest

from kowhai import convert, estimate_radix

RAMP = np.linspace(-0.78, 0.78, 4096)


def reverse_bits(words, width=12):
    reversed_words = np.zeros_like(words)
    for bit in range(width):
        reversed_words |= ((words >> bit) & 1) << (width - 1 - bit)
    return reversed_words


@pytest.mark.parametrize("ga, gb", [(1.952, 1.947), (1.947, 1.952), (1.905, 1.958)])
def test_estimate_recovers_both_banks(ga, gb):
    estimate = estimate_radix(RAMP, convert(RAMP, ga, gb, threshold=0.008))
    assert estimate.ga == pytest.approx(ga, abs=1e-4)
    assert estimate.gb == pytest.approx(gb, abs=1e-4)
    assert estimate.residual_lsb < 0.2


def test_estimate_does_not_depend_on_record_order():
    order = np.random.default_rng(7).permutation(len(RAMP))
    words = convert(RAMP, 1.951, 1.948)
    assert estimate_radix(RAMP[order], words[order]) == estimate_radix(RAMP, words)


def test_reversed_bit_order_fails():
    with pytest.raises(ValueError, match="reversed bit order"):
        estimate_radix(RAMP, reverse_bits(convert(RAMP, 1.95, 1.95)))


def test_chattering_msb_fails():
    words = convert(RAMP, 1.95, 1.95)
    words[1500:2600:50] ^= 0x800
    with pytest.raises(ValueError, match="flips"):
        estimate_radix(RAMP, words)


def test_inverted_polarity_fails():
    with pytest.raises(ValueError, match="inverted"):
        estimate_radix(RAMP, 4095 - convert(RAMP, 1.95, 1.95))


def test_swapped_middle_bits_fail_the_fit():
    words = convert(RAMP, 1.95, 1.95)
    swapped = (words & ~0b110_0000) | ((words >> 1) & 0b010_0000) | ((words << 1) & 0b100_0000)
    with pytest.raises(ValueError, match="LSB rms"):
        estimate_radix(RAMP, swapped)


def test_noisy_record_fails_the_fit():
    noisy = RAMP + np.random.default_rng(3).normal(0, 0.004, RAMP.size)
    with pytest.raises(ValueError, match="LSB rms"):
        estimate_radix(RAMP, convert(noisy, 1.95, 1.95))


def test_truncated_record_fails():
    words = convert(RAMP, 1.95, 1.95)
    upper = RAMP > 0
    with pytest.raises(ValueError, match="fewer than"):
        estimate_radix(RAMP[:500], words[:500])
    with pytest.raises(ValueError, match="spans"):
        estimate_radix(RAMP[upper], words[upper])
    with pytest.raises(ValueError, match="levels but words"):
        estimate_radix(RAMP, words[:-1])


def test_garbled_record_fails():
    words = convert(RAMP, 1.95, 1.95)
    levels = RAMP.copy()
    levels[100] = np.nan
    with pytest.raises(ValueError):
        estimate_radix(levels, words)
    with pytest.raises(ValueError):
        estimate_radix(RAMP, words | 0x1000)
    with pytest.raises(ValueError):
        estimate_radix(RAMP, words.astype(float))
