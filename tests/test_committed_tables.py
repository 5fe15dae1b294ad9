"""The committed Liberty simulated again on a fresh extraction of its cell, at the points and in
the states where it was once found wrong."""

import shutil
import subprocess
from pathlib import Path

import pytest

from frond_keeper.build import build_layout
from frond_keeper.characterise import HELD, LOAD_LEAST, TOLERANCE_PS, TOLERANCE_SHARE, Characteriser, ramp
from frond_keeper.circuits import circuit
from frond_keeper.paths import Paths
from frond_keeper.spice import model_header
from frond_keeper.views.liberty import read_tables

ROOT = Path(__file__).resolve().parent.parent
TT = ROOT / "lib" / "frond_keeper__tt_025C_1v80.lib"
SS = ROOT / "lib" / "frond_keeper__ss_100C_1v60.lib"

# the read-port block's evaluation, half its 4 ns period, in ns
EVALUATION = 2.0


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """dmux8_1 drawn and extracted in a folder of its own. signoff extract runs from a root that
    holds the configuration and the committed schematics."""
    assert shutil.which("signoff"), "signoff is needed on PATH for its extraction"
    root = tmp_path_factory.mktemp("root")
    for folder in ("signoff", "cells", "lef"):
        shutil.copytree(ROOT / folder, root / folder)
    paths = Paths(root)
    build_layout("dmux8_1", paths)
    run = subprocess.run(["signoff", "extract", "--out", "build/extracted/logs", "signoff/frond_keeper.toml",
                          "frond_keeper__dmux8_1"], cwd=root, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return root, paths.extracted("dmux8_1")


@pytest.fixture(scope="module")
def dmux8_1(extracted):
    root, netlist = extracted
    return Characteriser(None, circuit("dmux8_1"), netlist.read_text(), model_header("tt", 25, 1.8),
                         f".include {netlist}", "tt_025C_1v80", str(netlist), root / "build" / "char")


@pytest.fixture(scope="module")
def dmux8_1_ss(extracted):
    root, netlist = extracted
    return Characteriser(None, circuit("dmux8_1"), netlist.read_text(), model_header("ss", 100, 1.6),
                         f".include {netlist}", "ss_100C_1v60", str(netlist), root / "build" / "char_ss")


def peak_over_evaluation(characteriser, driven, held, slew, value):
    """Z's highest point as a share of VDD over one evaluation, from the operating point with CLK
    low, where the driven inputs fall `value` ns before CLK's 50% point and both take `slew`."""
    edge = ramp(slew)
    clock_start = 0.2 + max(value, 0) + edge
    middle = clock_start + edge / 2
    fall_start = middle - value - edge / 2
    waves = characteriser.run(LOAD_LEAST, middle + EVALUATION, (slew, slew), clock=[(clock_start, edge, EVALUATION)],
                              data=[(fall_start, edge, middle + EVALUATION - fall_start)], held=held,
                              driven=driven, data_high=1)
    return waves.voltage("z")[waves.time >= middle * 1e-9].max() / characteriser.vdd


# A word read as 0 after a 1, with every other word's D low: the unselected stacks leave FOOT
# bare, so the footer pulls it low while D1 is still falling. Across the halves, the word read
# last and the word read next each discharge DYN through a footer of their own.
@pytest.mark.parametrize("driven, held, row, column", [
    (("D1",), ("S1",), 2, 2),
    (("S0", "D4"), ("D0", "S4"), 1, 1),
    (("S3", "D7"), ("D3", "S7"), 0, 0),
])
def test_setup_holds_z_low_in_a_one_hot_read(dmux8_1, driven, held, row, column):
    table = read_tables(TT)[dmux8_1.netlist.name][driven[0], "CLK", "setup_rising"]["fall_constraint"]
    related, constrained, value = table.index_1[row], table.index_2[column], table.values[row][column]
    assert dmux8_1.setup_works(driven, held, related, constrained, value), \
        f"Z rises past {HELD:.0%} of VDD with {' and '.join(driven)} falling at the setup of {value * 1e3:.1f} ps"


# Word 3 read last and word 7 next, at the first point of the ss table. DYN hangs near half of
# VDD while the keeper that is turning on and the two partly-on stacks balance, and Z goes on
# rising for about a nanosecond after CLK, so Z is judged over the whole evaluation. The table's
# value is moved by the arcs tolerance to the safe side.
def test_setup_holds_z_low_over_the_evaluation(dmux8_1_ss):
    table = read_tables(SS)[dmux8_1_ss.netlist.name]["S3", "CLK", "setup_rising"]["fall_constraint"]
    slew, value = table.index_1[0], table.values[0][0]
    safe = value + TOLERANCE_SHARE * abs(value)
    peak = peak_over_evaluation(dmux8_1_ss, ("S3", "D7"), ("D3", "S7"), slew, safe)
    assert peak <= HELD, f"Z reaches {peak:.1%} of VDD over the evaluation with S3 and D7 falling at a setup of " \
                         f"{safe * 1e3:.1f} ps, {slew} ns on CLK and the data"


# A word line rising on its own, in the characteriser's data-arc state: CLK held high, every D
# high and every other S low.
@pytest.mark.parametrize("pin, row, column", [("S2", 6, 0)])
def test_data_arc_agrees_with_its_pin(dmux8_1, pin, row, column):
    table = read_tables(TT)[dmux8_1.netlist.name]["Z", pin, "combinational"]["cell_rise"]
    slew, load, value = table.index_1[row], table.index_2[column], table.values[row][column]
    simulated = dmux8_1.data_run(pin, dmux8_1.pin_states()[pin], load, slew)["cell_rise"]
    assert abs(value - simulated) <= max(TOLERANCE_SHARE * simulated, TOLERANCE_PS * 1e-3), \
        f"{pin} at {slew} ns and {load * 1e3:.2f} fF: table {value * 1e3:.1f} ps, simulated {simulated * 1e3:.1f} ps"
