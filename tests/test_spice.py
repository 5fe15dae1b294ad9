import math
import re
from pathlib import Path

import numpy as np
import pytest

from frond_keeper.spice import MODELS, Session, SimulationError, model_header

CASES = Path(__file__).parent / "cases" / "spice"

# 50% of the step at 1 ns to 50% of out, which is ln 2 times RC, here in ns
DELAY = "trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1"
ONE_RC = pytest.approx(math.log(2), rel=1e-3)


def session(tmp_path, case, name="rc"):
    return Session((CASES / case).read_text(), tmp_path / name, name)


def nanoseconds(seconds):
    return seconds * 1e9


# transient and DC runs

def test_rc_transient(tmp_path):
    rc = session(tmp_path, "rc.sp")
    waves = rc.tran(1e-11, 10e-9)
    assert sorted(waves.vectors) == ["in", "out", "time", "v1#branch"]
    assert waves.time[0] == 0
    assert nanoseconds(waves.time[-1]) == pytest.approx(10, rel=1e-12)
    assert np.all(np.diff(waves.time) > 0)
    assert waves.voltage("out")[-1] == pytest.approx(1 - math.exp(-9), abs=1e-3)
    assert rc.runs == 1
    rc.tran(1e-11, 5e-9)
    assert rc.runs == 2


def test_dc_sweep_of_a_divider(tmp_path):
    waves = session(tmp_path, "divider.sp", "divider").dc("vtop", 0, 2, 0.5)
    assert waves.analysis == "dc"
    swept = waves["v-sweep"]
    assert list(swept) == pytest.approx([0, 0.5, 1, 1.5, 2])
    assert list(waves.voltage("middle")) == pytest.approx(list(swept / 4))
    assert list(waves.current("vtop")) == pytest.approx(list(-swept / 4e3))


def test_measurement_of_the_rc_delay(tmp_path):
    rc = session(tmp_path, "rc.sp")
    rc.tran(1e-11, 10e-9)
    assert nanoseconds(rc.measure("delay", DELAY)) == ONE_RC


def test_alter_doubles_the_rc_delay_with_r(tmp_path):
    rc = session(tmp_path, "rc.sp")
    rc.tran(1e-11, 10e-9)
    first = rc.measure("delay", DELAY)
    rc.alter(r=2000)
    rc.tran(1e-11, 10e-9)
    assert rc.measure("delay", DELAY) / first == pytest.approx(2, rel=1e-3)


def test_tran_stops_at_the_stop_time_given(tmp_path):
    waves = session(tmp_path, "rc.sp").tran(1e-11, 2.0000004e-9)
    assert nanoseconds(waves.time[-1]) == pytest.approx(2.0000004, rel=1e-12)


# alter

def test_alter_of_an_unknown_parameter_fails(tmp_path):
    rc = session(tmp_path, "rc.sp")
    with pytest.raises(SimulationError, match="rc.sp: 'alterparam nosuch=1.0' printed a line .*"
                                              "parameter 'nosuch' not found"):
        rc.alter(nosuch=1)


@pytest.mark.parametrize("value", [math.nan, math.inf, True, "2k"])
def test_alter_to_a_value_that_is_not_a_finite_number_fails(tmp_path, value):
    rc = session(tmp_path, "rc.sp")
    with pytest.raises(SimulationError, match=f"rc.sp: parameter r must be a finite number, got {value!r}"):
        rc.alter(r=value)


def test_alter_to_a_numpy_float(tmp_path):
    rc = session(tmp_path, "rc.sp")
    rc.alter(r=np.float64(2000.0))
    rc.tran(1e-11, 10e-9)
    assert nanoseconds(rc.measure("delay", DELAY)) / 2 == ONE_RC


def test_alter_that_fails_changes_nothing(tmp_path):
    rc = session(tmp_path, "rc.sp")
    with pytest.raises(SimulationError, match="parameter c must be a finite number"):
        rc.alter(r=2000, c=math.nan)
    rc.alter(c=1e-12)
    rc.tran(1e-11, 10e-9)
    assert nanoseconds(rc.measure("delay", DELAY)) == ONE_RC


# garbled or missing input

@pytest.mark.parametrize("case, printed", [
    ("unknown_subcircuit.sp", "Error: unknown subckt: xbuffer out buffered nosuch"),
    ("not_spice.sp", "Warning: Unusual leading characters like '%'"),
    ("missing_include.sp", "Error: Could not find include file nosuch.sp"),
])
def test_deck_that_ngspice_cannot_read_fails(tmp_path, case, printed):
    with pytest.raises(SimulationError) as failure:
        session(tmp_path, case, "garbled")
    message = str(failure.value)
    assert message.startswith("garbled.sp: 'source ")
    assert printed in message


def test_model_header_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT is not set"):
        model_header("tt", 25, 1.8)


def test_model_header_without_the_model_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    library = tmp_path / MODELS
    with pytest.raises(SimulationError, match=re.escape(f"cannot read the model library {library}: "
                                                        "No such file or directory")):
        model_header("tt", 25, 1.8)


def test_model_header_of_a_process_without_a_section_fails():
    with pytest.raises(SimulationError, match="sky130.lib.spice has no complete section nokit"):
        model_header("nokit", 25, 1.8)


@pytest.mark.parametrize("process, message", [
    ("tt", "section tt holds a line this reader does not know: .option scale=1e-6"),
    ("ss", "has no complete section ss"),
])
def test_model_header_of_a_garbled_section_fails(monkeypatch, process, message):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "library"))
    with pytest.raises(SimulationError, match=message):
        model_header(process, 25, 1.8)


def test_model_header_at_tt():
    lines = model_header("tt", 25, 1.8)
    assert lines[-2:] == [".temp 25", ".param vdd=1.8"]
    included = [Path(line.split()[1]) for line in lines if line.startswith(".include ")]
    assert Path("corners", "tt.spice") in [path.relative_to(path.parents[1]) for path in included]
    assert all(path.is_absolute() and path.is_file() for path in included)
    assert model_header("ss", -40, 1.6)[-2:] == [".temp -40", ".param vdd=1.6"]


# measurements and vectors

def test_measurement_of_a_level_never_reached_fails(tmp_path):
    rc = session(tmp_path, "rc.sp")
    rc.tran(1e-11, 10e-9)
    with pytest.raises(SimulationError, match="rc.sp: 'meas tran late .*' printed a line that a good "
                                              "run does not: out of interval"):
        rc.measure("late", "trig v(in) val=0.5 rise=1 targ v(out) val=1.5 rise=1")


def test_measurement_without_a_transient_fails(tmp_path):
    rc = session(tmp_path, "rc.sp")
    with pytest.raises(SimulationError, match="rc.sp: measurement delay has no finished transient run"):
        rc.measure("delay", DELAY)
    rc.dc("v1", 0, 1, 0.5)
    with pytest.raises(SimulationError, match="rc.sp: measurement delay has no finished transient run"):
        rc.measure("delay", DELAY)


def test_vector_that_was_not_saved_fails(tmp_path):
    waves = session(tmp_path, "rc_out_saved.sp").tran(1e-11, 10e-9)
    assert "out" in waves
    with pytest.raises(SimulationError, match=r"rc.sp: the tran run saved no vector in \(saved: out, time\)"):
        waves.voltage("in")


def test_dc_sweep_of_a_source_that_does_not_exist_fails(tmp_path):
    divider = session(tmp_path, "divider.sp", "divider")
    with pytest.raises(SimulationError, match="divider.sp: 'dc vnosuch 0.0 1.0 0.5' printed a line .*"
                                              "\"vnosuch\" is not in the circuit"):
        divider.dc("vnosuch", 0, 1, 0.5)


# sessions and their logs

def test_two_sessions_keep_their_own_circuits(tmp_path):
    rc = session(tmp_path, "rc.sp")
    divider = session(tmp_path, "divider.sp", "divider")
    rc.alter(r=2000)
    waves = rc.tran(1e-11, 10e-9)
    assert "out" in waves and "middle" not in waves
    assert nanoseconds(rc.measure("delay", DELAY)) / 2 == ONE_RC
    sweep = divider.dc("vtop", 0, 2, 0.5)
    assert "middle" in sweep and "out" not in sweep
    assert sweep.voltage("middle")[-1] == pytest.approx(0.5)


def test_log_holds_what_ngspice_printed(tmp_path):
    rc = session(tmp_path, "rc.sp")
    waves = rc.tran(1e-11, 10e-9)
    log = rc.log.read_text().splitlines()
    assert rc.log == tmp_path / "rc" / "rc.log"
    assert "stdout Circuit: * rc" in log
    assert f"stdout No. of Data Rows : {len(waves.time)}" in log
    with pytest.raises(SimulationError, match=re.escape(f"(log {rc.log})") + "$"):
        rc.alter(nosuch=1)
    assert "stderr Error: parameter 'nosuch' not found," in rc.log.read_text().splitlines()


# several circuits in one session

def two_circuits(tmp_path):
    rc = session(tmp_path, "rc.sp")
    rc.load((CASES / "divider.sp").read_text(), "divider")
    return rc


def test_second_circuit_becomes_the_current_one(tmp_path):
    rc = two_circuits(tmp_path)
    assert rc.circuits == ["* rc", "* divider"]
    assert rc.current == "* divider"
    assert "middle" in rc.dc("vtop", 0, 2, 0.5)
    assert (tmp_path / "rc" / "divider.sp").is_file()


def test_select_runs_each_circuit_with_its_own_parameters(tmp_path):
    rc = two_circuits(tmp_path)
    rc.select("* rc")
    rc.alter(r=2000)
    rc.tran(1e-11, 10e-9)
    assert nanoseconds(rc.measure("delay", DELAY)) / 2 == ONE_RC

    # the divider is untouched, and the rc circuit keeps its altered value after it
    rc.select("* divider")
    assert rc.dc("vtop", 0, 2, 0.5).voltage("middle")[-1] == pytest.approx(0.5)
    rc.select("* RC")
    rc.tran(1e-11, 10e-9)
    assert nanoseconds(rc.measure("delay", DELAY)) / 2 == ONE_RC


def test_select_of_a_circuit_the_session_does_not_hold_fails(tmp_path):
    rc = two_circuits(tmp_path)
    with pytest.raises(SimulationError, match="divider.sp: the session holds no circuit '\\* nosuch'"):
        rc.select("* nosuch")


@pytest.mark.parametrize("deck, name, message", [
    ("rc\nr1 in out 1k\n.end\n", "untitled", "deck untitled must start with a title line that begins with '\\*'"),
    ("", "empty", "deck empty must start with a title line"),
    ("* RC\nr1 in out 1k\n.end\n", "again", "deck again has the title '\\* rc' of a circuit that the session holds"),
    ("* other\nr1 in out 1k\n.end\n", "divider", "deck name 'divider' is taken in the session already"),
    ("* other\nr1 in out 1k\n.end\n", "other deck", "deck name 'other deck' holds a space"),
])
def test_load_of_a_deck_the_session_cannot_tell_apart_fails(tmp_path, deck, name, message):
    rc = two_circuits(tmp_path)
    with pytest.raises(SimulationError, match=message):
        rc.load(deck, name)
    assert rc.circuits == ["* rc", "* divider"]


@pytest.mark.parametrize("first, second", [("* rc", "* divider"), ("* divider", "* rc")])
def test_alter_of_a_circuit_reset_before_another_fails(tmp_path, first, second):
    # ngspice 45 drops the deck of a reset circuit once another circuit is reset
    rc = session(tmp_path, "rc.sp")
    rc.load((CASES / "rc.sp").read_text().replace("* rc", "* divider"), "divider")
    rc.select(first)
    rc.alter(r=1500)
    rc.select(second)
    rc.alter(r=1500)
    rc.alter(r=2000)
    rc.select(first)
    with pytest.raises(SimulationError, match=f"circuit '\\{first}' was reset before circuit '\\{second}'"):
        rc.alter(r=2000)

    # a run of it still works, and the circuit reset last can still be altered
    rc.tran(1e-11, 10e-9)
    assert nanoseconds(rc.measure("delay", DELAY)) * 1000 / 1500 == ONE_RC
    rc.select(second)
    rc.alter(r=1000)


def test_session_counts_points_and_simulated_time(tmp_path):
    rc = two_circuits(tmp_path)
    sweep = rc.dc("vtop", 0, 2, 0.5)
    assert (rc.points, rc.simulated) == (len(sweep["v-sweep"]), 0)
    rc.select("* rc")
    first = rc.tran(1e-11, 10e-9)
    second = rc.tran(1e-11, 5e-9)
    assert rc.points == len(sweep["v-sweep"]) + len(first.time) + len(second.time)
    assert rc.simulated == pytest.approx(15e-9)
    assert rc.runs == 3
