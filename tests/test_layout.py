from pathlib import Path

import klayout.db as db
import pytest

from frond_keeper import template as t
from frond_keeper.build import build_layout, fallback_text
from frond_keeper.circuits import NFET, circuit, load_catalogue
from frond_keeper.implants import enclosure_errors
from frond_keeper.layout import frame, layers
from frond_keeper.layout.canvas import Canvas
from frond_keeper.layout.domino import Floorplan, nfet_anchor
from frond_keeper.layout.rows import Gate, Row, Strip
from frond_keeper.paths import Paths
from frond_keeper.rules import DrawValues, load_rules

CASES = Path(__file__).parent / "cases"
RULES = load_rules()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("root")
    result = build_layout("dor4_1", Paths(root))
    layout = db.Layout()
    layout.read(str(Paths(root).gds("dor4_1")))
    return result, layout, layout.top_cell(), Paths(root)


def region(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


def texts(layout, cell, spec):
    return {shape.text.string for shape in cell.shapes(layout.layer(*spec)).each() if shape.is_text()}


def um(box):
    return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def test_cell_box_and_sites(built):
    result, layout, cell, _ = built
    assert (result.sites, result.width, result.height) == (8, 3.68, 5.44)
    assert cell.name == "frond_keeper__dor4_1"
    assert um(region(layout, cell, layers.PR_BOUNDARY).bbox()) == (0, 0, 3.68, 5.44)
    assert um(region(layout, cell, layers.AREAID_STANDARDC).bbox()) == (0, 0, 3.68, 5.44)
    assert result.fallbacks == []


def test_rails_and_li1_under_them_reach_both_sides(built):
    _, layout, cell, _ = built
    met1 = region(layout, cell, layers.MET1)
    li1 = region(layout, cell, layers.LI1)
    for y in (t.VGND_LOWER_Y, t.VPWR_Y, t.VGND_UPPER_Y):
        rail = db.Region(db.DBox(0, y - 0.24, 3.68, y + 0.24).to_itype(0.001))
        assert (rail - met1).is_empty()
        for x in (0.0, 3.675):
            corner = db.Region(db.DBox(x, y - 0.085, x + 0.005, y + 0.085).to_itype(0.001))
            assert (corner - li1).is_empty()


def test_only_the_foot_strap_is_inner_met1(built):
    _, layout, cell, _ = built
    inner = region(layout, cell, layers.MET1) - db.Region([
        db.DBox(0, y - 0.24, 3.68, y + 0.24).to_itype(0.001) for y in (0, 2.72, 5.44)])
    assert inner.count() == 1
    strap = um(inner.bbox())
    assert strap[1] >= 0.24 + RULES.relaxed("m1.2") - 1e-9


def test_wells_and_implants_at_the_sides(built):
    _, layout, cell, _ = built
    assert um(region(layout, cell, layers.NWELL).bbox()) == (-0.19, 1.305, 3.87, 4.135)
    nsdm = [um(p.bbox()) for p in region(layout, cell, layers.NSDM).each()]
    assert sorted(nsdm) == [(0, -0.19, 3.68, 1.015), (0, 4.425, 3.68, 5.63)]
    assert [um(p.bbox()) for p in region(layout, cell, layers.PSDM).each()] == [(0, 1.355, 3.68, 4.085)]
    hvtp = um(region(layout, cell, layers.HVTP).bbox())
    assert hvtp[0] >= t.IMPLANT_SIDE_CLEARANCE and hvtp[2] <= 3.68 - t.IMPLANT_SIDE_CLEARANCE


def test_implants_enclose_diffusion_by_nsd5a_and_psd5a(built):
    _, layout, cell, _ = built
    assert enclosure_errors(layout, cell, RULES) == {"nsd.5a": [], "psd.5a": []}


def test_poly_keeps_half_of_poly2_from_the_cell_edges(built):
    _, layout, cell, _ = built
    poly = um(region(layout, cell, layers.POLY).bbox())
    half = RULES.minimum("poly.2") / 2
    assert poly[1] >= half - 1e-9 and poly[3] <= t.CELL_HEIGHT - half + 1e-9


@pytest.mark.parametrize("tallest, anchor, fixed", [
    (0.64, 0.245, []), (0.645, 0.24, ["poly.8"]), (0.65, 0.235, ["poly.8"])])
def test_outer_nfet_row_ends_inside_the_nfet_band(tallest, anchor, fixed):
    assert nfet_anchor(RULES, tallest, "test row")[:2] == (anchor, fixed)


def test_nfet_finger_too_tall_for_its_end_cap_fails():
    # at 0.655 um the diffusion starts 0.23 um from the edge, and a cap of 0.13 um ends 0.1 um from it
    with pytest.raises(ValueError, match="an nfet finger of 0.655 um leaves no room for its poly end cap"):
        nfet_anchor(RULES, 0.655, "test row")


def test_footer_fingers_of_0_65_start_low_enough_for_nsd5a(tmp_path):
    sized = circuit("widest_two_finger_footer", load_catalogue(CASES / "guards" / "footer.toml"))
    canvas = Canvas(sized.name)
    drawn = Floorplan(sized, RULES, canvas, 8).build()
    canvas.write(tmp_path / "footer.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "footer.gds"))
    assert enclosure_errors(layout, layout.top_cell(), RULES) == {"nsd.5a": [], "psd.5a": []}
    assert [entry.split(":")[0] for entry in drawn.fallbacks] == ["poly.8 at the lower nfet row"]


def test_labels(built):
    _, layout, cell, _ = built
    assert texts(layout, cell, layers.LI1_LABEL) == {"CLK", "A0", "A1", "A2", "A3", "Z", "DYN", "FOOT"}
    assert texts(layout, cell, layers.MET1_LABEL) == {"VPWR", "VGND"}
    assert texts(layout, cell, layers.NWELL_LABEL) == {"VPB"}
    assert texts(layout, cell, layers.PWELL_LABEL) == {"VNB"}


def test_pins_cover_a_track_crossing(built):
    _, layout, cell, _ = built
    pins = [um(p.bbox()) for p in region(layout, cell, layers.LI1_PIN).each()]
    assert len(pins) == 6
    for x0, y0, x1, y1 in pins:
        assert any(x0 <= x <= x1 and y0 <= y <= y1 for x in t.track_xs(3.68) for y in t.track_ys())


def test_views_and_reports_are_written(built):
    _, _, _, paths = built
    for view in ("cdl", "lef", "redundancy", "fallbacks"):
        assert paths.built(view, "dor4_1").read_text().splitlines()[0].lstrip("#* ").startswith("generated by")
    assert paths.built_site_lef().exists()


def test_too_few_sites_fail():
    with pytest.raises(ValueError, match="does not fit 7 sites"):
        Floorplan(circuit("dor4_1"), RULES, Canvas("frond_keeper__dor4_1"), 7).build()


def gates(count):
    """A row of `count` minimum nfets sharing their strips."""
    def items(values):
        row = [Strip("S")]
        for i in range(count):
            row += [Gate(f"M{i}", f"G{i}", 0.42, 0.15, NFET), Strip("S" if i % 2 else "D")]
        return row
    return items


def row_lengths(sites, count):
    floorplan = Floorplan(circuit("dor4_1"), RULES, Canvas("row"), sites)
    return floorplan, floorplan.room()


@pytest.mark.parametrize("count", range(3, 9))
def test_fallback_only_where_a_site_is_saved(count):
    floorplan, room = row_lengths(6, count)
    try:
        row = floorplan.fit_row("test row", gates(count), 0.245, "up")
    except ValueError as error:
        assert "nor at the kit minimum" in str(error)
        assert not floorplan.fallbacks
        return
    assert row.length() <= room + 1e-9
    if floorplan.fallbacks:
        assert all("keeps the cell at 6 sites" in entry for entry in floorplan.fallbacks)
        relaxed = Floorplan(circuit("dor4_1"), RULES, Canvas("row"), 7).fit_row("test row", gates(count), 0.245, "up")
        assert relaxed.length() > room

        # each logged rule shortens the row, which would not fit without it
        names = [entry.split(" ")[0] for entry in floorplan.fallbacks]
        for name in names:
            rest = DrawValues(RULES, [other for other in names if other != name])
            assert Row(rest, gates(count)(rest), 0.245, "up").length() > row.length() + 1e-9, name


def test_row_without_pads_logs_no_pad_rules():
    # five plain gates at six sites fit once licon.11 falls back; poly.2 and li.3 set
    # no length of this row and stay at their relaxed values
    floorplan, _ = row_lengths(6, 5)
    floorplan.fit_row("test row", gates(5), 0.245, "up")
    assert [entry.split(" ")[0] for entry in floorplan.fallbacks] == ["licon.11"]


def padded(extra):
    """Two gates around a middle strip set by poly.2 and a fixed length."""
    def items(values):
        middle = round(values.relaxed("poly.2") + extra, 3)
        return [Strip("S"), Gate("M0", "G0", 0.42, 0.15, NFET), Strip("D", min_width=middle),
                Gate("M1", "G1", 0.42, 0.15, NFET), Strip("S")]
    return items


def padded_room_at(sites):
    """The middle strip's extra length that fills the room of a cell exactly at the relaxed values."""
    floorplan = Floorplan(circuit("dor4_1"), RULES, Canvas("row"), sites)
    values = DrawValues(RULES)
    ends = Row(values, padded(1.0)(values), 0.245, "up").length() - (RULES.relaxed("poly.2") + 1.0)
    return floorplan, round(floorplan.room() - ends - RULES.relaxed("poly.2"), 3)


def test_row_exactly_at_the_room_stays_relaxed():
    floorplan, extra = padded_room_at(4)
    row = floorplan.fit_row("test row", padded(extra), 0.245, "up")
    assert row.length() == floorplan.room()
    assert floorplan.fallbacks == []


def test_row_one_grid_step_over_the_room_falls_back_one_rule():
    floorplan, extra = padded_room_at(4)
    row = floorplan.fit_row("test row", padded(round(extra + 0.005, 3)), 0.245, "up")
    assert row.length() <= floorplan.room()
    assert [entry.split(" ")[0] for entry in floorplan.fallbacks] == ["licon.11"]
    assert "0.050 um instead of 0.070 um" in floorplan.fallbacks[0]


@pytest.mark.parametrize("order", [("licon.11", "poly.2"), ("poly.2", "licon.11")])
def test_first_rule_in_order_that_fits_is_the_only_one_logged(order):
    # either rule alone saves the site, so only the first one falls back
    floorplan, extra = padded_room_at(4)
    floorplan.fit_row("test row", padded(round(extra + 0.005, 3)), 0.245, "up", order=order)
    assert [entry.split(" ")[0] for entry in floorplan.fallbacks] == [order[0]]


def test_rule_that_changes_no_length_is_not_logged():
    # licon.5c has the same minimum as relaxed value, and poly.7 sets no strip of this row
    floorplan, extra = padded_room_at(4)
    floorplan.fit_row("test row", padded(round(extra + 0.005, 3)), 0.245, "up",
                      order=("licon.5c", "poly.7", "poly.2"))
    assert [entry.split(" ")[0] for entry in floorplan.fallbacks] == ["poly.2"]


def test_fallback_log_text():
    text = fallback_text("dor4_1", ["licon.11 at the lower nfet row: 0.050 um instead of 0.070 um"])
    lines = text.splitlines()
    assert lines[0].startswith("# generated by frond-keeper layout dor4_1")
    assert lines[1].startswith("licon.11 at the lower nfet row")
    assert fallback_text("dor4_1", []).count("\n") == 1


def test_rail_piece_just_under_the_least_length_fails():
    gap = RULES.relaxed("li.3")
    edge = round(t.LI_RAIL_MIN_PIECE + gap, 3)
    frame.li_rail_pieces(3.68, 2.72, [(edge, 1.5)], gap)
    with pytest.raises(ValueError, match="shorter than 0.33"):
        frame.li_rail_pieces(3.68, 2.72, [(round(edge - 0.005, 3), 1.5)], gap)


def pfet_gates(layout, cell):
    """Gates on p diffusion: poly over diffusion inside the nwell."""
    gates = region(layout, cell, layers.POLY) & region(layout, cell, layers.DIFF)
    return gates & region(layout, cell, layers.NWELL)


def test_hvtp_encloses_the_keeper_and_clears_the_other_pfets(built):
    # neither the kit's KLayout deck nor Magic's rules check hvtp.3 and hvtp.4 inside
    # areaid.sc, so the project holds them here
    _, layout, cell, _ = built
    hvtp = region(layout, cell, layers.HVTP)
    gates = pfet_gates(layout, cell)
    keeper = gates.interacting(hvtp)
    others = gates.not_interacting(hvtp)
    assert keeper.count() == 1 and others.count() == 2
    enclosure = round(RULES.relaxed("hvtp.3") / 0.001)
    assert (keeper.sized(enclosure) - hvtp).is_empty()
    spacing = round(RULES.relaxed("hvtp.4") / 0.001)
    assert hvtp.separation_check(others, spacing).count() == 0



def test_uncontacted_strip_holds_no_licon_and_may_not_end_a_row():
    data, word = Gate("MD0", "D0", 0.65, 0.15, NFET), Gate("MS0", "S0", 0.65, 0.15, NFET)
    stack = [Strip("FOOT"), data, Strip("SD0", contacted=False), word, Strip("DYN")]
    row = Row(RULES, stack, 0.245, "up").place(0.2)
    assert [len(placed.licons) for placed in row.strips] == [2, 0, 2]
    with pytest.raises(ValueError, match="strip 0 of the row ends the row, so it needs a licon"):
        Row(RULES, [Strip("SD0", contacted=False), word, Strip("DYN")], 0.245, "up").place(0.2)
