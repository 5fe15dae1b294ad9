"""Each bench figure that signoff does not simulate again, against a second simulation or a
figure worked out from the circuit, tightly enough to catch a factor of 2 or a swapped edge."""

from pathlib import Path

import numpy as np
import pytest

from frond_keeper.bench import (DATA_LEAD, EDGE, EVALUATION, FIRST_CLOCK, KEEPER_CURRENT, MAX_STEP, PERIOD,
                                STOP, Bench, contention, supply_energy)
from frond_keeper.circuits import circuit
from frond_keeper.measure import unity_gain_point
from frond_keeper.spice import Session, model_header
from frond_keeper.views.cdl import cdl_text

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
HEADER = model_header("tt", 25, VDD)


def schematic_bench(cell, folder, netlist=None):
    netlist = netlist or ROOT / "cells" / f"frond_keeper__{cell}.cdl"
    return Bench(circuit(cell), netlist.read_text(), HEADER, f".include {netlist}", VDD, folder, cell,
                 where=str(netlist))


@pytest.fixture(scope="module")
def dor4_1(tmp_path_factory):
    bench = schematic_bench("dor4_1", tmp_path_factory.mktemp("dor4_1"))
    bench.transients()
    return bench


@pytest.fixture(scope="module")
def dor8_1(tmp_path_factory):
    bench = schematic_bench("dor8_1", tmp_path_factory.mktemp("dor8_1"))
    bench.transients()
    return bench


@pytest.fixture(scope="module")
def dmux8_1_netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("dmux8_1_netlist") / "frond_keeper__dmux8_1.cdl"
    path.write_text(cdl_text(circuit("dmux8_1"), "frond-keeper layout"))
    return path


@pytest.fixture(scope="module")
def dmux8_1(tmp_path_factory, dmux8_1_netlist):
    bench = schematic_bench("dmux8_1", tmp_path_factory.mktemp("dmux8_1"), dmux8_1_netlist)
    bench.transients()
    return bench


def rerun(bench, driven, held=()):
    """The bench's transient again with the inputs given high, for .meas to read."""
    bench._run_on(bench.title, bench.harness, driven=driven, held=held)
    bench.session.tran(MAX_STEP, STOP, MAX_STEP)


def test_clk_to_z_against_meas(dor4_1):
    rerun(dor4_1, [dor4_1.inputs[dor4_1.slowest]])
    measured = dor4_1.session.measure("clkz", f"trig v(clk) val={VDD / 2} rise=1 targ v(z) val={VDD / 2} rise=1")
    assert dor4_1.figures["clk_z_one_ps"] == pytest.approx(measured * 1e12, abs=0.5)

    # the falling edge, in the all-ones read
    rerun(dor4_1, dor4_1.inputs)
    measured = dor4_1.session.measure("clkzfall", f"trig v(clk) val={VDD / 2} fall=1 targ v(z) val={VDD / 2} fall=1")
    assert dor4_1.figures["clk_fall_z_all_ps"] == pytest.approx(measured * 1e12, abs=0.5)


def test_mux_clk_to_z_against_meas(dmux8_1):
    # the slowest word with every other word's D high and its S low
    word = dmux8_1.slowest
    others = [f"D{index}" for index in range(8) if index != word]
    rerun(dmux8_1, [f"D{word}"], [f"S{word}", *others])
    measured = dmux8_1.session.measure("clkz", f"trig v(clk) val={VDD / 2} rise=1 targ v(z) val={VDD / 2} rise=1")
    assert dmux8_1.figures["clk_z_one_ps"] == pytest.approx(measured * 1e12, abs=0.5)

    # the all-ones read, every D high and the slowest word's S
    rerun(dmux8_1, [f"D{index}" for index in range(8)], [f"S{word}"])
    measured = dmux8_1.session.measure("clkz", f"trig v(clk) val={VDD / 2} rise=1 targ v(z) val={VDD / 2} rise=1")
    assert dmux8_1.figures["clk_z_all_ps"] == pytest.approx(measured * 1e12, abs=0.5)


def test_data_to_z_against_meas(dor4_1):
    # data to Z in the second evaluation, the greatest over the inputs
    measured = []
    for name in dor4_1.inputs:
        rerun(dor4_1, [name])
        measured.append(dor4_1.session.measure(
            "az", f"trig v({name.lower()}) val={VDD / 2} rise=2 targ v(z) val={VDD / 2} rise=2"))
    assert dor4_1.figures["a_z_ps"] == pytest.approx(max(measured) * 1e12, abs=0.5)


def test_energy_against_meas_of_the_supply_charge(dor4_1):
    # ngspice integrates the supply currents of the same transient; VDD times the charge is the
    # energy. On this run the two differ by about 0.2%, and twice VDD would double one of them.
    rerun(dor4_1, [dor4_1.inputs[dor4_1.slowest]])
    start = FIRST_CLOCK - DATA_LEAD - EDGE / 2
    charge = dor4_1.session.measure("charge", f"integ i(vpwr) from={start} to={start + PERIOD}")
    assert dor4_1.figures["energy_one_fj"] == pytest.approx(-VDD * charge * 1e15, rel=0.01)
    rise, fall = FIRST_CLOCK - EDGE / 2, FIRST_CLOCK + EVALUATION - EDGE / 2
    charge = dor4_1.session.measure("clock", f"integ i(vclk) from={rise} to={fall}")
    assert dor4_1.figures["energy_clk_one_fj"] == pytest.approx(-VDD * charge * 1e15, rel=0.01)


def test_buffer_delay_against_meas(dor8_1):
    rerun(dor8_1, [dor8_1.inputs[dor8_1.slowest]])
    measured = dor8_1.session.measure(
        "buffer", f"trig v(clk) val={VDD / 2} rise=1 targ v(xcell.clkd) val={VDD / 2} rise=1")
    assert dor8_1.figures["buffer_ps"] == pytest.approx(measured * 1e12, abs=0.5)


def test_delayed_figures_against_meas(dor8_1):
    dor8_1.delayed()
    figures = dor8_1.figures
    session = dor8_1.session

    # the noise run is the session's last: its pulse starts 50 ps after the window, and DYN is
    # read at the start of CLK's falling edge (v(sweep) reaches 10 mV a fiftieth of the way up
    # its 50 ps edge, 1 ps after the start)
    start = session.measure("start", "when v(sweep)=0.01 rise=1")
    assert (start - FIRST_CLOCK) * 1e12 == pytest.approx(figures["window_ps"] + 50 + 1, abs=0.5)
    ending = session.measure("ending", f"find v(xcell.dyn) at={FIRST_CLOCK + EVALUATION - EDGE / 2}")
    assert figures["pulse_dyn_end_pct"] == pytest.approx(ending / VDD * 100, abs=0.01)

    # the window read again by .meas on a second run of the gated copy: the keeper's peak, then
    # its fall to a tenth
    current = KEEPER_CURRENT.format(instance="xcell", device="xmk")
    session.select(dor8_1.gated_title)
    session.tran(MAX_STEP, 3.05e-9, MAX_STEP)
    highest = session.measure("highest", f"max {current} from=1n to=3n")
    at = session.measure("at", f"when {current}={highest * 0.999} rise=1 from=1n")
    end = session.measure("end", f"when {current}={highest * 0.1} fall=1 td={at}")
    rise = session.measure("rise", f"when v(clk)={VDD / 2} rise=1")
    assert figures["window_ps"] == pytest.approx((end - rise) * 1e12, abs=1.0)
    assert figures["margin_ps"] == pytest.approx(figures["window_ps"] - figures["buffer_ps"], abs=1e-6)
    assert figures["contention_ratio"] == pytest.approx(
        figures["contention_peak_ua"] / (highest * 1e6), rel=0.01)


def ramp_margin(folder, driven, netlist=ROOT / "cells" / "frond_keeper__dor4_1.cdl", cell="frond_keeper__dor4_1",
                inputs=4, held=()):
    """Noise margin of a cell from a slow ramp of the inputs given, after a real precharge and
    with CLK then held high; the inputs held stand at VDD and the others at 0 V."""
    ramp_start, ramp_end = 4e-9, 4e-9 + 4e-6
    nodes = " ".join("in" if index in driven else "vpwr" if index in held else "0" for index in range(inputs))
    deck = "\n".join([
        f"* slow ramp of {cell}", *HEADER, f".include {netlist}",
        "vpwr vpwr 0 {vdd}",
        "vclk clk 0 pwl(0 0 1n 0 1.05n {vdd})",
        f"vin in 0 pwl(0 0 {ramp_start:g} 0 {ramp_end:g} {{vdd}})",
        "cz z 0 9f",
        f"xdut clk {nodes} z vpwr 0 vpwr 0 {cell}",
        ".save v(in) v(z)", ".end"])
    session = Session(deck, folder, "ramp")
    waves = session.tran(1e-10, ramp_end, 2e-9)
    inside = (waves.time > ramp_start) & (waves.time < ramp_end)
    assert waves.voltage("z")[inside][0] < 0.1 * VDD
    return unity_gain_point(waves.voltage("in")[inside], waves.voltage("z")[inside]) * 1e3


def test_noise_margin_against_a_slow_ramp(dor4_1, tmp_path):
    dor4_1.noise_margin()
    assert dor4_1.figures["ugdn_all_mv"] == pytest.approx(ramp_margin(tmp_path / "all", range(4)), abs=10)

    # The single input's sweep has an instance of its own. Swept beside the all-ones
    # instance, as at commit e1dfa46, this case gave 702.5 mV against 799.1 mV alone,
    # since ngspice's convergence aids drag both instances through the other's switching.
    single = ramp_margin(tmp_path / "one", [dor4_1.slowest])
    assert dor4_1.figures["ugdn_one_mv"] == pytest.approx(single, abs=10)
    assert single - dor4_1.figures["ugdn_all_mv"] > 50


def test_mux_stored_ones_noise_margin_against_a_slow_ramp(dmux8_1, dmux8_1_netlist, tmp_path):
    # every word line ramped over stored ones, S0 ... S7 then D0 ... D7 in the port list
    dmux8_1.noise_margin()
    ramp = ramp_margin(tmp_path, range(8), dmux8_1_netlist, "frond_keeper__dmux8_1", 16, range(8, 16))
    assert dmux8_1.figures["ugdn_stored_mv"] == pytest.approx(ramp, abs=10)


def test_energy_against_c_v_squared(tmp_path):
    # a bare 10 fF capacitor charged from VPWR through one switch and emptied through another
    capacitance = 10e-15
    deck = "\n".join([
        "* bare capacitor", ".param vdd=1.8",
        "vpwr vpwr 0 {vdd}",
        "vcharge on 0 pulse(0 1 1n 10p 10p 2n 4n)",
        "vempty off 0 pulse(1 0 1n 10p 10p 2n 4n)",
        "s1 vpwr c on 0 switch", "s2 c 0 off 0 switch",
        ".model switch sw vt=0.5 vh=0 ron=100 roff=1e12",
        f"cload c 0 {capacitance}",
        "vclk clk 0 pwl(0 0 975p 0 1025p {vdd} 2975p {vdd} 3025p 0)",
        f"cclk clk 0 {capacitance}",
        ".end"])
    session = Session(deck, tmp_path, "capacitor")
    waves = session.tran(1e-12, 6e-9, 5e-12)
    expected = capacitance * VDD ** 2
    energy = supply_energy(waves.time, waves.current("vpwr"), VDD, 0.5e-9, 4.5e-9, "vpwr")
    assert energy == pytest.approx(expected, rel=0.01)

    # a CLK pin takes its energy over the high phase, from the start of the rising edge
    clock = supply_energy(waves.time, waves.current("vclk"), VDD, 1e-9 - EDGE / 2,
                          1e-9 + EVALUATION - EDGE / 2, "vclk")
    assert clock == pytest.approx(expected, rel=0.01)


def test_contention_charge_against_peak_times_width(tmp_path):
    # a rectangular 20 uA current of 500 ps between the 50% points
    deck = "\n".join([
        "* rectangular current",
        "vmeter a 0 0",
        "irect 0 a pulse(0 20u 1n 2p 2p 498p 10n)",
        ".end"])
    session = Session(deck, tmp_path, "rectangle")
    waves = session.tran(1e-12, 3e-9, 1e-12)
    current = waves.current("vmeter")
    at, highest, charge = contention(waves.time, current, 0.5e-9, 2.5e-9, "vmeter")
    assert highest == pytest.approx(20e-6, rel=0.001)
    assert 1e-9 < at < 1.5e-9
    assert charge == pytest.approx(highest * 500e-12, rel=0.01)


def test_keeper_current_is_the_channel_current(tmp_path):
    # An hvt keeper with its drain held at 0.9 V and its gate swung in 50 ps, as Z swings
    # the keeper's gate. The channel current is known from the steady states on either side
    # of the edge; the ammeter at the drain also carries the gate overlap's current.
    deck = "\n".join([
        "* keeper current", *HEADER,
        "vpwr vpwr 0 {vdd}",
        "vgate z 0 pwl(0 0 1n 0 1.05n {vdd})",
        "vdrain drain 0 0.9",
        "vmeter drain dyn 0",
        "xkeeper dyn z vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1",
        ".save i(vmeter) " + KEEPER_CURRENT.format(instance="", device="xkeeper").replace("@m..", "@m."),
        ".end"])
    session = Session(deck, tmp_path, "keeper")
    waves = session.tran(1e-12, 2e-9, 2e-12)
    channel = waves[KEEPER_CURRENT.format(instance="", device="xkeeper").replace("@m..", "@m.")]
    meter = -waves.current("vmeter")
    on = np.interp(0.9e-9, waves.time, meter)
    assert 1e-6 < on < 100e-6
    assert np.interp(0.9e-9, waves.time, channel) == pytest.approx(on, rel=0.01)

    # through the edge the channel stays between its two steady values
    edge = (waves.time > 0.95e-9) & (waves.time < 1.2e-9)
    assert channel[edge].max() <= on * 1.01
    assert channel[edge].min() >= -0.01 * on
    assert np.abs(meter[edge]).max() > 2 * on
