#!/usr/bin/env python3
"""Command bench: a conversion started within 5 us of power-down release against a settled one of the same run."""

import sys

from command import folder, simulate_all

from kowhai.bench import code_errors, ideal_codes, read_figures, read_words

LEVEL = 0.45078125
RELEASE = 0.72e-6
PERIOD = 714.28e-9
# the word is ready at the falling edge of cycle 12
WORD_AFTER_START = 12.5 * PERIOD
REFERENCE_LSB = 3


def main():
    where = folder()
    gain, wake = simulate_all([("gain", "gain.sp", ""), ("wake", "wake.sp", f".param level={LEVEL}")], where)

    gains = read_figures(gain, ["gain_a", "gain_b"])
    words, times = read_words(wake)
    if words.size != 2:
        sys.exit(f"wake: {words.size} words, the bench makes 2")
    codes, errors = code_errors(words, [LEVEL, LEVEL], gains["gain_a"], gains["gain_b"])
    ideal = int(ideal_codes([LEVEL])[0])
    for word, time, code in zip(words, times, codes):
        print(f"word {word:03x} at {time * 1e6:.3f} us, code {code}")

    start_us = 1e6 * (times[0] - WORD_AFTER_START - RELEASE)
    reference = abs(int(errors[1]))
    print(f"gain_a = {gains['gain_a']:.6f}")
    print(f"gain_b = {gains['gain_b']:.6f}")
    print(f"start_after_release_us = {start_us:.3f}")
    print(f"ideal_code = {ideal}")
    print(f"reference_error_lsb = {reference}")
    print(f"error_lsb = {abs(int(codes[0]) - int(codes[1]))}")
    if start_us > 5.0:
        sys.exit(f"wake: the first conversion starts {start_us:.3f} us after release, later than 5 us")
    if reference > REFERENCE_LSB:
        sys.exit(f"wake: the settled reference is {reference} LSB from the ideal code, more than {REFERENCE_LSB}")


if __name__ == "__main__":
    main()
