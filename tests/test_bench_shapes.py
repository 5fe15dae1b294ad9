import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "studies" / "bench_shapes.py"
spec = importlib.util.spec_from_file_location("bench_shapes", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


# the bar of each kind of figure, at and just past its limit

@pytest.mark.parametrize("name, old, new, meets", [
    ("clk_z_one_ps", 50.0, 50.5, True), ("clk_z_one_ps", 50.0, 50.501, False),
    ("clk_z_one_ps", 50.5, 50.0, True), ("clk_z_one_ps", 50.501, 50.0, False),
    ("window_ps", 400.0, 402.0, True), ("window_ps", 400.0, 402.01, False),
    ("ugdn_mv", 700.0, 701.0, True), ("ugdn_mv", 700.0, 701.001, False),
    ("ugdn_one_mv", 701.001, 700.0, False),
    ("energy_one_fj", 100.0, 101.0, True), ("energy_one_fj", 100.0, 101.001, False),
    ("energy_all_fj", 101.001, 100.0, True), ("energy_all_fj", 100.0, 98.999, False),
])
def test_bar_at_and_just_past_each_limit(name, old, new, meets):
    assert study.bar(name, old, new)[1] is meets


def test_figures_without_a_bar_are_shown_and_judge_nothing():
    assert study.bar("contention_ratio", 1e-13, 5e-13) == ("none", None)


def test_figure_outside_the_bar_fails():
    with pytest.raises(study.StudyError, match="figure nosuch_ps has no place in the study's bar"):
        study.bar("nosuch_ps", 1.0, 1.0)


def figures(**changes):
    base = {"slowest_input": 1, "clk_z_one_ps": 150.0, "ugdn_one_mv": 800.0, "ugdn_all_mv": 700.0,
            "ugdn_mv": 700.0, "energy_one_fj": 80.0, "runs": 3}
    return {**base, **changes}


class Cost:
    sessions, circuits, runs, points, device_time = 1, 1, 3, 1000, 1e-6


def one_cell_report(monkeypatch, old, new, old_time=80.0, new_time=10.0):
    monkeypatch.setattr(study, "CELLS", ("dor4_1",))
    monkeypatch.setattr(study, "CORNERS", (("tt_025C_1v80", "tt", 1.8, 25),))
    results = {("dor4_1", "tt_025C_1v80", "old"): old, ("dor4_1", "tt_025C_1v80", "new"): new}
    costs = {("dor4_1", "tt_025C_1v80", "old"): (Cost(), old_time, old_time),
             ("dor4_1", "tt_025C_1v80", "new"): (Cost(), new_time, new_time)}
    return study.report(results, costs, {("dor4_1", "tt_025C_1v80"): (650.0, 700.0)}, 7)


def test_report_meets_the_bar(monkeypatch):
    text, misses = one_cell_report(monkeypatch, figures(), figures(clk_z_one_ps=150.4))
    assert misses == []
    assert text.endswith("bar: met\n")
    assert "new shape 8.0 times faster" in text


def test_report_lists_each_miss(monkeypatch):
    text, misses = one_cell_report(monkeypatch, figures(), figures(ugdn_mv=702.0), new_time=10.1)
    assert misses == ["dor4_1 tt_025C_1v80 ugdn_mv", "speed 7.9 against 8"]
    assert text.endswith("bar: missed by dor4_1 tt_025C_1v80 ugdn_mv, speed 7.9 against 8\n")


def test_report_of_a_figure_that_the_new_shape_lacks_fails(monkeypatch):
    new = figures()
    del new["energy_one_fj"]
    with pytest.raises(study.StudyError, match="dor4_1 tt_025C_1v80: the new shape printed no energy_one_fj"):
        one_cell_report(monkeypatch, figures(), new)


def test_extracted_netlist_that_is_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "EXTRACTED", tmp_path)
    monkeypatch.setattr(study, "WORK", tmp_path / "work")
    with pytest.raises(study.StudyError, match="frond_keeper__dor4_1.spice .*run make library first"):
        study.setting(("dor4_1", study.CORNERS[0], "new"))
