#!/usr/bin/env python3
"""Non-monotonic codes of the ideal converter over the legal radix pairs for two rules of n0.

The ramp, correction and reconstruction are those of tests/test_monotonic_scan.py. Each rule takes n0 from
the two radix words on the pins: "mean" from their mean, "smaller" from the smaller word but never below 4, and
"blend" from the radix a quarter of the way from the smaller word to the larger (kowhai.run_length).
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kowhai import convert, correct, exact_words, n0, reconstruct, requantize, run_length, scan_ramp  # noqa: E402

RAMP = np.linspace(-0.8, 0.8, 320_001)
GAINS = np.round(np.arange(1.90, 1.96 + 1e-9, 0.0025), 4)
RULES = {
    "mean": lambda wa, wb: n0(0.5 * (wa + wb)),
    "smaller": lambda wa, wb: max(4, n0(min(wa, wb))),
    "blend": run_length,
}


def scan(mode):
    totals = {rule: [0, 0] for rule in RULES}
    for ga in GAINS:
        for gb in GAINS:
            words = convert(RAMP, ga, gb)
            pins = (ga, gb) if mode == "product" else exact_words(ga, gb)
            for rule, choose in RULES.items():
                codes = requantize(reconstruct(correct(words, choose(*pins)), *pins), *pins)
                falls = scan_ramp(codes).nonmonotonic
                totals[rule][0] += falls > 0
                totals[rule][1] += falls
    return totals


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=["product", "exact"])
    args = parser.parse_args()
    for rule, (pairs, codes) in scan(args.mode).items():
        print(f"{args.mode} {rule}: {pairs} of {GAINS.size**2} pairs fail, {codes} codes fall")


if __name__ == "__main__":
    main()
