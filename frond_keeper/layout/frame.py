"""What every cell of the template draws around its devices: rails, wells, implants and boundary."""

from frond_keeper import template as t
from frond_keeper.layout import layers
from frond_keeper.template import snap


def li_rail_pieces(width, y, crossings, gap):
    """Pieces of a li1 rail across the cell, broken `gap` clear of each crossing x-span."""
    pieces, start = [], 0.0
    for x0, x1 in sorted(crossings):
        pieces.append((start, snap(x0 - gap)))
        start = snap(x1 + gap)
    pieces.append((start, width))
    for x0, x1 in pieces:
        if x1 - x0 < t.LI_RAIL_MIN_PIECE - 1e-9:
            raise ValueError(f"li1 rail piece at y {y} from {x0} to {x1} is shorter than {t.LI_RAIL_MIN_PIECE}")
    return pieces


def draw_rails(canvas, width, rules, middle_crossings):
    """met1 rails with their pins and labels, over li1 rails joined to them by mcons on hd's pitch."""
    half = t.RAIL_HALF_WIDTH
    for y in (t.VGND_LOWER_Y, t.VPWR_Y, t.VGND_UPPER_Y):
        canvas.box(layers.MET1, 0, y - half, width, y + half)
        canvas.box(layers.MET1_PIN, 0, y - half, width, y + half)
    canvas.text(layers.MET1_LABEL, "VGND", t.TRACK_X0, t.VGND_LOWER_Y)
    canvas.text(layers.MET1_LABEL, "VPWR", t.TRACK_X0, t.VPWR_Y)
    canvas.text(layers.MET1_LABEL, "VGND", t.TRACK_X0, t.VGND_UPPER_Y)

    # only the middle li1 rail may break, to let a signal through
    size = rules.relaxed("ct.1")
    for y, crossings in ((t.VGND_LOWER_Y, []), (t.VPWR_Y, middle_crossings), (t.VGND_UPPER_Y, [])):
        for x0, x1 in li_rail_pieces(width, y, crossings, rules.relaxed("li.3")):
            canvas.box(layers.LI1, x0, y - t.LI_RAIL_HALF_WIDTH, x1, y + t.LI_RAIL_HALF_WIDTH)
            for x in t.track_xs(width):
                if x - size / 2 >= x0 - 1e-9 and x + size / 2 <= x1 + 1e-9:
                    canvas.box(layers.MCON, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def draw_wells_and_implants(canvas, width, rules, keeper):
    """nwell, implant bands, hvtp over the keeper's gate box (x0, y0, x1, y1), body labels and boundary."""
    overhang = t.NWELL_SIDE_OVERHANG
    canvas.box(layers.NWELL, -overhang, t.NWELL_Y[0], width + overhang, t.NWELL_Y[1])
    for low, high in t.implant_bands()["nsdm"]:
        canvas.box(layers.NSDM, 0, low, width, high)
    for low, high in t.implant_bands()["psdm"]:
        canvas.box(layers.PSDM, 0, low, width, high)

    # hvtp only over the keeper, well clear of the sides
    grow = rules.relaxed("hvtp.3")
    x0, y0, x1, y1 = keeper
    box = (x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    if box[0] < t.IMPLANT_SIDE_CLEARANCE or box[2] > width - t.IMPLANT_SIDE_CLEARANCE:
        raise ValueError(f"the keeper's hvtp comes within {t.IMPLANT_SIDE_CLEARANCE} um of the cell side")
    canvas.box(layers.HVTP, *box)

    # body labels as sky130_fd_sc_hd draws them
    x0, x1 = t.TRACK_X0 - 0.085, t.TRACK_X0 + 0.085
    canvas.box(layers.NWELL_PIN, x0, t.VPWR_Y - 0.085, x1, t.VPWR_Y + 0.085)
    canvas.text(layers.NWELL_LABEL, "VPB", t.TRACK_X0, t.VPWR_Y)
    canvas.box(layers.PWELL_PIN, x0, t.VGND_LOWER_Y - 0.085, x1, t.VGND_LOWER_Y + 0.085)
    canvas.text(layers.PWELL_LABEL, "VNB", t.TRACK_X0, t.VGND_LOWER_Y)

    canvas.box(layers.PR_BOUNDARY, 0, 0, width, t.CELL_HEIGHT)
    canvas.box(layers.AREAID_STANDARDC, 0, 0, width, t.CELL_HEIGHT)
