import math

import klayout.db as db
import pytest

from frond_keeper import cli, full_name, redundancy
from frond_keeper.layout import layers
from frond_keeper.redundancy import SCALE, _directions, redundancy_report, write_report
from frond_keeper.rules import load_rules, parse
from toml_text import toml_value

CELL = "dor4_1"
R = load_rules()
LICON = R["licon.1"].relaxed
MCON = R["ct.1"].relaxed
VIA = R["via.1a"].relaxed

# the least strip height that holds two licons one above the other: licon.5c is met
# towards the gates, where the diffusion runs on under the poly, so licon.5a applies
# at the strip's edges
TWO_LICON_STRIP = round(2 * LICON + R["licon.2"].relaxed + 2 * R["licon.5a"].relaxed, 3)


class Sketch:
    """A one-cell layout drawn in micrometres."""

    def __init__(self, name=full_name(CELL), boundary=(-2.0, -2.0, 3.0, 3.0)):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        if boundary:
            self.box(layers.PR_BOUNDARY, *boundary)

    def box(self, spec, x1, y1, x2, y2):
        box = db.DBox(x1, y1, x2, y2).to_itype(self.layout.dbu)
        self.cell.shapes(self.layout.layer(*spec)).insert(box)

    def label(self, spec, text, x, y):
        self.cell.shapes(self.layout.layer(*spec)).insert(db.DText(text, x, y).to_itype(self.layout.dbu))

    def rotated(self):
        """The same layout turned by 90 degrees."""
        turned = Sketch(self.cell.name, boundary=None)
        turn = db.Trans(1, False, 0, 0)
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            target = turned.layout.layer(info.layer, info.datatype)
            for shape in self.cell.shapes(index).each():
                turned.cell.shapes(target).insert(shape, turn)
        return turned

    def write(self, path):
        self.layout.write(str(path))
        return path


def strip(height, licons, label="DYN", boundary=(-2.0, -2.0, 3.0, 3.0)):
    """A diffusion strip between two gates, with a 0.17 li1 strap and licons on it."""
    sketch = Sketch(boundary=boundary)
    sketch.box(layers.DIFF, 0.0, 0.0, 1.2, height)
    sketch.box(layers.POLY, 0.2, -0.15, 0.35, height + 0.15)
    sketch.box(layers.POLY, 0.67, -0.15, 0.82, height + 0.15)
    sketch.box(layers.LI1, 0.425, -0.1, 0.595, height + 0.1)
    edge = R["licon.5a"].relaxed
    places = {1: [height / 2 - LICON / 2], 2: [edge, height - edge - LICON]}[licons]
    for y in places:
        sketch.box(layers.LICON, 0.425, round(y, 3), 0.595, round(y + LICON, 3))
    if label:
        sketch.label(layers.LI1_LABEL, label, 0.51, height / 2)
    return sketch


def overlap(length, mcons):
    """An li1 strap under a met1 strap, length long, with mcons one above the other."""
    sketch = Sketch()
    sketch.box(layers.LI1, 0.0, 0.0, 0.17, length)
    sketch.box(layers.MET1, -0.06, 0.0, 0.23, length)
    enclosure = R["m1.4"].relaxed
    places = {1: [enclosure], 2: [enclosure, length - enclosure - MCON]}[mcons]
    for y in places:
        sketch.box(layers.MCON, 0.0, round(y, 3), 0.17, round(y + MCON, 3))
    sketch.label(layers.MET1_LABEL, "Z", 0.085, length / 2)
    return sketch


def report_of(sketch, tmp_path):
    return redundancy_report(sketch.write(tmp_path / "cell.gds"), CELL)


def test_two_licons_leave_no_single(tmp_path):
    report = report_of(strip(0.65, 2), tmp_path)
    assert report.singles == ()
    assert report.findings == []
    assert "DYN diff-li1: 1 joint, 2 contacts (2)" in report.text()
    assert report.text().endswith("findings: 0\n")


def test_single_licon_with_room_is_a_finding(tmp_path):
    report = report_of(strip(0.64, 1), tmp_path)
    assert [finding.node for finding in report.findings] == ["DYN"]
    finding = report.findings[0]
    assert finding.change == "diff-li1"
    assert "diffusion strip 0.640 tall holds two licons" in finding.describe()
    assert "finding DYN: " in report.text()
    assert report.text().endswith("findings: 1\n")


def test_narrow_strip_is_listed_but_not_a_finding(tmp_path):
    report = report_of(strip(0.42, 1), tmp_path)
    assert report.findings == []
    assert len(report.singles) == 1
    single = report.singles[0]
    assert (single.node, single.change, single.room) == ("DYN", "diff-li1", False)
    assert single.place == (0.51, 0.21)
    pair = 2 * LICON + R["licon.2"].relaxed
    assert single.reason == ("diffusion strip 0.420 tall holds one licon at the relaxed values "
                             f"(0.320 of room, two need {pair:.3f})")
    assert f"single DYN diff-li1 licon at 0.510,0.210: {single.reason}" in report.text()


def test_least_strip_that_holds_two_licons(tmp_path):
    at_limit = report_of(strip(TWO_LICON_STRIP, 1), tmp_path)
    assert len(at_limit.findings) == 1
    below = report_of(strip(round(TWO_LICON_STRIP - 0.005, 3), 1), tmp_path)
    assert below.findings == []
    assert len(below.singles) == 1


@pytest.mark.parametrize("height, findings", [(TWO_LICON_STRIP, 1), (TWO_LICON_STRIP - 0.005, 0)])
def test_turned_strip_takes_the_other_direction(tmp_path, height, findings):
    # the one-direction enclosures now fall on y, where the gates are
    report = report_of(strip(round(height, 3), 1).rotated(), tmp_path)
    assert len(report.findings) == findings
    assert len(report.singles) == 1


def test_li1_met1_joint_with_one_and_two_mcons(tmp_path):
    report = report_of(overlap(0.8, 2), tmp_path)
    assert report.singles == ()
    assert "Z li1-met1: 1 joint, 2 contacts (2)" in report.text()

    report = report_of(overlap(0.8, 1), tmp_path)
    assert [(finding.node, finding.change) for finding in report.findings] == [("Z", "li1-met1")]


@pytest.mark.parametrize("turn", [False, True])
def test_short_li1_met1_joint_holds_one_mcon(tmp_path, turn):
    # two mcons one above the other need 2 ct.1 + ct.2 + 2 m1.4, with m1.5 met across
    least = round(2 * MCON + R["ct.2"].relaxed + 2 * R["m1.4"].relaxed, 3)

    def sketch(length):
        drawn = overlap(length, 1)
        return drawn.rotated() if turn else drawn

    assert len(report_of(sketch(least), tmp_path).findings) == 1
    report = report_of(sketch(round(least - 0.005, 3)), tmp_path)
    assert report.findings == []
    assert "li1/met1 overlap" in report.singles[0].reason


def wide_strip(gap):
    """A 0.42 strip with gates gap apart and li1 over all of it, one licon in the middle."""
    sketch = Sketch()
    right = round(0.65 + gap, 3)
    sketch.box(layers.DIFF, 0.0, 0.0, round(right + 0.5, 3), 0.42)
    sketch.box(layers.POLY, 0.5, -0.15, 0.65, 0.57)
    sketch.box(layers.POLY, right, -0.15, round(right + 0.15, 3), 0.57)
    sketch.box(layers.LI1, 0.3, -0.1, round(right + 0.35, 3), 0.52)
    x = round(0.65 + gap / 2 - LICON / 2, 3)
    sketch.box(layers.LICON, x, 0.125, round(x + LICON, 3), 0.295)
    sketch.label(layers.LI1_LABEL, "FOOT", x, 0.2)
    return sketch


def test_licons_keep_away_from_the_gates(tmp_path):
    least = round(2 * LICON + R["licon.2"].relaxed + 2 * R["licon.11"].relaxed, 3)
    assert len(report_of(wide_strip(least), tmp_path).findings) == 1
    below = report_of(wide_strip(round(least - 0.005, 3)), tmp_path)
    assert below.findings == []
    assert below.singles[0].reason.startswith(f"diffusion strip {least - 0.005:.3f} wide holds one licon")


def straps(gap):
    """Two li1 straps gap apart under one met1 plate, one mcon low on the left and one high on the right."""
    sketch = Sketch()
    right = round(0.17 + gap, 3)
    sketch.box(layers.LI1, 0.0, 0.0, 0.17, 0.8)
    sketch.box(layers.LI1, right, 0.0, round(right + 0.17, 3), 0.8)
    sketch.box(layers.MET1, -0.06, -0.03, round(right + 0.23, 3), 0.83)
    sketch.box(layers.MCON, 0.0, 0.03, 0.17, 0.2)
    sketch.box(layers.MCON, right, 0.6, round(right + 0.17, 3), 0.77)
    sketch.label(layers.MET1_LABEL, "VPWR", 0.3, 0.4)
    return sketch


def test_contacts_keep_away_from_other_contacts(tmp_path):
    # each strap has room for a second mcon only beside the other strap's mcon
    spacing = R["ct.2"].relaxed
    assert len(report_of(straps(spacing), tmp_path).findings) == 2
    near = report_of(straps(round(spacing - 0.005, 3)), tmp_path)
    assert near.findings == []
    assert [single.node for single in near.singles] == ["VPWR", "VPWR"]


def rail_piece(width, side, boundary):
    """A piece of li1 rail, width long, under a met1 rail, with one mcon 0.145 in from its end."""
    sketch = Sketch(boundary=boundary)
    sketch.box(layers.MET1, 0.0, -0.24, 2.0, 0.24)
    left = 0.0 if side == "left" else round(2.0 - width, 3)
    sketch.box(layers.LI1, left, -0.085, round(left + width, 3), 0.085)
    x = 0.145 if side == "left" else round(2.0 - 0.145 - MCON, 3)
    sketch.box(layers.MCON, x, -0.085, round(x + MCON, 3), 0.085)
    sketch.label(layers.MET1_LABEL, "VGND", 1.0, 0.0)
    return sketch


@pytest.mark.parametrize("side", ["left", "right"])
def test_contacts_keep_half_their_spacing_from_the_cell_sides(tmp_path, side):
    cell = (0.0, 0.0, 2.0, 5.44)
    least = round(R["ct.2"].relaxed / 2 + 2 * MCON + R["ct.2"].relaxed, 3)
    assert len(report_of(rail_piece(least, side, cell), tmp_path).findings) == 1
    below = report_of(rail_piece(round(least - 0.005, 3), side, cell), tmp_path)
    assert below.findings == []
    assert below.singles[0].node == "VGND"


def test_rail_piece_away_from_the_sides_holds_two(tmp_path):
    report = report_of(rail_piece(0.58, "left", (-1.0, 0.0, 3.0, 5.44)), tmp_path)
    assert len(report.findings) == 1


def square_overlap(side):
    sketch = Sketch()
    sketch.box(layers.LI1, 0.0, 0.0, side, side)
    sketch.box(layers.MET1, -0.1, -0.1, side + 0.1, side + 0.1)
    sketch.box(layers.MCON, 0.0, 0.0, MCON, MCON)
    sketch.label(layers.LI1_LABEL, "KB", side / 2, side / 2)
    return sketch


def test_two_contacts_diagonally(tmp_path):
    # two mcons in opposite corners of a square are ct.2 apart on the diagonal once each
    # axis gap reaches ct.2 over the square root of two
    gap = R["ct.2"].relaxed / 2 ** 0.5
    least = round(math.ceil((2 * MCON + gap) / 0.005 - 1e-9) * 0.005, 3)
    report = report_of(square_overlap(least), tmp_path)
    assert len(report.findings) == 1
    assert f"{least:.3f} by {least:.3f} holds two mcons diagonally" in report.findings[0].reason
    assert report_of(square_overlap(round(least - 0.005, 3)), tmp_path).findings == []


def test_poly_pad(tmp_path):
    sketch = Sketch()
    sketch.box(layers.POLY, 0.0, 0.0, 0.27, 0.9)
    sketch.box(layers.LI1, 0.05, -0.1, 0.22, 1.0)
    sketch.box(layers.LICON, 0.05, 0.08, 0.22, 0.25)
    sketch.label(layers.LI1_LABEL, "CLK", 0.135, 0.5)
    report = report_of(sketch, tmp_path)
    assert [(finding.node, finding.change) for finding in report.findings] == [("CLK", "poly-li1")]
    assert "poly pad 0.900 tall holds two licons" in report.findings[0].reason


def test_poly_licons_keep_away_from_diffusion(tmp_path):
    # diffusion beside the upper half of the pad leaves room for one licon below it
    sketch = Sketch()
    sketch.box(layers.POLY, 0.0, 0.0, 0.27, 0.9)
    sketch.box(layers.DIFF, 0.37, 0.5, 1.0, 0.9)
    sketch.box(layers.LI1, 0.05, -0.1, 0.22, 1.0)
    sketch.box(layers.LICON, 0.05, 0.08, 0.22, 0.25)
    sketch.label(layers.LI1_LABEL, "CLK", 0.135, 0.2)
    report = report_of(sketch, tmp_path)
    assert report.findings == []
    assert report.singles[0].reason.startswith("poly pad 0.900 tall holds one licon")


def test_unlabelled_node_is_named_by_layer_and_corner(tmp_path):
    report = report_of(strip(0.42, 1, label=None), tmp_path)
    assert report.unlabelled == ("li1@0.425,-0.100",)
    assert "unlabelled node li1@0.425,-0.100" in report.text()
    assert report.singles[0].node == "li1@0.425,-0.100"


def test_nodes_are_joined_through_mcon(tmp_path):
    # the met1 label names the li1 strap and its licon on the diffusion below
    sketch = strip(0.65, 2, label=None)
    sketch.box(layers.MET1, 0.365, 0.0, 0.655, 0.65)
    sketch.box(layers.MCON, 0.425, 0.24, 0.595, 0.41)
    sketch.label(layers.MET1_LABEL, "FOOT", 0.51, 0.3)
    report = report_of(sketch, tmp_path)
    assert report.unlabelled == ()
    assert {joint.node for joint in report.joints} == {"FOOT"}


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no GDS"):
        redundancy_report(tmp_path / "absent.gds", CELL)


def test_gds_without_the_top_cell_fails(tmp_path):
    path = strip(0.65, 2).write(tmp_path / "cell.gds")
    with pytest.raises(ValueError, match="has no cell frond_keeper__dor8_1"):
        redundancy_report(path, "dor8_1")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(ValueError, match="cannot read"):
        redundancy_report(path, CELL)


def test_cell_without_boundary_fails(tmp_path):
    sketch = strip(0.65, 2, boundary=None)
    with pytest.raises(ValueError, match="has no prBoundary"):
        report_of(sketch, tmp_path)


def test_cell_without_contacts_fails(tmp_path):
    sketch = Sketch()
    sketch.box(layers.LI1, 0.0, 0.0, 0.17, 0.5)
    with pytest.raises(ValueError, match="holds no licon"):
        report_of(sketch, tmp_path)


def test_licon_without_li1_fails(tmp_path):
    sketch = strip(0.65, 2)
    sketch.box(layers.LICON, 0.9, 0.2, 1.07, 0.37)
    with pytest.raises(ValueError, match="licon at 0.985,0.285 has no li1 over it"):
        report_of(sketch, tmp_path)


def test_licon_on_a_gate_fails(tmp_path):
    sketch = strip(0.65, 2)
    sketch.box(layers.LICON, 0.2, 0.2, 0.37, 0.37)
    with pytest.raises(ValueError, match="stands on a gate"):
        report_of(sketch, tmp_path)


def test_report_file_says_it_is_generated(tmp_path):
    report = report_of(strip(0.42, 1), tmp_path)
    path = write_report(report, tmp_path / "reports" / "cell.redundancy.txt", "frond-keeper layout dor4_1")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("generated by frond-keeper layout dor4_1")
    assert lines[1:] == report.text().splitlines()


def test_check_fails_and_names_the_node(tmp_path, capsys):
    path = strip(0.64, 1).write(tmp_path / "cell.gds")
    assert cli.main(["redundancy", CELL, "--gds", str(path), "--check"]) == 1
    assert "redundancy check failed: dor4_1 node DYN" in capsys.readouterr().err


def test_check_passes_on_a_clean_layout(tmp_path, capsys):
    path = strip(0.64, 2).write(tmp_path / "cell.gds")
    assert cli.main(["redundancy", CELL, "--gds", str(path), "--check"]) == 0
    assert capsys.readouterr().out.endswith("findings: 0\n")


def test_check_without_gds_fails(tmp_path, capsys):
    assert cli.main(["redundancy", CELL, "--gds", str(tmp_path / "absent.gds"), "--check"]) == 2
    assert "no GDS" in capsys.readouterr().err


def test_check_fails_on_an_unlabelled_node(tmp_path, capsys):
    path = strip(0.42, 1, label=None).write(tmp_path / "cell.gds")
    assert cli.main(["redundancy", CELL, "--gds", str(path)]) == 0
    assert "unlabelled node li1@0.425,-0.100" in capsys.readouterr().out
    assert cli.main(["redundancy", CELL, "--gds", str(path), "--check"]) == 1
    assert ("redundancy check failed: dor4_1 node li1@0.425,-0.100: the node carries no label"
            in capsys.readouterr().err)


def test_check_passes_on_the_same_node_labelled(tmp_path, capsys):
    path = strip(0.42, 1).write(tmp_path / "cell.gds")
    assert cli.main(["redundancy", CELL, "--gds", str(path), "--check"]) == 0
    assert capsys.readouterr().err == ""


def via_overlap(length, vias, met1_side=None, met2_side=None):
    """Met1 and met2 straps, length long, each as wide as a via and the named rule on either side."""
    sketch = Sketch()
    for spec, rule in ((layers.MET1, met1_side or "via.5a"), (layers.MET2, met2_side or "m2.5")):
        side = R[rule].relaxed
        sketch.box(spec, -side, 0.0, round(VIA + side, 3), length)
    edge = max(R["via.4a"].relaxed, R["m2.4"].relaxed, R["via.5a"].relaxed, R["m2.5"].relaxed)
    places = {1: [edge], 2: [edge, length - edge - VIA]}[vias]
    for y in places:
        sketch.box(layers.VIA, 0.0, round(y, 3), VIA, round(y + VIA, 3))
    sketch.label(layers.MET1_LABEL, "Q", VIA / 2, length / 2)
    return sketch


def test_met1_met2_joint_with_one_and_two_vias(tmp_path):
    report = report_of(via_overlap(0.8, 2), tmp_path)
    assert report.singles == ()
    assert "Q met1-met2: 1 joint, 2 contacts (2)" in report.text()

    report = report_of(via_overlap(0.8, 1), tmp_path)
    assert [(finding.node, finding.change) for finding in report.findings] == [("Q", "met1-met2")]


@pytest.mark.parametrize("met1_side, met2_side, along", [
    ("via.5a", "m2.5", ("via.4a", "m2.4")),
    ("via.4a", "m2.5", ("via.5a", "m2.4")),
    ("via.5a", "m2.4", ("via.4a", "m2.5")),
])
def test_short_met1_met2_joint_holds_one_via(tmp_path, met1_side, met2_side, along):
    # a strap with its all-around rule at the sides takes its one-way rule at the ends
    least = round(2 * VIA + R["via.2"].relaxed + 2 * max(R[rule].relaxed for rule in along), 3)
    assert len(report_of(via_overlap(least, 1, met1_side, met2_side), tmp_path).findings) == 1
    report = report_of(via_overlap(round(least - 0.005, 3), 1, met1_side, met2_side), tmp_path)
    assert report.findings == []
    assert [single.room for single in report.singles] == [False]
    short = f"met1/met2 overlap {least - 0.005:.3f} tall holds one via"
    assert report.singles[0].reason.startswith(short)


def gate_above_pad(gap):
    """A poly pad as wide as a licon and licon.8 on either side, with a gate gap above a second licon."""
    sketch = Sketch()
    width = round(LICON + 2 * R["licon.8"].relaxed, 3)
    bottom = R["licon.8a"].relaxed
    top = round(bottom + 2 * LICON + R["licon.2"].relaxed + gap, 3)
    sketch.box(layers.POLY, 0.0, 0.0, width, round(top + 0.5, 3))
    sketch.box(layers.DIFF, -0.3, top, round(width + 0.3, 3), round(top + 0.4, 3))
    x = R["licon.8"].relaxed
    sketch.box(layers.LI1, x, -0.1, round(x + LICON, 3), top)
    sketch.box(layers.LICON, x, bottom, round(x + LICON, 3), round(bottom + LICON, 3))
    sketch.label(layers.LI1_LABEL, "A", width / 2, 0.2)
    return sketch


def test_poly_licons_keep_licon_14_from_diffusion(tmp_path):
    keep_away = R["licon.14"].relaxed
    assert len(report_of(gate_above_pad(keep_away), tmp_path).findings) == 1
    below = report_of(gate_above_pad(round(keep_away - 0.005, 3)), tmp_path)
    assert below.findings == []
    assert [single.room for single in below.singles] == [False]


def poly_pad(width, height, x, y):
    """A poly pad under a larger li1 plate, with one licon at x, y."""
    sketch = Sketch()
    sketch.box(layers.POLY, 0.0, 0.0, width, height)
    margin = R["li.5"].relaxed
    sketch.box(layers.LI1, -margin, -margin, round(width + margin, 3), round(height + margin, 3))
    sketch.box(layers.LICON, x, y, round(x + LICON, 3), round(y + LICON, 3))
    sketch.label(layers.LI1_LABEL, "B", width / 2, height / 2)
    return sketch


@pytest.mark.parametrize("along, across", [("licon.8a", "licon.8"), ("licon.8", "licon.8a")])
def test_poly_enclosure_of_poly_licons(tmp_path, along, across):
    # a pad just wide enough for a licon with one rule across it takes the other rule along it
    width = round(LICON + 2 * R[across].relaxed, 3)
    least = round(2 * LICON + R["licon.2"].relaxed + 2 * R[along].relaxed, 3)
    x, y = R[across].relaxed, R[along].relaxed
    assert len(report_of(poly_pad(width, least, x, y), tmp_path).findings) == 1
    below = report_of(poly_pad(width, round(least - 0.005, 3), x, y), tmp_path)
    assert below.findings == []
    assert [single.room for single in below.singles] == [False]


def li1_strap(length):
    """An li1 strap as wide as a licon over a larger poly pad, with one licon li.5 in from its end."""
    sketch = Sketch()
    margin = max(R["licon.8"].relaxed, R["licon.8a"].relaxed)
    sketch.box(layers.POLY, -margin, -margin, round(LICON + margin, 3), round(length + margin, 3))
    sketch.box(layers.LI1, 0.0, 0.0, LICON, length)
    end = R["li.5"].relaxed
    sketch.box(layers.LICON, 0.0, end, LICON, round(end + LICON, 3))
    sketch.label(layers.LI1_LABEL, "C", LICON / 2, length / 2)
    return sketch


@pytest.mark.parametrize("turn", [False, True])
def test_li1_enclosure_of_licons(tmp_path, turn):
    # li.5 holds on one pair of sides only, so the strap takes it at its ends
    least = round(2 * LICON + R["licon.2"].relaxed + 2 * R["li.5"].relaxed, 3)

    def sketch(length):
        drawn = li1_strap(length)
        return drawn.rotated() if turn else drawn

    assert len(report_of(sketch(least), tmp_path).findings) == 1
    below = report_of(sketch(round(least - 0.005, 3)), tmp_path)
    assert below.findings == []
    assert [single.room for single in below.singles] == [False]


def test_licon_on_both_diffusion_and_poly_fails(tmp_path):
    sketch = Sketch()
    sketch.box(layers.POLY, 0.0, 0.0, 0.3, 0.5)
    sketch.box(layers.DIFF, 0.3, 0.0, 0.8, 0.5)
    sketch.box(layers.LI1, 0.2, 0.0, 0.4, 0.5)
    sketch.box(layers.LICON, 0.215, 0.1, 0.385, 0.27)
    with pytest.raises(ValueError, match="licon at 0.300,0.185 lands on both diffusion and poly"):
        report_of(sketch, tmp_path)


def test_licon_on_neither_diffusion_nor_poly_fails(tmp_path):
    sketch = Sketch()
    sketch.box(layers.LI1, 0.0, 0.0, 0.17, 0.5)
    sketch.box(layers.LICON, 0.0, 0.1, 0.17, 0.27)
    with pytest.raises(ValueError, match="licon at 0.085,0.185 lands on neither diffusion nor poly"):
        report_of(sketch, tmp_path)


def test_mcon_without_li1_fails(tmp_path):
    sketch = Sketch()
    sketch.box(layers.MET1, -0.06, 0.0, 0.23, 0.5)
    sketch.box(layers.MCON, 0.0, 0.1, 0.17, 0.27)
    with pytest.raises(ValueError, match="mcon at 0.085,0.185 has no li1 under it"):
        report_of(sketch, tmp_path)


def small_table(values):
    fields = {"layers": ["met1"], "kind": "enclosure", "margin": 0.0, "source": "test", "about": "test rule"}
    rows = ["[[rule]]\n" + "\n".join(f"{key} = {toml_value(value)}" for key, value in
                                      {"name": name, "minimum": value, "relaxed": value, **fields}.items())
            for name, value in values.items()]
    return parse("\n\n".join(rows), "test table")


def test_rule_off_the_database_grid_fails(monkeypatch):
    monkeypatch.setattr(redundancy, "load_rules", lambda: small_table({"via.4a": 0.055}))
    assert redundancy._Rules(0.005).units("via.4a") == 11 * SCALE
    off_grid = r"rule via.4a \(0.055 um\) is off the GDS database grid 0.01 um"
    with pytest.raises(ValueError, match=off_grid):
        redundancy._Rules(0.01).units("via.4a")


def test_directions_take_the_greater_rule(monkeypatch):
    monkeypatch.setattr(redundancy, "load_rules", lambda: small_table({"wide": 0.08, "narrow": 0.05}))
    rules = redundancy._Rules(0.001)
    wide, narrow = 80 * SCALE, 50 * SCALE
    assert set(_directions(rules, ("narrow", "wide"))) == {(wide, narrow), (narrow, wide)}
    assert set(_directions(rules, ("wide", "narrow"))) == {(wide, wide)}
    assert _directions(rules, ("narrow", None)) == [(narrow, narrow)]
    assert set(_directions(rules, (None, "wide"))) == {(wide, 0), (0, wide)}
