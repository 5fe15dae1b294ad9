"""Drawing a catalogue cell on its floorplan."""

from frond_keeper import short_name
from frond_keeper.layout.canvas import Canvas
from frond_keeper.layout.delayed import DelayedFloorplan
from frond_keeper.layout.domino import Floorplan

# the conventional floorplan is drawn at a fixed width; the four-band one finds its own
CONVENTIONAL_SITES = {"dor4_1": 8}
DELAYED = ("dor8_1", "dor16_2", "dmux8_1")


def draw_cell(circuit, rules, gds_path):
    """Draw the circuit's cell, write its GDS, and return what was drawn."""
    cell = short_name(circuit.name)
    canvas = Canvas(circuit.name)
    if cell in CONVENTIONAL_SITES:
        drawn = Floorplan(circuit, rules, canvas, CONVENTIONAL_SITES[cell]).build()
    elif cell in DELAYED:
        drawn = DelayedFloorplan(circuit, rules, canvas).build()
    else:
        raise ValueError(f"{cell} has no floorplan yet")
    canvas.write(gds_path)
    return drawn
