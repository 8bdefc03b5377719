"""Block assembly of groups"""

import math
from dataclasses import dataclass

import klayout.db as db

from pilaster import tech
from pilaster.route import Track

LINE_WIDTH = 0.4
LINE_SPACE = 0.4
PORT_LENGTH = 1.0

# Draw a pad's length on twice the kit's grid, so that its centred edges stay on the grid
GRID = 0.01

# Space two met3 climbing pads far enough apart for met3 spacing
CLIMB_PITCH = 0.8


@dataclass
class Part:
    """One group placed in a block, with its met2 tracks in the block's coordinates."""

    name: str
    box: tuple
    tracks: dict


def moved(box, dx, dy):
    return [round(box[0] + dx, 4), round(box[1] + dy, 4), round(box[2] + dx, 4), round(box[3] + dy, 4)]


class Assembly:
    """Groups copied into one block cell, with their placement records joined."""

    def __init__(self, cell):
        self.cell = cell
        self.parts = {}
        self.cell.placement.setdefault("groups", [])

    def place(self, part, x, y):
        """Copy a group cell with its lower left corner at x, y and return the placed part.

        Labels and pins stay behind, because the block labels only its own
        ports and a group's port names are local to the group.
        """
        left, bottom, right, top = part.bounding_box()
        dx, dy = x - left, y - bottom
        if part.name in self.parts:
            raise ValueError(f"the block already has a group {part.name}")

        # Copy every drawn shape
        skipped = {tech.layer(name) for name in tech.LAYERS if name.endswith(("_label", "_pin"))}
        shift = db.Trans(db.Vector(round(dx / self.cell.layout.dbu), round(dy / self.cell.layout.dbu)))
        for index in part.layout.layer_indexes():
            info = part.layout.get_info(index)
            if (info.layer, info.datatype) in skipped:
                continue
            target = self.cell.layout.layer(info.layer, info.datatype)
            for shape in part.top.shapes(index).each():
                if not shape.is_text():
                    self.cell.top.shapes(target).insert(shape, shift)

        # Move the placement record
        record = self.cell.placement
        for row in part.placement["rows"]:
            row = dict(row)
            row["y"] = round(row["y"] + dy, 4)
            row["devices"] = [dict(entry, x=round(entry["x"] + dx, 4)) for entry in row["devices"]]
            row["dummies"] = [dict(entry, x=round(entry["x"] + dx, 4)) for entry in row["dummies"]]
            record["rows"].append(row)
        for ring in part.placement["guard_rings"]:
            ring = dict(ring)
            for key in ("outer", "inner", "well"):
                if key in ring:
                    ring[key] = moved(ring[key], dx, dy)
            record["guard_rings"].append(ring)
        for well in part.placement.get("wells", []):
            record.setdefault("wells", []).append(dict(well, box=moved(well["box"], dx, dy)))
        box = moved((left, bottom, right, top), dx, dy)
        record["groups"].append({"name": part.name, "box": box})

        # Move the tracks
        tracks = {}
        for net, pieces in part.tracks.items():
            tracks[net] = [Track(net, t.y0 + dy, t.y1 + dy, t.x0 + dx, t.x1 + dx) for t in pieces]
        placed = Part(part.name, tuple(box), tracks)
        self.parts[part.name] = placed
        return placed


class Bus:
    """Vertical met3 lines, one a net, that join the met2 tracks of placed groups.

    Each track runs on in met2 to its net's line and meets it through a via2.
    """

    def __init__(self, x, nets, widths=None):
        widths = widths or {}
        self.lines = {}
        self.reach = {}
        left = x
        for net in nets:
            width = widths.get(net, LINE_WIDTH)
            self.lines[net] = (left, left + width)
            left += width + LINE_SPACE
        self.right = left - LINE_SPACE

    def center(self, net):
        x0, x1 = self.lines[net]
        return (x0 + x1) / 2

    def tap(self, canvas, track):
        """Run a track of a group left of the bus on to its net's line in met2 and drop a via2 there."""
        r = tech.rules()
        self.check(track)
        cut = r["via2.1a"]
        pad = cut + 2 * r["via2.5"]
        x = self.center(track.net)
        y = track.center_y
        canvas.box("met2", track.x1 - pad, track.y0, x + pad / 2, track.y1)
        canvas.box("met2", x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        canvas.box("via2", x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
        self.stretch(track.net, y - pad / 2, y + pad / 2)

    def tap_over(self, canvas, track, x):
        """Join a track of a group right of the bus to its net's line through met4.

        The track runs on in met2 to x, where a via2 and a via3 climb to a
        met4 strap that crosses the other lines to a via3 on its own. met2
        would short to the left groups' taps and met3 to the lines.
        """
        r = tech.rules()
        self.check(track)
        y = track.center_y
        line = self.center(track.net)
        cut2, cut3 = r["via2.1a"], r["via3.1a"]
        pad2 = cut2 + 2 * r["via2.5"]
        pad3 = cut3 + 2 * max(r["via3.4"], r["via3.5"])
        pad4 = cut3 + 2 * r["m4.3"]
        strap = r["m4.1"]

        # Run the track on and climb at x
        canvas.box("met2", x - pad2 / 2, track.y0, track.x0 + pad2, track.y1)
        canvas.box("met2", x - pad2 / 2, y - pad2 / 2, x + pad2 / 2, y + pad2 / 2)
        canvas.box("via2", x - cut2 / 2, y - cut2 / 2, x + cut2 / 2, y + cut2 / 2)
        tall = max(pad3, math.ceil(r["m3.6"] / pad3 / GRID) * GRID)
        canvas.box("met3", x - pad3 / 2, y - tall / 2, x + pad3 / 2, y + tall / 2)
        for center in (x, line):
            canvas.box("via3", center - cut3 / 2, y - cut3 / 2, center + cut3 / 2, y + cut3 / 2)
            canvas.box("met4", center - pad4 / 2, y - pad4 / 2, center + pad4 / 2, y + pad4 / 2)

        # Cross the other lines in a met4 strap of the least width, because neighbouring gate tracks sit close
        canvas.box("met4", line, y - strap / 2, x, y + strap / 2)
        self.stretch(track.net, y - pad4 / 2, y + pad4 / 2)

    def check(self, track):
        if track.net not in self.lines:
            raise ValueError(f"the bus has no line for {track.net}")

    def stretch(self, net, low, high):
        old = self.reach.get(net, (low, high))
        self.reach[net] = (min(old[0], low), max(old[1], high))

    def reach_to(self, net, y):
        """Stretch a net's line to y."""
        self.stretch(net, y, y)

    def draw(self, canvas):
        """Draw every line over the span of its taps, at least as long as met3's least area needs."""
        r = tech.rules()
        for net, (x0, x1) in self.lines.items():
            if net not in self.reach:
                raise ValueError(f"the bus line {net} has no tap")
            low, high = self.reach[net]
            short = math.ceil(r["m3.6"] / (x1 - x0) / GRID) * GRID - (high - low)
            if short > 0:
                low, high = low - short / 2, high + short / 2
            canvas.box("met3", x0, low, x1, high)


def label_port(canvas, layer, net, box):
    """Draw a pin box and its label on one metal."""
    canvas.box(f"{layer}_pin", *box)
    canvas.label(f"{layer}_label", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def columns(cell, left, right, nets, top=(), bottom=(), side=(), widths=None, gap=1.5, start=0.0, reserved=None,
            taps=()):
    """Stack groups in two columns with a bus between them and return the assembly and the bus.

    left and right list group cells from the bottom up. Every track of a
    net in nets meets that net's line. The lines of the nets in top and
    bottom run on to the block's top or bottom edge, where the block's
    port pins sit. The line of a net in side turns at the bottom and runs
    under the right column to the right edge, so it must be the last line.
    The left column starts at y = start, leaving the box reserved below it
    to the caller, whose own met2 tracks in taps meet the bus from the left.
    """
    if any(net != nets[-1] for net in side) or len(side) > 1:
        raise ValueError("only the last bus line can turn to the right edge")
    assembly = Assembly(cell)

    # Stack the left column
    y = start
    for part in left:
        placed = assembly.place(part, 0.0, y)
        y = placed.box[3] + gap
    boxes = [part.box for part in assembly.parts.values()] + ([reserved] if reserved else [])
    edge = max(box[2] for box in boxes)

    # Open the bus right of the left column
    bus = Bus(edge + gap, nets, widths)

    # Stack the right column beyond two climbing places
    climb = bus.right + gap + CLIMB_PITCH / 2
    y = 0.0
    for part in right:
        placed = assembly.place(part, climb + CLIMB_PITCH + gap, y)
        y = placed.box[3] + gap

    # Tap every track of a bus net, climbing neighbouring tracks of a right group at alternate places
    for part in assembly.parts.values():
        tapped = sorted((track for net, pieces in part.tracks.items() if net in bus.lines for track in pieces),
                        key=lambda track: track.y0)
        for index, track in enumerate(tapped):
            if part.box[0] < bus.right:
                bus.tap(cell.canvas, track)
            else:
                bus.tap_over(cell.canvas, track, climb + (index % 2) * CLIMB_PITCH)
    for track in taps:
        bus.tap(cell.canvas, track)

    # Run the port lines to the edges
    boxes = [part.box for part in assembly.parts.values()] + ([reserved] if reserved else [])
    low = min(box[1] for box in boxes) - gap
    high = max(box[3] for box in boxes) + gap
    for net in bottom + side:
        bus.reach_to(net, low)
    for net in top:
        bus.reach_to(net, high)
    bus.draw(cell.canvas)
    for net in bottom:
        x0, x1 = bus.lines[net]
        label_port(cell.canvas, "met3", net, (x0, low, x1, low + PORT_LENGTH))
    for net in top:
        x0, x1 = bus.lines[net]
        label_port(cell.canvas, "met3", net, (x0, high - PORT_LENGTH, x1, high))
    edge = max(part.box[2] for part in assembly.parts.values())
    for net in side:
        x0, x1 = bus.lines[net]
        cell.canvas.box("met3", x0, low, edge, low + x1 - x0)
        label_port(cell.canvas, "met3", net, (edge - PORT_LENGTH, low, edge, low + x1 - x0))
    return assembly, bus
