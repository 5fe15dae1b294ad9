import numpy as np
import pytest

from frond_keeper.measure import (MeasureError, crossing, delay, integral, peak, slew,
                                  unity_gain_point, value_at)

NS = 1e-9

# k / 10 is the nearest float to each corner time in ns, so every corner falls on a sample
GRID = np.arange(101) / 10
TIME = GRID * NS
VDD = 1.8

# one picosecond, a hundredth of the 0.1 ns step
HAIR = 0.001 * NS


def wave(*corners):
    """A piecewise-linear waveform on TIME through (time in ns, value) corners."""
    times, values = zip(*corners)
    return np.interp(GRID, times, values)


def nanoseconds(value):
    return pytest.approx(value * NS, abs=1e-9 * NS)


RAMP = wave((0, 0), (1, 0), (9, VDD), (10, VDD))
FALLING = VDD - RAMP
TRIANGLE = wave((0, 0), (2, 0), (4, VDD), (6, 0), (10, 0))
PULSE = wave((0, 0), (1, 0), (2, VDD), (5, VDD), (7, 0), (10, 0))
INPUT = wave((0, 0), (1, 0), (1.2, VDD), (5, VDD), (5.2, 0), (10, 0))
OUTPUT = wave((0, VDD), (1.2, VDD), (1.6, 0), (5.2, 0), (6.2, VDD), (10, VDD))


# crossing

def test_crossing_of_a_ramp():
    assert crossing(TIME, RAMP, 0.6, "rise") == nanoseconds(1 + 8 * 0.6 / VDD)


def test_crossing_of_a_triangle():
    assert crossing(TIME, TRIANGLE, VDD / 2, "rise") == nanoseconds(3)
    assert crossing(TIME, TRIANGLE, VDD / 2, "fall") == nanoseconds(5)


def test_crossing_level_a_hair_above_the_maximum_fails():
    with pytest.raises(MeasureError, match="Z never rises through 1.8 .*between 0 and 1.8"):
        crossing(TIME, TRIANGLE, VDD + 1e-9, "rise", name="Z")


def test_crossing_level_at_the_maximum():
    assert crossing(TIME, TRIANGLE, VDD, "rise") == nanoseconds(4)


def test_crossing_after_just_before_or_at_the_crossing():
    at = crossing(TIME, RAMP, 0.6, "rise")
    assert crossing(TIME, RAMP, 0.6, "rise", after=at - HAIR) == at
    assert crossing(TIME, RAMP, 0.6, "rise", after=at) == at


def test_crossing_after_just_after_the_only_crossing_fails():
    after = (1 + 8 * 0.6 / VDD) * NS + HAIR
    with pytest.raises(MeasureError, match="Z rises through 0.6 only before .* last at 3.66667e-09 s"):
        crossing(TIME, RAMP, 0.6, "rise", after=after, name="Z")


@pytest.mark.parametrize("corners, expected", [
    ([(1, 0), (3, VDD), (4, VDD), (5, 0), (6, 0), (6.5, VDD)], 2),
    ([(1, 0), (1.5, VDD), (4, VDD), (5, 0), (6, 0), (8, VDD)], 1.25)])
def test_crossing_picks_the_first_of_two_edges(corners, expected):
    values = wave((0, 0), *corners, (10, VDD))
    assert crossing(TIME, values, VDD / 2, "rise") == nanoseconds(expected)


def test_sample_at_the_level_counts_after_the_other_side():
    assert crossing([0.0, 1.0, 2.0], [0.0, 0.9, 1.8], 0.9, "rise") == 1.0
    assert crossing([0.0, 1.0, 2.0], [1.8, 0.9, 0.0], 0.9, "fall") == 1.0


def test_waveform_that_starts_at_the_level_has_not_crossed_it():
    with pytest.raises(MeasureError, match="never rises through 0.9"):
        crossing([0.0, 1.0, 2.0], [0.9, 1.8, 1.8], 0.9, "rise")


@pytest.mark.parametrize("values, edge, expected", [
    (FALLING, "rise", "never rises"), (RAMP, "fall", "never falls")])
def test_crossing_on_the_wrong_edge_fails(values, edge, expected):
    with pytest.raises(MeasureError, match=expected):
        crossing(TIME, values, VDD / 2, edge)


# delay

@pytest.mark.parametrize("trigger_edge, target_edge, expected", [
    ("rise", "fall", 0.3), ("fall", "rise", 0.6)])
def test_delay_of_an_inverter(trigger_edge, target_edge, expected):
    assert delay(TIME, INPUT, OUTPUT, trigger_level=VDD / 2, target_level=VDD / 2,
                 trigger_edge=trigger_edge, target_edge=target_edge) == nanoseconds(expected)


@pytest.mark.parametrize("trigger, target, expected", [
    (np.zeros_like(TIME), OUTPUT, "A0 never rises"), (INPUT, np.full_like(TIME, VDD), "Z never falls")])
def test_delay_without_a_crossing_names_the_waveform(trigger, target, expected):
    with pytest.raises(MeasureError, match=expected):
        delay(TIME, trigger, target, trigger_level=VDD / 2, target_level=VDD / 2,
              trigger_edge="rise", target_edge="fall", names=("A0", "Z"))


def test_delay_counts_no_target_crossing_before_the_trigger():
    late = wave((0, 0), (2, 0), (2.2, VDD), (10, VDD))
    with pytest.raises(MeasureError, match="target falls through 0.9 only before 2.1e-09 s"):
        delay(TIME, late, OUTPUT, trigger_level=VDD / 2, target_level=VDD / 2,
              trigger_edge="rise", target_edge="fall")


def test_delay_after_just_before_the_trigger():
    assert delay(TIME, INPUT, OUTPUT, trigger_level=VDD / 2, target_level=VDD / 2,
                 trigger_edge="rise", target_edge="fall", after=1.1 * NS - HAIR) == nanoseconds(0.3)


def test_delay_after_just_after_the_only_trigger_fails():
    with pytest.raises(MeasureError, match="trigger rises through 0.9 only before"):
        delay(TIME, INPUT, OUTPUT, trigger_level=VDD / 2, target_level=VDD / 2,
              trigger_edge="rise", target_edge="fall", after=1.1 * NS + HAIR)


# slew

@pytest.mark.parametrize("edge, expected", [("rise", 0.6), ("fall", 1.2)])
def test_slew_of_a_pulse(edge, expected):
    assert slew(TIME, PULSE, low=0.2 * VDD, high=0.8 * VDD, edge=edge) == nanoseconds(expected)


def test_slew_on_the_wrong_edge_fails():
    with pytest.raises(MeasureError, match="Z never falls through 1.44"):
        slew(TIME, RAMP, low=0.2 * VDD, high=0.8 * VDD, edge="fall", name="Z")


def test_slew_high_at_and_a_hair_above_the_maximum():
    assert slew(TIME, RAMP, low=0.2 * VDD, high=VDD, edge="rise") == nanoseconds(6.4)
    with pytest.raises(MeasureError, match="never rises through 1.8"):
        slew(TIME, RAMP, low=0.2 * VDD, high=VDD + 1e-9, edge="rise")


def test_slew_low_not_below_high_fails():
    with pytest.raises(MeasureError, match="Z: low 0.9 must be below high 0.9"):
        slew(TIME, RAMP, low=0.9, high=0.9, edge="rise", name="Z")


# peak

def test_peak_of_a_triangle():
    assert peak(TIME, TRIANGLE, start=0, end=10 * NS) == (nanoseconds(4), pytest.approx(VDD))


@pytest.mark.parametrize("first, second, expected", [(1.0, 1.5, (6, 1.5)), (1.5, 1.0, (2, 1.5))])
def test_peak_picks_the_greater_of_two(first, second, expected):
    values = wave((0, 0), (2, first), (4, 0), (6, second), (8, 0), (10, 0))
    assert peak(TIME, values, start=0, end=10 * NS) == (nanoseconds(expected[0]), pytest.approx(expected[1]))


def test_peak_of_a_flat_top_is_its_first_sample():
    rectangle = wave((0, 0), (2, 0), (2.1, VDD), (6, VDD), (6.1, 0), (10, 0))
    assert peak(TIME, rectangle, start=0, end=10 * NS) == (nanoseconds(2.1), pytest.approx(VDD))


@pytest.mark.parametrize("values, expected", [(RAMP, 4.25), (FALLING, 2.25)])
def test_peak_at_an_interpolated_end(values, expected):
    time, value = peak(TIME, values, start=2.25 * NS, end=4.25 * NS)
    assert time == nanoseconds(expected)
    assert value == pytest.approx(value_at(TIME, values, expected * NS))


# integral

def test_integral_of_a_rectangle_and_a_triangle():
    current = wave((0, 0), (2, 0), (2.1, 1e-3), (6, 1e-3), (6.1, 0), (10, 0))
    assert integral(TIME, current, start=0, end=10 * NS) == pytest.approx(4e-3 * NS)
    assert integral(TIME, TRIANGLE, start=0, end=10 * NS) == pytest.approx(2 * VDD * NS)


def test_integral_with_interpolated_ends():
    # the ramp is 0.225 V per ns and reaches 0.73125 V at 4.25 ns
    assert integral(TIME, RAMP, start=0.55 * NS, end=4.25 * NS) == pytest.approx(
        0.5 * 3.25 * 0.73125 * NS)


# bounds of a window

@pytest.mark.parametrize("measure, start, end", [
    (peak, -HAIR, 10 * NS), (integral, 0, 10 * NS + HAIR)])
def test_window_just_outside_the_waveform_fails(measure, start, end):
    with pytest.raises(MeasureError, match="Z: .* is not within the waveform, which runs from 0 to 1e-08 s"):
        measure(TIME, TRIANGLE, start=start, end=end, name="Z")


def test_window_at_the_waveform_ends():
    # the ramp's top holds from 9 ns to 10 ns, so its area is 4 ns + 1 ns at VDD
    assert peak(TIME, RAMP, start=0, end=10 * NS) == (nanoseconds(9), pytest.approx(VDD))
    assert integral(TIME, RAMP, start=0, end=10 * NS) == pytest.approx(5 * VDD * NS)


def test_window_that_does_not_open_fails():
    with pytest.raises(MeasureError, match="Z: start 5e-09 s is not before end 5e-09 s"):
        peak(TIME, TRIANGLE, start=5 * NS, end=5 * NS, name="Z")


# value_at

def test_value_at_between_samples():
    assert value_at(TIME, RAMP, 4.25 * NS) == pytest.approx(0.73125)


def test_value_at_the_waveform_ends():
    assert value_at(TIME, RAMP, 0) == 0
    assert value_at(TIME, RAMP, 10 * NS) == VDD


@pytest.mark.parametrize("at", [-HAIR, 10 * NS + HAIR])
def test_value_just_outside_the_waveform_fails(at):
    with pytest.raises(MeasureError, match="Z: .* s is outside the waveform"):
        value_at(TIME, RAMP, at, name="Z")


# unity_gain_point

STEP = 0.01
SWEPT = np.linspace(0.5, 1.8, 131)
TENTHS = np.linspace(0, 1, 11)


def from_slopes(*slopes):
    """A transfer curve on TENTHS whose intervals have the given slopes."""
    return np.concatenate(([VDD], VDD + np.cumsum(np.array(slopes) * 0.1)))


def test_unity_gain_point_of_a_parabola():
    # the slope is -5 * (x - 0.5), so its magnitude reaches 1 at 0.7
    output = VDD - 2.5 * (SWEPT - 0.5) ** 2
    assert unity_gain_point(SWEPT, output) == pytest.approx(0.7, abs=STEP / 10)


@pytest.mark.parametrize("slopes, expected", [
    ([0, -0.5, -2, -0.5, 0, 0, -0.5, -4, -0.5, 0], 0.15 + 0.1 * 0.5 / 1.5),
    ([0, -0.5, -4, -0.5, 0, 0, -0.5, -2, -0.5, 0], 0.15 + 0.1 * 0.5 / 3.5)])
def test_unity_gain_point_picks_the_lowest_of_two(slopes, expected):
    assert unity_gain_point(TENTHS, from_slopes(*slopes)) == pytest.approx(expected)


def test_unity_gain_point_in_the_first_interval_is_its_midpoint():
    output = from_slopes(-2, -0.5, 0, 0, 0, 0, 0, 0, 0, 0)
    assert unity_gain_point(TENTHS, output) == pytest.approx(0.05)


def test_unity_gain_point_where_the_slope_changes_sign():
    # the slope passes through zero between the midpoints 0.15 and 0.25
    output = from_slopes(0, 0.5, -1.5, 0, 0, 0, 0, 0, 0, 0)
    assert unity_gain_point(TENTHS, output) == pytest.approx(0.15 + 0.1 * 1.5 / 2)


def test_gain_just_below_and_a_hair_above_the_steepest_slope():
    output = from_slopes(0, -0.5, -2, -0.5, 0, 0, -0.5, -4, -0.5, 0)
    assert unity_gain_point(TENTHS, output, gain=4 * (1 - 1e-9)) == pytest.approx(0.75)
    with pytest.raises(MeasureError, match="DC: the slope never reaches a magnitude of 4, the steepest is 4"):
        unity_gain_point(TENTHS, output, gain=4 * (1 + 1e-9), name="DC")


@pytest.mark.parametrize("swept, gain, expected", [
    (TENTHS[::-1], 1.0, "swept input does not strictly increase at index 1"),
    (TENTHS, 0.0, "gain must be above zero, got 0")])
def test_unity_gain_point_refuses_a_falling_sweep_or_no_gain(swept, gain, expected):
    with pytest.raises(MeasureError, match=f"DC: {expected}"):
        unity_gain_point(swept, from_slopes(0, -0.5, -2, -0.5, 0, 0, 0, 0, 0, 0), gain=gain, name="DC")


# missing and garbled input

NAN = RAMP.copy()
NAN[7] = np.nan
INFINITE_TIME = TIME.copy()
INFINITE_TIME[100] = np.inf
REPEATED_TIME = TIME.copy()
REPEATED_TIME[5] = TIME[4]


@pytest.mark.parametrize("time, values, expected", [
    (np.array([]), np.array([]), "needs at least two points, got 0"),
    ([0.0], [0.0], "needs at least two points, got 1"),
    (TIME, RAMP[:-1], "time has 101 points but values has 100"),
    (TIME, NAN, "values at index 7 is nan, not a finite number"),
    (INFINITE_TIME, RAMP, "time at index 100 is inf, not a finite number"),
    (REPEATED_TIME, RAMP, r"time does not strictly increase at index 5 \(4e-10 then 4e-10\)"),
    (TIME, np.vstack([RAMP, RAMP]), r"values must be one-dimensional, got shape \(2, 101\)"),
    (["0", "x"], [0.0, 1.0], "time is not an array of numbers")])
def test_garbled_waveform_fails(time, values, expected):
    with pytest.raises(MeasureError, match=f"Z: {expected}"):
        crossing(time, values, VDD / 2, "rise", name="Z")


@pytest.mark.parametrize("level, edge, expected", [
    (VDD / 2, "up", "edge must be 'rise' or 'fall', got 'up'"),
    (np.nan, "rise", "level must be a finite number, got nan")])
def test_garbled_level_or_edge_fails(level, edge, expected):
    with pytest.raises(MeasureError, match=f"Z: {expected}"):
        crossing(TIME, RAMP, level, edge, name="Z")


@pytest.mark.parametrize("measure", [
    lambda: delay(TIME, INPUT, NAN, trigger_level=0.9, target_level=0.9, trigger_edge="rise",
                  target_edge="fall", names=("A0", "Z")),
    lambda: slew(TIME, NAN, low=0.36, high=1.44, edge="rise", name="Z"),
    lambda: peak(TIME, NAN, start=0, end=10 * NS, name="Z"),
    lambda: integral(TIME, NAN, start=0, end=10 * NS, name="Z"),
    lambda: value_at(TIME, NAN, 5 * NS, name="Z"),
    lambda: unity_gain_point(TIME, NAN, name="Z")],
    ids=["delay", "slew", "peak", "integral", "value_at", "unity_gain_point"])
def test_every_measure_refuses_a_nan(measure):
    with pytest.raises(MeasureError, match="Z: values at index 7 is nan") as caught:
        measure()
    assert isinstance(caught.value, ValueError)
