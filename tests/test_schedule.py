import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import schedule  # noqa: E402

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def test_committed_decks_are_the_generated_ones():
    done = subprocess.run([sys.executable, str(BENCHES / "schedule.py"), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def levels_at(waves, name, time):
    level = None
    for start, value in waves[name]:
        if start <= time:
            level = value
    return level


def test_break_before_make_at_every_edge():
    cycles = schedule.gain_cycles()
    waves = schedule.control_waves(cycles)
    starts, _ = schedule.edges(cycles)
    for start in starts[1:]:
        between = start + (schedule.RESET_END + schedule.MAKE) / 2
        # after the break and before the make only the ota reset and the lasting switches are closed
        closed = {name for name in schedule.CONTROLS if levels_at(waves, name, between)}
        assert not {"a_amp", "b_amp"} & closed
        assert not ({"a_sout", "b_sout"} & closed and {"a_dacp", "a_dacn", "b_dacp", "b_dacn"} & closed)


def test_a_bank_opens_its_top_plate_before_its_bottom_plates():
    cycles = schedule.gain_cycles()
    waves = schedule.control_waves(cycles)
    starts, _ = schedule.edges(cycles)
    assert levels_at(waves, "a_top", starts[1] + schedule.OPEN_TOP + 2e-9) == 0
    assert levels_at(waves, "a_in", starts[1] + schedule.OPEN_TOP + 2e-9) == 1
    assert levels_at(waves, "a_in", starts[1] + schedule.BREAK + 2e-9) == 0


@pytest.mark.parametrize("decision, closed, open_", [(1, "a_dacp", "a_dacn"), (-1, "a_dacn", "a_dacp")])
def test_decision_picks_the_reference(decision, closed, open_):
    state = schedule.switches(schedule.Cycle("a", decision))
    assert closed in state and open_ not in state


def test_gain_fit_needs_both_decisions():
    points = [("a", 1, "x0", "r1"), ("a", 1, "r2", "r3")]
    with pytest.raises(ValueError):
        schedule.fit_lines("a", points)


def test_amplify_window_is_no_longer_than_the_converters():
    # clkgen's shortest window, make to the next top-plate opening, is 678 ns at ss_1v62_m40C (edges bench)
    assert schedule.PERIOD - schedule.MAKE + schedule.OPEN_TOP <= 678.5e-9
    assert schedule.OPEN_TOP < schedule.STROBE < schedule.BREAK < schedule.RESET_END < schedule.MAKE
