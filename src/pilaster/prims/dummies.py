"""End dummies"""

from dataclasses import dataclass

from pilaster.device import Mos
from pilaster.prims.ladder import Placed


@dataclass
class EndDummies:
    """One unit at each end of a matched row, every terminal tied to the bulk net."""

    unit: Mos
    net: str = "VSS"

    def place(self, canvas, row, x, y):
        """Draw a dummy in the first and last slot of a row."""
        slots = row.slots(1)
        placed = []
        for name, slot in (("DUMMY_LEFT", slots[0]), ("DUMMY_RIGHT", slots[-1])):
            drawn = self.unit.draw(canvas, x + slot, y)
            placed.append(Placed(name, x + slot, drawn.sources, drawn.drains, drawn.gate, "dummy"))
        return placed

    def tie(self, canvas, placed, bottom, top):
        """Run li from every dummy terminal to the ring's li at bottom and top."""
        for dummy in placed:
            for terminal in dummy.sources + dummy.drains:
                canvas.box("li", terminal.x0, bottom, terminal.x1, terminal.y1)
            gate = dummy.gate
            canvas.box("li", gate.x0, gate.y0, gate.x1, top)

    def netlist(self, placed, bulk):
        return [self.unit.netlist_line(d.name, self.net, self.net, self.net, bulk) for d in placed]
