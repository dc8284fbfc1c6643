import re
import sys
from pathlib import Path

import numpy as np
import pytest

from kowhai import (
    convert,
    correct,
    exact_words,
    from_word,
    full_scale_sum,
    logic_codes,
    logic_n0,
    logic_values,
    reconstruct,
    run_length,
    to_codes,
    to_word,
    transition_step,
)

recon_module = sys.modules["kowhai.reconstruct"]
ROOT = Path(__file__).resolve().parent.parent
WORDS = np.random.default_rng(11).integers(0, 4096, 20000)
# worst |1024 D / S| difference between the logic's integers and floating point, in LSB
BOUND = 0.01
PAIRS = [(1.95, 1.95), (1.90, 1.96), (1.96, 1.90), (1.9495, 1.9465), (1.928, 1.928), (1.90, 1.90), (1.96, 1.96)]
PINS = [(to_word(ga), to_word(gb)) for ga, gb in PAIRS]
PINS += [tuple(to_word(word) for word in exact_words(ga, gb)) for ga, gb in [(1.90, 1.96), (1.96, 1.90), (1.951, 1.948)]]


def float_scaled(words, ga_word, gb_word):
    ga, gb = from_word(ga_word), from_word(gb_word)
    fixed = correct(words, run_length(ga, gb))
    return 1024 * reconstruct(fixed, ga, gb) / full_scale_sum(ga, gb)


def test_specification_figures_at_195():
    word = to_word(1.95)
    pins = from_word(word)
    words = np.array([0b0111_1111_1111, 0b1000_0000_0000, 0b1000_1101_1111, 0b1000_1110_0000])
    values, full = logic_values(words, word, word)

    # the product ga * gb is truncated to 14 fraction bits, which scales D and S alike by about 1e-4
    assert values[:2] / 2**14 == pytest.approx([1630.710, 1550.175], rel=1e-4)
    assert (values[3] - values[2]) / 2**14 == pytest.approx(transition_step(5, 1.95), abs=2e-3)
    assert 1024 * values / full == pytest.approx(1024 * reconstruct(words, pins, pins) / full_scale_sum(pins, pins),
                                                 abs=BOUND)
    assert logic_codes(words[:2], word, word).tolist() == to_codes(words[:2], 1.95, 1.95).tolist()


def test_n0_at_the_specification_radixes():
    assert logic_n0(to_word(1.95), to_word(1.95)) == 5
    assert logic_n0(to_word(1.90), to_word(1.90)) == 4


def test_n0_follows_the_smaller_word_of_the_exact_pair():
    for pair in [(1.95, 1.91), (1.91, 1.95), (1.96, 1.90), (1.90, 1.96)]:
        words = [to_word(word) for word in exact_words(*pair)]
        assert logic_n0(*words) == logic_n0(*words[::-1]) == 4, pair
    assert logic_n0(to_word(1.97), to_word(1.97)) == 6
    assert logic_n0(to_word(1.99), to_word(1.99)) == 7
    assert logic_n0(to_word(2.02), to_word(2.02)) == 7


def test_n0_matches_the_rule_for_every_word_up_to_saturation():
    for word in range((1 << 14) + 1, 32700):
        assert logic_n0(word, word) == run_length(from_word(word), from_word(word)), word
    random = np.random.default_rng(3)
    for first, second in random.integers(29500, 33200, (3000, 2)):
        expected = run_length(from_word(int(first)), from_word(int(second)))
        assert logic_n0(int(first), int(second)) == logic_n0(int(second), int(first)) == expected


def test_rtl_holds_the_same_n0_edges():
    text = (ROOT / "rtl" / "correct.sv").read_text()
    assert [int(value) for value in re.findall(r"blend >= 18'd(\d+)", text)] == recon_module.N0_EDGES


@pytest.mark.parametrize("ga_word, gb_word", PINS)
def test_logic_follows_floating_point_within_the_bound(ga_word, gb_word):
    values, full = logic_values(correct(WORDS, logic_n0(ga_word, gb_word)), ga_word, gb_word)
    scaled = float_scaled(WORDS, ga_word, gb_word)
    assert np.abs(1024 * values / full - scaled).max() < BOUND

    codes = logic_codes(WORDS, ga_word, gb_word)
    clear = np.abs(scaled - np.round(scaled)) > BOUND
    assert np.array_equal(codes[clear], np.clip(np.floor(scaled[clear]), 0, 1023).astype(np.int64))
    assert np.abs(codes - np.floor(scaled)).max() <= 1


def test_ramp_codes_equal_floating_point_at_195():
    levels = np.linspace(-0.8, 0.8, 16001)
    words = convert(levels, 1.95, 1.95)
    word = to_word(1.95)
    pins = from_word(word)
    mismatched = np.count_nonzero(logic_codes(words, word, word) != to_codes(words, pins, pins))
    assert mismatched <= 0.01 * levels.size


def test_code_never_leaves_the_range():
    for ga_word, gb_word in PINS:
        codes = logic_codes(np.arange(4096), ga_word, gb_word)
        assert codes.min() == 0 and codes.max() == 1023


def test_swapped_pins_change_the_codes():
    ga_word, gb_word = to_word(1.96), to_word(1.90)
    assert not np.array_equal(logic_codes(WORDS, ga_word, gb_word), logic_codes(WORDS, gb_word, ga_word))


@pytest.mark.parametrize("words, ga_word, gb_word", [(4096, 31949, 31949), (5, 1.95, 31949), (5, 31949, -1),
                                                     (5, 31949, True), (5, 65535, 65535)])
def test_logic_model_refuses_garbled_input(words, ga_word, gb_word):
    with pytest.raises(ValueError):
        logic_codes(words, ga_word, gb_word)
