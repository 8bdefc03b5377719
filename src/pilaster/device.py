"""MOS device geometry and netlist line"""

import math
from dataclasses import dataclass

import klayout.db as db

from pilaster import tech

MODELS = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
}

GRID = 0.005


def snap(value):
    """Round up to the manufacturing grid."""
    return math.ceil(round(value / GRID, 6)) * GRID


def fit(span, size, space):
    """Return how many cuts of one size fit in a span."""
    return max(1, int(math.floor(round((span + space) / (size + space), 6))))


class Canvas:
    """A cell with layer lookup, drawn in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        number, datatype = tech.LAYERS[name]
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
class Mos:
    """One MOS transistor of the package's own geometry."""

    kind: str
    w: float
    l: float
    fingers: int = 1

    def __post_init__(self):
        if self.kind not in MODELS:
            raise ValueError(f"unknown device {self.kind}")
        if self.kind != "nfet_01v8":
            raise NotImplementedError(f"{self.kind} has no geometry yet")
        if self.w < 0.42 or self.l < 0.15 or self.fingers < 1:
            raise ValueError(f"{self.kind} W {self.w} L {self.l} has no model bin")

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def finger_width(self):
        return self.w / self.fingers

    @property
    def contact_length(self):
        """Diffusion from a gate edge to the outer edge of its contact."""
        r = tech.rules()
        return snap(r["licon.11"] + r["licon.1"] + r["licon.5c"])

    @property
    def width(self):
        """Diffusion length along the row."""
        return self.fingers * self.l + (self.fingers + 1) * self.contact_length

    def netlist_line(self, name, drain, gate, source, bulk):
        """Return the SPICE line of this device."""
        w = self.w
        sd = self.contact_length
        area = round(w * sd, 6)
        perimeter = round(2 * (w + sd), 6)
        return (f"X{name} {drain} {gate} {source} {bulk} {self.model} "
                f"l={self.l:g} w={w:g} nf={self.fingers} "
                f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} "
                f"nrd={round(sd / w, 6):g} nrs={round(sd / w, 6):g} sa=0 sb=0 sd=0")

    def draw(self, canvas, x, y, gate_contact=True):
        """Draw the device with its first gate's lower left corner at x, y.

        Return the source, drain and gate terminals: the li strips of the
        diffusion contacts and the li pad of the gate contact.
        """
        if self.fingers != 1:
            raise NotImplementedError("one finger only")
        r = tech.rules()
        w, l = self.w, self.l
        sd = self.contact_length
        cut = r["licon.1"]

        # Draw diffusion, implant and gate
        canvas.box("diff", x - sd, y, x + l + sd, y + w)
        canvas.box("nsdm", x - sd - r["psd.5a"], y - r["psd.5a"], x + l + sd + r["psd.5a"], y + w + r["psd.5a"])
        head = self.gate_head
        canvas.box("poly", x, y - r["poly.8"], x + l, y + w + head)

        # Contact source and drain
        terminals = []
        count = fit(w - 2 * r["licon.5c"], cut, r["licon.2"])
        span = count * cut + (count - 1) * r["licon.2"]
        start = y + snap((w - span) / 2 - GRID / 2)
        for left in (x - sd + r["licon.5c"], x + l + sd - r["licon.5c"] - cut):
            for index in range(count):
                bottom = start + index * (cut + r["licon.2"])
                canvas.box("licon", left, bottom, left + cut, bottom + cut)
            strip = (left, start - r["li.5"], left + cut, start + span + r["li.5"])
            canvas.box("li", *strip)
            terminals.append(Terminal(*strip))

        # Contact the gate above the diffusion
        bottom = y + w + r["licon.14"]
        count = fit(l - 2 * r["licon.8a"], cut, r["licon.2"])
        span = count * cut + (count - 1) * r["licon.2"]
        left = x + snap((l - span) / 2 - GRID / 2)
        for index in range(count):
            x0 = left + index * (cut + r["licon.2"])
            canvas.box("licon", x0, bottom, x0 + cut, bottom + cut)
        margin = r["npc.grow"]
        canvas.box("npc", left - margin, bottom - margin, left + span + margin, bottom + cut + margin)
        pad = Terminal(left - r["li.5"], bottom, left + span + r["li.5"], bottom + cut)
        canvas.box("li", pad.x0, pad.y0, pad.x1, pad.y1)
        source, drain = terminals
        return source, drain, pad

    @property
    def gate_head(self):
        """Poly above the diffusion that holds the gate contacts."""
        r = tech.rules()
        return snap(r["licon.14"] + r["licon.1"] + r["licon.8a"])

    @property
    def height(self):
        """Extent from the bottom poly end to the top of the gate head."""
        return tech.rule("poly.8") + self.w + self.gate_head
