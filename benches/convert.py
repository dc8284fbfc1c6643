#!/usr/bin/env python3
"""Command bench: bank gains from the gain deck, then the whole converter on DC levels, against ideal codes."""

import sys

from command import folder, simulate_all

from kowhai.bench import code_errors, read_figures, read_words

# code centres near both ends and across the range, and exactly 0 V, where a residue sits nanovolts from the
# threshold and the applied decision is the one recorded
LEVELS = [-0.76796875, -0.33046875, -0.09609375, 0.0, 0.45078125, 0.76328125]


def main():
    where = folder()

    # the gain deck and three pairs of levels run side by side
    pairs = [LEVELS[index:index + 2] for index in range(0, len(LEVELS), 2)]
    runs = [("gain", "gain.sp", "")]
    runs += [(f"convert{index}", "convert.sp", f".param level_1={first} level_2={second}")
             for index, (first, second) in enumerate(pairs)]
    logs = simulate_all(runs, where)

    gains = read_figures(logs[0], ["gain_a", "gain_b"])
    words = []
    for index, log in enumerate(logs[1:]):
        found, _ = read_words(log)
        if found.size != 2:
            sys.exit(f"convert: run {index} gave {found.size} words, not 2")
        words += list(found)

    codes, errors = code_errors(words, LEVELS, gains["gain_a"], gains["gain_b"])
    print("level (V)     raw   code  error (LSB)")
    for level, word, code, error in zip(LEVELS, words, codes, errors):
        print(f"{level:+.8f}  {word:03x}  {code:5d}  {error:+d}")
    print(f"gain_a = {gains['gain_a']:.6f}")
    print(f"gain_b = {gains['gain_b']:.6f}")
    print(f"code_error_lsb = {abs(errors).max()}")


if __name__ == "__main__":
    main()
