import importlib.util
import re
from pathlib import Path

import pytest

from frond_keeper import block
from frond_keeper.block import BlockError, Placed
from frond_keeper.views.liberty import read_tables

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "block"

SCRIPT = ROOT / "block" / "generate.py"
spec = importlib.util.spec_from_file_location("generate", SCRIPT)
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)


# the RTL

def test_committed_rtl_is_the_generators():
    assert (ROOT / "block" / "read_port_central.v").read_text() == generate.rtl()


def test_rtl_holds_the_central_variants_cells():
    text = generate.rtl()
    counts = {cell: len(re.findall(rf"^    {cell} ", text, re.M)) for cell in (
        "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__conb_1", "frond_keeper__dmux8_1",
        "frond_keeper__dor4_1", "frond_keeper__dor8_1", "frond_keeper__dor16_2")}
    assert counts == {"sky130_fd_sc_hd__dfxtp_1": 16 + 96 + 6, "sky130_fd_sc_hd__and2_1": 4 * 16,
                      "sky130_fd_sc_hd__conb_1": 3, "frond_keeper__dmux8_1": 4, "frond_keeper__dor4_1": 3,
                      "frond_keeper__dor8_1": 2, "frond_keeper__dor16_2": 3}


# taps

def test_a_cell_at_the_reach_passes_and_one_just_past_it_fails(capsys):
    assert not block.check_taps(CASES / "taps_def.txt", [CASES / "cells.lef"])
    out = capsys.readouterr().out
    assert "past (cell_a) in row 2: 15.01 um from its nearest tap" in out
    assert "within" not in out.replace("within 15 um", "") and "double" not in out


def test_a_double_cell_is_judged_in_both_its_rows():
    placed, rows = block.read_def(CASES / "taps_def.txt", block.lef_sizes([CASES / "cells.lef"]))
    found = {(name, row): distance for name, _, row, distance in block.tap_distances(placed, rows)}
    assert found[("double", 1)] == found[("double", 2)] == pytest.approx(4.6)
    assert found[("within", 1)] == pytest.approx(15.0) and ("fill", 3) not in found


@pytest.mark.parametrize("order", [1, -1])
def test_the_nearest_tap_counts_in_either_order(order):
    taps = [Placed("near", block.TAP, 10.0, 2.72, 0.46, 2.72), Placed("far", block.TAP, 40.0, 2.72, 0.46, 2.72)]
    cell = Placed("cell", "cell_a", 20.0, 2.72, 2.3, 2.72)
    distances = block.tap_distances([*taps[::order], cell], {1: "N", 2: "FS", 0: "FS"})
    assert distances == [("cell", "cell_a", 1, pytest.approx(11.84))]


def test_a_well_with_no_tap_reaches_infinitely_far():
    cell = Placed("cell", "cell_a", 20.0, 2.72, 2.3, 2.72)
    assert block.tap_distances([cell], {1: "N"}) == [("cell", "cell_a", 1, float("inf"))]


@pytest.mark.parametrize("change, message", [
    (("cell_a + PLACED ( 13160 2720 ) N", "cell_c + PLACED ( 13160 2720 ) N"), "which no LEF given describes"),
    (("COMPONENTS 6 ;", "COMPONENTS 7 ;"), "COMPONENTS says 7 and holds 6"),
    (("+ PLACED ( 13170 5440 ) FS", "+ UNPLACED"), "a component this reader does not know"),
    (("ROW ROW_1 unithd", "ROW ROW_1 otherhd"), "hd row 2, which the DEF does not define"),
    (("UNITS DISTANCE MICRONS 1000 ;", ""), "has no UNITS or no COMPONENTS section"),
])
def test_a_garbled_def_fails(tmp_path, change, message):
    garbled = tmp_path / "garbled.def"
    garbled.write_text((CASES / "taps_def.txt").read_text().replace(*change))
    with pytest.raises(BlockError, match=message):
        block.check_taps(garbled, [CASES / "cells.lef"])


def test_a_missing_def_or_lef_fails(tmp_path):
    with pytest.raises(BlockError, match="cannot read"):
        block.check_taps(tmp_path / "missing.def", [CASES / "cells.lef"])
    with pytest.raises(BlockError, match="cannot read"):
        block.check_taps(CASES / "taps_def.txt", [tmp_path / "missing.lef"])


def test_a_garbled_size_fails(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text((CASES / "cells.lef").read_text().replace("SIZE 2.300 BY 2.720", "SIZE 2.300 2.720"))
    with pytest.raises(BlockError, match="garbled SIZE line of cell_a"):
        block.lef_sizes([lef])


# the router's log

def test_route_passes_and_the_violations_left(tmp_path):
    assert block.route_passes(CASES / "route_log.txt") == (2, 0)
    empty = tmp_path / "route.log"
    empty.write_text("[INFO DRT-0165] Start pin access.\n")
    with pytest.raises(BlockError, match="shows no pass of the detailed router"):
        block.route_passes(empty)


# the timing report against a hand interpolation of the Liberty table

def bilinear(table, slew, load):
    def bracket(index, value):
        for k in range(len(index) - 1):
            if index[k] <= value <= index[k + 1]:
                return k, (value - index[k]) / (index[k + 1] - index[k])
        raise AssertionError(f"{value} lies outside {index}")
    row, u = bracket(table.index_1, slew)
    column, v = bracket(table.index_2, load)
    values = table.values
    return ((1 - u) * (1 - v) * values[row][column] + (1 - u) * v * values[row][column + 1]
            + u * (1 - v) * values[row + 1][column] + u * v * values[row + 1][column + 1])


def test_the_capture_paths_clk_to_z_is_the_table_at_its_slew_and_load():
    text = (ROOT / "reports" / "block_timing.txt").read_text()
    section = text.split("== corner tt_025C_1v80")[1].split("== worst capture path")[1]
    clock = re.search(r"^\s+(\d+\.\d+)\s+\d+\.\d+\s+\d+\.\d+ ([\^v]) (\w+)/CLK \((frond_keeper__\w+)\)$", section, re.M)
    name, cell = clock.group(3), clock.group(4)
    output = re.search(rf"^\s+(\d+\.\d+)\s+\d+\.\d+\s+(\d+\.\d+)\s+\d+\.\d+ ([\^v]) {name}/Z \({cell}\)$", section,
                       re.M)
    slew, load, delay = float(clock.group(1)), float(output.group(1)), float(output.group(2))
    arc = ("Z", "CLK", "rising_edge" if clock.group(2) == "^" else "falling_edge")
    kind = "cell_rise" if output.group(3) == "^" else "cell_fall"
    table = read_tables(ROOT / "lib" / "frond_keeper__tt_025C_1v80.lib")[cell][arc][kind]

    # OpenSTA drives the routed net's RC with an effective capacitance a little under the total
    # that the report prints, so the hand figure at the total lies slightly above
    assert delay == pytest.approx(bilinear(table, slew, load), rel=0.005)


@pytest.mark.parametrize("line", ["capture        max     -0.0010", "or_2           min    no path"])
def test_a_missed_or_unreached_path_fails(line):
    text = "inputs         max      3.1089\n" + line + "\n"
    with pytest.raises(BlockError, match="at tt_025C_1v80: "):
        block.check_slacks(text, "tt_025C_1v80")


def test_slacks_at_zero_pass_and_no_slack_at_all_fails():
    block.check_slacks("capture        max      0.0000\n", "ss_100C_1v60")
    with pytest.raises(BlockError, match="printed no slack"):
        block.check_slacks("Error 2201: something\n", "ss_100C_1v60")
