import dataclasses
from pathlib import Path

import pytest

from frond_keeper import template as t
from frond_keeper.circuits import NFET, PFET_HVT, circuit, load_catalogue
from frond_keeper.layout.canvas import Canvas
from frond_keeper.layout.domino import Floorplan
from frond_keeper.layout.rows import Gate, Row, Strip
from frond_keeper.rules import RuleTable, load_rules
from frond_keeper.template import snap

CASES = Path(__file__).parent / "cases" / "guards"
RULES = load_rules()


def floorplan(cell="dor4_1", catalogue=None, rules=RULES, sites=8):
    sized = circuit(cell, None if catalogue is None else load_catalogue(CASES / catalogue))
    return Floorplan(sized, rules, Canvas(sized.name), sites)


def draw(cell="dor4_1", catalogue=None, rules=RULES, sites=8):
    return floorplan(cell, catalogue, rules, sites).build()


def rules_with(name, value):
    """The packaged rule table with one rule at `value`, both as its minimum and as its relaxed value."""
    changed = dataclasses.replace(RULES[name], minimum=value, margin=0.0, relaxed=value)
    rules = {rule.name: rule for rule in RULES}
    rules[name] = changed
    return RuleTable(rules, f"{RULES.origin} with {name} at {value}")


def nfet(name, width=0.42):
    return Gate(name, name, width, 0.15, NFET)


def test_row_that_grows_sideways_fails():
    # Row directly, since the floorplan only builds rows that grow up or down
    with pytest.raises(ValueError, match="the row grows up or down from its anchor, not left"):
        Row(RULES, [Strip("S"), nfet("M0"), Strip("D")], 0.245, "left")


@pytest.mark.parametrize("items", [
    [], [nfet("M0"), Strip("D")], [Strip("S"), nfet("M0")]])
def test_row_without_a_strip_at_each_end_fails(items):
    # Row directly, since the floorplan only builds rows with a strip at each end
    with pytest.raises(ValueError, match="the row starts and ends with a diffusion strip"):
        Row(RULES, items, 0.245, "up")


@pytest.mark.parametrize("items", [
    [Strip("S"), Strip("D")], [Strip("S"), nfet("M0"), nfet("M1"), Strip("D")]])
def test_row_whose_strips_and_gates_do_not_alternate_fails(items):
    # Row directly, since the floorplan only builds rows of alternating strips and gates
    with pytest.raises(ValueError, match="strips and gates alternate in the row"):
        Row(RULES, items, 0.245, "up")


def test_strip_without_room_for_a_licon_fails():
    # Row directly, since only sizes off the grid reach this guard. The strip is sized as if
    # the gates were of one width, but its licon keeps clear of the shorter gate's end cap.
    items = [Strip("S"), nfet("M0"), Strip("D"), nfet("M1", 0.42 + 1e-10), Strip("S")]
    with pytest.raises(ValueError, match=r"strip 1 of the row holds no licon \(0.095 um\)"):
        Row(RULES, items, 0.245, "up").place(0.0)

    # between gates of one width the licon fills the room exactly
    items = [Strip("S"), nfet("M0"), Strip("D"), nfet("M1"), Strip("S")]
    strip = Row(RULES, items, 0.245, "up").place(0.0).strip(1)
    gap = RULES.relaxed("licon.11")
    assert strip.licon_span_x() == (snap(strip.x0 + gap), snap(strip.x1 - gap))


def test_strip_too_short_for_a_licon_fails():
    # licon.5a at each end of a 0.42 um strip leaves less than licon.1 past 0.125 um
    with pytest.raises(ValueError, match="strip 0 of the upper nfet row is too short for a licon"):
        draw(rules=rules_with("licon.5a", 0.13))
    row = Row(rules_with("licon.5a", 0.125), [Strip("S"), nfet("M0"), Strip("D")], 0.245, "up")
    assert len(row.place(0.0).strip(0).licons) == 1


def test_transistor_below_the_least_width_fails():
    with pytest.raises(ValueError, match=r"MZN in the upper nfet row is 0.355 um wide, below diff/tap.2 \(0.36 um\)"):
        draw("inverter_nfet_too_narrow", "inverter.toml")
    draw("narrowest_inverter_nfet", "inverter.toml")


def test_transistor_below_the_least_length_fails():
    with pytest.raises(ValueError, match=r"MN0 in the lower nfet row is 0.145 um long, below poly.1a \(0.15 um\)"):
        draw("pulldown_too_short", "inverter.toml")


def test_device_in_more_fingers_than_drawn_fails():
    # the output pfet of drive 2 is 2.0 um, two fingers, where the floorplan draws one
    with pytest.raises(ValueError, match="the conventional floorplan draws MZP in one finger, not 2"):
        draw("drive_two", "inverter.toml")


@pytest.mark.parametrize("cell, fan_in", [("dor3_1", 3), ("dor5_1", 5)])
def test_fan_in_other_than_four_fails(cell, fan_in):
    with pytest.raises(ValueError, match=f"the conventional floorplan is drawn for fan-in 4, not {fan_in}"):
        draw(cell, "fan_in.toml")


@pytest.mark.parametrize("beyond, inside", [
    ("one_finger_footer", "narrowest_two_finger_footer"),
    ("three_finger_footer", "widest_two_finger_footer")])
def test_footer_of_other_than_two_fingers_fails(beyond, inside):
    with pytest.raises(ValueError, match="the conventional floorplan wants a footer of two fingers"):
        draw(beyond, "footer.toml")
    draw(inside, "footer.toml")


def test_row_within_half_of_difftap3_of_the_side_fails():
    # the precharge gate holds the upper pfet row to the footer's column, so a longer keeper
    # pushes the row's left end toward the side
    with pytest.raises(ValueError, match=r"a row from 0.14 to [\d.]+ leaves less than half of difftap.3 "
                                         r"to the side, so 8 sites are too few"):
        draw("keeper_too_long", "keeper.toml")
    draw("longest_keeper", "keeper.toml")


def test_licons_within_li3_of_the_rail_below_fail():
    # nine sites, so that the lower row fits at the raised li.3 without a fallback
    with pytest.raises(ValueError, match="a strip's licons sit within li.3 of the li1 rail of the row below"):
        draw(rules=rules_with("li.3", 0.225), sites=9)

    # at the limit the lower licons pass, and the output strip's are the first too close to a rail
    with pytest.raises(ValueError, match="the output strip's licons sit too close to the VPWR rail"):
        draw(rules=rules_with("li.3", 0.22), sites=9)


def test_input_pads_without_a_landing_each_fail():
    # At nine sites the centred row stands half a track off the grid, and no move that poly.2
    # allows gives all five pads a landing li.3 clear of their neighbours.
    with pytest.raises(ValueError, match=r"no move within 0.08 um gives the pads at \[0.795, 1.305, 1.815, "
                                         r"2.325, 2.835\] a landing each"):
        draw(sites=9)
    draw(sites=8)


def test_output_licons_too_close_to_the_vpwr_rail_fail():
    # nine sites, so that the lower row fits at the raised li.3 without a fallback
    with pytest.raises(ValueError, match="the output strip's licons sit too close to the VPWR rail"):
        draw(rules=rules_with("li.3", 0.22), sites=9)
    draw(rules=rules_with("li.3", 0.215), sites=9)


@pytest.mark.parametrize("beyond, inside", [(0.085, 0.08), (-0.085, -0.08)])
def test_output_strips_out_of_line_fail(beyond, inside):
    # draw_upper_wiring directly, since both output strips end their rows at one gate edge in
    # every floorplan; here the test moves the upper nfet row along
    def moved(offset):
        plan = floorplan()
        plan.build()
        row = plan.upper_n
        plan.upper_n = Row(RULES, row.items, row.anchor, row.grows).place(snap(row.x_range()[0] + offset))
        return plan

    with pytest.raises(ValueError, match="the output strips of the inverter do not line up"):
        moved(beyond).draw_upper_wiring()
    moved(inside).draw_upper_wiring()


def test_poly_licon_within_licon14_of_diffusion_fails():
    # the keeper's contact pair is centred on the keeper, so a shorter keeper brings it
    # nearer the strips on either side
    with pytest.raises(ValueError, match=r"poly licon \(.*\) lies within licon.14 of diffusion"):
        draw("keeper_too_short", "keeper.toml")
    draw("shortest_keeper", "keeper.toml")


@pytest.mark.parametrize("beyond, inside", [(0.255, 0.26), (1.825, 1.82)])
def test_keeper_hvtp_near_the_side_fails(beyond, inside):
    # draw_wells_and_implants directly, on a row of the keeper alone, since with the packaged
    # rules the devices beside the keeper hold its hvtp at least 0.6 um from either side
    def keeper_at(start):
        plan = floorplan()
        keeper = Gate("MK", "Z", 0.42, 1.0, PFET_HVT)
        row = Row(RULES, [Strip("VPWR"), keeper, Strip("DYN")], t.BANDS["upper_pfet"].low, "up")
        plan.upper_p = row.place(start)
        return plan

    with pytest.raises(ValueError, match="the keeper's hvtp comes within 0.38 um of the cell side"):
        keeper_at(beyond).draw_wells_and_implants()
    keeper_at(inside).draw_wells_and_implants()
