import numpy as np
import pytest

from kowhai import convert, logic_codes, to_word
from kowhai import model

CENTRES = -0.8 + (np.arange(0, 1024, 3) + 0.5) * 1.6 / 1024
SPREAD = np.random.default_rng(7).uniform(-0.8, 0.8, 300)
LEVELS = np.concatenate([CENTRES, SPREAD])
BLOCKS = {"gain_a": 1.951, "gain_b": 1.946, "dac_a": 0.948, "dac_b": 0.9471, "offset_a": 0.002,
          "offset_b": -0.0015, "eps_a": 1e-3, "eps_b": 2e-4, "cmp_in": 0.003, "cmp_res": -0.004}


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def test_ideal_stage_gives_the_ideal_words_and_the_logic_codes(program):
    run = model.run(program, LEVELS)
    assert np.array_equal(run.words, convert(LEVELS, 1.95, 1.95))
    assert np.array_equal(run.codes, logic_codes(run.words, to_word(1.95), to_word(1.95)))


@pytest.mark.parametrize("gain_a, gain_b", [(1.96, 1.90), (1.90, 1.96)])
def test_bank_a_takes_the_odd_steps(program, gain_a, gain_b):
    run = model.run(program, LEVELS, {"gain_a": gain_a, "gain_b": gain_b})
    assert np.array_equal(run.words, convert(LEVELS, gain_a, gain_b))
    assert not np.array_equal(run.words, convert(LEVELS, gain_b, gain_a))


def test_dac_sign_shows_in_the_words(program):
    run = model.run(program, LEVELS, {"dac_a": -0.95})
    assert np.mean(run.words != convert(LEVELS, 1.95, 1.95)) > 0.5


def test_block_parameters_follow_the_equations(program):
    run = model.run(program, LEVELS, BLOCKS)
    assert np.array_equal(run.words, model.reference_words(LEVELS, BLOCKS))
    assert not np.array_equal(run.words, model.reference_words(LEVELS, {**BLOCKS, "eps_a": 2e-4, "eps_b": 1e-3}))
    assert not np.array_equal(run.words, model.reference_words(LEVELS, {**BLOCKS, "cmp_in": -0.004, "cmp_res": 0.003}))


def test_settling_error_is_the_fraction_left_of_the_step(program):
    eps = 0.01
    run = model.run(program, [0.3], {"eps_a": eps, "eps_b": eps})
    first = 1.95 * 0.3 - 0.95 * 0.8
    assert run.words[0] == model.reference_words([0.3], {"eps_a": eps, "eps_b": eps})[0]
    assert (1 - eps) * first != pytest.approx(first)


def test_unresolved_decision_records_the_applied_bit(program):
    levels = [0.3, 0.0]
    run = model.run(program, levels, {"window": 1e-6})
    assert run.words[1] & 0x800 == 0
    assert convert(0.0, 1.95, 1.95) & 0x800
    assert np.array_equal(run.words, model.reference_words(levels, {"window": 1e-6}))


def test_noise_is_seeded(program):
    first = model.run(program, SPREAD, {"noise": 2e-3, "seed": 3})
    again = model.run(program, SPREAD, {"noise": 2e-3, "seed": 3})
    other = model.run(program, SPREAD, {"noise": 2e-3, "seed": 4})
    assert np.array_equal(first.codes, again.codes)
    assert not np.array_equal(first.codes, other.codes)
    spread = first.codes - model.run(program, SPREAD).codes
    assert 1.0 < np.std(spread) < 1.8


@pytest.mark.parametrize("levels, params", [([float("nan")], {}), ([], {}), ([0.1], {"gain": 1.9}),
                                            ([0.1], {"eps_a": float("inf")}), ([0.1], {"ga": 70000})])
def test_garbled_input_fails(program, levels, params):
    with pytest.raises(ValueError):
        model.run(program, levels, params)


def test_garbled_output_fails():
    levels = np.array([0.1, 0.2])
    with pytest.raises(ValueError):
        model.read_output("0.1 3ff 511\n", levels)
    with pytest.raises(ValueError):
        model.read_output("0.1 3ff 511\n0.2 zz 7\n", levels)
    with pytest.raises(ValueError):
        model.read_output("0.2 3ff 511\n0.1 400 512\n", levels)
    with pytest.raises(ValueError):
        model.read_output("0.1 3ff 511\n0.2 400 1024\n", levels)


def test_missing_program_fails(tmp_path):
    with pytest.raises(RuntimeError):
        model.run(tmp_path / "adc_model.vvp", [0.1])
