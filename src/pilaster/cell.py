"""Built cell with its views"""

import json
from pathlib import Path

import klayout.db as db

from pilaster.device import Canvas
from pilaster.spice import subcircuit


class Cell:
    """A cell with one schematic, one layout and one placement record."""

    def __init__(self, name, ports, title):
        self.name = name
        self.ports = list(ports)
        self.title = title
        self.devices = []
        self.subcells = []
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.canvas = Canvas(self.layout, self.top)
        self.placement = {"cell": name, "rows": [], "guard_rings": []}

    def add_device(self, line):
        self.devices.append(line)

    def spice(self):
        """Return the subcircuits of the subcells, then this cell's."""
        text = "".join(subcell.spice() + "\n" for subcell in self.subcells)
        return text + subcircuit(self.name, self.ports, self.devices, title=self.title)

    def write_spice(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.spice())
        return path

    def write_gds(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path

    def write_placement(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.placement, indent=2) + "\n")
        return path

    def bounding_box(self):
        box = self.top.dbbox()
        return box.left, box.bottom, box.right, box.top
