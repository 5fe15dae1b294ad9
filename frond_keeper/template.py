"""The double-height cell template shared by every cell of the library.

All lengths are micrometres on the 0.005 um manufacturing grid.
"""

from dataclasses import dataclass

GRID = 0.005
SITE_NAME = "frond_keeper_dh"
SITE_WIDTH = 0.46
HD_ROW_HEIGHT = 2.72
CELL_HEIGHT = 2 * HD_ROW_HEIGHT
MIRROR_Y = HD_ROW_HEIGHT

# met1 rails: the outer VGND rails and the shared VPWR rail
RAIL_HALF_WIDTH = 0.24
VGND_LOWER_Y = 0.0
VPWR_Y = HD_ROW_HEIGHT
VGND_UPPER_Y = CELL_HEIGHT

# li1 under each rail, and the least piece left beside a break (li.6 area over li.1 width)
LI_RAIL_HALF_WIDTH = 0.085
LI_RAIL_MIN_PIECE = 0.33

# nwell straddles the middle rail and overhangs both sides
NWELL_Y = (1.305, 4.135)
NWELL_SIDE_OVERHANG = 0.19

# implant bands of sky130_fd_sc_hd at the cell sides, lower hd row, mirrored above 2.72.
# There is no hvtp band, since hvtp covers the keeper alone and never reaches a side.
NSDM_BAND = (-0.19, 1.015)
PSDM_BAND = (1.355, 2.91)
# an implant that does not follow the band edge stops this far short of the side (hvtp.2, nsdm.1, psdm.1)
IMPLANT_SIDE_CLEARANCE = 0.38

# device bands: diffusion extents in the lower hd row, mirrored for the upper row
NFET_BAND = (0.235, 0.885)
PFET_BAND = (1.485, 2.485)
NFET_FINGER_MAX = 0.65
# nfet diffusion of the outer bands starts this far from the cell edge, so that a poly end
# cap of 0.14 ends 0.105 from it and meets the next row's poly at poly.2. A row whose
# tallest finger would then pass the top of the band starts lower.
NFET_FROM_EDGE = 0.245
PFET_FINGER_MAX = 1.00

# hd routing tracks on li1; a pin covers at least one crossing away from the rails
TRACK_X0, TRACK_X_PITCH = 0.23, 0.46
TRACK_Y0, TRACK_Y_PITCH = 0.17, 0.34


def snap(value):
    """Round to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def mirror(y):
    """The y of the upper hd row that mirrors y of the lower one."""
    return snap(CELL_HEIGHT - y)


def mirror_span(span):
    low, high = span
    return (mirror(high), mirror(low))


def cell_width(sites):
    if sites < 1 or int(sites) != sites:
        raise ValueError(f"a cell is a whole number of sites, not {sites}")
    return snap(sites * SITE_WIDTH)


def sites_for(width):
    """Least whole number of sites that holds the width."""
    sites = int(-(-round(width / GRID) // round(SITE_WIDTH / GRID)))
    return max(sites, 1)


@dataclass(frozen=True)
class Band:
    """A device band: diffusion from low to high, devices aligned to the rail side."""
    name: str
    kind: str
    low: float
    high: float
    rail_side: str

    @property
    def height(self):
        return snap(self.high - self.low)

    def span(self, width):
        """Diffusion span of a device of the given width, aligned to the rail side."""
        if width > self.height + 1e-9:
            raise ValueError(f"{width} um does not fit the {self.name} band of {self.height} um")
        if self.rail_side == "low":
            return (self.low, snap(self.low + width))
        return (snap(self.high - width), self.high)


BANDS = {
    "lower_nfet": Band("lower_nfet", "n", NFET_BAND[0], NFET_BAND[1], "low"),
    "lower_pfet": Band("lower_pfet", "p", PFET_BAND[0], PFET_BAND[1], "high"),
    "upper_pfet": Band("upper_pfet", "p", mirror(PFET_BAND[1]), mirror(PFET_BAND[0]), "low"),
    "upper_nfet": Band("upper_nfet", "n", mirror(NFET_BAND[1]), mirror(NFET_BAND[0]), "high"),
}


def track_xs(width):
    """x of every hd li1 track inside a cell of this width."""
    xs, i = [], 0
    while TRACK_X0 + i * TRACK_X_PITCH < width:
        xs.append(snap(TRACK_X0 + i * TRACK_X_PITCH))
        i += 1
    return xs


def track_ys():
    """y of every hd li1 track that lies clear of the rails."""
    ys, j = [], 0
    while TRACK_Y0 + j * TRACK_Y_PITCH < CELL_HEIGHT:
        y = snap(TRACK_Y0 + j * TRACK_Y_PITCH)
        clear = all(abs(y - rail) >= RAIL_HALF_WIDTH + 0.085
                    for rail in (VGND_LOWER_Y, VPWR_Y, VGND_UPPER_Y))
        if clear:
            ys.append(y)
        j += 1
    return ys


def implant_bands():
    """Implant spans at the cell sides for the whole double-height cell."""
    return {
        "nsdm": [NSDM_BAND, mirror_span(NSDM_BAND)],
        "psdm": [(PSDM_BAND[0], mirror(PSDM_BAND[0]))],
    }
