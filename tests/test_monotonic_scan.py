import csv
from pathlib import Path

import numpy as np
import pytest

from kowhai import convert, from_q15, radix_words, scan_ramp, to_codes, to_q15

CASES = Path(__file__).parent / "cases" / "monotonic_scan.csv"
RAMP = np.linspace(-0.8, 0.8, 320_001)
THREE_SIGMA = [1.948, 1.949, 1.950, 1.951, 1.952]


def ramp_scan(ga, gb, pins, corrected=True):
    return scan_ramp(to_codes(convert(RAMP, ga, gb), *pins, corrected=corrected))


def listed_cases():
    cases = []
    with CASES.open(newline="") as handle:
        for row in csv.DictReader(handle):
            marks = [pytest.mark.xfail(strict=False, reason=row["miss"])] if row["miss"] else []
            name = f"{row['words']}-{row['ga']}-{row['gb']}"
            cases.append(pytest.param(float(row["ga"]), float(row["gb"]), row["words"], marks=marks, id=name))
    return cases


@pytest.mark.parametrize("ga, gb, words", listed_cases())
def test_no_code_falls(ga, gb, words):
    pins = (ga, gb) if words == "plain" else radix_words(ga, gb)
    scan = ramp_scan(ga, gb, pins)
    assert scan.nonmonotonic == 0, f"{scan.nonmonotonic} codes fall"


@pytest.mark.parametrize("ga", THREE_SIGMA)
@pytest.mark.parametrize("gb", THREE_SIGMA)
def test_radix_words_hold_across_bank_mismatch(ga, gb):
    assert ramp_scan(ga, gb, radix_words(ga, gb)).nonmonotonic == 0


def test_q15_radix_words_hold():
    pins = [from_q15(to_q15(word)) for word in radix_words(1.9495, 1.9465)]
    assert ramp_scan(1.9495, 1.9465, pins).nonmonotonic == 0


def test_codes_fall_without_correction():
    assert ramp_scan(1.95, 1.95, (1.95, 1.95), corrected=False).nonmonotonic > 0


def test_dnl_at_195():
    assert abs(ramp_scan(1.95, 1.95, (1.95, 1.95)).worst_dnl) == pytest.approx(0.62, abs=0.02)
    assert abs(ramp_scan(1.95, 1.95, (1.95, 1.95), corrected=False).worst_dnl) == pytest.approx(0.28, abs=0.02)


@pytest.mark.parametrize("ga, gb", [(1.952, 1.948), (1.948, 1.952), (1.954, 1.942)])
def test_radix_words_follow_the_bank_that_applies_the_decision(ga, gb):
    words = radix_words(ga, gb)
    assert ramp_scan(ga, gb, words).nonmonotonic == 0
    assert ramp_scan(ga, gb, words[::-1]).nonmonotonic > 0
