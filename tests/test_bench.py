import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from frond_keeper import bench
from frond_keeper.bench import (Bench, BenchError, Deck, dc_margin, gated_copy, print_figures, read_netlist,
                                slowest_input, supply_energy)
from frond_keeper.circuits import circuit
from frond_keeper.measure import MeasureError, unity_gain_point
from frond_keeper.spice import Session, model_header

CASES = Path(__file__).parent / "cases" / "bench"
CELLS = Path(__file__).parents[1] / "cells"
DOR4_1 = CELLS / "frond_keeper__dor4_1.cdl"
DOR8_1 = CELLS / "frond_keeper__dor8_1.cdl"
SIGNOFF = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
VDD = 1.8


def netlist(path, cell="frond_keeper__dor4_1"):
    return read_netlist(path.read_text(), cell, str(path))


def deck(cell, path):
    sized = circuit(cell)
    return Deck(sized, netlist(path, sized.name), ["* models"], f".include {path}")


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


@pytest.mark.parametrize("current, femtojoules", [(-1e-3, 1800), (1e-3, -1800)])
def test_supply_energy_counts_a_delivering_source_positive(current, femtojoules):
    time = np.linspace(0, 2e-9, 201)
    energy = supply_energy(time, np.full_like(time, current), VDD, 0.5e-9, 1.5e-9, "vpwr_s0")
    assert energy * 1e15 == pytest.approx(femtojoules)


def test_supply_energy_outside_the_waveform_fails():
    time = np.linspace(0, 2e-9, 201)
    with pytest.raises(MeasureError, match="vpwr_s0: 0 to 3e-09 s is not within the waveform"):
        supply_energy(time, np.zeros_like(time), VDD, 0, 3e-9, "vpwr_s0")


def transfer_curve(start):
    """Z of a gate held at `start` up to 0.6 V of input, then rising to VDD at 0.8 V, in 5 mV steps."""
    swept = np.arange(361) * 5e-3
    return swept, np.interp(swept, [0, 0.6, 0.8, VDD], [start, start, VDD, VDD])


def test_dc_margin_with_z_just_under_a_tenth_of_vdd():
    swept, output = transfer_curve(0.1 * VDD - 1e-6)
    margin = dc_margin(swept, output, VDD, "s0")
    assert margin == unity_gain_point(swept, output)
    assert margin == pytest.approx(0.6, abs=5e-3)


def test_dc_margin_with_z_just_over_a_tenth_of_vdd_fails():
    swept, output = transfer_curve(0.1 * VDD + 1e-6)
    with pytest.raises(BenchError, match=r"instance xs0: Z is at 0.180 V at the first point of the noise sweep, "
                                         r"above 10% of VDD, so the sweep did not start from the precharged state"):
        dc_margin(swept, output, VDD, "s0")


def test_dc_margin_of_a_garbled_curve_fails():
    swept, output = transfer_curve(0)
    output[0] = math.nan
    with pytest.raises(MeasureError, match="Z of xs0: values at index 0 is nan"):
        dc_margin(swept, output, VDD, "s0")


def test_dc_margin_of_an_empty_curve_fails():
    with pytest.raises((BenchError, MeasureError), match="xs0"):
        dc_margin(np.array([]), np.array([]), VDD, "s0")


# the deck

def test_deck_of_dor4_1():
    built = deck("dor4_1", DOR4_1)
    lines = built.text().splitlines()
    assert lines[:3] == ["* bench of frond_keeper__dor4_1", "* models", f".include {DOR4_1}"]
    assert lines[-1] == ".end"
    assert not any("__gated" in line for line in lines)

    # one instance per input, and the all-ones read
    assert [line for line in lines if line.startswith("x")] == [
        "xs0 clk_s0 a0_s0 0 0 0 z_s0 vpwr_s0 0 vpwr_s0 0 frond_keeper__dor4_1",
        "xs1 clk_s1 0 a1_s1 0 0 z_s1 vpwr_s1 0 vpwr_s1 0 frond_keeper__dor4_1",
        "xs2 clk_s2 0 0 a2_s2 0 z_s2 vpwr_s2 0 vpwr_s2 0 frond_keeper__dor4_1",
        "xs3 clk_s3 0 0 0 a3_s3 z_s3 vpwr_s3 0 vpwr_s3 0 frond_keeper__dor4_1",
        "xall clk_all a0_all a1_all a2_all a3_all z_all vpwr_all 0 vpwr_all 0 frond_keeper__dor4_1",
    ]

    # every input of the all-ones read takes the sweep, a single input only when its gain is set
    assert [line for line in lines if line.startswith("ea_")] == [
        "ea_s0_a0 ma0_s0 0 sweep 0 {swept_s0}", "ea_s1_a1 ma1_s1 0 sweep 0 {swept_s1}",
        "ea_s2_a2 ma2_s2 0 sweep 0 {swept_s2}", "ea_s3_a3 ma3_s3 0 sweep 0 {swept_s3}",
        "ea_all_a0 ma0_all 0 sweep 0 1", "ea_all_a1 ma1_all 0 sweep 0 1",
        "ea_all_a2 ma2_all 0 sweep 0 1", "ea_all_a3 ma3_all 0 sweep 0 1"]

    # every instance precharged
    assert ".nodeset v(xs0.dyn)={vdd} v(z_s0)=0 v(xs1.dyn)={vdd} v(z_s1)=0 v(xs2.dyn)={vdd} v(z_s2)=0 " \
           "v(xs3.dyn)={vdd} v(z_s3)=0 v(xall.dyn)={vdd} v(z_all)=0" in lines

    # CLK is the clock waveform on top of the hold source, which stands at 0 V in transients
    assert ".param clock_held=0 noise_amplitude=0 pulse_at=0 swept_s0=0 swept_s1=0 swept_s2=0 swept_s3=0" in lines
    assert "vhold hold 0 {clock_held}" in lines
    assert "vclk_s0 clk_s0 mclk_s0 pwl(0 0 975p 0 1025p {vdd} 2975p {vdd} 3025p 0 " \
           "4975p 0 5025p {vdd} 6975p {vdd} 7025p 0)" in lines
    for tag in ["s0", "s1", "s2", "s3", "all"]:
        assert f"eclk_{tag} mclk_{tag} 0 hold 0 1" in lines
        assert any(line.startswith(f"vclk_{tag} clk_{tag} mclk_{tag} pwl(") for line in lines)


def test_deck_of_dor8_1_adds_the_gated_copy_and_the_noise_instance():
    built = deck("dor8_1", DOR8_1)
    lines = built.text().splitlines()
    copy = gated_copy(built.netlist)
    assert lines[3:3 + len(copy)] == copy
    assert [instance.tag for instance in built.instances] == [
        "s0", "s1", "s2", "s3", "s4", "s5", "s6", "s7", "all", "gated", "noise"]
    assert ".param clock_held=0 noise_amplitude=0 pulse_at=0 " + " ".join(f"swept_s{index}=0" for index in range(8)) \
           + " gate0=0 gate1=0 gate2=0 gate3=0 gate4=0 gate5=0 gate6=0 gate7=0" in lines

    # the gated copy takes each input from its own gate parameter, the noise copy every input from the pulse
    inputs = " ".join(f"a{index}_gated" for index in range(8))
    assert f"xgated clk_gated {inputs} z_gated vpwr_gated 0 vpwr_gated 0 frond_keeper__dor8_1__gated" in lines
    assert next(line for line in lines if line.startswith("va_gated_a3 a3_gated 0 pwl(")).count("{gate3}") == 4
    assert "xnoise clk_noise" + " noise" * 8 + " z_noise vpwr_noise 0 vpwr_noise 0 frond_keeper__dor8_1" in lines

    nodeset = next(line for line in lines if line.startswith(".nodeset ")).split()[1:]
    assert nodeset == [value for instance in built.instances
                       for value in (f"v(x{instance.tag}.dyn)={{vdd}}", f"v(z_{instance.tag})=0")]
    assert {"v(xs0.clkd)", "@m.xgated.xmk.msky130_fd_pr__pfet_01v8_hvt[id]"} <= set(built.saved)


def test_deck_of_some_instances_holds_only_those():
    sized = circuit("dor8_1")
    swept = Deck(sized, netlist(DOR8_1, sized.name), ["* models"], f".include {DOR8_1}", only=["s5", "all"])
    assert [instance.tag for instance in swept.instances] == ["s5", "all"]
    lines = swept.text().splitlines()
    assert not any(line.startswith(("xs0 ", "xgated ", "xnoise ", ".subckt")) for line in lines)
    assert next(line for line in lines if line.startswith(".nodeset ")) == \
        ".nodeset v(xs5.dyn)={vdd} v(z_s5)=0 v(xall.dyn)={vdd} v(z_all)=0"

    # the gated copy's subcircuit comes with its instance
    delayed = Deck(sized, netlist(DOR8_1, sized.name), ["* models"], f".include {DOR8_1}", only=["gated", "noise"])
    assert [instance.tag for instance in delayed.instances] == ["gated", "noise"]
    assert delayed.text().splitlines()[3] == gated_copy(delayed.netlist)[0]


def test_bench_runs_each_part_on_its_own_deck(tmp_path):
    tested = Bench(circuit("dor8_1"), DOR8_1.read_text(), model_header("tt", 25, VDD), f".include {DOR8_1}",
                   VDD, tmp_path, "dor8_1")
    assert [instance.tag for instance in tested.deck.instances] == [*(f"s{index}" for index in range(8)), "all"]
    assert tested.sweep_session is None and tested.delayed_session is None


def test_port_the_bench_cannot_drive_fails():
    with pytest.raises(BenchError, match=r"frond_keeper__dor4_1: the bench does not know how to drive "
                                         r"ports \['SLEEP'\]"):
        deck("dor4_1", CASES / "extra_port.cdl")


# the command

def test_noise_sweep_before_the_transients_fails(tmp_path):
    tested = Bench(circuit("dor4_1"), DOR4_1.read_text(), model_header("tt", 25, VDD), f".include {DOR4_1}",
                   VDD, tmp_path, "dor4_1")
    with pytest.raises(BenchError, match="the noise sweep needs the slowest input, which the transients find"):
        tested.noise_margin()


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
    assert figures["runs"] == "2"
    assert float(figures["ugdn_mv"]) == min(float(figures["ugdn_one_mv"]), float(figures["ugdn_all_mv"]))
    assert all(float(value) > 0 for name, value in figures.items() if name != "slowest_input")
    assert (tmp_path / "dor4_1_tt.sp").is_file() and (tmp_path / "dor4_1_tt.log").is_file()


def test_print_figures_writes_to_the_current_stdout(capsys):
    print_figures({"slowest_input": 3, "clk_z_one_ps": 115.7671})
    assert capsys.readouterr().out == "slowest_input = 3\nclk_z_one_ps = 115.767\n"


def test_noise_sweep_starts_from_the_state_that_the_nodeset_gives(tmp_path):
    # At tt and ss the gates rest only precharged with CLK high and the inputs low, so no
    # start can go wrong there. dor8_1 at ff, cold and with little leakage, also rests
    # with DYN low and Z high (design review R2), and the .nodeset picks the state.
    tested = Bench(circuit("dor8_1"), DOR8_1.read_text(), model_header("ff", -40, 1.95),
                   f".include {DOR8_1}", 1.95, tmp_path, "dor8_1_ff")

    # the sweep takes one single input besides the all-ones read, and any one shows the start
    tested.slowest = 0
    tested.noise_margin()
    assert tested.figures["ugdn_mv"] > 500

    # both swept instances discharged, DYN at 0 V and Z at VDD
    text = tested.sweep_deck.text()
    precharged = next(line for line in text.splitlines() if line.startswith(".nodeset "))
    discharged = ".nodeset " + " ".join(f"v(x{instance.tag}.dyn)=0 v(z_{instance.tag})={{vdd}}"
                                        for instance in tested.sweep_deck.instances)
    tested.sweep_session = Session(text.replace(precharged, discharged), tmp_path, "dor8_1_ff_discharged")
    with pytest.raises(BenchError, match="did not start from the precharged state"):
        tested.noise_margin()
