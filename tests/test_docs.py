import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import cputime  # noqa: E402
import results  # noqa: E402


def test_worst_figure_is_the_one_nearest_a_bound():
    spec = {"min": 1.90, "max": 1.96}
    assert results.margin(1.955, spec) == pytest.approx(0.005)
    assert results.margin(1.902, spec) == pytest.approx(0.002)
    assert results.margin(1.97, spec) < 0
    assert results.margin(7.0, {"min": -15, "max": 15, "statistic": "3sigma"}) == pytest.approx(8.0)
    assert results.margin(-9.0, {"min": -15, "max": 15, "statistic": "3sigma"}) == pytest.approx(6.0)


def test_values_with_no_number_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain_a,tt_1v80_27C,failed,,schematic\n")
    with pytest.raises(ValueError):
        results.read_values(path)
    path.write_text("row,where,value\ngain_a,tt_1v80_27C,1.95\n")
    with pytest.raises(ValueError):
        results.read_values(path)


def test_cpu_seconds_add_up_over_samples_and_decks(tmp_path):
    spec = tmp_path / "spec"
    for folder, seconds in [("gain/tt_1v80_27C_sample_0", 60), ("gain/tt_1v80_27C_sample_1", 30), ("loop/tt_1v80_27C", 12)]:
        (spec / folder).mkdir(parents=True)
        (spec / folder / "run.log").write_text(f"x = 1\nTotal analysis time (seconds) = {seconds}\n")
    (spec / "loop/tt_1v80_27C/extra.log").write_text("Total elapsed time (seconds) = 6\n")
    table = cputime.collect(spec)
    assert table[("gain", "tt_1v80_27C")] == [90.0, 2]
    assert table[("loop", "tt_1v80_27C")] == [18.0, 1]


def test_a_log_without_its_time_fails(tmp_path):
    (tmp_path / "spec" / "gain" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "gain" / "tt" / "run.log").write_text("gain_a = 1.95\n")
    with pytest.raises(ValueError):
        cputime.collect(tmp_path / "spec")


def test_typical_is_the_typical_corner_or_the_mean_of_its_samples():
    values = {"gain_a": [("ss_1v62_m40C", 1.949, "", "layout"), ("tt_1v80_27C", 1.948, "", "layout")],
              "gain_a_mismatch": [("tt_1v80_27C sample 1", 1.946, "", "layout"), ("tt_1v80_27C sample 2", 1.950, "", "layout"),
                                  ("ff_1v98_85C sample 1", 1.940, "", "layout")]}
    assert results.typical(values, {"name": "gain_a"}) == pytest.approx(1.948)
    assert results.typical(values, {"name": "gain_a_mismatch"}) == pytest.approx(1.948)
    assert results.typical(values, {"name": "sndr"}) is None


def test_worst_of_unequal_figures_in_both_orders():
    spec = {"name": "gain_b", "min": 1.90, "max": 1.96}
    low, high = ("ss_1v62_m40C", 1.905, "", "layout"), ("ff_1v98_85C", 1.950, "", "layout")
    assert results.worst({"gain_b": [low, high]}, spec)[1] == "ss_1v62_m40C"
    assert results.worst({"gain_b": [high, low]}, spec)[1] == "ss_1v62_m40C"
    assert results.worst({}, spec) is None
