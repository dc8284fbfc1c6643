import numpy as np
import pytest

from kowhai import n0, reconstruct, scan_ramp, transition_step

TABLE = [(0, 1.0), (1, 0.95), (2, 0.853), (3, 0.662), (4, 0.292), (5, -0.431), (6, -1.841), (11, -80.53)]


@pytest.mark.parametrize("k, step", TABLE)
def test_transition_steps_at_195(k, step):
    assert transition_step(k, 1.95) == pytest.approx(step, abs=1e-2 if k == 11 else 1e-3)


def test_transition_step_matches_reconstruction():
    below, above = (1 << 5) - 1, 1 << 5
    assert transition_step(5, 1.95) == pytest.approx(reconstruct(above, 1.95, 1.95) - reconstruct(below, 1.95, 1.95))


@pytest.mark.parametrize("g", [1.90, 1.95])
def test_n0_is_the_first_falling_transition(g):
    assert transition_step(n0(g) - 1, g) > 0 > transition_step(n0(g), g)


def test_counts_falling_transitions():
    assert scan_ramp(np.array([0, 1, 2, 3, 2, 3, 4, 5, 4, 6, 7])).nonmonotonic == 2
    assert scan_ramp(np.array([0, 1, 1, 2, 3, 3, 4])).nonmonotonic == 0


@pytest.mark.parametrize(
    "hits, code, worst",
    [([3, 10, 14, 7, 9, 5], 2, 0.4), ([3, 10, 7, 14, 9, 5], 3, 0.4), ([3, 10, 6, 13, 11, 5], 2, -0.4), ([3, 13, 11, 6, 10, 5], 3, -0.4)],
)
def test_dnl_picks_the_largest_magnitude(hits, code, worst):
    scan = scan_ramp(np.repeat(np.arange(len(hits)), hits))
    assert scan.worst_code == code
    assert scan.worst_dnl == pytest.approx(worst)


def test_dnl_leaves_out_the_end_codes():
    scan = scan_ramp(np.repeat(np.arange(3, 9), [50, 10, 10, 0, 20, 50]))
    assert np.isnan(scan.dnl[3]) and np.isnan(scan.dnl[8]) and np.isnan(scan.dnl[:3]).all()
    assert scan.dnl[4:8] == pytest.approx([0, 0, -1, 1])


@pytest.mark.parametrize("codes", [[0.0, 1.0, 2.0], [0, 1, 1024], [-1, 0, 1], [[0, 1, 2]], [5, 6, 5], []])
def test_scan_refuses_garbled_codes(codes):
    with pytest.raises(ValueError):
        scan_ramp(np.array(codes))


@pytest.mark.parametrize("k, g", [(12, 1.95), (-1, 1.95), (2.0, 1.95), (3, 2.0)])
def test_transition_step_refuses_garbled_input(k, g):
    with pytest.raises(ValueError):
        transition_step(k, g)
