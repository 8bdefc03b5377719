"""Matched group of unit rows"""

from dataclasses import dataclass

from pilaster import tech
from pilaster.cell import Cell
from pilaster.device import Mos
from pilaster.prims.dummies import EndDummies
from pilaster.prims.guard_ring import GuardRing
from pilaster.prims.ladder import LadderRow
from pilaster.route import Channel, contact_column, contact_row, spine, stub_width

CLEARANCE = 0.5
TRACK_SPACE = 0.3
GATE_WIDTH = 0.32

# Draw the source and drain tracks 1 um wide, so that the track resistance
# between two matched units stays far below what their copy error allows
CURRENT_WIDTH = 1.0

# Guard ring kind that suits each device
RING_KINDS = {"nfet_01v8": "p", "pfet_01v8": "n"}


@dataclass(frozen=True)
class Slot:
    """One matched unit of a row: its name, its device and its nets."""

    name: str
    device: str
    source: str
    gate: str
    drain: str


def check_guard(unit, guard):
    """Return the guard ring kind, the one that suits the unit for auto, refusing one that does not."""
    if guard == "auto":
        return RING_KINDS[unit.kind]
    if guard is None:
        return None
    if guard not in ("p", "n"):
        raise ValueError(f"guard must be p, n or None, not {guard!r}")
    if RING_KINDS[unit.kind] != guard:
        raise ValueError(f"{unit.kind} units need the {RING_KINDS[unit.kind]} guard ring, not {guard}")
    return guard


def check_unit(unit):
    """Refuse anything but a unit device of the package."""
    if not isinstance(unit, Mos):
        raise ValueError(f"the unit must be a prims.Unit, not {unit!r}")


def group_cell(name, title, ports, unit, rows, bulk, guard, dummies, bulk_track=False, order=None, widths=None,
               light=()):
    """Draw rows of matched units with end dummies and a ring, and return the cell.

    rows lists the slots of each row from the bottom row up. Every unit has
    the same size and orientation. Source and drain tracks run below each
    row and gate tracks above it. A net with tracks in more than one channel
    is joined by a met3 spine right of the ring. The bulk net is the ring,
    the dummies and, where it is also a source net or bulk_track asks for
    it, a track below the bottom row. The cell keeps its met2 tracks by net
    in cell.tracks, for a block that places it. order ranks nets within every channel, the lowest
    rank nearest the row, so that a block can put a quiet net beside the
    bulk track and away from a noisy one. widths narrows the current
    tracks of nets that carry no current, so that the stubs of other nets
    cross less of them. The source and drain terminals of nets in light
    take one mcon at their lower end, so that little met1 stands beside a
    neighbouring terminal.
    """
    widths = widths or {}
    cell = Cell(name, ports, title)
    canvas = cell.canvas
    r = tech.rules()
    dummy_count = 1 if dummies else 0
    head = unit.w + unit.gate_head
    below_poly = r["poly.8"]

    # List every channel's nets, source and drain nets below a row and gate nets above it
    current_nets = [unique(net for slot in row for net in (slot.source, slot.drain)) for row in rows]
    gate_nets = [unique(slot.gate for slot in row) for row in rows]
    if guard is None and dummies:
        current_nets[0] = unique(current_nets[0] + [bulk])
        gate_nets[-1] = unique(gate_nets[-1] + [bulk])
    if guard and bulk_track:
        current_nets[0] = unique(current_nets[0] + [bulk])
    if order:
        current_nets = [sorted(nets, key=lambda net: order.get(net, 0)) for nets in current_nets]
        gate_nets = [sorted(nets, key=lambda net: order.get(net, 0)) for nets in gate_nets]

    # Stack the rows with a gate channel and a current channel between each pair
    ladders = []
    positions = []
    y = 0.0
    for index, row in enumerate(rows):
        if index:
            y = ladders[-1].y + head + channel_height(gate_nets[index - 1], GATE_WIDTH)
            y += channel_height(current_nets[index], CURRENT_WIDTH, widths) + below_poly
        ladder = LadderRow(unit, [(slot.name, slot.source, slot.gate, slot.drain) for slot in row])
        ladder.place(canvas, 0.0, y, dummy_count)
        ladders.append(ladder)
        positions.append(y)

    # Place the end dummies of every row
    tied = EndDummies(unit, bulk)
    dummy_rows = [tied.place(canvas, ladder, 0.0, ladder.y) if dummies else [] for ladder in ladders]
    names = row_names(name, len(rows))
    if len(rows) > 1:
        for side, placed in zip(("BOTTOM", "TOP"), dummy_rows):
            for dummy in placed:
                dummy.name = dummy.name.replace("DUMMY_", f"DUMMY_{side}_")

    # Close the ring around every row
    sd = unit.contact_length
    left = -sd
    right = max(len(row) - 1 + 2 * dummy_count for row in rows) * ladders[0].pitch + unit.width - sd
    inner = (left - CLEARANCE, positions[0] - below_poly - CLEARANCE, right + CLEARANCE, positions[-1] + head + CLEARANCE)
    ring = GuardRing(bulk, guard) if guard else None
    if ring:
        outer = ring.place(canvas, inner)
        straps = ring.strap(canvas, outer, inner)
        if dummies:
            tied.tie(canvas, [dummy for placed in dummy_rows for dummy in placed],
                     inner[1] - ring.width / 2, inner[3] + ring.width / 2)
    else:
        outer = inner
        straps = []

    # Cover pfets without a ring by an n-well of their own
    well = None
    if unit.in_well and not ring:
        enclosure = r["diff/tap.8"]
        well = (left - enclosure, positions[0] - enclosure, right + enclosure, positions[-1] + unit.w + enclosure)
        canvas.box("nwell", *well)

    # Open a current channel below each row and a gate channel above it
    channels = []
    for index, ladder in enumerate(ladders):
        bottom = outer[1] if index == 0 else ladder.y - below_poly
        current = Channel(bottom, -1, TRACK_SPACE)
        for net in current_nets[index]:
            current.add(net, widths.get(net, CURRENT_WIDTH))
        top = outer[3] if index == len(ladders) - 1 else ladder.y + head
        gates = Channel(top, +1, TRACK_SPACE)
        for net in gate_nets[index]:
            gates.add(net, GATE_WIDTH)
        channels.append((current, gates))

    # Connect every unit by one stub a terminal
    width, narrow = stub_width(unit, GATE_WIDTH)
    strip = 2 * r["met1.4"] + r["mcon.1"]
    for ladder, (current, gates), row in zip(ladders, channels, rows):
        for device, slot in zip(ladder.placed, row):
            terminals = [(terminal, slot.source) for terminal in device.sources]
            terminals += [(terminal, slot.drain) for terminal in device.drains]
            for terminal, net in terminals:
                metal = contact_column(canvas, terminal, strip, 1 if net in light else None)
                current.stub(canvas, net, terminal.center_x, metal.top, width, narrow)
            metal = contact_row(canvas, device.gate)
            gates.stub(canvas, slot.gate, (device.gate.x0 + device.gate.x1) / 2, metal.bottom, GATE_WIDTH)

    # Tie the dummies by stubs when no ring takes them
    if dummies and not ring:
        current, gates = channels[0][0], channels[-1][1]
        for placed in dummy_rows:
            for dummy in placed:
                for terminal in dummy.sources + dummy.drains:
                    metal = contact_column(canvas, terminal, strip)
                    current.stub(canvas, bulk, terminal.center_x, metal.top, width, narrow)
                metal = contact_row(canvas, dummy.gate)
                gates.stub(canvas, bulk, (dummy.gate.x0 + dummy.gate.x1) / 2, metal.bottom, GATE_WIDTH)

    # Join the bulk track to the ring's left strap
    if ring and bulk in current_nets[0]:
        strap = straps[0]
        channels[0][0].stub(canvas, bulk, (strap.left + strap.right) / 2, strap.bottom, strap.right - strap.left)

    # Join every net that runs in several channels by a spine right of the ring
    tracks = {}
    for current, gates in channels:
        for channel in (current, gates):
            for net, track in channel.tracks.items():
                tracks.setdefault(net, []).append(track)
    x = outer[2] + r["m3.2"]
    for net, pieces in tracks.items():
        if len(pieces) > 1:
            x = spine(canvas, pieces, x) + r["m3.2"]

    # Draw the tracks and label every port once
    span = (outer[0], outer[2])
    for current, gates in channels:
        current.draw(canvas, span, ports)
        gates.draw(canvas, span, ports)
    labelled = set()
    for current, gates in channels:
        for track in list(current.tracks.values()) + list(gates.tracks.values()):
            if track.net in ports and track.net not in labelled:
                canvas.box("met2_pin", track.x0, track.y0, track.x0 + 0.4, track.y1)
                canvas.label("met2_label", track.net, track.x0 + 0.2, track.center_y)
                labelled.add(track.net)
    if ring and bulk in ports and bulk not in labelled:
        strap = straps[0]
        canvas.box("met1_pin", strap.left, strap.bottom, strap.right, strap.top)
        canvas.label("met1_label", bulk, (strap.left + strap.right) / 2, (strap.bottom + strap.top) / 2)
        labelled.add(bulk)
    missing = [port for port in ports if port not in labelled]
    if missing:
        raise ValueError(f"ports {', '.join(missing)} reach no metal of {name}")

    # Write the schematic
    for ladder in ladders:
        for line in ladder.netlist(bulk):
            cell.add_device(line)
    for placed in dummy_rows:
        for line in tied.netlist(placed, bulk):
            cell.add_device(line)

    # Record the placement
    devices = {slot.name: slot.device for row in rows for slot in row}
    for row_name, ladder, placed in zip(names, ladders, dummy_rows):
        record = ladder.record(row_name, placed)
        record["group"] = name
        for entry in record["devices"]:
            entry["device"] = devices[entry["name"]]
        cell.placement["rows"].append(record)
    if ring:
        cell.placement["guard_rings"].append(ring.record(outer, inner))
    if well:
        cell.placement["wells"] = [{"net": bulk, "box": [round(value, 4) for value in well]}]
    cell.tracks = tracks
    return cell


def row_names(name, count):
    """Return the record name of each row, bottom first."""
    return [name] if count == 1 else [f"{name}_bottom", f"{name}_top"]


def unique(nets):
    """Return the nets in first-seen order, each once."""
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def channel_height(nets, width, widths=None):
    """Return the height of a channel of one track a net, with its spaces."""
    widths = widths or {}
    return TRACK_SPACE + sum(widths.get(net, width) + TRACK_SPACE for net in nets)
