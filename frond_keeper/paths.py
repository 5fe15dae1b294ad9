"""Where the build writes each view, and where the committed copies live."""

from pathlib import Path

from frond_keeper import full_name

COMMITTED = {
    "cdl": "cells/{cell}.cdl",
    "verilog": "cells/{cell}.v",
    "lef": "lef/{cell}.lef",
    "redundancy": "reports/{cell}.redundancy.txt",
    "fallbacks": "reports/{cell}.fallbacks.txt",
}
SITE_LEF = "lef/frond_keeper_site.lef"
LIB = "lib/frond_keeper__{corner}.lib"


class Paths:
    def __init__(self, root="."):
        self.root = Path(root)
        self.build = self.root / "build"
        self.views = self.build / "views"

    def gds(self, cell):
        return self.build / "gds" / f"{full_name(cell)}.gds"

    def built(self, view, cell):
        return self.views / COMMITTED[view].format(cell=full_name(cell))

    def committed(self, view, cell):
        return self.root / COMMITTED[view].format(cell=full_name(cell))

    def built_site_lef(self):
        return self.views / SITE_LEF

    def committed_site_lef(self):
        return self.root / SITE_LEF

    def built_lib(self, corner, minimum=False):
        return self.views / LIB.format(corner=corner + ("_min" if minimum else ""))

    def committed_lib(self, corner, minimum=False):
        return self.root / LIB.format(corner=corner + ("_min" if minimum else ""))

    def extracted(self, cell):
        return self.build / "extracted" / f"{full_name(cell)}.spice"
