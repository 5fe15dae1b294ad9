"""mcon landings of li1 pins on the crossings of the hd tracks."""

from frond_keeper import template as t
from frond_keeper.template import GRID, snap


def square(rules, x, y):
    """The mcon landing centred on (x, y), as (x0, y0, x1, y1)."""
    half = rules.relaxed("ct.1") / 2
    return (snap(x - half), snap(y - half), snap(x + half), snap(y + half))


def reach(rules, pad_x, x, y):
    """li1 from a pad's licons across to the landing at (x, y), as one box."""
    x0, y0, x1, y1 = square(rules, x, y)
    half = rules.relaxed("licon.1") / 2
    return (min(x0, snap(pad_x - half)), y0, max(x1, snap(pad_x + half)), y1)


def _steps(limit):
    """Grid steps from 0 out to limit, nearest first, both signs."""
    count = round(limit / GRID)
    return [snap(sign * step * GRID) for step in range(count + 1) for sign in ((1,) if step == 0 else (-1, 1))]


def _tracks(rules, width, xs, low, high):
    """A track for each pad from left to right, or None. The li1 from each pad across to its
    landing keeps li.3 from the li1 of the pads beside it and of the landing before it, and
    the row's li1 stays within [low, high]."""
    contact, size, space = rules.relaxed("licon.1"), rules.relaxed("ct.1"), rules.relaxed("li.3")
    tracks = t.track_xs(width)

    if xs[0] - contact / 2 < low - 1e-9 or xs[-1] + contact / 2 > high + 1e-9:
        return None

    def place(index, previous_right, previous_track):
        if index == len(xs):
            return []
        x = xs[index]
        left = previous_right + space
        right = xs[index + 1] - contact / 2 - space if index + 1 < len(xs) else high
        fitting = [track for track in tracks
                   if track > previous_track + 1e-9
                   and track - size / 2 >= left - 1e-9 and track + size / 2 <= right + 1e-9]
        for track in sorted(fitting, key=lambda track: abs(track - x)):
            rest = place(index + 1, max(x + contact / 2, track + size / 2), track)
            if rest is not None:
                return [track] + rest
        return None

    return place(0, low - space, -1.0)


def pad_landings(rules, width, xs, gate_length, y0, y1, low, high, fixed=()):
    """How far the pads of a row stand beside their gates, and a landing for each pad.

    xs are the gates' centres from left to right, and the pads' li1 runs the licons' width
    from y0 to y1. Every landing lies on an x track of its own, and on the met1 y track inside
    the pads' li1 nearest its middle. The pads not named in fixed
    move together by the least offset that finds a landing for each, as far as poly.2 lets
    a pad come towards the gate beside it.
    """
    size = rules.relaxed("ct.1")
    ys = [y for y in t.track_ys() if y - size / 2 >= y0 - 1e-9 and y + size / 2 <= y1 + 1e-9]
    if not ys:
        raise ValueError(f"pads from y {y0} to {y1} hold no met1 y track with room for an mcon landing")
    y = min(ys, key=lambda value: abs(value - (y0 + y1) / 2))

    # a pad may move until it comes within poly.2 of the next gate's poly
    pad = rules.relaxed("licon.1") + 2 * rules.relaxed("licon.8")
    limit = snap(min(b - a for a, b in zip(xs, xs[1:])) - pad / 2 - gate_length / 2 - rules.relaxed("poly.2"))
    for offset in _steps(max(limit, 0.0)):
        moves = [0.0 if index in fixed else offset for index in range(len(xs))]
        pads = [snap(x + move) for x, move in zip(xs, moves)]
        found = _tracks(rules, width, pads, low, high)
        if found is not None:
            return moves, [(x, y) for x in found]
    raise ValueError(f"no move within {limit} um gives the pads at {xs} a landing each on an x track "
                     f"of its own, li.3 clear of their neighbours, between {low} and {high}")
