"""Matched row geometry check"""

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from pilaster import tech
from pilaster.prims import shield as shields

# Largest error of a dummy's pitch, in um, far below the grid and above the rounding of the record
TOLERANCE = 0.0001

# A ring counts as contacted along every side when each of its four sides
# carries licon that lies wholly on the ring's tap and under li, and no
# stretch longer than this, in um, along the side's edge of the ring's hole is
# without one. The package's ring puts contacts at the minimum pitch, so one
# missing contact already leaves a longer stretch.
LONGEST_BARE_STRETCH = 0.5

GDS_HEADER = b"\x00\x06\x00\x02"
LAYERS = ("diff", "tap", "poly", "licon", "li", "nsdm", "psdm", "nwell")
METALS = shields.STACK
OPPOSITE = {"p": "n", "n": "p"}
SIDES = ("bottom", "top", "left", "right")

# Diffusion type of each device the package draws
DIFFUSIONS = {"nfet_01v8": "n", "pfet_01v8": "p"}
RING_NAMES = {"p": "a p ring", "n": "an n ring"}

# Orientations that keep a row horizontal, with the side of the diffusion
# that the gate head of a unit drawn in them sits on. The check refuses the
# others because it reads every row as horizontal.
ORIENTATIONS = {"R0": "above", "MY": "above", "R180": "below", "MX": "below"}


class GeometryError(Exception):
    """An input that the check cannot judge."""


@dataclass
class Entry:
    """One device or dummy of the record, found in the drawing or not."""

    name: str
    x: float
    role: str
    island: object = None
    edge: int = None


@dataclass
class Row:
    """One recorded row, lengths in um."""

    name: str
    kind: str
    unit: tuple
    finger_width: float
    pitch: float
    y: float
    devices: list
    dummies: list
    group: str = None
    orientation: str = None


@dataclass
class Ring:
    """One recorded guard ring, boxes in um."""

    kind: str
    net: str
    outer: list
    inner: list
    well: list = None

    @property
    def label(self):
        return f"guard ring {self.kind} {self.net}"


@dataclass
class Well:
    """One recorded n-well drawn without a ring, box in um."""

    net: str
    box: list

    @property
    def label(self):
        return f"n-well {self.net}"


@dataclass
class Group:
    """The rows of one matched group, which share one unit and orientation."""

    name: str
    rows: list

    @property
    def label(self):
        return f"group {self.name}" if self.rows[0].group else f"row {self.rows[0].name}"

    @property
    def orientation(self):
        return self.rows[0].orientation


@dataclass
class Shield:
    """One recorded shielded route, lengths in um."""

    net: str
    shield: str
    metal: str
    plate: str
    width: float
    space: float
    path: list
    openings: list

    @property
    def label(self):
        return f"shield of {self.net}"


@dataclass
class Record:
    """The rows, groups, guard rings, n-wells and shielded routes recorded for one cell."""

    cell: str
    rows: list
    rings: list
    wells: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    shields: list = field(default_factory=list)


@dataclass
class Report:
    """The findings of one cell and what was judged."""

    record: Record
    findings: list = field(default_factory=list)

    def add(self, text):
        self.findings.append(f"{self.record.cell}: {text}")

    def summary(self):
        rows = self.record.rows
        counts = []
        if rows or self.record.rings or not self.record.shields:
            counts += [
                (len(rows), "row"),
                (sum(len(row.devices) for row in rows), "device"),
                (sum(len(row.dummies) for row in rows), "dummy"),
                (len(self.record.rings), "guard ring"),
            ]
        if self.record.wells:
            counts.append((len(self.record.wells), "n-well"))
        if self.record.shields:
            counts.append((len(self.record.shields), "shielded route"))
        words = [f"{count} {name if count == 1 else plural(name)}" for count, name in counts]
        listed = f"{', '.join(words[:-1])} and {words[-1]}" if len(words) > 1 else words[0]
        return f"{self.record.cell}: checked {listed}"


def plural(name):
    return name[:-1] + "ies" if name.endswith("y") else name + "s"


class RecordReader:
    """Typed access to the keys of a placement record."""

    def __init__(self, path):
        self.path = path

    def value(self, mapping, key, where):
        if not isinstance(mapping, dict) and not where:
            raise GeometryError(f"placement record {self.path} is not a JSON object")
        if not isinstance(mapping, dict):
            raise GeometryError(f"placement record {self.path} gives {where[:-1]} as {mapping!r}, not an object")
        if key not in mapping:
            raise GeometryError(f"placement record {self.path} lacks {where}{key}")
        return mapping[key]

    def number(self, mapping, key, where):
        return self.checked_number(self.value(mapping, key, where), f"{where}{key}")

    def checked_number(self, value, where):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise GeometryError(f"placement record {self.path} gives {where} as {value!r}, not a number")
        return float(value)

    def text(self, mapping, key, where):
        value = self.value(mapping, key, where)
        if not isinstance(value, str) or not value:
            raise GeometryError(f"placement record {self.path} gives {where}{key} as {value!r}, not a name")
        return value

    def choice(self, mapping, key, where, choices):
        value = self.value(mapping, key, where)
        if not isinstance(value, str) or value not in choices:
            listed = ", ".join(choices[:-1]) + " or " + choices[-1]
            raise GeometryError(f"placement record {self.path} gives {where}{key} as {value!r}, not {listed}")
        return value

    def items(self, mapping, key, where):
        value = self.value(mapping, key, where)
        if not isinstance(value, list):
            raise GeometryError(f"placement record {self.path} gives {where}{key} as {value!r}, not a list")
        return value

    def numbers(self, value, where, count):
        if not isinstance(value, list) or len(value) != count:
            raise GeometryError(f"placement record {self.path} gives {where} as {value!r}, not {count} numbers")
        return [self.checked_number(item, f"{where}[{index}]") for index, item in enumerate(value)]

    def box(self, mapping, key, where):
        value = self.items(mapping, key, where)
        if len(value) != 4:
            raise GeometryError(f"placement record {self.path} gives {where}{key} as {value!r}, not four numbers")
        corners = [self.checked_number(item, f"{where}{key}[{index}]") for index, item in enumerate(value)]
        if corners[0] >= corners[2] or corners[1] >= corners[3]:
            raise GeometryError(f"placement record {self.path} gives {where}{key} as {value!r}, not a box")
        return corners

    def entries(self, mapping, key, where, role):
        entries = []
        for index, item in enumerate(self.items(mapping, key, where)):
            place = f"{where}{key}[{index}]."
            entries.append(Entry(self.text(item, "name", place), self.number(item, "x", place), role))
        return entries


def read_record(path):
    """Return the rows and guard rings of a placement record."""
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"no placement record at {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise GeometryError(f"placement record {path} is empty")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise GeometryError(f"placement record {path} is not JSON, {error.msg} at line {error.lineno}") from None
    reader = RecordReader(path)

    # Read every row
    rows = []
    for index, item in enumerate(reader.items(data, "rows", "")):
        where = f"rows[{index}]."
        unit = reader.value(item, "unit", where)
        kind = reader.choice(unit, "kind", f"{where}unit.", tuple(DIFFUSIONS))
        width = reader.number(unit, "w", f"{where}unit.")
        length = reader.number(unit, "l", f"{where}unit.")
        fingers = reader.number(unit, "fingers", f"{where}unit.")
        if fingers < 1 or fingers != round(fingers):
            raise GeometryError(f"placement record {path} gives {where}unit.fingers as {fingers:g}, not a count")
        row = Row(
            name=reader.text(item, "name", where),
            kind=kind,
            unit=(kind, width, length, fingers),
            finger_width=width / fingers,
            pitch=reader.number(item, "pitch", where),
            y=reader.number(item, "y", where),
            devices=reader.entries(item, "devices", where, "device"),
            dummies=reader.entries(item, "dummies", where, "dummy"),
        )

        # Read the optional group and orientation
        if "group" in item:
            row.group = reader.text(item, "group", where)
        if "orientation" in item:
            row.orientation = reader.choice(item, "orientation", where, tuple(ORIENTATIONS))
        if not row.devices:
            raise GeometryError(f"placement record {path} lists no devices in {where}devices")
        if row.pitch <= 0 or row.finger_width <= 0:
            raise GeometryError(f"placement record {path} gives {where} a pitch or unit width that is not positive")
        rows.append(row)

    # Read every guard ring
    rings = []
    for index, item in enumerate(reader.items(data, "guard_rings", "")):
        where = f"guard_rings[{index}]."
        kind = reader.text(item, "kind", where)
        if kind not in OPPOSITE:
            raise GeometryError(f"placement record {path} gives {where}kind as {kind!r}, not p or n")
        well = None
        if "well" in item:
            if kind != "n":
                raise GeometryError(f"placement record {path} gives {where}well for a p ring, which has no n-well")
            well = reader.box(item, "well", where)
        rings.append(Ring(kind, reader.text(item, "net", where),
                          reader.box(item, "outer", where), reader.box(item, "inner", where), well))

    # Read every n-well drawn without a ring
    wells = []
    for index, item in enumerate(reader.items(data, "wells", "") if "wells" in data else []):
        where = f"wells[{index}]."
        wells.append(Well(reader.text(item, "net", where), reader.box(item, "box", where)))

    # Read every shielded route
    routes = [read_shield(reader, item, f"shields[{index}].")
              for index, item in enumerate(reader.items(data, "shields", "") if "shields" in data else [])]

    # Gather the rows of each group, taking a row without a group as a group of its own
    groups = {}
    for index, row in enumerate(rows):
        key = ("group", row.group) if row.group else ("row", index)
        groups.setdefault(key, Group(row.group or row.name, [])).rows.append(row)
    for group in groups.values():
        if len({row.unit for row in group.rows}) > 1:
            raise GeometryError(f"placement record {path} gives the rows of group {group.name} different units")
        orientations = sorted({row.orientation or "none" for row in group.rows})
        if len(orientations) > 1:
            raise GeometryError(f"placement record {path} gives the rows of group {group.name} different "
                                f"orientations, {' and '.join(orientations)}")
    return Record(reader.text(data, "cell", ""), rows, rings, wells, list(groups.values()), routes)


def read_shield(reader, item, where):
    """Return one recorded shielded route, refusing a path that is no route."""
    path = reader.path
    metal = reader.choice(item, "metal", where, shields.ROUTE_METALS)
    below = shields.sizes(metal).plate
    plate = reader.text(item, "plate", where)
    if plate != below:
        raise GeometryError(f"placement record {path} gives {where}plate as {plate!r}, not {below}, "
                            f"the metal below {metal}")
    width = reader.number(item, "width", where)
    space = reader.number(item, "space", where)
    if width <= 0 or space <= 0:
        raise GeometryError(f"placement record {path} gives {where} a width or space that is not positive")

    # Join the segments into one path
    points = []
    segments = reader.items(item, "segments", where)
    if not segments:
        raise GeometryError(f"placement record {path} lists no segments in {where}segments")
    for index, segment in enumerate(segments):
        x0, y0, x1, y1 = reader.numbers(segment, f"{where}segments[{index}]", 4)
        if points and points[-1] != (x0, y0):
            raise GeometryError(f"placement record {path} gives {where}segments[{index}] starting at "
                                f"({x0:g}, {y0:g}), not where the segment before ends")
        points += [(x0, y0), (x1, y1)] if not points else [(x1, y1)]
    openings = [tuple(reader.numbers(point, f"{where}openings[{index}]", 2))
                for index, point in enumerate(reader.items(item, "openings", where))]

    # Refuse a diagonal, a turn back or an opening off the path
    try:
        points = shields.route_path(points)
        openings = shields.route_openings(points, openings)
    except ValueError as error:
        raise GeometryError(f"placement record {path} gives {where[:-1]} as no route, {error}") from None
    return Shield(reader.text(item, "net", where), reader.text(item, "shield", where), metal, plate,
                  width, space, points, openings)


def read_cell(path, name):
    """Return the layout of a GDS file and its cell of that name, flattened."""
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"no GDS file at {path}")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if not head:
        raise GeometryError(f"GDS file {path} is empty")
    if head != GDS_HEADER:
        raise GeometryError(f"{path} is not a GDS file, it does not begin with a GDS header record")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GeometryError(f"GDS file {path} cannot be read, {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise GeometryError(f"GDS file {path} holds no cell {name}")

    # Flatten so that hierarchy does not matter
    cell.flatten(-1, True)
    return layout, cell


class Drawing:
    """The merged shapes of one flat cell, in database units."""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.regions = {}
        for name in LAYERS + METALS:
            index = layout.find_layer(*tech.layer(name))
            shapes = db.Region() if index is None else db.Region(cell.shapes(index))
            self.regions[name] = shapes.merged()

        # Find each diffusion island and the left edge of its first gate
        gates = self.regions["poly"] & self.regions["diff"]
        self.islands = []
        for island in self.regions["diff"].each():
            covered = gates & db.Region(island)
            if not covered.is_empty():
                self.islands.append((island, covered.bbox().left))

    def units(self, value):
        return round(value / self.dbu)

    def area(self, box):
        """Return a recorded box in um as a region."""
        return db.Region(db.Box(*(self.units(value) for value in box)))

    def find(self, entry, row):
        """Attach the island whose gate edge lies within half a pitch of the entry's."""
        x = self.units(entry.x)
        bottom = self.units(row.y)
        top = self.units(row.y + row.finger_width)
        reach = self.units(row.pitch) / 2
        near = [(abs(edge - x), edge, island) for island, edge in self.islands
                if abs(edge - x) < reach and island.bbox().bottom < top and island.bbox().top > bottom]
        if near:
            _distance, entry.edge, entry.island = min(near, key=lambda item: item[0])

    def shapes(self, entry, row):
        """Return the island and the poly touching it, moved to the entry's own origin."""
        island = db.Region(entry.island)
        poly = self.regions["poly"].interacting(island)
        dx, dy = -entry.edge, -self.units(row.y)
        return island.moved(dx, dy), poly.moved(dx, dy)

    def differences(self, entry, row, reference, reference_row):
        """Return the drawings in which an entry differs from the reference."""
        names = []
        pairs = zip(("diffusion", "poly"), self.shapes(entry, row), self.shapes(reference, reference_row))
        for name, mine, theirs in pairs:
            if not (mine ^ theirs).is_empty():
                names.append(name)
        return names

    def turned(self, entry, reference):
        """Return whether an entry matches the reference once flipped, rotated or mirrored."""
        mine, theirs = self.framed(entry), self.framed(reference)

        # Turn the entry about the centre of its diffusion
        box = entry.island.bbox()
        turns = [
            db.Trans(db.Trans.M0, db.Vector(0, box.height())),
            db.Trans(db.Trans.R180, db.Vector(box.width(), box.height())),
            db.Trans(db.Trans.M90, db.Vector(box.width(), 0)),
        ]
        for turn in turns:
            if all((region.transformed(turn) ^ other).is_empty() for region, other in zip(mine, theirs)):
                return True
        return False

    def framed(self, entry):
        """Return the island and the poly touching it, moved to the island's lower left corner."""
        island = db.Region(entry.island)
        poly = self.regions["poly"].interacting(island)
        box = entry.island.bbox()
        return island.moved(-box.left, -box.bottom), poly.moved(-box.left, -box.bottom)

    def head(self, entry, row):
        """Return the side of its diffusion that an entry's poly reaches further beyond, or None."""
        island, poly = self.shapes(entry, row)
        diffusion, gates = island.bbox(), poly.bbox()
        above, below = gates.top - diffusion.top, diffusion.bottom - gates.bottom
        if above == below:
            return None
        return "above" if above > below else "below"


def judge_group(drawing, group, report):
    """Judge the devices, end dummies and orientation of the rows of one matched group."""

    # Find every recorded device and dummy
    for row in group.rows:
        for entry in row.devices + row.dummies:
            drawing.find(entry, row)
        for entry in row.devices:
            if entry.island is None:
                report.add(f"row {row.name} device {entry.name} is missing from the GDS")

    # Take the shape most devices of the group share as the unit, so that one odd device is named wherever it sits
    placed = sorted(((row, entry) for row in group.rows for entry in row.devices),
                    key=lambda pair: (pair[0].y, pair[1].x))
    clusters = []
    for row, entry in placed:
        if entry.island is None:
            continue
        for cluster in clusters:
            if not drawing.differences(entry, row, cluster[0][1], cluster[0][0]):
                cluster.append((row, entry))
                break
        else:
            clusters.append([(row, entry)])
    reference = max(clusters, key=len)[0] if clusters else None

    # Compare every device with the unit
    for cluster in clusters:
        if cluster[0] is reference:
            continue
        for row, entry in cluster:
            report.add(compare(drawing, row, entry, reference))

    # Judge the dummies at the ends of every row
    for row in group.rows:
        judge_ends(drawing, row, report)

    # Compare every dummy with the unit
    if reference is not None:
        for row in group.rows:
            for dummy in row.dummies:
                if dummy.island is not None:
                    finding = compare(drawing, row, dummy, reference)
                    if finding:
                        report.add(finding)

    # Compare the drawn orientation of the unit with the record
    if reference is not None and group.orientation:
        side = drawing.head(reference[1], reference[0])
        if side and side != ORIENTATIONS[group.orientation]:
            report.add(f"{group.label} is drawn with the gate heads of its units {side} their diffusion, "
                       f"not in {group.orientation} as recorded")


def compare(drawing, row, entry, reference):
    """Return how an entry differs from the group's unit, or None."""
    reference_row, unit = reference
    names = drawing.differences(entry, row, unit, reference_row)
    if not names:
        return None
    other = f"device {unit.name}" if reference_row is row else f"device {unit.name} of row {reference_row.name}"
    if drawing.turned(entry, unit):
        return f"row {row.name} {entry.role} {entry.name} is drawn in another orientation than {other}"
    return f"row {row.name} {entry.role} {entry.name} differs from {other} in its {' and '.join(names)}"


def judge_ends(drawing, row, report):
    """Judge the dummy at each end of one row and find the other recorded dummies."""
    label = f"row {row.name}"
    ordered = sorted(row.devices, key=lambda entry: entry.x)

    # Judge the dummy nearest the devices at each end
    ends = {
        "left": (ordered[0], [dummy for dummy in row.dummies if dummy.x < ordered[0].x], max, 1),
        "right": (ordered[-1], [dummy for dummy in row.dummies if dummy.x > ordered[-1].x], min, -1),
    }
    judged = []
    for side, (neighbour, dummies, nearest, direction) in ends.items():
        if not dummies:
            report.add(f"{label} has no dummy at its {side} end")
            continue
        dummy = nearest(dummies, key=lambda entry: entry.x)
        judged.append(dummy)
        if dummy.island is None:
            report.add(f"{label} has no dummy at its {side} end, the GDS lacks {dummy.name}")
            continue
        if neighbour.island is not None:
            distance = direction * (neighbour.edge - dummy.edge) * drawing.dbu
            if abs(distance - row.pitch) > TOLERANCE:
                report.add(f"{label} dummy {dummy.name} sits {round(distance, 4):g} um from device "
                           f"{neighbour.name}, not one pitch of {row.pitch:g} um")

    # Find the other recorded dummies
    for dummy in row.dummies:
        if dummy.island is None and dummy not in judged:
            report.add(f"{label} dummy {dummy.name} is missing from the GDS")


def holes(polygon):
    """Return the region inside a closed polygon that it does not cover."""
    return db.Region(db.Polygon(list(polygon.each_point_hull()))) - db.Region(polygon)


def longest_bare_stretch(contacts, start, end):
    """Return the longest stretch of a span that no contact interval covers."""
    longest = 0
    cursor = start
    for low, high in sorted(contacts):
        longest = max(longest, low - cursor)
        cursor = max(cursor, high)
    return max(longest, end - cursor)


def judge_contacts(drawing, ring, polygon):
    """Return the findings of the contacts along every side of one closed ring polygon."""
    findings = []
    outer = polygon.bbox()
    inner = holes(polygon).bbox()
    contacts = drawing.regions["licon"].inside(db.Region(polygon)).inside(drawing.regions["li"])

    # Sort every contact onto the side it sits on
    bands = {
        "bottom": lambda box: outer.bottom <= box.center().y <= inner.bottom,
        "top": lambda box: inner.top <= box.center().y <= outer.top,
        "left": lambda box: outer.left <= box.center().x <= inner.left,
        "right": lambda box: inner.right <= box.center().x <= outer.right,
    }
    limit = drawing.units(LONGEST_BARE_STRETCH)
    for side in SIDES:
        along_x = side in ("bottom", "top")
        boxes = [contact.bbox() for contact in contacts.each() if bands[side](contact.bbox())]
        if not boxes:
            findings.append(f"{ring.label} has no contact on its {side} side")
            continue
        if along_x:
            stretch = longest_bare_stretch([(box.left, box.right) for box in boxes], inner.left, inner.right)
        else:
            stretch = longest_bare_stretch([(box.bottom, box.top) for box in boxes], inner.bottom, inner.top)
        if stretch > limit:
            findings.append(f"{ring.label} has {round(stretch * drawing.dbu, 4):g} um without a contact "
                            f"on its {side} side")
    return findings


def implant_faults(region, inside, outside, drawing):
    """Return how a region breaks lying under one implant and clear of the other."""
    faults = []
    if not (region - drawing.regions[inside]).is_empty():
        faults.append(f"outside {inside}")
    if not (region & drawing.regions[outside]).is_empty():
        faults.append(f"under {outside}")
    return " and ".join(faults)


def judge_ring(drawing, ring):
    """Return the findings of one ring and its closed tap polygons."""
    findings = []
    tap_implant, device_implant = f"{ring.kind}sdm", f"{OPPOSITE[ring.kind]}sdm"

    # Find the tap drawn in the recorded ring
    outer = db.Region(db.Box(*(drawing.units(value) for value in ring.outer)))
    inner = db.Region(db.Box(*(drawing.units(value) for value in ring.inner)))
    tap = drawing.regions["tap"].interacting(outer - inner)
    if tap.is_empty():
        return [f"{ring.label} is missing"], []

    # Check the implant of the tap
    faults = implant_faults(tap, tap_implant, device_implant, drawing)
    if faults:
        findings.append(f"{ring.label} is not {ring.kind}+ tap, its tap lies {faults}")

    # Check the n-well around the tap of an n ring
    if ring.kind == "n":
        fault = well_fault(drawing, tap, "diff/tap.10")
        if fault:
            findings.append(f"{ring.label} {fault}")

    # Require a closed polygon
    closed = [polygon for polygon in tap.each() if polygon.holes() > 0]
    if not closed:
        findings.append(f"{ring.label} is open")
    return findings, closed


def well_fault(drawing, region, rule):
    """Return how a region breaks lying in an n-well with a rule's enclosure, or None."""
    well = drawing.regions["nwell"]
    if (region & well).is_empty():
        return "lies outside any n-well"
    if not (region - well).is_empty():
        return "lies partly outside the n-well"

    # Measure only where the enclosure falls short of the rule
    least = tech.rule(rule)
    short = well.enclosing_check(region, drawing.units(least))
    if short.is_empty():
        return None
    found = min(pair.distance() for pair in short.each()) * drawing.dbu
    return f"has {round(found, 4):g} um of n-well enclosure, less than the kit's {least:g} um ({rule})"


def judge(gds_path, placement_path):
    """Judge the rows and guard rings of a GDS against its placement record."""
    record = read_record(placement_path)
    layout, cell = read_cell(gds_path, record.cell)
    drawing = Drawing(layout, cell)
    report = Report(record)

    # Judge every matched group
    for group in record.groups:
        judge_group(drawing, group, report)

    # Judge every ring, which a cell of shielded routes alone does without
    if not record.rings and (record.rows or not record.shields):
        report.add("block has no guard ring in its record")
    enclosing = []
    for ring in record.rings:
        findings, closed = judge_ring(drawing, ring)
        for polygon in closed:
            findings += judge_contacts(drawing, ring, polygon)
        for finding in findings:
            report.add(finding)
        if closed:
            enclosing.append((ring, [holes(polygon) for polygon in closed]))

    # Leave enclosure unjudged when a ring is missing or open, because that ring's finding covers it
    if (record.rings or record.wells) and len(enclosing) == len(record.rings):
        judge_enclosure(drawing, record, enclosing, report)

    # Judge the n-well around every pfet and away from every nfet
    judge_wells(drawing, record, report)

    # Judge every shielded route
    for route in record.shields:
        judge_shield(drawing, route, report)
    return report


def judge_shield(drawing, route, report):
    """Judge the signal, the shield track on each side and the plate of one shielded route.

    A gap is any part of a strip that its metal does not cover, however
    short or narrow. Each shield track is judged over the metal's least
    width next to the recorded space, and the plate under the signal, both
    spaces and both of those widths, apart from the hole at every opening.
    """
    sizes = shields.sizes(route.metal)
    half = route.width / 2
    inner = half + route.space
    outer = inner + sizes.least_width
    extension = max(route.width, sizes.landing) / 2
    metal, plate = drawing.regions[route.metal], drawing.regions[route.plate]

    # Find every gap in the signal and the shield tracks
    try:
        strips = [
            ("signal", band(drawing, route, -half, half, extension)),
            ("left shield track", band(drawing, route, inner, outer, extension)),
            ("right shield track", band(drawing, route, -outer, -inner, extension)),
        ]
        spaces = [("left", band(drawing, route, half, inner, extension)),
                  ("right", band(drawing, route, -inner, -half, extension))]
        under = band(drawing, route, -outer, outer, extension)
    except ValueError as error:
        raise GeometryError(f"{route.label} cannot be judged, {error}") from None
    for name, strip in strips:
        for gap in pieces(strip - metal, drawing):
            report.add(f"{route.label} has a gap in its {name} on {route.metal} {gap}")

    # Find metal in the space between the signal and each shield track
    for side, strip in spaces:
        for piece in pieces(strip & metal, drawing):
            report.add(f"{route.label} has {route.metal} in its {side} space {piece}")

    # Find every gap in the plate apart from the openings
    openings = shields.holes(route.path, route.openings, sizes.hole, extension + sizes.plate_width)
    under -= shields.region(openings, drawing.dbu)
    for gap in pieces(under - plate, drawing):
        report.add(f"{route.label} has a gap in its plate on {route.plate} {gap}")


def band(drawing, route, near, far, extension):
    """Return the band between two offsets from a route's path as a region."""
    return shields.region(shields.band(route.path, near, far, extension), drawing.dbu)


def pieces(region, drawing):
    """Return where each piece of a region lies, left to right and bottom up."""
    boxes = sorted((polygon.bbox() for polygon in region.merged().each()), key=lambda box: (box.left, box.bottom))
    return [f"from ({round(box.left * drawing.dbu, 4):g}, {round(box.bottom * drawing.dbu, 4):g}) "
            f"to ({round(box.right * drawing.dbu, 4):g}, {round(box.top * drawing.dbu, 4):g}) um" for box in boxes]


def judge_enclosure(drawing, record, enclosing, report):
    """Judge that a ring of the right type encloses every device and that its diffusion suits the ring."""

    # Find drawn devices that no row records and no ring encloses
    recorded = {id(entry.island) for row in record.rows for entry in row.devices + row.dummies
                if entry.island is not None}
    for island, _edge in drawing.islands:
        if id(island) in recorded:
            continue
        if not any(not db.Region(island).inside(inside).is_empty() for _ring, insides in enclosing for inside in insides):
            box = island.bbox()
            report.add(f"a device at ({box.left * drawing.dbu:g}, {box.bottom * drawing.dbu:g}) um "
                       f"lies inside no guard ring")

    # Judge every recorded device
    for row in record.rows:
        diffusion = DIFFUSIONS[row.kind]
        needed = OPPOSITE[diffusion]
        found = []
        for entry in row.devices + row.dummies:
            if entry.island is not None:
                island = db.Region(entry.island)
                rings = [ring for ring, insides in enclosing
                         if any(not island.inside(inside).is_empty() for inside in insides)]
                found.append((entry, island, rings))

        # Name each ring of the wrong tap type around the row
        wrong = []
        for _entry, _island, rings in found:
            wrong += [ring for ring in rings if ring.kind != needed and ring not in wrong]
        for ring in wrong:
            report.add(f"row {row.name} holds {row.kind} units but lies inside {ring.label}, "
                       f"not inside {RING_NAMES[needed]}")

        # Accept a pfet outside every ring that lies in an n-well the record lists without a ring
        for entry, island, rings in found:
            labels = [ring.label for ring in rings]
            if not rings and diffusion == "p":
                labels = [well.label for well in record.wells
                          if not island.inside(drawing.area(well.box)).is_empty()]
            if not labels:
                report.add(f"row {row.name} {entry.role} {entry.name} lies inside no guard ring")

            # Check the implant of the diffusion
            for label in labels:
                faults = implant_faults(island, f"{diffusion}sdm", f"{needed}sdm", drawing)
                if faults:
                    report.add(f"row {row.name} {entry.role} {entry.name} is not {diffusion}+ diffusion "
                               f"inside {label}, its diffusion lies {faults}")


def judge_wells(drawing, record, report):
    """Judge that every pfet lies in an n-well with the kit's enclosure and every nfet outside one."""
    for row in record.rows:
        for entry in row.devices + row.dummies:
            if entry.island is None:
                continue
            island = db.Region(entry.island)
            label = f"row {row.name} {entry.role} {entry.name}"
            if DIFFUSIONS[row.kind] == "p":
                fault = well_fault(drawing, island, "diff/tap.8")
                if fault:
                    report.add(f"{label} {fault}")
            elif not (island & drawing.regions["nwell"]).is_empty():
                report.add(f"{label} is {row.kind} diffusion inside an n-well")


def check(gds_path, placement_path):
    """Return every finding of a GDS against its placement record, or raise GeometryError."""
    return judge(gds_path, placement_path).findings


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pilaster.checks.geometry",
        description="Judge the drawn rows, dummies, guard rings and shielded routes of a cell against its "
                    "placement record.",
    )
    parser.add_argument("gds", help="GDS file of the block")
    parser.add_argument("placement", help="placement record that the package wrote beside it")
    arguments = parser.parse_args(argv)

    # Judge the cell, printing no finding on bad input
    try:
        report = judge(arguments.gds, arguments.placement)
    except (GeometryError, tech.KitError) as error:
        print(f"geometry: {error}", file=sys.stderr)
        return 2

    # Print the findings or what was checked
    for finding in report.findings:
        print(finding)
    if report.findings:
        return 1
    print(report.summary())
    print("findings = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
