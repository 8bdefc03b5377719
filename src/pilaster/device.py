"""MOS device geometry and netlist line"""

import math
from dataclasses import dataclass

import klayout.db as db

from pilaster import tech

MODELS = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
}

# Source and drain implant of each device, with the rule that sets its enclosure of the diffusion
IMPLANTS = {
    "nfet_01v8": ("nsdm", "psd.5a"),
    "pfet_01v8": ("psdm", "nsd.5a"),
}

GRID = 0.005


def snap(value):
    """Round up to the manufacturing grid."""
    return math.ceil(round(value / GRID, 6)) * GRID


def cuts(start, length, size, space, margin=0.0):
    """Return the lower edge of every cut that fits, centred in a span."""
    count = max(1, int(math.floor(round((length - 2 * margin + space) / (size + space), 6))))
    span = count * size + (count - 1) * space
    first = start + snap((length - span) / 2 - GRID / 2)
    return [first + index * (size + space) for index in range(count)]


class Canvas:
    """A cell with layer lookup, drawn in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        number, datatype = tech.layer(name)
        return self.layout.layer(number, datatype)

    def box(self, name, x0, y0, x1, y1):
        shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layer(name)).insert(shape)
        return shape

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


@dataclass(frozen=True)
class Terminal:
    """A contact strip of a placed device, in um."""

    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def center_x(self):
        return (self.x0 + self.x1) / 2


@dataclass(frozen=True)
class Drawn:
    """The terminals of a drawn device, left to right."""

    sources: list
    drains: list
    gate: Terminal


@dataclass(frozen=True)
class Mos:
    """One MOS transistor of the package's own geometry, W the total of its fingers."""

    kind: str
    w: float
    l: float
    fingers: int = 1

    def __post_init__(self):
        if self.kind not in MODELS:
            raise ValueError(f"unknown device {self.kind}")
        if not (math.isfinite(self.w) and math.isfinite(self.l)):
            raise ValueError(f"{self.kind} W {self.w} L {self.l} is not a finite size")
        if self.fingers < 1:
            raise ValueError(f"{self.kind} needs at least one finger, not {self.fingers}")

        # Compare the sizes with the kit's minimum transistor width and poly width
        minimum_width = tech.rule("diff/tap.2")
        minimum_length = tech.rule("poly.1a")
        if round(self.w / self.fingers, 6) < minimum_width:
            raise ValueError(f"{self.kind} W {self.w / self.fingers:g} um per finger is below the kit's minimum "
                             f"of {minimum_width:g} um (diff/tap.2)")
        if round(self.l, 6) < minimum_length:
            raise ValueError(f"{self.kind} L {self.l:g} um is below the kit's minimum of {minimum_length:g} um (poly.1a)")

        # Check the finger sizes lie on the grid
        for label, size in (("W per finger", self.w / self.fingers), ("L", self.l)):
            if abs(size / GRID - round(size / GRID)) > 1e-6:
                raise ValueError(f"{self.kind} {label} {size:g} um is off the {GRID} um grid")

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def implant(self):
        """Implant layer of the source and drain."""
        return IMPLANTS[self.kind][0]

    @property
    def implant_enclosure(self):
        """Implant beyond the diffusion on every side."""
        return tech.rule(IMPLANTS[self.kind][1])

    @property
    def poly_contact_space(self):
        """Space from the diffusion to the gate contacts, larger for p+ diffusion."""
        r = tech.rules()
        if self.kind == "pfet_01v8":
            return max(r["licon.14"], r["licon.9 + psdm.5a"])
        return r["licon.14"]

    @property
    def in_well(self):
        """True for a device that needs an n-well around it."""
        return self.kind == "pfet_01v8"

    @property
    def finger_width(self):
        return self.w / self.fingers

    @property
    def contact_length(self):
        """Diffusion from a gate edge to the outer edge of an end contact."""
        r = tech.rules()
        return snap(r["licon.11"] + r["licon.1"] + r["licon.5c"])

    @property
    def inner_length(self):
        """Diffusion between two gates that holds one contact column."""
        r = tech.rules()
        return snap(2 * r["licon.11"] + r["licon.1"])

    @property
    def width(self):
        """Diffusion length along the row."""
        return self.fingers * self.l + (self.fingers - 1) * self.inner_length + 2 * self.contact_length

    def columns(self):
        """Return the diffusion length of each contact column, left to right."""
        return [self.contact_length] + [self.inner_length] * (self.fingers - 1) + [self.contact_length]

    def sides(self):
        """Return the summed diffusion length and the column count of the source and drain sides."""
        total = {"s": 0.0, "d": 0.0}
        count = {"s": 0, "d": 0}
        for index, length in enumerate(self.columns()):
            side = "s" if index % 2 == 0 else "d"
            total[side] += length
            count[side] += 1
        return total, count

    def netlist_line(self, name, drain, gate, source, bulk, parameters=None):
        """Return the SPICE line of this device.

        parameters maps w or l to the name of a netlist parameter that takes
        the place of that size. The areas, perimeters and square counts then
        become expressions of it, so that alterparam can change the size.
        """
        if parameters:
            return self._parametric_line(name, drain, gate, source, bulk, parameters)
        finger = self.finger_width
        total, count = self.sides()
        area = {side: finger * total[side] for side in total}
        perimeter = {side: 2 * (total[side] + count[side] * finger) for side in total}
        return (f"X{name} {drain} {gate} {source} {bulk} {self.model} "
                f"l={self.l:g} w={self.w:g} nf={self.fingers} "
                f"ad={round(area['d'], 6):g} as={round(area['s'], 6):g} "
                f"pd={round(perimeter['d'], 6):g} ps={round(perimeter['s'], 6):g} "
                f"nrd={round(self.contact_length / finger, 6):g} nrs={round(self.contact_length / finger, 6):g} "
                f"sa=0 sb=0 sd=0")

    def _parametric_line(self, name, drain, gate, source, bulk, parameters):
        """Return the SPICE line with parameters in place of W or L."""
        unknown = set(parameters) - {"w", "l"}
        if unknown:
            raise ValueError(f"only w and l can be parameters, not {', '.join(sorted(unknown))}")
        width = parameters.get("w", f"{self.w:g}")
        length = parameters.get("l", f"{self.l:g}")
        finger = f"({width}/{self.fingers})"
        total, count = self.sides()
        area = {side: f"{{{finger}*{round(total[side], 6):g}}}" for side in total}
        perimeter = {side: f"{{2*({round(total[side], 6):g}+{count[side]}*{finger})}}" for side in total}
        squares = f"{{{self.contact_length:g}/{finger}}}"
        return (f"X{name} {drain} {gate} {source} {bulk} {self.model} "
                f"l={{{length}}} w={{{width}}} nf={self.fingers} "
                f"ad={area['d']} as={area['s']} pd={perimeter['d']} ps={perimeter['s']} "
                f"nrd={squares} nrs={squares} sa=0 sb=0 sd=0")

    def gate_x(self, x):
        """Return the left edge of every gate of a device placed at x."""
        return [x + index * (self.l + self.inner_length) for index in range(self.fingers)]

    def draw(self, canvas, x, y):
        """Draw the device with its first gate's lower left corner at x, y.

        Return the li strips of the source and drain contact columns and the
        li pad of the gate contacts, which sit on a poly bar above the diffusion.
        A pfet is drawn without its n-well, which the guard ring or the caller
        draws around the whole group.
        """
        r = tech.rules()
        w, l = self.finger_width, self.l
        cut = r["licon.1"]
        gates = self.gate_x(x)
        left_edge = x - self.contact_length
        right_edge = gates[-1] + l + self.contact_length

        # Draw diffusion, implant and gates
        canvas.box("diff", left_edge, y, right_edge, y + w)
        implant = self.implant_enclosure
        canvas.box(self.implant, left_edge - implant, y - implant, right_edge + implant, y + w + implant)
        for gate in gates:
            canvas.box("poly", gate, y - r["poly.8"], gate + l, y + w + self.gate_head)

        # Join the gates in a bar wide enough to hold a contact
        center = (gates[0] + gates[-1] + l) / 2
        half = max((gates[-1] + l - gates[0]) / 2, cut / 2 + r["licon.8"])
        bar = (center - half, y + w + self.poly_contact_space - r["licon.8a"], center + half, y + w + self.gate_head)
        canvas.box("poly", *bar)

        # Contact every source and drain column
        rows = cuts(y, w, cut, r["licon.2"], margin=r["licon.5c"])
        lefts = [left_edge + r["licon.5c"]]
        lefts += [gate + l + r["licon.11"] for gate in gates[:-1]]
        lefts += [right_edge - r["licon.5c"] - cut]
        strips = []
        for left in lefts:
            for bottom in rows:
                canvas.box("licon", left, bottom, left + cut, bottom + cut)
            strip = Terminal(left, rows[0] - r["li.5"], left + cut, rows[-1] + cut + r["li.5"])
            canvas.box("li", strip.x0, strip.y0, strip.x1, strip.y1)
            strips.append(strip)

        # Contact the gate bar
        bottom = y + w + self.poly_contact_space
        columns = cuts(bar[0], bar[2] - bar[0], cut, r["licon.2"], margin=r["licon.8a"])
        for x0 in columns:
            canvas.box("licon", x0, bottom, x0 + cut, bottom + cut)
        left, right = columns[0], columns[-1] + cut
        margin = r["npc.grow"]
        canvas.box("npc", left - margin, bottom - margin, right + margin, bottom + cut + margin)
        pad = Terminal(left - r["li.5"], bottom, right + r["li.5"], bottom + cut)
        canvas.box("li", pad.x0, pad.y0, pad.x1, pad.y1)
        return Drawn(strips[0::2], strips[1::2], pad)

    @property
    def gate_head(self):
        """Poly above the diffusion that holds the gate contacts."""
        r = tech.rules()
        return snap(self.poly_contact_space + r["licon.1"] + r["licon.8a"])
