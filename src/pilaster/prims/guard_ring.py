"""Guard ring"""

from dataclasses import dataclass

from pilaster import tech
from pilaster.device import Terminal, cuts
from pilaster.route import contact_column


@dataclass
class GuardRing:
    """A closed p+ tap ring with li on top, tied to one net."""

    net: str = "VSS"
    kind: str = "p"

    def __post_init__(self):
        if self.kind != "p":
            raise NotImplementedError("only the p+ ring around nfets is drawn yet")

    @property
    def width(self):
        r = tech.rules()
        return r["licon.1"] + 2 * r["licon.7"]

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
        implant = r["psd.5a"]
        for side in sides:
            canvas.box("tap", *side)
            canvas.box("li", *side)
        canvas.box("psdm", outer[0] - implant, outer[1] - implant, outer[2] + implant, y0 + implant)
        canvas.box("psdm", outer[0] - implant, y1 - implant, outer[2] + implant, outer[3] + implant)
        canvas.box("psdm", outer[0] - implant, y0, x0 + implant, y1)
        canvas.box("psdm", x1 - implant, y0, outer[2] + implant, y1)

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
        return {"kind": self.kind, "net": self.net, "outer": [round(v, 4) for v in outer],
                "inner": [round(v, 4) for v in inner]}
