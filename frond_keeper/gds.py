"""Reading a cell back from a written GDS."""

from pathlib import Path

import klayout.db as db

from frond_keeper import full_name


class MissingGds(FileNotFoundError, ValueError):
    """No GDS where one was expected: a missing file and a bad input both."""


def read_layout(gds_path, owner=None):
    """The layout of a GDS file, or an error that names what is wrong."""
    path = Path(gds_path)
    if not path.is_file():
        raise MissingGds(f"no GDS at {path}" + (f" for {owner}" if owner else ""))
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"cannot read GDS {path}: {error}") from error
    return layout


def read_cell(gds_path, cell):
    """The layout and its top cell frond_keeper__CELL, or an error that names what is wrong."""
    path = Path(gds_path)
    name = full_name(cell)
    layout = read_layout(path, name)
    if not layout.has_cell(name):
        cells = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
        raise ValueError(f"{path} has no cell {name} (cells: {cells})")
    return layout, layout.cell(name)
