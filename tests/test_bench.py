from pathlib import Path

import numpy as np
import pytest

from kowhai import convert
from kowhai.bench import code_errors, ideal_codes, inline_deck, read_figures, read_words

LOG = """\
Note: something ngspice says
kowhai raw 7ff at 11787000
gain_a = 1.948000e+00
kowhai raw 800 at 21787000
gain_b               =  1.951500e+00
"""


def test_words_and_times_in_order():
    words, times = read_words(LOG)
    assert list(words) == [0x7FF, 0x800]
    assert times == pytest.approx([11.787e-6, 21.787e-6])


@pytest.mark.parametrize("text", ["", "nothing here\n", "kowhai raw zz at 100\n", "kowhai raw 1fff at 100\n",
                                  "kowhai raw 7ff\n"])
def test_missing_or_garbled_words_fail(text):
    with pytest.raises(ValueError):
        read_words(text)


def test_figures_take_the_last_value():
    found = read_figures(LOG + "gain_a = 1.9\n", ["gain_a", "gain_b"])
    assert found == {"gain_a": 1.9, "gain_b": 1.9515}


@pytest.mark.parametrize("text", [LOG.replace("gain_b", "gain_c"), LOG.replace("1.951500e+00", "nan"),
                                  LOG.replace("1.951500e+00", "failed")])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(ValueError):
        read_figures(text, ["gain_a", "gain_b"])


def test_ideal_codes_at_code_centres_and_ends():
    centres = (np.arange(1024) + 0.5) / 1024 * 1.6 - 0.8
    assert list(ideal_codes(centres)) == list(range(1024))
    assert list(ideal_codes([-0.9, 0.0, 0.9])) == [0, 512, 1023]


def test_ideal_converter_words_give_zero_error_and_sign_matters():
    levels = np.array([-0.76796875, -0.09609375, 0.13828125, 0.76328125])
    words = convert(levels, 1.948, 1.951)
    _, errors = code_errors(words, levels, 1.948, 1.951)
    assert np.abs(errors).max() <= 1

    _, swapped = code_errors(words, -levels, 1.948, 1.951)
    assert np.abs(swapped).max() > 100


def test_halved_gain_is_caught():
    levels = np.array([-0.56484375, 0.45078125])
    words = convert(levels, 1.95, 1.95)
    with pytest.raises(ValueError):
        code_errors(words, levels, 0.975, 0.975)


def test_words_and_levels_must_pair_up():
    with pytest.raises(ValueError):
        code_errors([0x800], [0.0, 0.1], 1.95, 1.95)


def test_inline_follows_includes_and_root(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "part.spice").write_text("r1 a b 1k\n.model m d_cosim sim_args=[\"$ROOT/x.vvp\"]\n")
    (tmp_path / "deck.sp").write_text("title\n.include sub/part.spice\n.end\n")
    lines = inline_deck(tmp_path / "deck.sp", Path("/project"))
    assert lines == ["title", "r1 a b 1k", '.model m d_cosim sim_args=["/project/x.vvp"]', ".end"]


def test_inline_of_a_missing_file_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include gone.spice\n")
    with pytest.raises(FileNotFoundError):
        inline_deck(tmp_path / "deck.sp", tmp_path)


# words of an ideal flip-around converter with ga = 1.94 and gb = 1.956
BANK_WORDS = [0x245, 0x6E0, 0x985, 0xCA9, 0xFAD]
BANK_LEVELS = [-0.56484375, -0.09609375, 0.13828125, 0.45078125, 0.76328125]


@pytest.mark.parametrize("ga, gb, mode, expected", [
    (1.94, 1.956, "product", [150, 448, 602, 800, 1000]),
    (1.956, 1.94, "product", [150, 449, 601, 800, 1000]),
    (1.94, 1.956, "exact", [150, 450, 600, 800, 1000]),
    (1.956, 1.94, "exact", [151, 447, 603, 800, 1000]),
])
def test_codes_follow_the_bank_order(ga, gb, mode, expected):
    codes, _ = code_errors(BANK_WORDS, BANK_LEVELS, ga, gb, mode)
    assert codes.tolist() == expected


def test_unknown_mode_fails():
    with pytest.raises(ValueError):
        code_errors(BANK_WORDS, BANK_LEVELS, 1.94, 1.956, "binary")


def test_inline_drops_skipped_cells(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt cell a\n.ends\n")
    (tmp_path / "deck.sp").write_text("title\n.include cell.spice\nx1 a cell\n")
    lines = inline_deck(tmp_path / "deck.sp", tmp_path, skip={(tmp_path / "cell.spice").resolve()})
    assert lines == ["title", "x1 a cell"]
