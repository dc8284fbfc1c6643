import numpy as np

from .checks import check_finite, check_gain, check_levels
from .words import WIDTH

VREF = 0.8


def convert(vin, ga, gb, threshold=0.0, vref=VREF):
    """Raw words of an ideal cyclic converter with flip-around banks ga (odd steps) and gb (even steps).

    Each decision is +1 where the residue is at or above the comparator threshold (V), else -1.
    """
    residue = check_levels(vin)
    ga = check_gain(ga, "ga")
    gb = check_gain(gb, "gb")
    threshold = check_finite(threshold, "threshold")
    vref = check_finite(vref, "vref")

    words = np.zeros(residue.shape, dtype=np.int64)
    for step in range(1, WIDTH + 1):
        decision = residue >= threshold
        words = (words << 1) | decision
        if step == WIDTH:
            break
        gain = ga if step % 2 else gb
        residue = gain * residue - (gain - 1.0) * vref * np.where(decision, 1.0, -1.0)
    return words
