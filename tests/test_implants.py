import io

import klayout.db as db
import pytest

from frond_keeper.cli import main
from frond_keeper.gds import MissingGds
from frond_keeper.implants import check_implants, enclosure_errors
from frond_keeper.layout import layers
from frond_keeper.rules import load_rules

RULES = load_rules()


def layout_of(*boxes):
    """A one-cell layout of (layer, x0, y0, x1, y1) boxes in micrometres."""
    layout = db.Layout()
    cell = layout.create_cell("case")
    for spec, *box in boxes:
        cell.shapes(layout.layer(*spec)).insert(db.DBox(*box))
    return layout, cell


def case(active, top):
    """An nfet's diffusion up to `top` in an nsdm band that ends at 1.015, and a pfet's diffusion 0.13 inside psdm."""
    return layout_of((layers.NSDM, -0.19, -0.19, 5.0, 1.015), (active, 0.5, 0.24, 4.5, top),
                     (layers.PSDM, -0.19, 1.355, 5.0, 2.91), (layers.DIFF, 0.5, 1.485, 4.5, 2.485))


def test_diffusion_at_the_enclosure_passes():
    assert enclosure_errors(*case(layers.DIFF, 0.89), RULES) == {"nsd.5a": [], "psd.5a": []}


@pytest.mark.parametrize("active", [layers.DIFF, layers.TAP])
def test_diffusion_or_tap_one_grid_step_past_the_enclosure_fails(active):
    errors = enclosure_errors(*case(active, 0.895), RULES)
    assert errors == {"nsd.5a": [(0.5, 0.895, 4.5, 0.895)], "psd.5a": []}


def test_psdm_one_grid_step_short_of_the_enclosure_fails():
    layout, cell = layout_of((layers.NSDM, -0.19, -0.19, 5.0, 1.015), (layers.DIFF, 0.5, 0.24, 4.5, 0.89),
                             (layers.PSDM, -0.19, 1.365, 5.0, 2.91), (layers.DIFF, 0.5, 1.485, 4.5, 2.485))
    assert enclosure_errors(layout, cell, RULES) == {"nsd.5a": [], "psd.5a": [(4.5, 1.485, 0.5, 1.485)]}


def test_missing_implant_fails():
    layout, cell = layout_of((layers.NSDM, -0.19, -0.19, 5.0, 1.015), (layers.DIFF, 0.5, 0.24, 4.5, 0.89))
    with pytest.raises(ValueError, match=r"case holds no diffusion or tap inside layer \(94, 20\)"):
        enclosure_errors(layout, cell, RULES)


def written(tmp_path, layout):
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def test_check_names_each_edge_and_fails(tmp_path):
    layout, _ = case(layers.DIFF, 0.895)
    stream = io.StringIO()
    assert not check_implants(written(tmp_path, layout), RULES, stream)
    lines = stream.getvalue().splitlines()
    assert lines[0] == ("nsd.5a: diffusion or tap edge from (0.500, 0.895) to (4.500, 0.895) in case "
                        "lies within 0.125 um of the implant's edge")
    assert lines[-1].endswith("1 edges break nsd.5a, 0 edges break psd.5a")


def test_check_of_a_clean_layout_passes(tmp_path):
    layout, _ = case(layers.DIFF, 0.89)
    assert check_implants(written(tmp_path, layout), RULES, io.StringIO())


def test_missing_gds_fails(tmp_path):
    with pytest.raises(MissingGds, match="no GDS at"):
        check_implants(tmp_path / "none.gds", RULES, io.StringIO())
    assert main(["--root", str(tmp_path), "implants"]) == 2


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "case.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(ValueError, match="cannot read GDS"):
        check_implants(path, RULES, io.StringIO())


def test_gds_of_two_top_cells_fails(tmp_path):
    layout, _ = case(layers.DIFF, 0.89)
    layout.create_cell("other")
    with pytest.raises(ValueError, match=r"has 2 top cells \(case, other\), not one"):
        check_implants(written(tmp_path, layout), RULES, io.StringIO())
