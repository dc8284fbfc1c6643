import numpy as np
import pytest

from kowhai import check_words, pack_word, unpack_bits


def test_d1_is_the_msb():
    assert pack_word([1] + [0] * 11) == 0x800
    assert pack_word([0] * 11 + [1]) == 0x001
    assert pack_word([-1] + [1] * 11) == 0x7FF


def test_unpack_inverts_pack():
    decisions = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1]
    assert unpack_bits(pack_word(decisions)).tolist() == decisions


@pytest.mark.parametrize(
    "decisions",
    [[1] * 11, [1] * 13, [0, -1] + [1] * 10, [2] + [0] * 11, [float("nan")] + [0] * 11],
)
def test_pack_refuses_garbled_decisions(decisions):
    with pytest.raises(ValueError):
        pack_word(decisions)


@pytest.mark.parametrize("words", [[4096], [-1], [1 << 16], [np.nan], [0.0, 1.0], ["0x7ff"], [True]])
def test_words_must_be_twelve_bits(words):
    with pytest.raises(ValueError):
        check_words(words)
