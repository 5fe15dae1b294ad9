"""Measurements of simulated waveforms, from numpy arrays of time and value."""

import math

import numpy as np

EDGES = {"rise": "rises", "fall": "falls"}


class MeasureError(ValueError):
    pass


def _checked(axis, values, name, axis_label="time"):
    """Both arrays as floats, or a MeasureError that names the waveform and the fault."""
    arrays = []
    for label, array in ((axis_label, axis), ("values", values)):
        try:
            array = np.asarray(array, dtype=float)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"{name}: {label} is not an array of numbers ({error})") from None
        if array.ndim != 1:
            raise MeasureError(f"{name}: {label} must be one-dimensional, got shape {array.shape}")
        arrays.append(array)
    axis, values = arrays

    # lengths
    if len(axis) != len(values):
        raise MeasureError(f"{name}: {axis_label} has {len(axis)} points but values has {len(values)}")
    if len(axis) < 2:
        raise MeasureError(f"{name}: needs at least two points, got {len(axis)}")

    # finite numbers
    for label, array in ((axis_label, axis), ("values", values)):
        bad = np.flatnonzero(~np.isfinite(array))
        if bad.size:
            index = bad[0]
            raise MeasureError(f"{name}: {label} at index {index} is {float(array[index])}, "
                               f"not a finite number")

    # strictly increasing axis
    steps = np.flatnonzero(np.diff(axis) <= 0)
    if steps.size:
        index = steps[0] + 1
        raise MeasureError(f"{name}: {axis_label} does not strictly increase at index {index} "
                           f"({axis[index - 1]:g} then {axis[index]:g})")
    return axis, values


def _number(value, label, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: {label} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name}: {label} must be a finite number, got {value!r}")
    return number


def _edge(edge, name):
    if not isinstance(edge, str) or edge not in EDGES:
        raise MeasureError(f"{name}: edge must be 'rise' or 'fall', got {edge!r}")
    return edge


def _crossing(time, values, level, edge, after, name):
    """crossing() on arrays that are already checked."""
    before, later = values[:-1], values[1:]
    if edge == "rise":
        hits = np.flatnonzero((before < level) & (later >= level))
    else:
        hits = np.flatnonzero((before > level) & (later <= level))

    # measured back from the later sample, so that a sample at the level gives its own time
    t0, t1 = time[hits], time[hits + 1]
    v0, v1 = values[hits], values[hits + 1]
    times = t1 - (v1 - level) / (v1 - v0) * (t1 - t0)

    start = time[0] if after is None else after
    found = times[times >= start]
    if found.size:
        return float(found[0])
    verb = EDGES[edge]
    if times.size:
        raise MeasureError(f"{name} {verb} through {level:g} only before {start:g} s, "
                           f"last at {times[-1]:g} s")
    raise MeasureError(f"{name} never {verb} through {level:g} "
                       f"(its values lie between {values.min():g} and {values.max():g})")


def crossing(time, values, level, edge, *, after=None, name="waveform"):
    """First time at or after `after` at which the waveform passes `level` on the given edge."""
    time, values = _checked(time, values, name)
    level = _number(level, "level", name)
    edge = _edge(edge, name)
    after = None if after is None else _number(after, "after", name)
    return _crossing(time, values, level, edge, after, name)


def delay(time, trigger, target, *, trigger_level, target_level, trigger_edge, target_edge,
          after=None, names=("trigger", "target")):
    """From the trigger's first crossing to the target's first crossing after it."""
    trigger_name, target_name = names
    start = crossing(time, trigger, trigger_level, trigger_edge, after=after, name=trigger_name)
    end = crossing(time, target, target_level, target_edge, after=start, name=target_name)
    return end - start


def slew(time, values, *, low, high, edge, after=None, name="waveform"):
    """Time between the crossings of low and high, in the order the edge passes them."""
    time, values = _checked(time, values, name)
    low = _number(low, "low", name)
    high = _number(high, "high", name)
    edge = _edge(edge, name)
    after = None if after is None else _number(after, "after", name)
    if not low < high:
        raise MeasureError(f"{name}: low {low:g} must be below high {high:g}")

    first, second = (low, high) if edge == "rise" else (high, low)
    start = _crossing(time, values, first, edge, after, name)
    end = _crossing(time, values, second, edge, start, name)
    return end - start


def _window(time, values, start, end, name):
    """Samples within [start, end], with the values at both ends interpolated."""
    time, values = _checked(time, values, name)
    start = _number(start, "start", name)
    end = _number(end, "end", name)
    if not start < end:
        raise MeasureError(f"{name}: start {start:g} s is not before end {end:g} s")
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"{name}: {start:g} to {end:g} s is not within the waveform, "
                           f"which runs from {time[0]:g} to {time[-1]:g} s")

    inside = (time > start) & (time < end)
    ends = np.interp([start, end], time, values)
    window_time = np.concatenate(([start], time[inside], [end]))
    window_values = np.concatenate((ends[:1], values[inside], ends[1:]))
    return window_time, window_values


def peak(time, values, *, start, end, name="waveform"):
    """(time, value) of the greatest value within [start, end], the first where it repeats."""
    window_time, window_values = _window(time, values, start, end, name)
    index = int(np.argmax(window_values))
    return float(window_time[index]), float(window_values[index])


def integral(time, values, *, start, end, name="waveform"):
    """Trapezoidal integral over [start, end]."""
    window_time, window_values = _window(time, values, start, end, name)
    areas = (window_values[:-1] + window_values[1:]) / 2 * np.diff(window_time)
    return float(areas.sum())


def value_at(time, values, at, *, name="waveform"):
    time, values = _checked(time, values, name)
    at = _number(at, "at", name)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{name}: {at:g} s is outside the waveform, "
                           f"which runs from {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(at, time, values))


def unity_gain_point(swept, output, *, gain=1.0, name="transfer curve"):
    """Lowest swept value at which the magnitude of the slope reaches `gain`."""
    swept, output = _checked(swept, output, name, axis_label="swept input")
    gain = _number(gain, "gain", name)
    if gain <= 0:
        raise MeasureError(f"{name}: gain must be above zero, got {gain:g}")

    # slope of each interval, placed at the interval's midpoint
    slopes = np.diff(output) / np.diff(swept)
    middles = (swept[:-1] + swept[1:]) / 2
    steep = np.flatnonzero(np.abs(slopes) >= gain)
    if not steep.size:
        raise MeasureError(f"{name}: the slope never reaches a magnitude of {gain:g}, "
                           f"the steepest is {np.abs(slopes).max():g}")
    index = steep[0]
    if index == 0:
        return float(middles[0])

    # The signed slope is interpolated towards the gain of the steep interval's sign, so a
    # slope that changes sign between the two midpoints passes through zero first.
    target = math.copysign(gain, slopes[index])
    previous, current = slopes[index - 1], slopes[index]
    fraction = (current - target) / (current - previous)
    return float(middles[index] - fraction * (middles[index] - middles[index - 1]))
