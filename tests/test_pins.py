from pathlib import Path

import klayout.db as db
import pytest

from frond_keeper import cli
from frond_keeper.pins import Grid, PinError, check_lef, read_grid
from kit import kit_file

CASES = Path(__file__).parent / "cases" / "pins"
LANDINGS = CASES / "landings.lef"
HD = ("libs.ref", "sky130_fd_sc_hd")
GRID = read_grid(CASES / "tech.tlef")


def check(name):
    result, = check_lef(LANDINGS, GRID, [name])
    return result


def kit_check(*cells):
    grid = read_grid(kit_file(*HD, "techlef", "sky130_fd_sc_hd__nom.tlef"))
    return check_lef(kit_file(*HD, "lef", "sky130_fd_sc_hd.lef"), grid, [f"sky130_fd_sc_hd__{cell}" for cell in cells])


def test_grid_is_read_from_the_tech_lef():
    kit = read_grid(kit_file(*HD, "techlef", "sky130_fd_sc_hd__nom.tlef"))
    assert kit == GRID == Grid(230, 460, 170, 340, db.Box(-85, -85, 85, 85))


@pytest.mark.parametrize("name", ["edge", "straddle"])
def test_pin_that_holds_a_landing_passes(name):
    # edge also has VPWR, VGND, VPB and VNB, which are not signal pins
    result = check(name)
    assert (result.pins, result.misses) == (("A",), ())


@pytest.mark.parametrize("name, crossing, stick_out", [
    ("short_x", "(1.150, 1.870)", "0.005"),
    ("short_y", "(1.150, 1.870)", "0.005"),
    ("strip", "(1.150, 1.530)", "0.015"),
    ("nearer_left", "(1.150, 1.870)", "0.005"),
    ("nearer_right", "(1.610, 1.870)", "0.005"),
])
def test_pin_short_of_a_landing_fails_at_its_nearest_crossing(name, crossing, stick_out):
    miss, = check(name).misses
    assert miss.line() == (f"{name} A: no mcon landing on an hd track crossing; nearest crossing {crossing}, "
                           f"where the 0.170 um mcon square sticks out of the pin's li1 by {stick_out} um")


def test_landing_under_a_rail_fails():
    miss, = check("under_rail").misses
    assert miss.line().endswith("nearest crossing (1.150, 2.550) holds the 0.170 um mcon square "
                                "but lies under met1 of VPWR")


def test_pin_without_li1_fails():
    miss, = check("no_li1").misses
    assert miss.line() == "no_li1 A: no mcon landing on an hd track crossing; the pin has no li1 shape"


@pytest.mark.parametrize("name", ["pass_fail", "fail_pass"])
def test_failing_pin_of_two_is_reported_in_either_order(name):
    result = check(name)
    assert sorted(result.pins) == ["A", "B"]
    assert [miss.pin for miss in result.misses] == ["B"]
    assert result.text().splitlines()[-1] == f"{name}: 1 of 2 signal pins hold an mcon landing on an hd track crossing"


@pytest.mark.parametrize("case, message", [
    ("no_macro.lef", "no_macro.lef holds no MACRO"),
    ("no_pins.lef", "no_pins.lef line 3: MACRO no_pins has no signal pin"),
    ("supplies_only.lef", "supplies_only.lef line 3: MACRO supplies_only has no signal pin"),
    ("rect_count.lef", "rect_count.lef line 9: RECT holds 3 numbers, not 4"),
    ("rect_word.lef", "rect_word.lef line 9: 'x1' is not a number"),
    ("open_pin.lef", "open_pin.lef line 11: PIN inside the PIN A at line 5, which has no END"),
    ("open_port.lef", "open_port.lef line 10: END A does not close the PORT of PIN A at line 7"),
    ("absent.lef", "cannot read .*absent.lef: No such file"),
])
def test_unreadable_lef_fails_naming_the_file_and_line(case, message):
    with pytest.raises(PinError, match=message):
        check_lef(CASES / case, GRID)


@pytest.mark.parametrize("case, message", [
    ("tech_no_met1_offset.tlef", "tech_no_met1_offset.tlef: LAYER met1 has no OFFSET"),
    ("tech_pitch_word.tlef", "tech_pitch_word.tlef line 10: 'wide' is not a number"),
    ("absent.tlef", "cannot read .*absent.tlef: No such file"),
])
def test_unreadable_tech_lef_fails(case, message):
    with pytest.raises(PinError, match=message):
        read_grid(CASES / case)


def test_kit_nor4_nand4_or4_hold_a_landing_on_every_signal_pin():
    results = kit_check("nor4_1", "nand4_1", "or4_1")
    assert [(len(result.pins), result.misses) for result in results] == [(5, ())] * 3


def test_kit_mux4_1_misses_on_its_lower_data_pins():
    result, = kit_check("mux4_1")
    assert len(result.pins) == 7
    assert [miss.pin for miss in result.misses] == ["A1", "A2", "A3"]


def test_command_fails_on_a_miss(capsys):
    assert cli.main(["pins", "--check", "--lef", str(LANDINGS), "fail_pass"]) == 1
    out = capsys.readouterr().out
    assert "fail_pass B: no mcon landing" in out and "fail_pass A" not in out
    assert cli.main(["pins", "--lef", str(LANDINGS), "fail_pass"]) == 0
    assert cli.main(["pins", "--check", "--lef", str(LANDINGS), "edge", "straddle"]) == 0


def test_command_fails_without_the_built_lef(tmp_path, capsys):
    assert cli.main(["--root", str(tmp_path), "pins", "--check", "dor4_1"]) == 1
    assert "pin check failed: cannot read" in capsys.readouterr().err
    assert cli.main(["pins", "--check", "--lef", str(LANDINGS), "absent"]) == 1
    assert "holds no MACRO absent" in capsys.readouterr().err
