from dataclasses import dataclass

import numpy as np

from .checks import check_levels
from .words import WIDTH, check_words, unpack_bits

SEARCH_LOW = 1.70
SEARCH_HIGH = 1.995
SEARCH_POINTS = 60
TOLERANCE = 1e-7


@dataclass(frozen=True)
class RadixEstimate:
    ga: float
    gb: float
    residual_lsb: float


def _exact_weights(ga, gb):
    ga = np.asarray(ga, dtype=float)[..., None]
    gb = np.asarray(gb, dtype=float)[..., None]
    steps = np.arange(1, WIDTH + 1)
    later_b = (WIDTH - steps + 1) // 2
    later_a = WIDTH - steps - later_b
    own = np.where(steps % 2 == 1, ga, gb)
    return (own - 1.0) * ga**later_a * gb**later_b


class _Fit:
    """Sums of a centred ramp record, so that every candidate pair costs a 12 x 12 product."""

    def __init__(self, levels, bits):
        centred_bits = bits - bits.mean(axis=0)
        centred_levels = levels - levels.mean()
        self.gram = centred_bits.T @ centred_bits
        self.cross = centred_bits.T @ centred_levels
        self.level_square = centred_levels @ centred_levels
        self.count = len(levels)

    def residual_lsb(self, ga, gb):
        weights = _exact_weights(ga, gb)
        signal = np.einsum("...i,ij,...j->...", weights, self.gram, weights)
        projection = weights @ self.cross
        slope = projection / signal
        residual = np.maximum(self.level_square - slope * projection, 0.0)
        full_scale = weights.sum(axis=-1) + weights[..., -1]
        return np.sqrt(residual / self.count) / np.abs(slope * full_scale / 1024)


def _check_msb(bits):
    msb = bits[:, 0]
    quarter = max(len(msb) // 4, 1)
    low, high = msb[:quarter].mean(), msb[-quarter:].mean()
    if low > 0.9 and high < 0.1:
        raise ValueError("d1 falls from 1 to 0 along the rising ramp: the polarity of the words or levels is inverted")
    flips = int(np.count_nonzero(np.diff(msb)))
    if not (low < 0.1 and high > 0.9) or flips > 8:
        raise ValueError(
            f"bit 11 flips {flips} times across the ramp instead of once: the words are not d1-first (reversed bit order?)"
        )


def _search(fit):
    centre = np.full(2, 0.5 * (SEARCH_LOW + SEARCH_HIGH))
    half = 0.5 * (SEARCH_HIGH - SEARCH_LOW)
    points = SEARCH_POINTS
    first = True
    while True:
        offsets = np.linspace(-half, half, points)
        ga, gb = np.meshgrid(centre[0] + offsets, centre[1] + offsets, indexing="ij")
        cost = fit.residual_lsb(ga, gb)
        index = np.unravel_index(np.argmin(cost), cost.shape)
        if first and (0 in index or points - 1 in index):
            raise ValueError(
                f"best fit lies at the edge of the search ({ga[index]:.4f}, {gb[index]:.4f}): the words follow no radix "
                f"from {SEARCH_LOW} to {SEARCH_HIGH}"
            )
        centre = np.array([ga[index], gb[index]])
        spacing = 2 * half / (points - 1)
        if spacing < TOLERANCE:
            return float(centre[0]), float(centre[1]), float(cost[index])
        half, points, first = 2 * spacing, 21, False


def estimate_radix(vin, words, min_points=1024, min_span=1.2, max_residual_lsb=2.0):
    """Bank gains ga and gb from a slow ramp, by least squares of vin against the flip-around reconstruction.

    The record must hold at least min_points levels spanning min_span volts, and the fit must leave at most
    max_residual_lsb of rms error in 10-bit LSBs.
    """
    levels = check_levels(vin)
    array = check_words(words)
    if levels.ndim != 1 or array.ndim != 1:
        raise ValueError("vin and words must be 1-D records")
    if len(levels) != len(array):
        raise ValueError(f"vin holds {len(levels)} levels but words holds {len(array)}")
    if len(levels) < min_points:
        raise ValueError(f"ramp record holds {len(levels)} points, fewer than {min_points}")
    span = float(levels.max() - levels.min())
    if span < min_span:
        raise ValueError(f"ramp spans {span:.3f} V, less than {min_span:.3f} V")

    order = np.argsort(levels, kind="stable")
    levels = levels[order]
    bits = unpack_bits(array[order]).astype(float)
    _check_msb(bits)

    ga, gb, residual = _search(_Fit(levels, bits))
    if residual > max_residual_lsb:
        raise ValueError(f"fit leaves {residual:.2f} LSB rms, more than {max_residual_lsb} LSB: the record is not a clean ramp")
    return RadixEstimate(ga, gb, residual)
