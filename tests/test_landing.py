import pytest

from frond_keeper.layout.landing import pad_landings, reach, square
from frond_keeper.rules import load_rules

RULES = load_rules()

# a row of pads at the pull-down pitch, their li1 from 1.49 to 2.17 um as in the drawn cells
PITCH = 0.51
LOW, HIGH = 0.09, 9.11


def row(first, count):
    return [round(first + PITCH * index, 3) for index in range(count)]


def plan(xs, low=LOW, high=HIGH, fixed=()):
    return pad_landings(RULES, 9.2, xs, 0.15, 1.49, 2.17, low, high, fixed=fixed)


def test_landing_square_and_its_reach_to_a_pad():
    assert square(RULES, 0.69, 1.87) == (0.605, 1.785, 0.775, 1.955)
    assert reach(RULES, 0.585, 0.69, 1.87) == (0.5, 1.785, 0.775, 1.955)
    assert reach(RULES, 2.11, 2.07, 1.87) == (1.985, 1.785, 2.195, 1.955)


def test_row_on_the_grid_needs_no_move():
    moves, landings = plan(row(0.69, 4))
    assert moves == [0.0] * 4
    assert landings == [(0.69, 1.87), (1.15, 1.87), (1.61, 1.87), (2.07, 1.87)]


@pytest.mark.parametrize("first, moved", [(0.585, 0.0), (0.76, -0.06), (0.9, 0.04)])
def test_row_off_the_grid_moves_by_the_least_offset(first, moved):
    moves, landings = plan(row(first, 5))
    assert moves == [moved] * 5
    tracks = [x for x, _ in landings]
    assert tracks == sorted(set(tracks))

    # each pad's li1 and landing keep li.3 from its neighbours' pads
    space = RULES.relaxed("li.3")
    pads = [round(x + move, 3) for x, move in zip(row(first, 5), moves)]
    for index, (x, y) in enumerate(landings):
        box = reach(RULES, pads[index], x, y)
        for other in (index - 1, index + 1):
            if 0 <= other < len(pads):
                assert abs(pads[other] - (box[0] + box[2]) / 2) - 0.085 - (box[2] - box[0]) / 2 >= space - 1e-9


def test_fixed_pad_stays_over_its_gate():
    xs = row(0.58, 8) + [4.865]
    moves, landings = plan(xs, high=5.18, fixed=[8])
    assert moves[8] == 0.0 and len(set(moves[:8])) == 1
    assert landings[-1] == (4.83, 1.87)


def test_row_that_no_move_lands_fails():
    # the drift of five pads at this phase needs more than poly.2 lets a pad move
    with pytest.raises(ValueError, match=r"no move within 0.08 um gives the pads at \[0.82, 1.33, 1.84, 2.35, "
                                         r"2.86\] a landing each on an x track of its own"):
        plan(row(0.82, 5))

    # a bound at the right takes away the last pad's reach to the next track
    plan(row(0.74, 5))
    with pytest.raises(ValueError, match="between 0.09 and 2.98"):
        plan(row(0.74, 5), high=2.98)


def test_row_past_its_bounds_fails():
    with pytest.raises(ValueError, match="between 0.6 and 9.11"):
        plan(row(0.585, 4), low=0.6)


def test_pads_too_short_for_a_landing_fail():
    with pytest.raises(ValueError, match="pads from y 1.49 to 1.65 hold no met1 y track with room for an mcon landing"):
        pad_landings(RULES, 9.2, row(0.69, 2), 0.15, 1.49, 1.65, LOW, HIGH)
