"""Shielded route"""

import math
from dataclasses import dataclass

import klayout.db as db

from pilaster import tech
from pilaster.cell import Cell
from pilaster.device import GRID

# Metals a route runs on, each over the metal below it, bottom up
STACK = ("met1", "met2", "met3", "met4")

# Least width and spacing rule of each metal
METAL_RULES = {
    "met1": ("met1.1", "m1.2"),
    "met2": ("m2.1", "m2.2"),
    "met3": ("m3.1", "m3.2"),
    "met4": ("m4.1", "m4.2"),
}

# Via below each metal, with its cut rule and the enclosure rules of the
# metal below and of the metal above. The deck checks via2.5 on met2 while
# its message names met3, so both metals take it.
VIAS = {
    "met1": ("mcon", "mcon.1", (), ("met1.4", "met1.5")),
    "met2": ("via1", "via.1a", ("via.4a", "via.5a"), ("m2.4", "m2.5")),
    "met3": ("via2", "via2.1a", ("via2.4", "via2.5"), ("m3.4", "via2.5")),
    "met4": ("via3", "via3.1a", ("via3.4", "via3.5"), ("m4.3",)),
}

# Least area rule of each plate metal
AREA_RULES = {"met1": "m1.6", "met2": "m2.6", "met3": "m3.6"}

# Metals that carry a route, the lowest of them over met1
ROUTE_METALS = STACK[1:]


@dataclass(frozen=True)
class Sizes:
    """The rule sizes of a route on one metal over its plate, in um."""

    metal: str
    plate: str
    via: str
    least_width: float
    least_space: float
    landing: float
    plate_width: float
    plate_space: float
    hole: float


def landing(metal, below):
    """Return the side of a square pad of a metal that holds the via below it or above it."""
    r = tech.rules()
    if below:
        _via, cut, _lower, upper = VIAS[metal]
        return r[cut] + 2 * max(r[name] for name in upper)
    _via, cut, lower, _upper = VIAS[STACK[STACK.index(metal) + 1]]
    return r[cut] + 2 * max(r[name] for name in lower)


def sizes(metal):
    """Return the rule sizes of a route on a metal, refusing a metal the route does not run on."""
    if metal not in ROUTE_METALS:
        raise ValueError(f"a shielded route runs on {', '.join(ROUTE_METALS[:-1])} or {ROUTE_METALS[-1]}, "
                         f"not {metal!r}")
    r = tech.rules()
    plate = STACK[STACK.index(metal) - 1]
    width, space = (r[name] for name in METAL_RULES[metal])
    plate_width, plate_space = (r[name] for name in METAL_RULES[plate])

    # Size the hole around a via stack by the plate metal's pad for the via above and the via below,
    # grown to the metal's least area, because the pad stands alone in the hole
    pad = max(landing(plate, below=False), landing(plate, below=True))
    pad = max(pad, math.ceil(round(math.sqrt(r[AREA_RULES[plate]]) / (2 * GRID), 6)) * 2 * GRID)
    return Sizes(metal, plate, VIAS[metal][0], width, space, landing(metal, below=True),
                 plate_width, plate_space, pad + 2 * plate_space)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def text(point):
    return f"({point[0]:g}, {point[1]:g})"


def route_path(points):
    """Return the points of an axis-parallel path as floats, refusing anything else."""
    try:
        path = [(float(x), float(y)) for x, y in points]
    except (TypeError, ValueError):
        raise ValueError(f"the path {points!r} is not a list of (x, y) points") from None
    if len(path) < 2:
        raise ValueError(f"the path has {len(path)} point{'' if len(path) == 1 else 's'}, a route needs two or more")
    for point in path:
        if not all(math.isfinite(value) and on_grid(value) for value in point):
            raise ValueError(f"the point {text(point)} is off the {GRID:g} um grid")

    # Refuse a diagonal or empty segment
    for start, end in zip(path, path[1:]):
        if start == end:
            raise ValueError(f"the path repeats the point {text(start)}")
        if start[0] != end[0] and start[1] != end[1]:
            raise ValueError(f"the segment from {text(start)} to {text(end)} is diagonal, a route runs "
                             f"horizontally or vertically")

    # Refuse a point that does not turn the path by a right angle
    for before, point, after in zip(path, path[1:], path[2:]):
        first, second = direction(before, point), direction(point, after)
        if first == second:
            raise ValueError(f"the path runs straight on through {text(point)}, give only its ends and bends")
        if first == (-second[0], -second[1]):
            raise ValueError(f"the path turns back at {text(point)}")
    return path


def direction(start, end):
    """Return the unit step from one point to the next."""
    return (sign(end[0] - start[0]), sign(end[1] - start[1]))


def sign(value):
    return (value > 0) - (value < 0)


def band(path, near, far, extension):
    """Return the boxes of the band between two offsets from a path, positive to its left.

    The band meets itself at every bend with a square corner and runs on
    past each end of the path by the extension.
    """
    steps = [direction(start, end) for start, end in zip(path, path[1:])]
    normals = [(-dy, dx) for dx, dy in steps]
    offset = (near + far) / 2
    half = abs(far - near) / 2

    # Offset every point, at a bend along both normals
    corners = []
    for index, (x, y) in enumerate(path):
        if index == 0:
            (dx, dy), (nx, ny) = steps[0], normals[0]
            corners.append((x + offset * nx - extension * dx, y + offset * ny - extension * dy))
        elif index == len(path) - 1:
            (dx, dy), (nx, ny) = steps[-1], normals[-1]
            corners.append((x + offset * nx + extension * dx, y + offset * ny + extension * dy))
        else:
            (ax, ay), (bx, by) = normals[index - 1], normals[index]
            corners.append((x + offset * (ax + bx), y + offset * (ay + by)))

    # Draw one box a segment, square past every bend
    boxes = []
    last = len(steps) - 1
    for index, ((dx, dy), start, end) in enumerate(zip(steps, corners, corners[1:])):
        if round((end[0] - start[0]) * dx + (end[1] - start[1]) * dy, 6) <= 0:
            raise ValueError(f"the segment from {text(path[index])} to {text(path[index + 1])} is too short "
                             f"for the tracks on its inner side")
        back = 0.0 if index == 0 else half
        on = 0.0 if index == last else half
        x0, y0 = start[0] - back * dx, start[1] - back * dy
        x1, y1 = end[0] + on * dx, end[1] + on * dy
        across = (0, half) if dy == 0 else (half, 0)
        boxes.append(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)).enlarged(*across))
    return boxes


def region(boxes, dbu):
    """Return boxes in um as one merged region."""
    return db.Region([box.to_itype(dbu) for box in boxes]).merged()


def on_path(path, point):
    """Return whether a point lies on a segment of the path."""
    x, y = point
    for (x0, y0), (x1, y1) in zip(path, path[1:]):
        if min(x0, x1) <= x <= max(x0, x1) and min(y0, y1) <= y <= max(y0, y1):
            return True
    return False


def route_openings(path, openings):
    """Return the openings as float points, refusing one that is not on the path or the grid."""
    try:
        points = [(float(x), float(y)) for x, y in openings]
    except (TypeError, ValueError):
        raise ValueError(f"the openings {openings!r} are not a list of (x, y) points") from None
    for point in points:
        if not all(math.isfinite(value) and on_grid(value) for value in point):
            raise ValueError(f"the opening {text(point)} is off the {GRID:g} um grid")
        if not on_path(path, point):
            raise ValueError(f"the opening {text(point)} is not on the path")
        if points.count(point) > 1:
            raise ValueError(f"the opening {text(point)} is given twice")
    return points


def holes(path, openings, size, reach):
    """Return the box of the plate's hole at every opening.

    A hole at an end of the path runs on outward by the reach, so that it
    leaves no sliver of plate past the end.
    """
    boxes = []
    ends = {path[0]: direction(path[1], path[0]), path[-1]: direction(path[-2], path[-1])}
    for x, y in openings:
        box = db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        if (x, y) in ends:
            dx, dy = ends[(x, y)]
            box = box + db.DBox(x - size / 2 + reach * dx, y - size / 2 + reach * dy,
                                x + size / 2 + reach * dx, y + size / 2 + reach * dy)
        boxes.append(box)
    return boxes


@dataclass
class Placed:
    """The drawn boxes of one placed route, in um."""

    path: list
    openings: list
    signal: list
    left: list
    right: list
    plate: list


class ShieldedRoute:
    """A signal track between two shield tracks on one metal, over a shield plate on the metal below.

    The width is the signal's, by default the least that holds a via from
    the metal below. The space lies between the signal and each shield
    track, by default the metal's least spacing. The shield tracks take the
    width that holds a via to the plate, so that you can tie them to it
    anywhere along them.
    """

    def __init__(self, net, shield="VSS", metal="met4", width=None, space=None):
        self.sizes = sizes(metal)
        for name, value in (("net", net), ("shield", shield)):
            if not isinstance(value, str) or not value:
                raise ValueError(f"the {name} must be a net name, not {value!r}")
        if net == shield:
            raise ValueError(f"the signal and its shield are both {net}")
        self.net = net
        self.shield = shield
        self.metal = metal
        self.plate = self.sizes.plate
        least = self.sizes.least_width
        self.width = max(least, self.sizes.landing) if width is None else self.check(width, "width", least)
        self.space = self.sizes.least_space if space is None else self.check(space, "space", self.sizes.least_space)
        self.shield_width = max(least, self.sizes.landing)

        # Keep every half width on the grid
        if not on_grid(self.width / 2):
            raise ValueError(f"the width {self.width:g} um has a half width off the {GRID:g} um grid")

    def check(self, value, name, least):
        """Return a width or space, refusing one below the metal's rule or off the grid."""
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"the {name} must be a number of um, not {value!r}")
        if value < least - 1e-9:
            raise ValueError(f"the {name} {value:g} um is below the {least:g} um that {self.metal} needs")
        if not on_grid(value):
            raise ValueError(f"the {name} {value:g} um is off the {GRID:g} um grid")
        return float(value)

    @property
    def extension(self):
        """Return how far the signal and shield tracks run past each end of the path."""
        return max(self.width, self.sizes.landing) / 2

    @property
    def outer(self):
        """Return the offset of the far edge of each shield track from the path."""
        return self.width / 2 + self.space + self.shield_width

    def place(self, canvas, points, openings=()):
        """Draw the route along an axis-parallel path and return its boxes.

        Every opening is a point of the path where a via stack goes down
        from the signal through a hole in the plate.
        """
        path = route_path(points)
        openings = route_openings(path, openings)
        if openings and self.width < self.sizes.landing:
            raise ValueError(f"a via down from the signal needs a width of {self.sizes.landing:g} um, "
                             f"not {self.width:g} um")

        # Refuse a path that comes near itself
        outer = self.outer
        strips = band(path, -outer, outer, self.extension)
        for first, box in enumerate(strips):
            for second in range(first + 2, len(strips)):
                if distance(box, strips[second]) < self.sizes.least_space:
                    raise ValueError(f"the segments {first} and {second} of the path lie closer than the "
                                     f"{self.sizes.least_space:g} um spacing of {self.metal} with their shields")

        # Draw the signal and the shield track on each side
        signal = band(path, -self.width / 2, self.width / 2, self.extension)
        inner = self.width / 2 + self.space
        left = band(path, inner, outer, self.extension)
        right = band(path, -outer, -inner, self.extension)
        for box in signal + left + right:
            canvas.box(self.metal, box.left, box.bottom, box.right, box.top)

        # Cut a hole in the plate at every opening
        dbu = canvas.layout.dbu
        margin = self.sizes.plate_width
        plate = region(band(path, -outer - margin, outer + margin, self.extension + margin), dbu)
        plate -= region(holes(path, openings, self.sizes.hole, self.extension + margin), dbu)

        # Refuse a hole that leaves a sliver or a notch of plate
        for check, rule in ((plate.width_check, self.sizes.plate_width), (plate.space_check, self.sizes.plate_space)):
            if not check(round(rule / dbu)).is_empty():
                raise ValueError(f"the openings leave plate on {self.plate} narrower or closer than its "
                                 f"{rule:g} um rule")

        # Draw the plate in boxes
        pieces = [piece.to_dtype(dbu).bbox() for piece in plate.decompose_trapezoids_to_region().each()]
        for box in pieces:
            canvas.box(self.plate, box.left, box.bottom, box.right, box.top)
        return Placed(path, openings, signal, left, right, pieces)

    def record(self, placed):
        """Return the placement entry of a placed route that the geometry check reads."""
        path = placed.path
        return {
            "net": self.net,
            "shield": self.shield,
            "metal": self.metal,
            "plate": self.plate,
            "width": round(self.width, 4),
            "space": round(self.space, 4),
            "segments": [[round(value, 4) for value in start + end] for start, end in zip(path, path[1:])],
            "openings": [[round(value, 4) for value in point] for point in placed.openings],
        }

    def cell(self, name="shield", points=None, openings=()):
        """Draw the route alone and return its cell with the shields tied to the plate."""
        if points is None:
            raise ValueError("a shielded route cell needs the points of its path")
        title = (f"{name}: {self.net} on {self.metal} between {self.shield} tracks over a {self.plate} plate, "
                 f"generated by pilaster")
        cell = Cell(name, [self.net, self.shield], title)
        canvas = cell.canvas
        placed = self.place(canvas, points, openings)

        # Tie each shield track to the plate by one via where the plate is whole
        dbu = canvas.layout.dbu
        r = tech.rules()
        plate = region(placed.plate, dbu)
        _via, cut_rule, lower, _upper = VIAS[self.metal]
        cut = r[cut_rule]
        enclosure = max(r[rule] for rule in lower)
        for side, boxes in (("left", placed.left), ("right", placed.right)):
            for x, y in tie_points(boxes, self.sizes.landing, self.sizes.hole):
                via = db.DBox(x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
                if (region([via.enlarged(enclosure, enclosure)], dbu) - plate).is_empty():
                    canvas.box(self.sizes.via, via.left, via.bottom, via.right, via.top)
                    break
            else:
                raise ValueError(f"the {side} shield track of {name} finds no whole plate below it for a via")

        # Label both ports on the route's metal
        for net, box in ((self.net, placed.signal[0]), (self.shield, placed.left[0])):
            canvas.box(f"{self.metal}_pin", box.left, box.bottom, box.right, box.top)
            canvas.label(f"{self.metal}_label", net, box.center().x, box.center().y)

        # Record the placement
        cell.placement["shields"] = [self.record(placed)]
        return cell


def tie_points(boxes, pad, step):
    """Return places for a via along the middle of shield track boxes, from each box's centre outward."""
    points = []
    for box in boxes:
        center = box.center()
        along = box.width() > box.height()
        reach = (box.width() if along else box.height()) / 2 - pad / 2
        count = max(0, int(reach // step))
        for offset in [0.0] + [sign * index * step for index in range(1, count + 1) for sign in (-1, 1)]:
            x, y = (center.x + offset, center.y) if along else (center.x, center.y + offset)
            points.append((round(round(x / GRID) * GRID, 4), round(round(y / GRID) * GRID, 4)))
    return points


def distance(first, second):
    """Return the shortest distance between two boxes, 0 where they touch or overlap."""
    dx = max(0.0, second.left - first.right, first.left - second.right)
    dy = max(0.0, second.bottom - first.top, first.bottom - second.top)
    return math.hypot(dx, dy)


def staircase(length, bends):
    """Return the points of a path of a given length that bends left and right in turn, in equal segments."""
    if isinstance(bends, bool) or not isinstance(bends, int) or bends < 0:
        raise ValueError(f"bends must be a whole number of at least 0, not {bends!r}")
    step = math.floor(round(length / (bends + 1) / GRID, 6)) * GRID
    if step <= 0:
        raise ValueError(f"a length of {length:g} um leaves no segment for {bends} bends")
    points = [(0.0, 0.0)]
    for index in range(bends + 1):
        x, y = points[-1]
        points.append((round(x + step, 4), y) if index % 2 == 0 else (x, round(y + step, 4)))
    return points
