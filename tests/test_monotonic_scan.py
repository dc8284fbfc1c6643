import csv
from pathlib import Path

import numpy as np
import pytest

from kowhai import convert, correct, exact_words, from_word, reconstruct, requantize, run_length, scan_ramp, to_word

CASES = Path(__file__).parent / "cases" / "monotonic_scan.csv"
RAMP = np.linspace(-0.8, 0.8, 320_001)
THREE_SIGMA = [1.948, 1.949, 1.950, 1.951, 1.952]


def ramp_scan(ga, gb, pins, corrected=True):
    """Codes of an ideal ramp reconstructed with the given radix words, corrected with n0 of those words."""
    words = convert(RAMP, ga, gb)
    if corrected:
        words = correct(words, run_length(*pins))
    return scan_ramp(requantize(reconstruct(words, *pins), *pins))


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
    pins = (ga, gb) if words == "plain" else exact_words(ga, gb)
    scan = ramp_scan(ga, gb, pins)
    assert scan.nonmonotonic == 0, f"{scan.nonmonotonic} codes fall"


@pytest.mark.parametrize("ga", THREE_SIGMA)
@pytest.mark.parametrize("gb", THREE_SIGMA)
def test_exact_words_hold_across_bank_mismatch(ga, gb):
    assert ramp_scan(ga, gb, exact_words(ga, gb)).nonmonotonic == 0


@pytest.mark.parametrize("ga, gb", [(1.95, 1.91), (1.91, 1.95)])
def test_exact_words_hold_for_a_wide_pair(ga, gb):
    assert ramp_scan(ga, gb, exact_words(ga, gb)).nonmonotonic == 0


def test_exact_words_hold_as_pins():
    pins = [from_word(to_word(word)) for word in exact_words(1.9495, 1.9465)]
    assert ramp_scan(1.9495, 1.9465, pins).nonmonotonic == 0


def test_codes_fall_without_correction():
    assert ramp_scan(1.95, 1.95, (1.95, 1.95), corrected=False).nonmonotonic > 0


def test_dnl_at_195():
    assert abs(ramp_scan(1.95, 1.95, (1.95, 1.95)).worst_dnl) == pytest.approx(0.62, abs=0.02)
    assert abs(ramp_scan(1.95, 1.95, (1.95, 1.95), corrected=False).worst_dnl) == pytest.approx(0.28, abs=0.02)


@pytest.mark.parametrize("ga, gb", [(1.952, 1.948), (1.948, 1.952), (1.954, 1.942)])
def test_exact_words_follow_the_bank_that_applies_the_decision(ga, gb):
    words = exact_words(ga, gb)
    assert ramp_scan(ga, gb, words).nonmonotonic == 0
    assert ramp_scan(ga, gb, words[::-1]).nonmonotonic > 0
