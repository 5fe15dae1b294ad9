import math
import re

import klayout.db as db
import pytest

from frond_keeper import template
from frond_keeper.rules import load_rules
from frond_keeper.template import (BANDS, CELL_HEIGHT, GRID, cell_width, implant_bands, mirror,
                                   mirror_span, sites_for, snap, track_xs, track_ys)
from kit import kit_file

HD = ("libs.ref", "sky130_fd_sc_hd")
# the hd cell whose rails, well, implants and diffusion the template's lower row copies
KIT_CELL = "sky130_fd_sc_hd__inv_1"


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def block(text, keyword, name, where):
    found = re.search(rf"^\s*{keyword} {re.escape(name)}\s*$(.*?)^\s*END {re.escape(name)}\s*$",
                      text, re.M | re.S)
    assert found, f"{where} has no {keyword} {name}"
    return found.group(1)


def tech_lef(keyword, name):
    path = kit_file(*HD, "techlef", "sky130_fd_sc_hd__nom.tlef")
    return block(path.read_text(), keyword, name, path.name)


def statement(text, keyword):
    """The numbers of a LEF statement such as SIZE or PITCH."""
    found = re.search(rf"^\s*{keyword}\s+([^;]*);", text, re.M)
    assert found, f"no {keyword} statement"
    return [float(word) for word in found.group(1).split() if word != "BY"]


def kit_site(name):
    width, height = statement(tech_lef("SITE", name), "SIZE")
    return snap(width), snap(height)


def kit_macro(name):
    """Width of an hd cell in the kit's LEF, and its rectangles by pin (OBS for obstructions) and layer."""
    path = kit_file(*HD, "lef", "sky130_fd_sc_hd.lef")
    body = block(path.read_text(), "MACRO", name, path.name)
    width, _ = statement(body, "SIZE")
    shapes, owner, layer = {}, None, None
    for line in body.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            owner = words[1]
        elif words[0] == "OBS":
            owner = "OBS"
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            shapes.setdefault((owner, layer), []).append(tuple(snap(float(word)) for word in words[1:5]))
    return snap(width), shapes


def kit_layer(name):
    """GDS layer and datatype of a drawing layer, from the kit's KLayout layer properties."""
    text = kit_file("libs.tech", "klayout", "tech", "sky130A.lyp").read_text()
    found = re.search(rf"<name>{name}\.drawing - (\d+)/(\d+)</name>", text)
    assert found, f"the kit's layer properties have no {name}.drawing"
    return int(found.group(1)), int(found.group(2))


@pytest.fixture(scope="module")
def kit_gds():
    layout = db.Layout()
    layout.read(str(kit_file(*HD, "gds", "sky130_fd_sc_hd.gds")))
    assert layout.has_cell(KIT_CELL), f"the kit's hd GDS has no {KIT_CELL}"
    return layout


def kit_region(layout, name):
    index = layout.find_layer(*kit_layer(name))
    assert index is not None, f"the kit's hd GDS has no {name}"
    return db.Region(layout.cell(KIT_CELL).begin_shapes_rec(index)).merged()


def y_spans(layout, region):
    return sorted((snap(box.bottom), snap(box.top))
                  for box in (polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()))


def side_spans(layout, name):
    """The spans of a layer along both sides of the kit cell, which must agree."""
    region = kit_region(layout, name)
    width, _ = kit_macro(KIT_CELL)
    box = layout.cell(KIT_CELL).dbbox()
    sides = []
    for x in (0, width - GRID):
        probe = db.Region(db.DBox(x, box.bottom, x + GRID, box.top).to_itype(layout.dbu))
        sides.append(y_spans(layout, region & probe))
    assert sides[0] == sides[1], f"{name} differs between the sides of {KIT_CELL}: {sides}"
    return sides[0]


def merged(spans):
    """Spans that overlap or touch joined into one."""
    result = []
    for low, high in sorted(spans):
        if result and low <= result[-1][1]:
            result[-1] = (result[-1][0], max(result[-1][1], high))
        else:
            result.append((low, high))
    return result


def test_site_and_heights_are_the_kit_hd_sites():
    width, height = kit_site("unithd")
    assert template.SITE_WIDTH == width
    assert template.HD_ROW_HEIGHT == template.MIRROR_Y == height
    assert (template.SITE_WIDTH, CELL_HEIGHT) == kit_site("unithddbl")


def test_met1_rails_are_the_kit_rails_and_their_mirror():
    _, shapes = kit_macro(KIT_CELL)
    half = template.RAIL_HALF_WIDTH

    def rail(y):
        return (snap(y - half), snap(y + half))

    assert [rail(template.VGND_LOWER_Y)] == [(y0, y1) for _, y0, _, y1 in shapes["VGND", "met1"]]
    assert [rail(template.VPWR_Y)] == [(y0, y1) for _, y0, _, y1 in shapes["VPWR", "met1"]]
    assert rail(template.VGND_UPPER_Y) == mirror_span(rail(template.VGND_LOWER_Y))


def test_li1_rails_are_the_kit_rails():
    width, shapes = kit_macro(KIT_CELL)
    half = template.LI_RAIL_HALF_WIDTH
    kit = sorted((y0, y1) for x0, y0, x1, y1 in shapes["OBS", "li1"] if x0 <= 0 and x1 >= width)
    assert kit == [(snap(y - half), snap(y + half)) for y in (template.VGND_LOWER_Y, template.VPWR_Y)]


def test_li1_rail_piece_is_the_least_that_meets_the_kit_area():
    li1 = tech_lef("LAYER", "li1")
    (area,), (width,) = statement(li1, "AREA"), statement(li1, "WIDTH")
    least = snap(math.ceil(area / width / GRID - 1e-6) * GRID)
    assert template.LI_RAIL_MIN_PIECE == least


def test_nwell_is_the_kit_well_joined_to_its_mirror():
    width, shapes = kit_macro(KIT_CELL)
    (x0, y0, x1, y1), = shapes["VPB", "nwell"]
    assert template.NWELL_SIDE_OVERHANG == snap(-x0) == snap(x1 - width)
    assert [template.NWELL_Y] == merged([(y0, y1), mirror_span((y0, y1))])


def test_implants_at_the_sides_are_the_kit_implants_and_their_mirror(kit_gds):
    nsdm = side_spans(kit_gds, "nsdm")
    psdm = side_spans(kit_gds, "psdm")
    assert [template.NSDM_BAND] == nsdm
    assert [template.PSDM_BAND] == psdm

    # psdm meets its mirror image across the middle rail, so it is one span; hvtp is none
    assert implant_bands() == {
        "nsdm": merged(nsdm + [mirror_span(span) for span in nsdm]),
        "psdm": merged(psdm + [mirror_span(span) for span in psdm]),
    }


def test_implant_side_clearance_is_the_implant_spacing():
    # a kit neighbour draws its nsdm, psdm and hvtp up to the shared side
    rules = load_rules()
    assert template.IMPLANT_SIDE_CLEARANCE == max(
        rules.minimum(name) for name in ("hvtp.2", "nsdm.1", "psdm.1"))


def test_lower_bands_are_the_kit_diffusion(kit_gds):
    diffusion = kit_region(kit_gds, "diff")
    nfet = y_spans(kit_gds, diffusion & kit_region(kit_gds, "nsdm"))
    pfet = y_spans(kit_gds, diffusion & kit_region(kit_gds, "psdm"))
    assert nfet == [template.NFET_BAND] == [(BANDS["lower_nfet"].low, BANDS["lower_nfet"].high)]
    assert pfet == [template.PFET_BAND] == [(BANDS["lower_pfet"].low, BANDS["lower_pfet"].high)]


def test_upper_bands_mirror_the_lower_ones():
    for lower, upper in (("lower_nfet", "upper_nfet"), ("lower_pfet", "upper_pfet")):
        assert BANDS[upper].kind == BANDS[lower].kind, upper
        assert (BANDS[upper].low, BANDS[upper].high) == mirror_span((BANDS[lower].low, BANDS[lower].high))


def test_nfets_outside_and_pfets_inside_the_nwell():
    well_low, well_high = template.NWELL_Y
    for band in BANDS.values():
        assert band.name.endswith(f"_{band.kind}fet"), band.name
        if band.kind == "n":
            assert band.high < well_low or band.low > well_high, band.name
        else:
            assert well_low < band.low and band.high < well_high, band.name


def test_devices_align_to_the_nearest_rail_of_their_kind():
    rails = {"n": (template.VGND_LOWER_Y, template.VGND_UPPER_Y), "p": (template.VPWR_Y,)}
    for band in BANDS.values():
        rail = min(rails[band.kind], key=lambda y: min(abs(y - band.low), abs(y - band.high)))
        assert band.rail_side == ("low" if rail <= band.low else "high"), band.name


def test_finger_limits_fill_the_bands():
    for band in BANDS.values():
        limit = template.NFET_FINGER_MAX if band.kind == "n" else template.PFET_FINGER_MAX
        assert band.height == limit, band.name


def test_numbers_lie_on_the_grid():
    numbers = [template.SITE_WIDTH, template.HD_ROW_HEIGHT, template.RAIL_HALF_WIDTH,
               template.LI_RAIL_HALF_WIDTH, template.LI_RAIL_MIN_PIECE, *template.NWELL_Y,
               template.NWELL_SIDE_OVERHANG, *template.NSDM_BAND, *template.PSDM_BAND,
               template.IMPLANT_SIDE_CLEARANCE, *template.NFET_BAND, *template.PFET_BAND,
               template.NFET_FROM_EDGE, template.TRACK_X0, template.TRACK_X_PITCH,
               template.TRACK_Y0, template.TRACK_Y_PITCH]
    assert [number for number in numbers if not on_grid(number)] == []


@pytest.mark.parametrize("sites, width", [(1, 0.46), (2, 0.92), (8, 3.68), (25, 11.5)])
def test_cell_width_of_whole_sites(sites, width):
    assert cell_width(sites) == width


@pytest.mark.parametrize("sites", [0, -1, 2.5])
def test_cell_width_of_no_or_part_sites_fails(sites):
    with pytest.raises(ValueError, match=f"a cell is a whole number of sites, not {sites}"):
        cell_width(sites)


@pytest.mark.parametrize("width, sites", [(0.455, 1), (0.46, 1), (0.465, 2), (3.68, 8), (3.685, 9)])
def test_sites_for_just_at_and_past_a_site(width, sites):
    assert sites_for(width) == sites


@pytest.mark.parametrize("name, width, span", [
    ("lower_nfet", 0.65, (0.235, 0.885)),
    ("lower_nfet", 0.42, (0.235, 0.655)),
    ("lower_pfet", 1.00, (1.485, 2.485)),
    ("lower_pfet", 0.42, (2.065, 2.485)),
    ("upper_pfet", 0.42, (2.955, 3.375)),
    ("upper_nfet", 0.42, (4.785, 5.205)),
])
def test_span_aligns_to_the_rail_side(name, width, span):
    assert BANDS[name].span(width) == span


@pytest.mark.parametrize("name, width", [("lower_nfet", 0.655), ("upper_nfet", 0.655),
                                         ("lower_pfet", 1.005), ("upper_pfet", 1.005)])
def test_span_just_wider_than_the_band_fails(name, width):
    with pytest.raises(ValueError, match=f"{width} um does not fit the {name} band"):
        BANDS[name].span(width)


@pytest.mark.parametrize("value, snapped", [
    (0.2374, 0.235), (0.2376, 0.24), (0.1 + 0.2, 0.3), (-0.1874, -0.185), (5.44, 5.44)])
def test_snap(value, snapped):
    assert snap(value) == snapped


def test_mirror():
    assert mirror(0.235) == 5.205
    assert mirror(2.72) == 2.72
    assert mirror(0.0) == 5.44
    assert mirror(mirror(1.485)) == 1.485
    assert mirror_span((0.235, 0.885)) == (4.555, 5.205)


def test_tracks_are_the_kit_li1_tracks():
    li1 = tech_lef("LAYER", "li1")
    (x_pitch, y_pitch), (x0, y0) = statement(li1, "PITCH"), statement(li1, "OFFSET")
    assert (template.TRACK_X0, template.TRACK_X_PITCH) == (snap(x0), snap(x_pitch))
    assert (template.TRACK_Y0, template.TRACK_Y_PITCH) == (snap(y0), snap(y_pitch))


def test_track_ys_keep_clear_of_the_rails():
    ys = track_ys()
    assert ys == [0.51, 0.85, 1.19, 1.53, 1.87, 2.21, 3.23, 3.57, 3.91, 4.25, 4.59, 4.93]
    clearance = template.RAIL_HALF_WIDTH + template.LI_RAIL_HALF_WIDTH
    for y in ys:
        assert all(abs(y - rail) >= clearance for rail in (0.0, 2.72, 5.44)), y

    # the tracks left out are exactly those next to a rail
    every = [snap(template.TRACK_Y0 + j * template.TRACK_Y_PITCH) for j in range(16)]
    assert sorted(set(every) - set(ys)) == [0.17, 2.55, 2.89, 5.27]


@pytest.mark.parametrize("sites", [1, 2, 8, 25, 100])
def test_track_xs_stay_inside_the_width(sites):
    width = cell_width(sites)
    xs = track_xs(width)
    assert len(xs) == sites
    assert xs[0] == 0.23 and xs[-1] == snap(width - 0.23)
    assert all(0 < x < width for x in xs)
