import numpy as np
import pytest

from kowhai import VREF, convert, exact_weights, to_codes, unpack_bits

CENTRES = np.arange(1024)
CENTRE_LEVELS = -0.8 + (CENTRES + 0.5) * 1.6 / 1024


def test_first_decisions_by_hand():
    assert convert(0.3, 1.90, 1.96) >> 7 == 0b10110
    assert convert(0.3, 1.96, 1.90) >> 7 == 0b10101


@pytest.mark.parametrize("ga, gb", [(1.952, 1.947), (1.947, 1.952)])
def test_exact_weights_recover_the_input(ga, gb):
    vin = np.linspace(-0.799, 0.799, 2001)
    bits = unpack_bits(convert(vin, ga, gb))
    product = ga**6 * gb**6
    estimate = VREF * ((2 * bits - 1) @ exact_weights(ga, gb)) / product

    assert np.abs(vin - estimate).max() <= VREF / product


def test_threshold_sets_the_first_decision():
    assert convert(0.010, 1.95, 1.95, threshold=0.010) >> 11 == 1
    assert convert(0.0099, 1.95, 1.95, threshold=0.010) >> 11 == 0


def test_redundancy_absorbs_threshold_below_its_limit():
    for threshold, within in [(0.015, True), (-0.015, True), (0.030, False)]:
        codes = to_codes(convert(CENTRE_LEVELS, 1.95, 1.95, threshold), 1.95, 1.95)
        assert (np.abs(codes - CENTRES).max() <= 1) == within, threshold


@pytest.mark.parametrize(
    "vin, ga, gb, threshold",
    [(float("nan"), 1.95, 1.95, 0.0), ([[0.1]], 1.95, 1.95, 0.0), (0.1, 2.0, 1.95, 0.0), (0.1, 1.95, 1.0, 0.0), (0.1, 1.95, 1.95, float("inf"))],
)
def test_convert_refuses_garbled_input(vin, ga, gb, threshold):
    with pytest.raises(ValueError):
        convert(vin, ga, gb, threshold)
