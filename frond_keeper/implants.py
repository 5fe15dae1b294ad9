"""Enclosure of diffusion and tap by nsdm and psdm, which signoff's DRC does not report."""

import sys

import klayout.db as db

from frond_keeper.gds import read_layout
from frond_keeper.layout import layers

# each implant with the rule that sets its enclosure of diffusion and tap
ENCLOSURES = ((layers.NSDM, "nsd.5a"), (layers.PSDM, "psd.5a"))


def shapes(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


def enclosure_errors(layout, cell, rules):
    """Edges of diffusion or tap within the kit minimum of nsd.5a of the nsdm edge, or of psd.5a of
    the psdm edge, as (x0, y0, x1, y1) in um by rule name. An implant that holds no diffusion fails."""
    active = shapes(layout, cell, layers.DIFF) + shapes(layout, cell, layers.TAP)
    errors = {}
    for spec, name in ENCLOSURES:
        implant = shapes(layout, cell, spec)
        inside = active & implant
        if inside.is_empty():
            raise ValueError(f"{cell.name} holds no diffusion or tap inside layer {spec}, so {name} judges nothing")
        found = inside.enclosed_check(implant, round(rules.minimum(name) / layout.dbu))
        errors[name] = sorted((round(pair.first.p1.x * layout.dbu, 3), round(pair.first.p1.y * layout.dbu, 3),
                               round(pair.first.p2.x * layout.dbu, 3), round(pair.first.p2.y * layout.dbu, 3))
                              for pair in found.each())
    return errors


def read_top(gds_path):
    """The layout of a GDS and its one top cell."""
    layout = read_layout(gds_path)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise ValueError(f"{gds_path} has {len(tops)} top cells ({names}), not one")
    return layout, tops[0]


def check_implants(gds_path, rules, stream=None):
    """Prints each edge that breaks nsd.5a or psd.5a in the GDS's top cell; true when there is none."""
    stream = stream or sys.stdout
    layout, top = read_top(gds_path)
    errors = enclosure_errors(layout, top, rules)
    for name, edges in errors.items():
        for x0, y0, x1, y1 in edges:
            print(f"{name}: diffusion or tap edge from ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) in {top.name} "
                  f"lies within {rules.minimum(name):.3f} um of the implant's edge", file=stream)
    counts = ", ".join(f"{len(edges)} edges break {name}" for name, edges in errors.items())
    print(f"implants: {gds_path}: {counts}", file=stream)
    return not any(errors.values())
