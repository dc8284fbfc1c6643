import math

import numpy as np

from .checks import check_finite, check_levels


def sine_levels(points, cycles, amplitude, offset=0.0):
    """Levels of a coherent sine: cycles whole periods in points samples, cycles odd and prime to points."""
    if isinstance(points, bool) or not isinstance(points, (int, np.integer)) or points < 64:
        raise ValueError(f"a record takes at least 64 points, got {points!r}")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or not 0 < cycles < points // 2:
        raise ValueError(f"cycles must be an integer in 1..{points // 2 - 1}, got {cycles!r}")
    if math.gcd(int(points), int(cycles)) != 1:
        raise ValueError(f"{cycles} cycles in {points} points is not coherent: they share a factor")
    amplitude = check_finite(amplitude, "amplitude")
    offset = check_finite(offset, "offset")
    phase = 2 * np.pi * cycles * np.arange(points) / points
    return offset + amplitude * np.sin(phase + 0.1)


def sndr_db(record, cycles):
    """SNDR of a coherent sine record (codes or volts): the signal bin against every other bin but DC."""
    values = check_levels(record, "record")
    if values.ndim != 1 or values.size < 64:
        raise ValueError("the record must be 1-D and hold at least 64 samples")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or not 0 < cycles < values.size // 2:
        raise ValueError(f"cycles must be an integer in 1..{values.size // 2 - 1}, got {cycles!r}")

    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[0] = 0.0
    if values.size % 2 == 0:
        power[-1] /= 2
    peak = int(np.argmax(power))
    if peak != cycles:
        raise ValueError(f"the largest tone is in bin {peak}, not in bin {cycles}: the record is not that sine")
    rest = power.sum() - power[cycles]
    if rest <= 0:
        raise ValueError("the record holds no noise or distortion at all, so its SNDR is not finite")
    return float(10 * np.log10(power[cycles] / rest))


def with_noise_db(sndr, amplitude, noise_rms):
    """SNDR after adding white noise of noise_rms (V) to a sine of amplitude (V) with the given SNDR (dB)."""
    sndr = check_finite(sndr, "sndr")
    amplitude = check_finite(amplitude, "amplitude")
    noise_rms = check_finite(noise_rms, "noise_rms")
    if amplitude <= 0 or noise_rms < 0:
        raise ValueError("amplitude must be positive and noise_rms not negative")
    signal = amplitude**2 / 2
    return float(-10 * np.log10(10 ** (-sndr / 10) + noise_rms**2 / signal))
