"""MOS ladder row"""

from dataclasses import dataclass, field

from pilaster.device import Mos


@dataclass
class Placed:
    """One device of a row with its terminals."""

    name: str
    x: float
    sources: list
    drains: list
    gate: object
    role: str


@dataclass
class LadderRow:
    """Units of one size and orientation at one pitch, in one row.

    Each entry of devices is (name, left net, gate net, right net). The left
    net is the source side and the right net the drain side of every unit.
    """

    unit: Mos
    devices: list
    gap: float = 0.6
    placed: list = field(default_factory=list)
    y: float = 0.0

    @property
    def pitch(self):
        return self.unit.width + self.gap

    def slots(self, dummies):
        """Return the x of every slot, dummies included."""
        count = len(self.devices) + 2 * dummies
        return [index * self.pitch for index in range(count)]

    def place(self, canvas, x, y, dummies):
        """Draw every unit, leaving one slot for a dummy at each end."""

        # Place units at one pitch
        self.y = y
        self.placed = []
        for index, (name, _left, _gate, _right) in enumerate(self.devices):
            gate_x = x + (index + dummies) * self.pitch
            drawn = self.unit.draw(canvas, gate_x, y)
            self.placed.append(Placed(name, gate_x, drawn.sources, drawn.drains, drawn.gate, "matched"))

        # Merge the implant over every slot, because the gaps between units are narrower than implant spacing
        enclosure = self.unit.implant_enclosure
        slots = self.slots(dummies)
        sd = self.unit.contact_length
        canvas.box(self.unit.implant, x + slots[0] - sd - enclosure, y - enclosure,
                   x + slots[-1] + self.unit.l + sd + enclosure, y + self.unit.w + enclosure)
        return self.placed

    def netlist(self, bulk):
        """Return the SPICE lines of the matched units."""
        return [self.unit.netlist_line(name, right, gate, left, bulk)
                for name, left, gate, right in self.devices]

    def record(self, name, dummies):
        """Return the placement record of this row."""
        return {
            "name": name,
            "unit": {"kind": self.unit.kind, "w": self.unit.w, "l": self.unit.l, "fingers": self.unit.fingers},
            "pitch": round(self.pitch, 4),
            "y": round(self.y, 4),
            "orientation": "R0",
            "devices": [{"name": p.name, "x": round(p.x, 4), "role": p.role} for p in self.placed],
            "dummies": [{"name": d.name, "x": round(d.x, 4), "role": d.role} for d in dummies],
        }
