import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "studies" / "characterisation_cost.py"
spec = importlib.util.spec_from_file_location("characterisation_cost", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def test_costing_follows_the_run_shapes():
    dor16_2, dmux8_1 = study.costed("dor16_2"), study.costed("dmux8_1")
    assert dor16_2["CLK tables, two states"] == 2 * 49
    assert dor16_2["data pins"] == 3 * 16 + 2 * 46 and dmux8_1["data pins"] == 3 * 16 + 3 * 46
    assert dor16_2["state search"] == 16 + 4 + 1
    assert dmux8_1["state search"] == 16
    assert dmux8_1["setup"] == 8 * 9 + 7 * 8 + 31 * 9 + 4 * 9 + 5 * 2
    assert dor16_2["setup"] == 4 * 9 + 5 * 2
    assert dor16_2["hold"] == 4 * 9 + 5 * 2 + 15 and dor16_2["CLK energy"] == 1


def measured(runs, seconds):
    return [("tt_025C_1v80", [("dor4_1", runs, 3e-4, seconds)]), ("ss_100C_1v60", [("dor4_1", runs, 3e-4, seconds)])]


def test_report_meets_the_budget_at_its_limits_and_misses_past_them():
    costing = {cell: study.costed(cell) for cell in study.CELLS}
    text, misses = study.report(costing, (1000, 1.0, 1e-6), measured(750, 300.0))
    assert misses == [] and text.endswith("budget of the central cells: met\n")
    _, misses = study.report(costing, (1000, 1.0, 1e-6), measured(751, 300.5))
    assert misses == ["tt_025C_1v80 runs 751 against 750", "tt_025C_1v80 seconds 300.5 against 300",
                      "ss_100C_1v60 runs 751 against 750", "ss_100C_1v60 seconds 300.5 against 300"]
