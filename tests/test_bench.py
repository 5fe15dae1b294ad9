import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from frond_keeper import bench
from frond_keeper.bench import (SWEEP_SHARE, Bench, BenchError, Case, Harness, dc_margin, deck_text,
                                gated_copy, mux_cases, mux_noise_figures, mux_pulse_figures, noise_figures,
                                or_cases, print_figures, read_netlist, slowest_input, supply_energy,
                                transient_figures)
from frond_keeper.circuits import circuit
from frond_keeper.measure import MeasureError, unity_gain_point
from frond_keeper.spice import Session, model_header
from frond_keeper.views.cdl import cdl_text

CASES = Path(__file__).parent / "cases" / "bench"
CELLS = Path(__file__).parents[1] / "cells"
DOR4_1 = CELLS / "frond_keeper__dor4_1.cdl"
DOR8_1 = CELLS / "frond_keeper__dor8_1.cdl"
SIGNOFF = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
VDD = 1.8


def netlist(path, cell="frond_keeper__dor4_1"):
    return read_netlist(path.read_text(), cell, str(path))


def harness(name, path, **options):
    sized = circuit(name)
    return Harness(netlist(path, sized.name), 9e-15 * sized.params.drive, sized.params.style == "delayed",
                   **options)


def mux_netlist(folder):
    """dmux8_1's schematic written to a file of the test's own."""
    path = folder / "frond_keeper__dmux8_1.cdl"
    path.write_text(cdl_text(circuit("dmux8_1"), "frond-keeper layout"))
    return path


def mux_harness(folder, **options):
    path = mux_netlist(folder)
    return Harness(netlist(path, "frond_keeper__dmux8_1"), 9e-15, True, kind="mux", **options), path


def signoff_environment(monkeypatch, tmp_path, netlist_path, header="* models\n"):
    header_path = tmp_path / "header.spice"
    header_path.write_text(header)
    values = [str(header_path), str(netlist_path), str(tmp_path), str(VDD), "tt"]
    for name, value in zip(SIGNOFF, values):
        monkeypatch.setenv(name, value)


# reading the netlist

def test_netlist_with_continuation_lines():
    read = netlist(CASES / "continued.cdl")
    assert read.ports == ["CLK", "A0", "A1", "A2", "A3", "Z", "VPWR", "VGND", "VPB", "VNB"]
    assert read.keeper == "XMK"
    assert read.lines[1] == "XMK DYN Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1"
    assert len(read.lines) == 9


@pytest.mark.parametrize("case, message", [
    ("missing.cdl", " holds no subcircuit frond_keeper__dor4_1"),
    ("twice.cdl", " defines frond_keeper__dor4_1 twice"),
    ("no_ends.cdl", ": subcircuit frond_keeper__dor4_1 has no .ends"),
    ("no_keeper.cdl", ": frond_keeper__dor4_1 holds 0 devices of sky130_fd_pr__pfet_01v8_hvt, "
                      "where the bench needs exactly one keeper"),
    ("two_keepers.cdl", ": frond_keeper__dor4_1 holds 2 devices of sky130_fd_pr__pfet_01v8_hvt, "
                        "where the bench needs exactly one keeper"),
])
def test_netlist_the_bench_cannot_use_fails(case, message):
    path = CASES / case
    with pytest.raises(BenchError, match=re.escape(f"{path}{message}") + "$"):
        netlist(path)


# output-gated copy

def test_gated_copy_rewires_only_the_keeper_gate():
    read = netlist(DOR8_1, "frond_keeper__dor8_1")
    copy = gated_copy(read)
    assert copy[0] == ".subckt frond_keeper__dor8_1__gated " + " ".join(read.ports)
    assert copy[-1] == ".ends frond_keeper__dor8_1__gated"
    changed = [(before, after) for before, after in zip(read.lines, copy[1:-1]) if before != after]
    assert changed == [("XMK DYN KB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.855 l=1",
                        "XMK DYN Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.855 l=1")]
    assert len(copy) == len(read.lines) + 2


def test_gated_copy_without_a_z_port_fails():
    with pytest.raises(BenchError, match="frond_keeper__dor4_1 has no port Z"):
        gated_copy(netlist(CASES / "no_z.cdl"))


# choices and figures from waveforms

@pytest.mark.parametrize("delays, slowest", [
    ([100e-12, 120e-12], 1), ([120e-12, 100e-12], 0), ([110e-12, 110e-12], 0)])
def test_slowest_input(delays, slowest):
    assert slowest_input(delays) == slowest


def test_slowest_input_of_no_delays_fails():
    with pytest.raises(BenchError, match="no single-input delay"):
        slowest_input([])


def single(clk_z, energy, a_z=100e-12):
    """Figures of one single-input run, each one telling the run apart."""
    return {"clk_z": clk_z, "clk_fall_z": clk_z + 50e-12, "a_z": a_z, "peak_time": 1.1e-9, "peak": clk_z * 1e5,
            "charge": clk_z * 1e-5, "energy": energy, "energy_clk": energy / 10, "buffer": clk_z / 2}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_one_input_figures_are_the_slowest_inputs(order):
    # three inputs with unequal delays, the slowest at each place in turn
    delays = [150e-12, 210e-12, 180e-12]
    singles = [single(delays[index], (70 + index) * 1e-15, a_z=(90 + 10 * index) * 1e-12) for index in order]
    figures = transient_figures(singles, single(130e-12, 80e-15))
    slowest = order.index(1)
    assert figures["slowest_input"] == slowest
    assert figures["clk_z_one_ps"] == pytest.approx(210)
    assert figures["clk_fall_z_one_ps"] == pytest.approx(260)
    assert figures["energy_one_fj"] == pytest.approx(71)
    assert figures["energy_clk_one_fj"] == pytest.approx(7.1)
    assert figures["contention_peak_ua"] == pytest.approx(210e-12 * 1e5 * 1e6)
    assert figures["buffer_ps"] == pytest.approx(105)

    # data to Z is the greatest over the inputs, whichever is slowest from CLK
    assert figures["a_z_ps"] == pytest.approx(110)
    assert figures["clk_z_all_ps"] == pytest.approx(130)


def test_conventional_cell_has_no_buffer_figure():
    singles = [{key: value for key, value in single(150e-12, 70e-15).items() if key != "buffer"}]
    every = {key: value for key, value in single(130e-12, 80e-15).items() if key != "buffer"}
    assert "buffer_ps" not in transient_figures(singles, every)


@pytest.mark.parametrize("one, every, lower", [(0.8, 0.7, 700), (0.7, 0.8, 700), (0.75, 0.75, 750)])
def test_noise_margin_is_the_lower_of_the_two(one, every, lower):
    figures = noise_figures(one, every)
    assert figures["ugdn_mv"] == pytest.approx(lower)
    assert (figures["ugdn_one_mv"], figures["ugdn_all_mv"]) == (pytest.approx(one * 1e3), pytest.approx(every * 1e3))


@pytest.mark.parametrize("every, stored, lower", [(0.8, 0.7, 700), (0.7, 0.8, 700), (0.75, 0.75, 750)])
def test_mux_noise_margin_is_the_lower_of_the_two(every, stored, lower):
    figures = mux_noise_figures(every, stored)
    assert list(figures) == ["ugdn_all_mv", "ugdn_stored_mv", "ugdn_mv"]
    assert figures["ugdn_mv"] == pytest.approx(lower)
    assert (figures["ugdn_all_mv"], figures["ugdn_stored_mv"]) == (pytest.approx(every * 1e3),
                                                                   pytest.approx(stored * 1e3))


@pytest.mark.parametrize("every, stored, lower", [(99.5, 97.0, 97.0), (97.0, 99.5, 97.0), (98.0, 98.0, 98.0)])
def test_mux_pulse_is_the_lower_of_the_two(every, stored, lower):
    figures = mux_pulse_figures(every, stored)
    assert list(figures) == ["pulse_all_pct", "pulse_stored_pct", "pulse_dyn_end_pct"]
    assert figures["pulse_dyn_end_pct"] == lower
    assert (figures["pulse_all_pct"], figures["pulse_stored_pct"]) == (every, stored)


# the cases of each kind

def test_or_cases():
    inputs = ["A0", "A1", "A2"]
    cases = or_cases(inputs)
    assert cases.singles == (Case(driven=("A0",)), Case(driven=("A1",)), Case(driven=("A2",)))
    assert cases.every(1) == cases.every(2) == Case(driven=("A0", "A1", "A2"))

    # the single sweep follows the slowest input
    assert cases.sweeps(1) == (Case(swept=("A1",)), Case(swept=("A0", "A1", "A2")))
    assert cases.sweeps(2) == (Case(swept=("A2",)), Case(swept=("A0", "A1", "A2")))
    assert cases.pulses == (Case(swept=("A0", "A1", "A2")),)
    assert cases.noise is noise_figures
    assert cases.pulse(95.0) == {"pulse_dyn_end_pct": 95.0}


def test_mux_cases():
    # ports in an order of their own; the words come out in word order
    inputs = ["D1", "S2", "S0", "D0", "S1", "D2"]
    cases = mux_cases(inputs)

    # each word alone, with every other word's D high and its S low
    assert cases.singles == (Case(driven=("D0",), held=("S0", "D1", "D2")),
                             Case(driven=("D1",), held=("S1", "D0", "D2")),
                             Case(driven=("D2",), held=("S2", "D0", "D1")))

    # the all-ones read: every D on the data waveform and the slowest word's S high
    assert cases.every(0) == Case(driven=("D0", "D1", "D2"), held=("S0",))
    assert cases.every(2) == Case(driven=("D0", "D1", "D2"), held=("S2",))

    # every input on the source, and the word lines on it over stored ones
    noise = (Case(swept=("D1", "S2", "S0", "D0", "S1", "D2")),
             Case(swept=("S0", "S1", "S2"), held=("D0", "D1", "D2")))
    assert cases.sweeps(0) == cases.sweeps(2) == noise
    assert cases.pulses == noise
    assert cases.noise is mux_noise_figures
    assert cases.pulse is mux_pulse_figures


@pytest.mark.parametrize("inputs", [["S0", "S1", "D0"], ["S0", "D0", "S2", "D2"], ["S1", "D1"], []])
def test_mux_cases_of_inputs_that_are_not_whole_words_fail(inputs):
    with pytest.raises(BenchError, match=re.escape("a mux needs word lines S0 ... Sn-1 and data inputs "
                                                   f"D0 ... Dn-1 in pairs, got {inputs}")):
        mux_cases(inputs)


def test_mux_cases_of_an_input_that_is_no_word_line_nor_data_fail():
    with pytest.raises(BenchError, match="mux input A2 is neither a word line S<i> nor a data input D<i>"):
        mux_cases(["S0", "D0", "A2"])


@pytest.mark.parametrize("current, femtojoules", [(-1e-3, 1800), (1e-3, -1800)])
def test_supply_energy_counts_a_delivering_source_positive(current, femtojoules):
    time = np.linspace(0, 2e-9, 201)
    energy = supply_energy(time, np.full_like(time, current), VDD, 0.5e-9, 1.5e-9, "vpwr")
    assert energy * 1e15 == pytest.approx(femtojoules)


def test_supply_energy_outside_the_waveform_fails():
    time = np.linspace(0, 2e-9, 201)
    with pytest.raises(MeasureError, match="vpwr: 0 to 3e-09 s is not within the waveform"):
        supply_energy(time, np.zeros_like(time), VDD, 0, 3e-9, "vpwr")


def transfer_curve(start, rise=0.6):
    """Z of a gate held at `start` up to `rise` volts of input, then rising to VDD 0.2 V later, in 5 mV steps."""
    swept = np.arange(361) * 5e-3
    return swept, np.interp(swept, [0, rise, rise + 0.2, VDD], [start, start, VDD, VDD])


def test_dc_margin_with_z_just_under_a_tenth_of_vdd():
    swept, output = transfer_curve(0.1 * VDD - 1e-6)
    margin = dc_margin(swept, output, VDD, "dor4_1 with A0 swept")
    assert margin == unity_gain_point(swept, output)
    assert margin == pytest.approx(0.6, abs=5e-3)


def test_dc_margin_with_z_just_over_a_tenth_of_vdd_fails():
    swept, output = transfer_curve(0.1 * VDD + 1e-6)
    with pytest.raises(BenchError, match=r"dor4_1 with A0 swept: Z is at 0.180 V at the first point of the noise "
                                         r"sweep, above 10% of VDD, so the sweep did not start from the "
                                         r"precharged state"):
        dc_margin(swept, output, VDD, "dor4_1 with A0 swept")


def test_dc_margin_of_a_garbled_curve_fails():
    swept, output = transfer_curve(0)
    output[0] = math.nan
    with pytest.raises(MeasureError, match="Z of dor4_1 with A0 swept: values at index 0 is nan"):
        dc_margin(swept, output, VDD, "dor4_1 with A0 swept")


def test_dc_margin_of_an_empty_curve_fails():
    with pytest.raises(BenchError, match="dor4_1 with A0 swept: the noise sweep gave 0 points"):
        dc_margin(np.array([]), np.array([]), VDD, "dor4_1 with A0 swept")


# the harness and its decks

def test_harness_of_dor4_1():
    tested = harness("dor4_1", DOR4_1)
    assert tested.inputs == ["A0", "A1", "A2", "A3"]
    lines = deck_text("* bench of dor4_1", ["* models"], f".include {DOR4_1}", [tested]).splitlines()
    assert lines[:3] == ["* bench of dor4_1", "* models", f".include {DOR4_1}"]
    assert lines[-1] == ".end"

    # one instance of the cell, its inputs each a data waveform on top of the sweep source
    assert [line for line in lines if line.startswith("x")] == [
        "xcell clk a0 a1 a2 a3 z vpwr 0 vpwr 0 frond_keeper__dor4_1"]
    assert "ea2 ma2 0 sweep 0 {swept2}" in lines
    assert next(line for line in lines if line.startswith("va2 a2 ma2 pwl(")).count("{vdd*drive2}") == 4
    assert ".param clock_held=0 noise_amplitude=0 pulse_at=0 drive0=0 swept0=0 drive1=0 swept1=0 " \
           "drive2=0 swept2=0 drive3=0 swept3=0" in lines

    # CLK is the clock waveform on top of the hold source, which stands at 0 V in transients
    assert "vhold hold 0 {clock_held}" in lines
    assert "eclk mclk 0 hold 0 1" in lines
    assert "vclk clk mclk pwl(0 0 975p 0 1025p {vdd} 2975p {vdd} 3025p 0 " \
           "4975p 0 5025p {vdd} 6975p {vdd} 7025p 0)" in lines

    # the sweep source is the DC sweep in a DC run and the noise pulse in a transient
    assert "vsweep sweep 0 dc 0 pulse(0 {noise_amplitude} {pulse_at} 50p 50p 950p 1)" in lines

    # the instance starts precharged (design review R2)
    assert ".nodeset v(xcell.dyn)={vdd} v(z)=0" in lines
    assert "cz z 0 9e-15" in lines


def test_harness_settings_set_every_parameter():
    tested = harness("dor4_1", DOR4_1)
    assert tested.settings(driven=["A1"], swept=["A0", "A3"], clock_held=1.8) == {
        "clock_held": 1.8, "noise_amplitude": 0, "pulse_at": 0, "drive0": 0, "swept0": 1, "drive1": 1,
        "swept1": 0, "drive2": 0, "swept2": 0, "drive3": 0, "swept3": 1}
    assert set(tested.settings()) == set(tested.settings(driven=tested.inputs))


def test_harness_setting_of_an_unknown_input_fails():
    with pytest.raises(BenchError, match="frond_keeper__dor4_1 has no data input A4"):
        harness("dor4_1", DOR4_1).settings(driven=["A4"])


def test_harness_with_a_suffix_and_a_preset():
    tested = harness("dor8_1", DOR8_1, suffix="_s3", preset={"driven": ["A3"]})
    lines = tested.lines()
    assert lines[0].startswith(".param clock_held_s3=0 noise_amplitude_s3=0 pulse_at_s3=0 drive0_s3=0 ")
    assert " drive3_s3=1 " in lines[0]
    assert lines[-1] == "xcell_s3 clk_s3 a0_s3 a1_s3 a2_s3 a3_s3 a4_s3 a5_s3 a6_s3 a7_s3 z_s3 vpwr_s3 0 vpwr_s3 0 " \
                        "frond_keeper__dor8_1"
    assert {"v(xcell_s3.clkd)", "@m.xcell_s3.xmk.msky130_fd_pr__pfet_01v8_hvt[id]", "i(vpwr_s3)"} <= \
        set(tested.saved())


def test_harness_of_dmux8_1(tmp_path):
    tested, path = mux_harness(tmp_path)
    words = range(8)
    assert tested.inputs == [f"S{word}" for word in words] + [f"D{word}" for word in words]
    lines = deck_text("* bench of dmux8_1", ["* models"], f".include {path}", [tested]).splitlines()
    assert [line for line in lines if line.startswith("x")] == [
        "xcell clk s0 s1 s2 s3 s4 s5 s6 s7 d0 d1 d2 d3 d4 d5 d6 d7 z vpwr 0 vpwr 0 frond_keeper__dmux8_1"]

    # each input the data waveform, then a level held at VDD, then the sweep source, in series
    for index, name in enumerate(tested.inputs):
        node = name.lower()
        assert next(line for line in lines if line.startswith(f"v{node} {node} m{node} pwl(")).count(
            f"{{vdd*drive{index}}}") == 4
        assert f"vh{node} m{node} h{node} {{vdd*held{index}}}" in lines
        assert f"e{node} h{node} 0 sweep 0 {{swept{index}}}" in lines
    assert len(lines) == 3 + 7 + 3 * 16 + 1 + 3
    parameters = next(line for line in lines if line.startswith(".param ")).split()[1:]
    assert parameters == ["clock_held=0", "noise_amplitude=0", "pulse_at=0",
                          *(f"{name}{index}=0" for index in range(16) for name in ("drive", "swept", "held"))]


def test_mux_harness_settings_set_every_parameter(tmp_path):
    tested, _ = mux_harness(tmp_path)
    values = tested.settings(driven=["D2"], swept=["S5"], held=["S2", "D5"])
    assert len(values) == 3 + 3 * 16
    assert {name for name, value in values.items() if value} == {"drive10", "swept5", "held2", "held13"}
    assert set(tested.settings()) == set(values)


def test_mux_input_held_and_on_a_waveform_fails(tmp_path):
    tested, _ = mux_harness(tmp_path)
    with pytest.raises(BenchError, match=re.escape("frond_keeper__dmux8_1: inputs ['S1', 'D3'] are held at VDD "
                                                   "and on a waveform at once")):
        tested.settings(driven=["D3"], swept=["S1"], held=["D3", "S1", "S2"])


def test_or_harness_holds_no_input():
    with pytest.raises(BenchError, match="frond_keeper__dor4_1: the bench holds no input of or cells at VDD"):
        harness("dor4_1", DOR4_1).settings(held=["A0"])


def test_harness_of_an_unknown_kind_fails():
    with pytest.raises(BenchError, match="frond_keeper__dor4_1: the bench knows no cell kind 'and'"):
        Harness(netlist(DOR4_1), 9e-15, False, kind="and")


def test_or_netlist_on_a_mux_bench_fails():
    with pytest.raises(BenchError, match=re.escape("frond_keeper__dor4_1: the bench does not know how to drive "
                                                   "ports ['A0', 'A1', 'A2', 'A3']")):
        Harness(netlist(DOR4_1), 9e-15, True, kind="mux")


def test_mux_netlist_without_a_data_input_fails(tmp_path):
    path = mux_netlist(tmp_path)
    text = path.read_text().replace(" D3 D4 ", " D4 ", 1)
    with pytest.raises(BenchError, match="a mux needs word lines S0 ... Sn-1 and data inputs D0 ... Dn-1 in pairs"):
        Bench(circuit("dmux8_1"), text, ["* models"], f".include {path}", VDD, tmp_path, "dmux8_1")


def test_deck_of_the_gated_copy():
    read = netlist(DOR8_1, "frond_keeper__dor8_1")
    tested = harness("dor8_1", DOR8_1, cell="frond_keeper__dor8_1__gated", preset={"driven": ["A2"]})
    lines = deck_text("* gated", ["* models"], f".include {DOR8_1}", [tested], gated_copy(read)).splitlines()
    copy = gated_copy(read)
    assert lines[3:3 + len(copy)] == copy
    assert [line for line in lines if line.startswith("x")] == [
        "xcell clk a0 a1 a2 a3 a4 a5 a6 a7 z vpwr 0 vpwr 0 frond_keeper__dor8_1__gated"]


def test_port_the_bench_cannot_drive_fails():
    with pytest.raises(BenchError, match=r"frond_keeper__dor4_1: the bench does not know how to drive "
                                         r"ports \['SLEEP'\]"):
        harness("dor4_1", CASES / "extra_port.cdl")


# the bench's session

def schematic_bench(cell, path, folder, process="tt", temperature=25, vdd=VDD):
    return Bench(circuit(cell), path.read_text(), model_header(process, temperature, vdd), f".include {path}",
                 vdd, folder, cell)


def instances(deck):
    """Instance lines of a deck outside its subcircuits."""
    found, inside = [], False
    for line in deck.read_text().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        inside = (inside or word == ".subckt") and word != ".ends"
        if not inside and word.startswith("x"):
            found.append(line)
    return found


def test_bench_session_holds_one_instance_a_circuit(tmp_path):
    tested = schematic_bench("dor8_1", DOR8_1, tmp_path)
    assert tested.session.circuits == ["* bench of frond_keeper__dor8_1"]
    assert instances(tmp_path / "dor8_1.sp") == ["xcell clk a0 a1 a2 a3 a4 a5 a6 a7 z vpwr 0 vpwr 0 "
                                                 "frond_keeper__dor8_1"]

    # the output-gated copy joins the same session as a second circuit of one instance
    tested.run()
    assert tested.session.circuits == ["* bench of frond_keeper__dor8_1",
                                       "* bench of frond_keeper__dor8_1, keeper gated from z"]
    assert instances(tmp_path / "dor8_1_gated.sp") == ["xcell clk a0 a1 a2 a3 a4 a5 a6 a7 z vpwr 0 vpwr 0 "
                                                       "frond_keeper__dor8_1__gated"]
    assert sorted(path.name for path in tmp_path.glob("*.sp")) == ["dor8_1.sp", "dor8_1_gated.sp"]

    # eight single inputs and the all-ones read, two sweeps, the gated copy and the noise pulse
    assert tested.figures["runs"] == tested.session.runs == 13


class Sweeps:
    """A session that answers each DC run with the next of the curves given."""

    def __init__(self, curves):
        self.curves = list(curves)
        self.runs = []

    def select(self, title):
        pass

    def alter(self, **values):
        pass

    def dc(self, source, start, stop, step):
        self.runs.append(stop)
        swept, output = self.curves.pop(0)
        inside = swept <= stop + 1e-9
        return Waves(swept[inside], output[inside])


class Waves:
    def __init__(self, swept, output):
        self.vectors = {"sweep": swept, "z": output}

    def voltage(self, node):
        return self.vectors[node]


@pytest.mark.parametrize("rise, stops", [(0.6, [SWEEP_SHARE * VDD]), (1.2, [SWEEP_SHARE * VDD, VDD])])
def test_noise_sweep_stops_short_of_vdd_when_the_margin_lies_below(tmp_path, rise, stops):
    # a curve that rises at 0.6 V is found within 60% of VDD (1.08 V); one at 1.2 V needs the whole sweep
    tested = schematic_bench("dor4_1", DOR4_1, tmp_path)
    tested.session = Sweeps([transfer_curve(0, rise), transfer_curve(0, rise)])
    margin = tested.sweep(["A0"])
    assert margin == pytest.approx(unity_gain_point(*transfer_curve(0, rise)))
    assert tested.session.runs == pytest.approx(stops)


def test_noise_sweep_that_finds_no_margin_fails(tmp_path):
    tested = schematic_bench("dor4_1", DOR4_1, tmp_path)
    flat = (np.arange(361) * 5e-3, np.zeros(361))
    tested.session = Sweeps([flat, flat])
    with pytest.raises(MeasureError, match="Z of frond_keeper__dor4_1 with A0 swept: the slope never reaches"):
        tested.sweep(["A0"])


# the command

def test_noise_sweep_before_the_transients_fails(tmp_path):
    tested = schematic_bench("dor4_1", DOR4_1, tmp_path)
    with pytest.raises(BenchError, match="the noise sweep needs the slowest input, which the transients find"):
        tested.noise_margin()


def test_gated_run_before_the_transients_fails(tmp_path):
    tested = schematic_bench("dor8_1", DOR8_1, tmp_path)
    with pytest.raises(BenchError, match="the output-gated run needs the slowest input, which the transients find"):
        tested.delayed()


def test_main_without_the_signoff_variables_fails(monkeypatch, capsys):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["dor4_1"]) == 2
    assert capsys.readouterr().err == \
        "bench dor4_1: SIGNOFF_HEADER is not set; signoff sets it for a bench command\n"


@pytest.mark.parametrize("missing", SIGNOFF)
def test_main_without_one_signoff_variable_fails(monkeypatch, tmp_path, capsys, missing):
    signoff_environment(monkeypatch, tmp_path, DOR4_1)
    monkeypatch.delenv(missing)
    assert bench.main(["frond_keeper__dor4_1"]) == 2
    assert capsys.readouterr().err == f"bench dor4_1: {missing} is not set; signoff sets it for a bench command\n"


def test_main_with_a_netlist_that_does_not_exist_fails(monkeypatch, tmp_path, capsys):
    path = tmp_path / "nosuch.cdl"
    signoff_environment(monkeypatch, tmp_path, path)
    assert bench.main(["dor4_1"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("bench dor4_1: ")
    assert f"No such file or directory: '{path}'" in error


def test_bench_command_of_dor4_1_at_tt(monkeypatch, tmp_path):
    # a process of its own, as signoff runs it
    signoff_environment(monkeypatch, tmp_path, DOR4_1, "\n".join(model_header("tt", 25, VDD)) + "\n")
    finished = subprocess.run([sys.executable, "-m", "frond_keeper.bench", "frond_keeper__dor4_1"],
                              capture_output=True, text=True, check=False)
    assert (finished.returncode, finished.stderr) == (0, "")
    figures = dict(line.split(" = ") for line in finished.stdout.splitlines())
    assert list(figures) == [
        "slowest_input", "clk_z_one_ps", "clk_z_all_ps", "a_z_ps", "a_z_all_ps", "clk_fall_z_one_ps",
        "clk_fall_z_all_ps", "contention_peak_ua", "contention_peak_all_ua", "contention_charge_fc",
        "contention_charge_all_fc", "energy_one_fj", "energy_all_fj", "energy_clk_one_fj", "energy_clk_all_fj",
        "ugdn_one_mv", "ugdn_all_mv", "ugdn_mv", "runs"]
    assert figures["slowest_input"] in ["0", "1", "2", "3"]

    # four single inputs and the all-ones read, then two sweeps that each stop at 60% of VDD
    assert figures["runs"] == "7"
    assert float(figures["ugdn_mv"]) == min(float(figures["ugdn_one_mv"]), float(figures["ugdn_all_mv"]))
    assert all(float(value) > 0 for name, value in figures.items() if name != "slowest_input")
    assert (tmp_path / "dor4_1_tt.sp").is_file() and (tmp_path / "dor4_1_tt.log").is_file()


def test_mux_bench_of_dmux8_1_at_tt(monkeypatch, tmp_path, capsys):
    path = mux_netlist(tmp_path)
    signoff_environment(monkeypatch, tmp_path, path, "\n".join(model_header("tt", 25, VDD)) + "\n")
    assert bench.main(["dmux8_1"]) == 0
    printed = capsys.readouterr()
    assert printed.err == ""
    figures = dict(line.split(" = ") for line in printed.out.splitlines())
    assert list(figures) == [
        "slowest_input", "clk_z_one_ps", "clk_z_all_ps", "a_z_ps", "a_z_all_ps", "clk_fall_z_one_ps",
        "clk_fall_z_all_ps", "contention_peak_ua", "contention_peak_all_ua", "contention_charge_fc",
        "contention_charge_all_fc", "energy_one_fj", "energy_all_fj", "energy_clk_one_fj", "energy_clk_all_fj",
        "buffer_ps", "ugdn_all_mv", "ugdn_stored_mv", "ugdn_mv", "window_ps", "margin_ps", "contention_ratio",
        "pulse_all_pct", "pulse_stored_pct", "pulse_dyn_end_pct", "runs"]
    slowest = int(figures["slowest_input"])
    assert slowest in range(8)
    values = {name: float(value) for name, value in figures.items()}
    assert values["ugdn_mv"] == min(values["ugdn_all_mv"], values["ugdn_stored_mv"])
    assert values["pulse_dyn_end_pct"] == min(values["pulse_all_pct"], values["pulse_stored_pct"])

    # eight words and the all-ones read, two sweeps that each stop at 60% of VDD, the gated
    # copy and two noise pulses
    assert figures["runs"] == "14"
    assert all(math.isfinite(value) for value in values.values())
    assert all(value > 0 for name, value in values.items() if name not in ("slowest_input", "margin_ps"))

    # the gated copy enters in the slowest word's state
    gated = (tmp_path / "dmux8_1_tt_gated.sp").read_text().splitlines()
    parameters = next(line for line in gated if line.startswith(".param clock_held")).split()[1:]
    high = {name for name, value in (word.split("=") for word in parameters) if value != "0"}
    assert high == {f"drive{8 + slowest}", f"held{slowest}", *(f"held{8 + word}" for word in range(8)
                                                                if word != slowest)}


def test_print_figures_writes_to_the_current_stdout(capsys):
    print_figures({"slowest_input": 3, "clk_z_one_ps": 115.7671})
    assert capsys.readouterr().out == "slowest_input = 3\nclk_z_one_ps = 115.767\n"


def test_noise_sweep_starts_from_the_state_that_the_nodeset_gives(tmp_path):
    # At tt and ss the gates rest only precharged with CLK high and the inputs low, so no
    # start can go wrong there. dor8_1 at ff, cold and with little leakage, also rests
    # with DYN low and Z high (design review R2), and the .nodeset picks the state.
    tested = schematic_bench("dor8_1", DOR8_1, tmp_path, "ff", -40, 1.95)

    # any single input shows the start
    tested.slowest = 0
    tested.noise_margin()
    assert tested.figures["ugdn_mv"] > 500

    # the same circuit started discharged, DYN at 0 V and Z at VDD
    text = (tmp_path / "dor8_1.sp").read_text()
    precharged = ".nodeset v(xcell.dyn)={vdd} v(z)=0"
    assert precharged in text.splitlines()
    tested.session = Session(text.replace(precharged, ".nodeset v(xcell.dyn)=0 v(z)={vdd}"), tmp_path,
                             "dor8_1_ff_discharged")
    with pytest.raises(BenchError, match="did not start from the precharged state"):
        tested.noise_margin()
