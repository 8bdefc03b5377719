"""Guard ring"""

from dataclasses import dataclass

from pilaster import tech
from pilaster.device import Terminal, cuts
from pilaster.route import contact_column


# Tap implant of each ring kind, with the rule that sets its enclosure of the tap
IMPLANTS = {"p": ("psdm", "psd.5a"), "n": ("nsdm", "nsd.5a")}


@dataclass
class GuardRing:
    """A closed tap ring with li on top, tied to one net.

    A p ring is p+ tap in the substrate around nfets. An n ring is n+ tap
    around pfets, inside an n-well that covers the ring and everything in it.
    """

    net: str = "VSS"
    kind: str = "p"

    def __post_init__(self):
        if self.kind not in IMPLANTS:
            raise ValueError(f"a guard ring is p or n, not {self.kind}")

    @property
    def width(self):
        r = tech.rules()
        return r["licon.1"] + 2 * r["licon.7"]

    def well(self, outer):
        """Return the n-well box of an n ring, or None for a p ring."""
        if self.kind != "n":
            return None
        enclosure = tech.rule("diff/tap.10")
        return (outer[0] - enclosure, outer[1] - enclosure, outer[2] + enclosure, outer[3] + enclosure)

    def place(self, canvas, inner):
        """Draw the ring around the box inner and return its outer box."""
        r = tech.rules()
        x0, y0, x1, y1 = inner
        width = self.width
        outer = (x0 - width, y0 - width, x1 + width, y1 + width)
        sides = [
            (outer[0], outer[1], outer[2], y0),
            (outer[0], y1, outer[2], outer[3]),
            (outer[0], y0, x0, y1),
            (x1, y0, outer[2], y1),
        ]
        layer, rule = IMPLANTS[self.kind]
        implant = r[rule]
        for side in sides:
            canvas.box("tap", *side)
            canvas.box("li", *side)
        canvas.box(layer, outer[0] - implant, outer[1] - implant, outer[2] + implant, y0 + implant)
        canvas.box(layer, outer[0] - implant, y1 - implant, outer[2] + implant, outer[3] + implant)
        canvas.box(layer, outer[0] - implant, y0, x0 + implant, y1)
        canvas.box(layer, x1 - implant, y0, outer[2] + implant, y1)

        # Cover an n ring and its inside with the n-well
        well = self.well(outer)
        if well:
            canvas.box("nwell", *well)

        # Contact the tap all round
        cut = r["licon.1"]
        space = 2 * r["licon.2"]
        for ax0, ay0, ax1, ay1 in sides:
            horizontal = (ax1 - ax0) > (ay1 - ay0)
            length = (ax1 - ax0) if horizontal else (ay1 - ay0)
            start = ax0 if horizontal else ay0
            for offset in cuts(start, length, cut, space, margin=r["licon.7"]):
                if horizontal:
                    cy = (ay0 + ay1) / 2 - cut / 2
                    canvas.box("licon", offset, cy, offset + cut, cy + cut)
                else:
                    cx = (ax0 + ax1) / 2 - cut / 2
                    canvas.box("licon", cx, offset, cx + cut, offset + cut)
        return outer

    def strap(self, canvas, outer, inner):
        """Cover the left and right sides with met1 and return the left strap."""
        straps = []
        for x0, x1 in ((outer[0], inner[0]), (inner[2], outer[2])):
            terminal = Terminal(x0, inner[1], x1, inner[3])
            straps.append(contact_column(canvas, terminal, x1 - x0))
        return straps

    def record(self, outer, inner):
        record = {"kind": self.kind, "net": self.net, "outer": [round(v, 4) for v in outer],
                  "inner": [round(v, 4) for v in inner]}
        well = self.well(outer)
        if well:
            record["well"] = [round(v, 4) for v in well]
        return record
