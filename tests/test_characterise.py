import math
from pathlib import Path

import numpy as np
import pytest

from frond_keeper import characterise as ch
from frond_keeper.characterise import (CharacterisationError, Characteriser, Fixture, State, fastest, lef_area,
                                       loads, mux_candidates, or_candidates, slowest, within)
from frond_keeper.circuits import circuit
from frond_keeper.spice import model_header

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "characterise"
VDD = 1.8


def schematic(cell, folder):
    netlist = ROOT / "cells" / f"frond_keeper__{cell}.cdl"
    return Characteriser(None, circuit(cell), netlist.read_text(), model_header("tt", 25, VDD),
                         f".include {netlist}", "tt_025C_1v80", str(netlist), folder)


@pytest.fixture(scope="module")
def dor4_1(tmp_path_factory):
    return schematic("dor4_1", tmp_path_factory.mktemp("dor4_1"))


# indexes and states

def test_loads_run_from_half_a_femtofarad_to_the_drives_max_capacitance():
    assert loads(1)[0] == 0.0005 and loads(1)[-1] == pytest.approx(0.13)
    assert loads(2)[-1] == pytest.approx(0.26)
    assert all(b / a == pytest.approx(loads(1)[1] / loads(1)[0], rel=1e-4) for a, b in zip(loads(1), loads(1)[1:]))


def test_or_candidates_are_singles_pairs_within_and_across_the_halves_and_all_ones():
    inputs = [f"A{i}" for i in range(8)]
    names = [state.name for state in or_candidates(inputs)]
    assert names[:8] == inputs
    assert names[8:] == ["A0&A1", "A2&A3", "A0&A4", "A3&A7", "all"]
    assert or_candidates(inputs)[-1].held == tuple(inputs)


def test_mux_candidates_hold_one_word_with_the_other_data_high_and_low():
    inputs = circuit("dmux8_1").ports[1:17]
    states = mux_candidates(inputs)
    assert len(states) == 16
    assert states[2].held == ("S1", "D1", "D0", "D2", "D3", "D4", "D5", "D6", "D7")
    assert states[3].held == ("S1", "D1")
    assert all(sum(name.startswith("S") for name in state.held) == 1 for state in states)


@pytest.mark.parametrize("values, slow, fast", [([1.0, 2.0, 3.0], 2, 0), ([3.0, 2.0, 1.0], 0, 2), ([2.0, 2.0], 0, 0)])
def test_slowest_and_fastest_in_both_orders(values, slow, fast):
    names = [f"s{i}" for i in range(len(values))]
    assert (slowest(values, names), fastest(values, names)) == (slow, fast)


def test_choice_among_no_states_fails():
    with pytest.raises(CharacterisationError, match="no values to choose among"):
        slowest([], [])
    with pytest.raises(CharacterisationError, match="no values to choose among"):
        fastest([1.0], ["a", "b"])


@pytest.mark.parametrize("value, tenth", [(0.02, 0.0002), (0.1, 0.0005), (-0.4, 0.002)])
def test_a_tenth_of_the_arcs_tolerance(value, tenth):
    assert within(value) == pytest.approx(tenth)


def test_states_that_differ_within_a_tenth_share_the_rise_states_table(dor4_1, monkeypatch):
    # the rise state A0, a fall state A1 slower by more than a tenth, and a fastest fall in A2
    # within a tenth of A0's, so that only the slowest fall needs runs of its own
    figures = {"A0": (0.30, 0.10, 0.20, 0.08), "A1": (0.25, 0.09, 0.22, 0.07), "A2": (0.24, 0.09, 0.1999, 0.07),
               "A3": (0.24, 0.09, 0.205, 0.07)}
    keys = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

    def run(state, load, slews):
        name = state.held[0] if len(state.held) == 1 else "A3"
        return [dict(zip(keys, figures[name]))]
    monkeypatch.setattr(dor4_1, "clock_run", run)
    picks = dor4_1.clock_states()
    assert picks["cell_rise"].name == "A0" and picks["rise_transition"].name == "A0"
    assert picks["cell_fall"].name == "A1"
    assert picks["cell_fall_min"].name == "A0"


# the fixture and its settings

def test_fixture_settings_refuse_what_the_runs_cannot_hold(dor4_1):
    fixture = dor4_1.fixture
    with pytest.raises(CharacterisationError, match="has no data input A9"):
        fixture.settings(0.001, held=("A9",))
    with pytest.raises(CharacterisationError, match=r"inputs \['A1'\] are held and driven at once"):
        fixture.settings(0.001, held=("A1",), driven=("A1",))
    with pytest.raises(CharacterisationError, match="8 pulses of one waveform, where a run holds 7"):
        fixture.settings(0.001, clock=[(i, 0.01, 0.1) for i in range(8)])
    values = fixture.settings(0.002, clock=[(0.3, 0.05, 1.0)], held=("A2",))
    assert values["cload"] == pytest.approx(2e-15) and values["cr1"] == pytest.approx(0.3e-9)
    assert (values["held2"], values["drive2"], values["held0"]) == (1, 0, 0)


# searches

def test_search_finds_the_least_working_value_within_the_resolution(dor4_1):
    for threshold in (-0.1234, 0.0, 0.2871):
        found = dor4_1.search(lambda value: value >= threshold, 0.0, "a test threshold")
        assert threshold <= found <= threshold + ch.RESOLUTION + 1e-9


def test_search_just_past_its_cap_fails(dor4_1):
    # from 0 ns in steps of 50 ps doubling outward, a threshold at 0.75 ns settles in 13 runs
    # and one at 0.76 ns needs a fifteenth
    dor4_1.search(lambda value: value >= 0.75, 0.0, "a near threshold")
    with pytest.raises(CharacterisationError, match="the search of a far threshold reached its cap of 14 runs"):
        dor4_1.search(lambda value: value >= 0.76, 0.0, "a far threshold")


def test_constraint_table_predicts_inner_points_and_confirms_them(dor4_1):
    calls = []

    def works(related, constrained, value):
        calls.append((related, constrained))
        return value >= 0.1 * related - 0.05 * constrained
    table = dor4_1.constraint_table(works, 0.0, "a plane")
    for row, related in enumerate(ch.CONSTRAINT_SLEWS):
        for column, constrained in enumerate(ch.CONSTRAINT_SLEWS):
            exact = 0.1 * related - 0.05 * constrained
            assert exact <= table.values[row][column] <= exact + ch.RESOLUTION + 1e-9

    # The plane has no bend, so each inner point lies on its prediction but for the corners'
    # resolution, which may move it a step. It takes the two runs of its confirmation, or a
    # search of two more runs from them.
    inner = [call for call in calls if call not in {(0.01, 0.01), (0.01, 1.5), (1.5, 0.01), (1.5, 1.5)}]
    assert all(inner.count(point) in (2, 4) for point in inner) and len(set(inner)) == 5


def test_search_reads_the_verdicts_it_is_given(dor4_1):
    calls = []

    def works(value):
        calls.append(value)
        return value >= 0.1
    known = {0.1: True, 0.098: False}
    assert dor4_1.search(works, 0.1, "a known threshold", step=2 * ch.RESOLUTION, known=known) == 0.1
    assert calls == [0.096] and known[0.096] is False


def test_constraint_table_searches_a_failed_prediction_from_its_runs(dor4_1):
    # a bent surface, whose inner points lie off the plane through the corners
    calls = []

    def works(related, constrained, value):
        calls.append((related, constrained, value))
        return value >= 0.1 * related ** 0.5 - 0.05 * constrained
    table = dor4_1.constraint_table(works, 0.0, "a bent surface")
    for row, related in enumerate(ch.CONSTRAINT_SLEWS):
        for column, constrained in enumerate(ch.CONSTRAINT_SLEWS):
            exact = 0.1 * related ** 0.5 - 0.05 * constrained
            assert exact <= table.values[row][column] <= exact + ch.RESOLUTION + 1e-9

    # no value is run twice at one point
    assert len(calls) == len(set(calls))


def test_a_table_shaped_as_another_finds_each_point(dor4_1):
    # the shape's middle is 40 ps short, and one corner bends 10 ps off it
    exact = {(r, c): 0.1 * r - 0.05 * c + (0.01 if (r, c) == (1.5, 1.5) else 0.0)
             for r in ch.CONSTRAINT_SLEWS for c in ch.CONSTRAINT_SLEWS}
    shape = ch.Table(ch.CONSTRAINT_SLEWS, ch.CONSTRAINT_SLEWS,
                     tuple(tuple(0.1 * r - 0.05 * c - 0.04 for c in ch.CONSTRAINT_SLEWS) for r in ch.CONSTRAINT_SLEWS))
    table = dor4_1.shifted_table(lambda r, c, v: v >= exact[r, c] - 1e-9, shape, "a shifted plane")
    for row, related in enumerate(ch.CONSTRAINT_SLEWS):
        for column, constrained in enumerate(ch.CONSTRAINT_SLEWS):
            assert exact[related, constrained] <= table.values[row][column] <= \
                exact[related, constrained] + ch.RESOLUTION + 1e-9


@pytest.fixture(scope="module")
def dmux8_1(tmp_path_factory):
    return schematic("dmux8_1", tmp_path_factory.mktemp("dmux8_1"))


def test_mux_setup_cases_hold_the_other_words_data_high_and_low(dmux8_1):
    searched, screened = dmux8_1.setup_cases()
    others = ("D2", "D3", "D4", "D5", "D6", "D7")
    across = ("D1", "D2", "D3", "D5", "D6", "D7")
    assert [case[1:] for case in searched] == [
        (("S0",), ("D0", *others)), (("D1",), ("S1", *others)), (("S0", "D1"), ("D0", "S1", *others)),
        (("S0", "D4"), ("D0", "S4", *across)),
        (("S0",), ("D0",)), (("D1",), ("S1",)), (("S0", "D1"), ("D0", "S1")), (("S0", "D4"), ("D0", "S4"))]
    assert searched[5][0] == "D1 falling, other D low" and searched[7][0] == "S0 and D4 falling, other D low"


def test_mux_setup_runs_every_other_pair_of_words_across_the_halves(dmux8_1):
    _, screened = dmux8_1.setup_cases()
    pairs = [case[1] for case in screened]
    assert len(pairs) == 31 and len(set(pairs)) == 31 and ("S0", "D4") not in pairs
    assert ("S3", "D7") in pairs and ("S7", "D0") in pairs and ("S1", "D2") not in pairs
    assert screened[pairs.index(("S3", "D7"))][1:] == (("S3", "D7"), ("D3", "S7"))


def test_or_setup_has_every_input_falling_together(dor4_1):
    assert dor4_1.setup_cases() == ([("every input", ("A0", "A1", "A2", "A3"), ())], [])


# One case is the worst at the middle point and another by 30 ps at the slow corner; the other
# cases need 200 ps less. The cases are numbered as the searched ones followed by the others.
@pytest.mark.parametrize("middle, corner", [(0, 4), (4, 0), (7, 20), (20, 7), (3, 5)])
def test_setup_table_takes_the_worst_case_at_every_point(dmux8_1, monkeypatch, middle, corner):
    searched, screened = dmux8_1.setup_cases()
    cases = [case[1:] for case in [*searched, *screened]]

    def needed(case, related, constrained):
        value = 0.1 * related - 0.05 * constrained
        if case == middle:
            return value
        if case == corner:
            return value - 0.01 + (0.04 if related == constrained == 1.5 else 0.0)
        return value - 0.2

    def works(driven, held, related, constrained, value):
        return value >= needed(cases.index((driven, held)), related, constrained)
    monkeypatch.setattr(dmux8_1, "setup_works", works)
    dmux8_1.notes.clear()
    table = dmux8_1.setup_table()
    for row, related in enumerate(ch.CONSTRAINT_SLEWS):
        for column, constrained in enumerate(ch.CONSTRAINT_SLEWS):
            exact = max(needed(case, related, constrained) for case in range(len(cases)))
            assert exact <= table.values[row][column] <= exact + ch.RESOLUTION + 1e-9, (related, constrained)

    # a worst case that is only run at the middle point raises it, and the slow corner is raised
    # unless its case is the one whose table was searched
    names = [case[0] for case in [*searched, *screened]]
    raised = dmux8_1.notes[-1]
    assert (f"{names[middle]} at (0.5, 0.5) ns" in raised) == (middle >= len(searched))
    assert (f"{names[corner]} at (1.5, 1.5) ns" in raised) == (middle < len(searched) or corner >= len(searched))


def test_a_pin_that_fails_the_worst_pins_hold_is_searched_on_its_own(dor4_1, monkeypatch):
    # A1 works at A0's hold, A2 needs more, and A3, needing less than A2, takes A2's table
    needed = {"A0": 0.2, "A1": 0.1, "A2": 0.25, "A3": 0.22}
    calls = []

    def works(driven, held, related, constrained, value):
        calls.append((driven, related, constrained, value))
        return value >= needed[driven[0]]
    monkeypatch.setattr(dor4_1, "hold_works", works)
    dor4_1.notes.clear()
    tables = dor4_1.hold_tables("A0", dor4_1.pin_states())
    assert len(calls) == len(set(calls))
    assert tables["A1"] is tables["A0"] and tables["A3"] is tables["A2"]
    assert 0.25 <= tables["A2"].values[1][1] <= 0.25 + ch.RESOLUTION + 1e-9
    assert 0.2 <= tables["A0"].values[1][1] <= 0.2 + ch.RESOLUTION + 1e-9
    assert dor4_1.notes[-1].endswith("but A2, searched on its own")

    # a pin that needs more than the longest table so far is searched again
    needed["A3"] = 0.3
    tables = dor4_1.hold_tables("A0", dor4_1.pin_states())
    assert 0.3 <= tables["A3"].values[1][1] <= 0.3 + ch.RESOLUTION + 1e-9
    assert dor4_1.notes[-1].endswith("but A2, A3, searched on their own")


# static figures

def test_lef_area_from_the_size_line(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO x\n  SIZE 3.680 BY 5.440 ;\nEND x\n")
    assert lef_area(lef) == pytest.approx(20.0192)
    lef.write_text("MACRO x\n  SIZE 3.680 5.440 ;\nEND x\n")
    with pytest.raises(CharacterisationError, match="garbled SIZE line"):
        lef_area(lef)
    lef.write_text("MACRO x\nEND x\n")
    with pytest.raises(CharacterisationError, match="has no SIZE line"):
        lef_area(lef)
    with pytest.raises(CharacterisationError, match="cannot read"):
        lef_area(tmp_path / "nosuch.lef")


def test_unknown_corner_fails(tmp_path):
    netlist = ROOT / "cells" / "frond_keeper__dor4_1.cdl"
    with pytest.raises(CharacterisationError, match="unknown corner nokit_025C_1v80"):
        Characteriser(None, circuit("dor4_1"), netlist.read_text(), [], "", "nokit_025C_1v80", str(netlist), tmp_path)


# the step limit of a fifth of the fastest ramp, held to 1 ps runs (design review U4)

@pytest.mark.parametrize("slew", [ch.SLEWS[0], ch.SLEWS[-1]])
@pytest.mark.parametrize("column", [0, 6])
def test_each_kind_of_table_agrees_with_a_1_ps_run_at_its_corner_points(dor4_1, slew, column):
    load = dor4_1.loads[column]
    state = State("A1", held=("A1",))
    runs = {}
    for fine in (None, 1e-12):
        dor4_1.fine = fine
        runs[fine] = (dor4_1.clock_run(state, load, [slew])[0],
                      dor4_1.data_run("A1", State("A1 alone"), load, slew))
    dor4_1.fine = None
    for shaped, fine in zip(runs[None], runs[1e-12]):
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            if kind in shaped:
                assert abs(shaped[kind] - fine[kind]) <= within(fine[kind]), (kind, shaped[kind], fine[kind])


@pytest.mark.parametrize("point", [0, 2])
def test_constraint_searches_agree_with_1_ps_runs_at_their_corner_points(dor4_1, point):
    # a search resolves to RESOLUTION, so the two searches may part by one step of it
    slew = ch.CONSTRAINT_SLEWS[point]
    found = {}
    for fine in (None, 1e-12):
        dor4_1.fine = fine
        found[fine] = (dor4_1.search(lambda value: dor4_1.setup_works(tuple(dor4_1.inputs), (), slew, slew, value),
                                     0.0, "setup"),
                       dor4_1.search(lambda value: dor4_1.hold_works(("A1",), (), slew, slew, value), 0.05, "hold"))
    dor4_1.fine = None
    for shaped, fine in zip(found[None], found[1e-12]):
        assert abs(shaped - fine) <= ch.RESOLUTION + 1e-9, (shaped, fine)


def test_tables_take_one_run_for_each_point(dor4_1):
    asked = []
    tables = dor4_1.table(lambda load, slew: asked.append((load, slew)) or {"cell_rise": slew * load}, ("cell_rise",))
    assert sorted(asked) == sorted((load, slew) for load in dor4_1.loads for slew in ch.SLEWS)
    assert tables["cell_rise"].values[6][0] == ch.SLEWS[6] * dor4_1.loads[0]


def test_tables_take_known_points_without_a_run(dor4_1):
    asked = []
    known = {(3, 3): {"cell_rise": -1.0}}
    tables = dor4_1.table(lambda load, slew: asked.append((load, slew)) or {"cell_rise": slew * load}, ("cell_rise",),
                          known=known)
    assert len(asked) == 48 and (dor4_1.loads[3], ch.SLEWS[3]) not in asked
    assert tables["cell_rise"].values[3][3] == -1.0


@pytest.mark.parametrize("end", ch.ENDS)
@pytest.mark.parametrize("share, heads", [(0.9, ["A0"]), (1.1, ["A0", "A1"])])
def test_a_pin_shares_a_head_only_within_a_quarter_of_the_tolerance_at_each_end(dor4_1, monkeypatch, end, share,
                                                                                 heads):
    # A1 matches A0 at the probe point and parts from it at one end of the transitions by a
    # share of a quarter of the arcs tolerance; A2 and A3 lie 0.5 ps under A0 everywhere
    def figures(pin, load, slew):
        delay = 0.2 + 0.1 * slew + 2 * load
        if pin in ("A2", "A3"):
            delay -= 0.0005
        if pin == "A1" and slew == ch.SLEWS[end]:
            delay += share * within(delay, ch.PIN_SHARE)
        return {"cell_rise": delay, "rise_transition": 0.05 + load, "rise_power": 0.001}
    calls = []

    def data_run(pin, state, load, slew):
        calls.append((pin, load, slew))
        return figures(pin, load, slew)
    monkeypatch.setattr(dor4_1, "data_run", data_run)
    dor4_1.notes.clear()
    tables, worst, _ = dor4_1.data_arcs()
    assert worst == "A0" and len(calls) == len(set(calls))
    assert dor4_1.notes[-1] == f"data arcs: worst pin A0, tables of their own for {', '.join(heads)}"
    assert tables["A2"] is tables["A0"] and tables["A3"] is tables["A0"]
    assert (tables["A1"] is tables["A0"]) == (heads == ["A0"])
    for pin in heads:
        for row, slew in enumerate(ch.SLEWS):
            for column, load in enumerate(dor4_1.loads):
                assert tables[pin]["cell_rise"].values[row][column] == figures(pin, load, slew)["cell_rise"]


def test_energy_runs_share_only_transitions_whose_step_the_load_sets(dor4_1):
    assert ch.groups(dor4_1.loads[0]) == (tuple(range(7)),)

    # at 0.13 pF Z's edge allows 60 ps steps, and the four fastest ramps need finer ones
    assert ch.groups(dor4_1.loads[-1]) == ((0,), (1,), (2,), (3,), (4, 5, 6))
    for load in dor4_1.loads:
        for group in ch.groups(load):
            if len(group) > 1:
                fastest = min(ch.SLEWS[index] for index in group)
                assert ch.STEP_SHARE * ch.ramp(fastest) >= ch.output_step(load)


@pytest.mark.parametrize("corner, process, temperature, vdd", [("tt_025C_1v80", "tt", 25, 1.8),
                                                                ("ss_100C_1v60", "ss", 100, 1.6)])
def test_z_settles_before_the_next_edge_at_the_greatest_load(tmp_path, monkeypatch, corner, process, temperature,
                                                             vdd):
    netlist = ROOT / "cells" / "frond_keeper__dor4_1.cdl"
    characteriser = Characteriser(None, circuit("dor4_1"), netlist.read_text(),
                                  model_header(process, temperature, vdd), f".include {netlist}", corner,
                                  str(netlist), tmp_path)
    state = State("all", held=tuple(characteriser.inputs))
    load, slews = characteriser.loads[-1], [ch.SLEWS[1], ch.SLEWS[6]]
    shaped = characteriser.clock_run(state, load, slews)
    monkeypatch.setattr(characteriser, "settle", lambda load: 3 * Characteriser.settle(characteriser, load))
    settled = characteriser.clock_run(state, load, slews)
    for ours, long in zip(shaped, settled):
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            assert abs(ours[kind] - long[kind]) <= within(long[kind]), (kind, ours[kind], long[kind])


@pytest.fixture(scope="module")
def dor8_1(tmp_path_factory):
    return schematic("dor8_1", tmp_path_factory.mktemp("dor8_1"))


def test_data_edges_meet_a_settled_keeper(dor8_1):
    # the run from CLK held high against one in which CLK rises 9 ns before the data edge
    load, slew = dor8_1.loads[1], ch.SLEWS[0]
    state = State("A1 alone")
    shaped = dor8_1.data_run("A1", state, load, slew)
    edge, rise = ch.ramp(slew), 9.3
    stop = rise + edge + dor8_1.settle(load)
    waves = dor8_1.run(load, stop + ch.PAST, (slew,), clock=[(0.3, edge, 2 * stop)], data=[(rise, edge, stop)],
                       driven=("A1",))
    middle = (rise + edge / 2) * 1e-9
    z = dor8_1._cross(waves, "z", ch.DELAY_LEVEL, "rise", rise * 1e-9, "the settled run")
    low = dor8_1._cross(waves, "z", ch.SLEW_LOW, "rise", rise * 1e-9, "the settled run")
    high = dor8_1._cross(waves, "z", ch.SLEW_HIGH, "rise", low, "the settled run")
    settled = {"cell_rise": (z - middle) * 1e9, "rise_transition": (high - low) * 1e9}
    for kind in ("cell_rise", "rise_transition"):
        assert abs(shaped[kind] - settled[kind]) <= within(settled[kind]), (kind, shaped[kind], settled[kind])


def test_data_run_with_z_already_high_fails(dor4_1):
    with pytest.raises(CharacterisationError, match="Z is not low with CLK held high"):
        dor4_1.data_run("A1", State("A0 high", held=("A0",)), dor4_1.loads[0], ch.SLEWS[0])


# input edges against the index

def transition(time, voltage, edge):
    low, high = (ch.SLEW_LOW * VDD, ch.SLEW_HIGH * VDD) if edge == "rise" else (ch.SLEW_HIGH * VDD, ch.SLEW_LOW * VDD)
    first = np.interp(low, voltage if edge == "rise" else voltage[::-1], time if edge == "rise" else time[::-1])
    second = np.interp(high, voltage if edge == "rise" else voltage[::-1], time if edge == "rise" else time[::-1])
    return abs(second - first) * 1e9


def test_input_edges_take_the_index_slew_between_20_and_80_percent(dor4_1, monkeypatch):
    # only the first edge of each waveform is read, where it is monotonic
    slew, load = ch.SLEWS[4], dor4_1.loads[0]
    captured = []
    run = Characteriser.run

    def keep(self, *args, **kwargs):
        captured.append(run(self, *args, **kwargs))
        return captured[-1]

    monkeypatch.setattr(Characteriser, "run", keep)
    dor4_1.clock_run(State("A1", held=("A1",)), load, [slew])
    dor4_1.data_run("A1", State("A1 alone"), load, slew)
    dor4_1.setup_works(("A0",), (), slew, slew, 0.5)
    clock, data, setup = captured
    first = clock.time <= clock.time[np.argmax(clock.voltage("clk"))]
    assert transition(clock.time[first], clock.voltage("clk")[first], "rise") == pytest.approx(slew, rel=0.01)
    start = np.flatnonzero(data.voltage("data") > 0.01 * VDD)[0]
    window = slice(start - 1, start + np.argmax(data.voltage("data")[start:] >= 0.99 * VDD) + 1)
    assert transition(data.time[window], data.voltage("data")[window], "rise") == pytest.approx(slew, rel=0.01)
    falling = np.flatnonzero(setup.voltage("data") < 0.99 * VDD)[0]
    window = slice(falling - 1, falling + np.argmax(setup.voltage("data")[falling:] <= 0.01 * VDD) + 1)
    assert transition(setup.time[window], setup.voltage("data")[window], "fall") == pytest.approx(slew, rel=0.01)


class Waves:
    def __init__(self, time, z):
        self.time, self.z = time, z

    def voltage(self, node):
        return self.z


# Z peaks 1.9 ns after CLK's 50% point, late in the evaluation, just under and just over a tenth
# of VDD
@pytest.mark.parametrize("peak, works", [(0.1 * VDD - 0.005, True), (0.1 * VDD + 0.005, False)])
def test_setup_judges_z_over_the_evaluation(dor4_1, monkeypatch, peak, works):
    def run(load, stop, ramps, share, clock, **settings):
        middle = clock[0][0] + clock[0][1] / 2
        time = np.linspace(0, stop, 4001)
        return Waves(time * 1e-9, peak * np.exp(-((time - middle - 1.9) / 0.1) ** 2))

    monkeypatch.setattr(dor4_1, "run", run)
    assert dor4_1.setup_works(tuple(dor4_1.inputs), (), 0.01, 0.01, -0.05) is works


# figures against hand calculations and a second simulation

@pytest.fixture(scope="module")
def known(tmp_path_factory):
    netlist = CASES / "known.cdl"
    return Characteriser(None, circuit("dor4_1"), netlist.read_text(), model_header("tt", 25, VDD),
                         f".include {netlist}", "tt_025C_1v80", str(netlist), tmp_path_factory.mktemp("known"))


def test_pin_capacitance_is_charge_over_swing(known):
    assert known.capacitance("A0") * 1e3 == pytest.approx(2.0, rel=0.01)
    assert known.capacitance("CLK") * 1e3 == pytest.approx(3.0, rel=0.01)


def test_clock_energy_against_c_v_squared(known):
    # CLK's rise charges 10 fF from VPWR through a switch, and its fall empties it to ground
    for result in known.clock_energy(ch.LOAD_LEAST, [ch.SLEWS[3], ch.SLEWS[6]]):
        assert result["rise_power"] == pytest.approx(10e-15 * VDD ** 2 * 1e12, rel=0.01)
        assert abs(result["fall_power"]) < 0.01 * 10e-15 * VDD ** 2 * 1e12


def test_minimum_delay_fall_against_meas(dor4_1, tmp_path):
    # the state of the minimum-delay file's CLK fall, one input high, at the probe point, run
    # again at a 1 ps step in a deck of its own and read by ngspice's .meas, within the arcs
    # tolerance of 2 ps
    slew, load = ch.SLEWS[ch.PROBE[0]], dor4_1.loads[ch.PROBE[1]]
    fall = dor4_1.clock_run(State("A0", held=("A0",)), load, [slew])[0]["cell_fall"]
    netlist = ROOT / "cells" / "frond_keeper__dor4_1.cdl"

    # hd indexes the transition between 20% and 80%, so the ramp runs for slew / 0.6
    edge = slew / 0.6
    rise_end, fall_start = 0.3 + edge, 0.3 + edge + 2.0
    deck = "\n".join([
        "* one fall", *model_header("tt", 25, VDD), f".include {netlist}",
        "vpwr vpwr 0 {vdd}", "va0 a0 0 {vdd}",
        f"vclk clk 0 pwl(0 0 0.3n 0 {rise_end}n {{vdd}} {fall_start}n {{vdd}} {fall_start + edge}n 0)",
        f"cz z 0 {load}p",
        "xcell clk a0 0 0 0 z vpwr 0 vpwr 0 frond_keeper__dor4_1", ".end"])
    from frond_keeper.spice import Session
    session = Session(deck, tmp_path, "fall")
    session.tran(1e-12, (fall_start + edge + 2.0) * 1e-9, 1e-12)
    measured = session.measure("fall", f"trig v(clk) val={VDD / 2} fall=1 targ v(z) val={VDD / 2} fall=1")
    assert fall == pytest.approx(measured * 1e9, abs=0.002)


# the own constraint check

class Stand:
    """A characteriser whose cell works from a setup and a hold threshold on."""

    def __init__(self, setup, hold, kind="or"):
        self.setup, self.hold = setup, hold
        self.netlist = type("Netlist", (), {"name": "frond_keeper__dor4_1"})
        self.inputs = ["A0", "A1"]

    def setup_cases(self):
        return [("every input", ("A0", "A1"), ())], []

    def pin_states(self):
        return {"A0": State("A0 alone"), "A1": State("A1 alone")}

    def setup_works(self, driven, held, related, constrained, value):
        return value >= self.setup

    def hold_works(self, driven, held, related, constrained, value):
        return value >= self.hold


def tables(setup, hold):
    flat = lambda value: ch.Table(ch.CONSTRAINT_SLEWS, ch.CONSTRAINT_SLEWS, ((value,) * 3,) * 3)
    return {"setup": flat(setup), "hold": {"A0": flat(hold), "A1": flat(hold)}}


@pytest.mark.parametrize("value, short", [(0.1, 0.07), (-0.1, -0.13), (0.0, 0.0)])
def test_thirty_percent_short_of_a_constraint(value, short):
    assert ch.short_of(value) == pytest.approx(short)


def test_constraint_check_passes_at_the_value_and_finds_the_cell_disturbed_short_of_it():
    checks = ch.check_constraints(Stand(-0.12, 0.2), tables(-0.12, 0.2))
    assert [(check.kind, check.works, check.disturbed) for check in checks] == [
        ("setup", True, True), ("hold", True, True), ("hold", True, True)]
    assert checks[0].text().endswith("passes")


@pytest.mark.parametrize("setup, hold, failing", [
    (-0.10, 0.2, ("setup", False, True)),    # the table's setup is too short to work
    (-0.20, 0.2, ("setup", True, False)),    # 30% short of it still works
    (-0.12, 0.21, ("hold", False, True)),
    (-0.12, 0.10, ("hold", True, False)),
])
def test_constraint_check_fails_a_table_value_that_misses(setup, hold, failing):
    checks = ch.check_constraints(Stand(setup, hold), tables(-0.12, 0.2))
    assert failing in [(check.kind, check.works, check.disturbed) for check in checks]
    assert any(check.text().endswith("FAILS") for check in checks)


# the commands

def test_characterise_of_an_unknown_corner_fails(capsys):
    from frond_keeper import cli
    assert cli.main(["characterise", "nokit_025C_1v80", "dor4_1"]) == 2
    assert "unknown corner nokit_025C_1v80" in capsys.readouterr().err


def test_characterise_without_an_extracted_netlist_fails(tmp_path, capsys):
    from frond_keeper import cli
    assert cli.main(["--root", str(tmp_path), "characterise", "tt_025C_1v80", "dor4_1"]) == 2
    assert "cannot read the extracted netlist" in capsys.readouterr().err


def test_constraint_check_without_its_liberty_fails(tmp_path, capsys):
    from frond_keeper import cli
    assert cli.main(["--root", str(tmp_path), "constraints", "tt_025C_1v80", "dor4_1"]) == 2
    assert "frond_keeper__tt_025C_1v80.lib" in capsys.readouterr().err
