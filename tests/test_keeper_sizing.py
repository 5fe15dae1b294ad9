import importlib.util
from pathlib import Path

import pytest

from frond_keeper.circuits import circuit

SCRIPT = Path(__file__).resolve().parent.parent / "studies" / "keeper_sizing.py"
spec = importlib.util.spec_from_file_location("keeper_sizing", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

# figures of one corner that meet every limit, the noise margin with the least slack (0.2)
GOOD = {"margin_ps": 50.0, "window_ps": 100.0, "contention_ratio": 0.1, "ugdn_mv": 600.0,
        "pulse_dyn_end_pct": 96.0, "clk_z_one_ps": 150.0}


def figures(**changes):
    return {**GOOD, **changes}


def corners(*items):
    return {process: item for process, item in zip(("tt", "ss", "ff"), items)}


# limits

@pytest.mark.parametrize("name, value, meets", [
    ("margin_ps", 0.0, True), ("margin_ps", -0.001, False),
    ("contention_ratio", 0.5, True), ("contention_ratio", 0.5001, False),
    ("ugdn_mv", 500.0, True), ("ugdn_mv", 499.999, False),
    ("pulse_dyn_end_pct", 90.0, True), ("pulse_dyn_end_pct", 89.999, False),
])
def test_each_limit_at_and_just_past_it(name, value, meets):
    assert study.meets(figures(**{name: value})) is meets


def test_slack_is_the_least_of_the_four():
    assert study.slack(GOOD) == pytest.approx(0.2)
    assert study.slack(figures(ugdn_mv=550.0)) == pytest.approx(0.1)
    assert study.slack(figures(margin_ps=5.0)) == pytest.approx(0.05)
    assert study.slack(figures(contention_ratio=0.49)) == pytest.approx(0.02)
    assert study.slack(figures(pulse_dyn_end_pct=90.5)) == pytest.approx(0.05)
    assert study.slack(figures(ugdn_mv=700.0)) == pytest.approx(0.4)


def test_figures_missing_a_limit_fail():
    broken = dict(GOOD)
    del broken["ugdn_mv"]
    with pytest.raises(KeyError, match="ugdn_mv"):
        study.meets(broken)


# the pick

@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_pick_takes_the_most_slack_in_either_order(order):
    candidates = {"wide": corners(GOOD, figures(ugdn_mv=700.0)),
                  "narrow": corners(GOOD, figures(ugdn_mv=520.0))}
    assert study.pick({name: candidates[name] for name in order}) == "wide"


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_pick_takes_the_least_delay_among_equal_slack_in_either_order(order):
    candidates = {"fast": corners(GOOD, figures(clk_z_one_ps=140.0)),
                  "slow": corners(GOOD, figures(clk_z_one_ps=160.0, ugdn_mv=600.0 + 4.0))}
    assert study.pick({name: candidates[name] for name in order}) == "fast"


def test_pick_weighs_the_worst_corner():
    # the faster candidate loses at one corner only
    candidates = {"fast": corners(GOOD, figures(clk_z_one_ps=140.0), figures(margin_ps=-1.0)),
                  "slow": corners(GOOD, figures(clk_z_one_ps=160.0), GOOD)}
    assert study.pick(candidates) == "slow"


def test_slack_just_past_the_tolerance_is_not_equal():
    candidates = {"fast": corners(figures(clk_z_one_ps=140.0)),
                  "slow": corners(figures(clk_z_one_ps=160.0, ugdn_mv=600.0 + 5.5))}
    assert study.pick(candidates) == "slow"


def test_pick_of_no_passing_candidate_is_none():
    assert study.pick({"short": corners(figures(margin_ps=-5.0))}) is None


# wiring loads

EXTRACTED = """.subckt cell DYN Z
Cw0 dyn dyn__label1xt0 1e-15
Cw1 Z__label2xn0 dyn 2e-16
Cw2 VGND Z 5e-16
Rw0 dyn dyn__label1xt0 10
.ends cell
"""


def test_net_capacitance_counts_every_piece_and_coupling():
    assert study.net_capacitance(EXTRACTED, "dyn") == pytest.approx(1.2e-15)
    assert study.net_capacitance(EXTRACTED, "z") == pytest.approx(0.7e-15)


def test_net_without_capacitance_fails():
    with pytest.raises(study.StudyError, match="no capacitance on net foot"):
        study.net_capacitance(EXTRACTED, "foot")


def test_wiring_loads_scale_with_fan_in_and_drive():
    text = study.netlist_with_wiring(circuit("dor16_2"), 1e-15, 0.5e-15)
    assert "CWDYN DYN VGND 4e-15" in text
    assert "CWZ Z VGND 1e-15" in text
    assert text.index("CWZ") < text.upper().index(".ENDS")
