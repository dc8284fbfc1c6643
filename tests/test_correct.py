import numpy as np
import pytest

from kowhai import correct, n0, reconstruct, transition_step


def test_n0():
    assert n0(1.95) == 5
    assert n0(1.90) == 4


@pytest.mark.parametrize("g", [1.0, 2.0, 0.95, 2.05, float("nan"), "fast"])
def test_n0_refuses_radix_outside_range(g):
    with pytest.raises(ValueError):
        n0(g)


def test_run_of_ones_steps_down_onto_the_word_below():
    assert correct(0b0001_1111_0000, 5) == 0b0001_1110_1111
    assert correct(0b0001_1110_1111, 5) == 0b0001_1110_1111


def test_run_of_zeros_steps_up():
    assert correct(0b1100_0001_1011, 5) == 0b1100_0001_1100


def test_both_runs_and_the_ends():
    assert correct(0b0111_1100_0001, 5) == 0b0111_1100_0001
    assert correct(np.array([0, 4095]), 5).tolist() == [1, 4094]


def test_transition_five_turns_positive():
    below, above = 0b1000_1101_1111, 0b1000_1110_0000
    raw_step = reconstruct(above, 1.95, 1.95) - reconstruct(below, 1.95, 1.95)
    corrected_step = reconstruct(correct(above, 5), 1.95, 1.95) - reconstruct(correct(below, 5), 1.95, 1.95)

    assert raw_step == pytest.approx(transition_step(5, 1.95))
    assert corrected_step == pytest.approx(raw_step + 2)


@pytest.mark.parametrize("words, run_length", [(4096, 5), (-1, 5), (5, 0), (5, 1.5), (5, True)])
def test_correct_refuses_garbled_input(words, run_length):
    with pytest.raises(ValueError):
        correct(words, run_length)
