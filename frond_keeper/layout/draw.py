"""Drawing a catalogue cell on its floorplan."""

from frond_keeper import short_name
from frond_keeper.layout.canvas import Canvas
from frond_keeper.layout.domino import Floorplan

SITES = {"dor4_1": 8}


def draw_cell(circuit, rules, gds_path):
    """Draw the circuit's cell, write its GDS, and return what was drawn."""
    cell = short_name(circuit.name)
    if cell not in SITES:
        raise ValueError(f"{cell} has no floorplan yet")
    canvas = Canvas(circuit.name)
    drawn = Floorplan(circuit, rules, canvas, SITES[cell]).build()
    canvas.write(gds_path)
    return drawn
