import dataclasses

import klayout.db as db
import pytest

from frond_keeper import template as t
from frond_keeper.build import build_layout
from frond_keeper.circuits import build, circuit, data_inputs, load_catalogue
from frond_keeper.implants import enclosure_errors
from frond_keeper.layout import layers
from frond_keeper.layout.canvas import Canvas
from frond_keeper.layout.delayed import DelayedFloorplan
from frond_keeper.paths import Paths
from frond_keeper.rules import load_rules
from frond_keeper.views.lef import read_pins

RULES = load_rules()
INNER = {"DYN", "FOOT", "FOOTU", "CLKB", "CLKD", "KB", "KX"}


@pytest.fixture(scope="module", params=["dor8_1", "dor16_2", "dmux8_1"])
def built(request, tmp_path_factory):
    cell = request.param
    root = tmp_path_factory.mktemp(cell)
    result = build_layout(cell, Paths(root))
    layout = db.Layout()
    layout.read(str(Paths(root).gds(cell)))
    return cell, result, layout, layout.top_cell(), Paths(root)


def region(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


def texts(layout, cell, spec):
    return [(shape.text.string, shape.text.x / 1000, shape.text.y / 1000)
            for shape in cell.shapes(layout.layer(*spec)).each() if shape.is_text()]


def um(box):
    return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def inputs(cell):
    return data_inputs(circuit(cell).params)


def test_cell_is_a_whole_number_of_sites(built):
    _, result, layout, cell, _ = built
    assert result.width == t.cell_width(result.sites)
    assert um(region(layout, cell, layers.PR_BOUNDARY).bbox()) == (0, 0, result.width, 5.44)


def test_only_the_mux_pull_down_rows_fall_back(built):
    # dmux8_1's fingers of 0.65 um would pass the nfet band's top from NFET_FROM_EDGE
    name, result, _, _, _ = built
    logged = [entry.split(":")[0] for entry in result.fallbacks]
    if name == "dmux8_1":
        assert logged == ["poly.8 at the lower pull-down row", "poly.8 at the upper pull-down row"]
    else:
        assert logged == []


def test_implants_enclose_diffusion_by_nsd5a_and_psd5a(built):
    _, _, layout, cell, _ = built
    assert enclosure_errors(layout, cell, RULES) == {"nsd.5a": [], "psd.5a": []}


def test_poly_keeps_half_of_poly2_from_the_cell_edges(built):
    _, _, layout, cell, _ = built
    poly = um(region(layout, cell, layers.POLY).bbox())
    half = RULES.minimum("poly.2") / 2
    assert poly[1] >= half - 1e-9 and poly[3] <= t.CELL_HEIGHT - half + 1e-9


def test_labels_name_every_port_and_inner_net(built):
    name, _, layout, cell, _ = built
    labels = [text[0] for text in texts(layout, cell, layers.LI1_LABEL)]
    assert sorted(labels) == sorted(["CLK", "Z", *inputs(name), *INNER])


def test_lef_leaves_the_inner_labels_out(built):
    name, _, _, _, paths = built
    _, _, pins, _ = read_pins(paths.gds(name), name)
    assert {pin.name for pin in pins} == {"CLK", "Z", "VPWR", "VGND", "VPB", "VNB", *inputs(name)}
    text = paths.built("lef", name).read_text()
    assert not any(f"PIN {net}\n" in text for net in INNER)


def test_each_input_pin_covers_two_y_tracks_on_an_x_track_of_its_own_half(built):
    name, result, layout, cell, _ = built
    pins = {text[0]: (text[1], text[2]) for text in texts(layout, cell, layers.LI1_LABEL)}
    boxes = [um(p.bbox()) for p in region(layout, cell, layers.LI1_PIN).each()]
    tracks = {False: [], True: []}
    for net in [*inputs(name), "CLK", "Z"]:
        x, y = pins[net]
        box = next(b for b in boxes if b[0] <= x <= b[2] and b[1] <= y <= b[3])
        covered = [ty for ty in t.track_ys() if box[1] <= ty <= box[3]]
        assert x in t.track_xs(result.width) and len(covered) >= 2, net
        tracks[y > t.VPWR_Y].append(x)
    for half in tracks.values():
        assert len(half) == len(set(half))


def test_middle_li1_rail_has_one_break_for_dyn(built):
    _, result, layout, cell, _ = built
    rail = db.Region(db.DBox(0, t.VPWR_Y - 0.085, result.width, t.VPWR_Y + 0.085).to_itype(0.001))
    pieces = (region(layout, cell, layers.LI1) & rail).merged()
    crossing = [um(p.bbox()) for p in pieces.each() if um(p.bbox())[1] < t.VPWR_Y - 0.085 + 1e-9
                and um(p.bbox())[3] > t.VPWR_Y + 0.085 - 1e-9]
    assert len(crossing) == 3
    labels = [text for text in texts(layout, cell, layers.LI1_LABEL) if text[0] == "DYN"]
    assert len(labels) == 1 and labels[0][2] == t.VPWR_Y


def test_inner_met1_is_the_two_foot_straps_and_the_dyn_strap(built):
    _, result, layout, cell, _ = built
    rails = db.Region([db.DBox(0, y - 0.24, result.width, y + 0.24).to_itype(0.001) for y in (0, 2.72, 5.44)])
    inner = [um(p.bbox()) for p in (region(layout, cell, layers.MET1) - rails).each()]
    assert len(inner) == 3
    assert sum(1 for box in inner if box[3] < t.VPWR_Y) == 2


def test_hvtp_encloses_the_keeper_and_clears_the_other_pfets(built):
    # the kit's decks do not check hvtp.3 and hvtp.4 inside areaid.sc (see test_layout)
    _, _, layout, cell, _ = built
    hvtp = region(layout, cell, layers.HVTP)
    gates = region(layout, cell, layers.POLY) & region(layout, cell, layers.DIFF) & region(layout, cell, layers.NWELL)
    keeper = gates.interacting(hvtp)
    assert keeper.count() == 1
    assert (keeper.sized(round(RULES.relaxed("hvtp.3") / 0.001)) - hvtp).is_empty()
    others = gates.not_interacting(hvtp)
    assert hvtp.separation_check(others, round(RULES.relaxed("hvtp.4") / 0.001)).count() == 0


def test_clock_spine_joins_both_footers(built):
    _, _, layout, cell, _ = built
    poly = region(layout, cell, layers.POLY)
    nfets = region(layout, cell, layers.POLY) & region(layout, cell, layers.DIFF) - region(layout, cell, layers.NWELL)
    spine = [p for p in poly.each() if um(p.bbox())[1] < 0.3 and um(p.bbox())[3] > 5.1]
    assert len(spine) == 1
    footers = nfets.interacting(db.Region(spine[0]))
    assert sum(1 for g in footers.each() if um(g.bbox())[3] < 1) >= 2
    assert sum(1 for g in footers.each() if um(g.bbox())[1] > 4.4) == 1


def changed(cell, **values):
    params = dataclasses.replace(load_catalogue()[cell], **values)
    return build(cell, params)


@pytest.mark.parametrize("values, message", [
    ({"buffer_stages": 4}, "two unstacked stages, not 4 of 1"),
    ({"buffer_stack": 2}, "two unstacked stages, not 2 of 2"),
    ({"drive": 4}, "drive 1 or 2, not 4"),
    ({"fan_in": 9}, "fan-in divisible by 4, not 9"),
    ({"fan_in": 6}, "fan-in divisible by 4, not 6"),
])
def test_circuits_the_floorplan_does_not_draw_fail(values, message):
    with pytest.raises(ValueError, match=message):
        DelayedFloorplan(changed("dor8_1", **values), RULES, Canvas("x")).build()


def test_conventional_circuit_fails():
    with pytest.raises(ValueError, match="draws the delayed cells only"):
        DelayedFloorplan(circuit("dor4_1"), RULES, Canvas("x"))


def test_pin_on_an_x_track_that_another_pin_of_its_row_takes_fails():
    floorplan = DelayedFloorplan(circuit("dor8_1"), load_rules(), Canvas("frond_keeper__dor8_1"))
    box = (0.605, 1.785, 0.775, 1.955)
    floorplan.pin(floorplan.lower, "A0", [box], (0.69, 1.87))

    # the same track in the other hd row is free, and in the same row is not
    floorplan.pin(floorplan.upper, "A4", [box], (0.69, 1.87))
    with pytest.raises(ValueError, match="the A1 pin takes x track 0.69, which pin A0 of its hd row takes"):
        floorplan.pin(floorplan.lower, "A1", [box], (0.69, 1.87))


def test_mux_stacks_hold_no_contact_inside(tmp_path):
    floorplan = DelayedFloorplan(circuit("dmux8_1"), RULES, Canvas("frond_keeper__dmux8_1"))
    floorplan.build()
    floorplan.canvas.write(tmp_path / "dmux8_1.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "dmux8_1.gds"))
    licons = region(layout, layout.top_cell(), layers.LICON)

    # each half: FOOT, MD0, SD0, MS0, DYN, MS1, SD1, MD1, FOOT and so on, the SD strips bare
    for row, foot, words in ((floorplan.lower_pd, "FOOT", range(4)), (floorplan.upper_pd, "FOOTU", range(4, 8))):
        nets = [placed.strip.net for placed in row.strips]
        first, second, third, fourth = words
        assert nets == [foot, f"SD{first}", "DYN", f"SD{second}", foot, f"SD{third}", "DYN", f"SD{fourth}",
                        foot, "VGND"]
        assert [placed.gate.device for placed in row.gates][:4] == [f"MD{first}", f"MS{first}", f"MS{second}",
                                                                    f"MD{second}"]
        for placed in row.strips:
            bare = placed.strip.net.startswith("SD")
            assert (placed.licons == []) is bare
            y0, y1 = sorted((row.span(0.65)[0], row.span(0.65)[1]))
            if row is floorplan.upper_pd:
                y0, y1 = sorted((t.mirror(y0), t.mirror(y1)))
            box = db.Box(round(placed.x0 * 1000), round(y0 * 1000), round(placed.x1 * 1000), round(y1 * 1000))
            assert licons.interacting(db.Region(box)).is_empty() is bare, placed.strip.net
