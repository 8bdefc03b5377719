"""MOS-only current divider"""

import itertools

import numpy as np

from pilaster import tech
from pilaster.char.network import sensitivity
from pilaster.cell import Cell
from pilaster.device import snap
from pilaster.prims import EndDummies, GuardRing, LadderRow, Unit
from pilaster.route import Channel, contact_column, contact_row

CLEARANCE = 0.5
TRACK_SPACE = 0.3
SIGNAL_WIDTH = 0.32

# Widen the tracks that carry ladder current, because their resistance
# differs from unit to unit along the row and a few ohms already cost 0.1 %
# against units of about 4 kOhm
NODE_WIDTH = 1.0
CURRENT_WIDTH = 4.0
CURRENT_PORTS = ("IN", "SUM", "DUM")


def ladder_units(bits):
    """Return the units of an M-2M ladder, LSB end first.

    Node N0 is the LSB node and the top node is IN. Each bit k has one switch
    unit to SUM gated by Bk and one to DUM gated by BNk. Two units in
    parallel form each series element, and one unit terminates N0 to DUM.
    """
    def node(k):
        return "IN" if k == bits - 1 else f"N{k}"

    units = [("T", node(0), "VDD", "DUM")]
    for k in range(bits):
        units.append((f"S{k}", node(k), f"B{k}", "SUM"))
        units.append((f"D{k}", node(k), f"BN{k}", "DUM"))
        if k < bits - 1:
            units.append((f"R{k}A", node(k), "VDD", node(k + 1)))
            units.append((f"R{k}B", node(k), "VDD", node(k + 1)))
    return units


def centroid_offsets(bits, order, signs):
    """Return each unit's slot offset from the row centre for one common-centroid order.

    The termination sits at the centre. The switch pair of bit order[i] sits
    at i + 1 slots either side, its SUM switch on the side of signs[i]. The
    series pairs fill the outer slots, bit 0's nearest the centre.
    """
    offsets = {"T": 0}
    for distance, (bit, sign) in enumerate(zip(order, signs), start=1):
        offsets[f"S{bit}"] = sign * distance
        offsets[f"D{bit}"] = -sign * distance
    for bit in range(bits - 1):
        distance = bits + 1 + bit
        offsets[f"R{bit}A"] = distance
        offsets[f"R{bit}B"] = -distance
    return offsets


def centroid_order(bits):
    """Return the unit names of the centroid order, left to right.

    Every branch pair of a ladder node (the two switches of a bit, the two
    halves of a series element) is placed mirror-symmetric about the
    termination unit at the row centre. A linear gradient then leaves the
    mean conductance of every branch, and so the half split at every node,
    unchanged to first order. What remains comes from the two switches of a
    bit, which sit on opposite sides. The order of the switch pairs and the
    side of each SUM switch are chosen to make that first-order INL least.
    """
    units = ladder_units(bits)
    names = [name for name, *_ in units]
    column = {name: position for position, name in enumerate(names)}
    response = sensitivity(units, bits)
    signs = np.array(list(itertools.product((1, -1), repeat=bits))).T

    def best_signs(order):
        """Return the least worst first-order INL of an order and its sides."""
        fixed = np.zeros(len(names))
        for name, offset in centroid_offsets(bits, order, [0] * bits).items():
            fixed[column[name]] = offset
        pairs = np.zeros((len(names), bits))
        for position, (bit, distance) in enumerate(zip(order, range(1, bits + 1))):
            pairs[column[f"S{bit}"], position] = distance
            pairs[column[f"D{bit}"], position] = -distance
        errors = np.abs(response @ pairs @ signs + (response @ fixed)[:, None]).max(axis=0)
        choice = int(np.argmin(errors))
        return float(errors[choice]), tuple(int(sign) for sign in signs[:, choice])

    # Start with the MSB pair nearest the centre
    order = tuple(reversed(range(bits)))
    worst, sides = best_signs(order)

    # Swap pairs while the worst INL falls
    improved = True
    while improved:
        improved = False
        for first, second in itertools.combinations(range(bits), 2):
            trial = list(order)
            trial[first], trial[second] = trial[second], trial[first]
            trial_worst, trial_sides = best_signs(tuple(trial))
            if trial_worst < worst * (1 - 1e-9):
                order, worst, sides = tuple(trial), trial_worst, trial_sides
                improved = True

    # Sort the units by offset
    offsets = centroid_offsets(bits, order, sides)
    return sorted(names, key=lambda name: offsets[name])


def mocd(bits=6, unit=None, centroid=False):
    """Build the MOCD cell: schematic, layout and placement record.

    With centroid the units stand in the centroid order, otherwise in ladder
    order from the LSB end.
    """
    unit = unit or Unit("nfet_01v8", w=2, l=2)
    name = f"mocd{bits}"
    bit_names = [f"B{k}" for k in reversed(range(bits))]
    ports = ["IN", "SUM", "DUM", *bit_names, *[f"BN{k}" for k in reversed(range(bits))], "VDD", "VSS"]
    cell = Cell(name, ports, f"{name}: {bits}-bit MOS-only current divider, M-2M ladder")
    canvas = cell.canvas

    # Draw the row with its end dummies
    units = ladder_units(bits)
    if centroid:
        position = {name: index for index, name in enumerate(centroid_order(bits))}
        units.sort(key=lambda device: position[device[0]])
    row = LadderRow(unit, units)
    placed = row.place(canvas, 0.0, 0.0, dummies=1)
    dummies = EndDummies(unit)
    dummy_placed = dummies.place(canvas, row, 0.0, 0.0)

    # Close the guard ring around the row
    sd = unit.contact_length
    left = dummy_placed[0].x - sd
    right = dummy_placed[-1].x + unit.l + sd
    inner = (left - CLEARANCE, -tech.rule("poly.8") - CLEARANCE,
             right + CLEARANCE, unit.w + unit.gate_head + CLEARANCE)
    ring = GuardRing("VSS")
    outer = ring.place(canvas, inner)
    dummies.tie(canvas, dummy_placed, inner[1] - ring.width / 2, inner[3] + ring.width / 2)
    straps = ring.strap(canvas, outer, inner)

    # Stack the tracks outside the ring
    below = Channel(outer[1], -1, TRACK_SPACE)
    for net in CURRENT_PORTS:
        below.add(net, CURRENT_WIDTH)
    for k in reversed(range(bits - 1)):
        below.add(f"N{k}", NODE_WIDTH)
    above = Channel(outer[3], +1, TRACK_SPACE)
    above.add("VDD", SIGNAL_WIDTH)
    for k in reversed(range(bits)):
        above.add(f"B{k}", SIGNAL_WIDTH)
        above.add(f"BN{k}", SIGNAL_WIDTH)

    # Narrow the stubs of a short unit, whose contact columns sit closer than a stub and a pad allow
    strip = 2 * tech.rule("met1.4") + tech.rule("mcon.1")
    column_pitch = unit.l + unit.inner_length
    space = tech.rule("m1.2")
    stub_width = min(SIGNAL_WIDTH, column_pitch - space)
    pad = tech.rule("via.1a") + 2 * tech.rule("via.5a")
    narrow = pad / 2 + stub_width / 2 + space > column_pitch

    # Connect every unit by one stub a terminal
    for device, (_name, left_net, gate_net, right_net) in zip(placed, row.devices):
        terminals = [(terminal, left_net) for terminal in device.sources]
        terminals += [(terminal, right_net) for terminal in device.drains]
        for terminal, net in terminals:
            metal = contact_column(canvas, terminal, strip)
            below.stub(canvas, net, terminal.center_x, metal.top, stub_width, narrow)
        metal = contact_row(canvas, device.gate)
        above.stub(canvas, gate_net, (device.gate.x0 + device.gate.x1) / 2, metal.bottom, SIGNAL_WIDTH)

    # Label every port on metal
    span = (outer[0], outer[2])
    below.draw(canvas, span, ports)
    above.draw(canvas, span, ports)
    for track in list(below.tracks.values()) + list(above.tracks.values()):
        if track.net in ports:
            x0 = track.x0

            # Put the current ports at the row's centre, where the centroid order is symmetric
            if track.net in CURRENT_PORTS:
                x0 = snap((track.x0 + track.x1) / 2 - 0.2)
            canvas.box("met2_pin", x0, track.y0, x0 + 0.4, track.y1)
            canvas.label("met2_label", track.net, x0 + 0.2, track.center_y)
    vss = straps[0]
    canvas.box("met1_pin", vss.left, vss.bottom, vss.right, vss.top)
    canvas.label("met1_label", "VSS", (vss.left + vss.right) / 2, (vss.bottom + vss.top) / 2)

    # Write the schematic
    for line in row.netlist("VSS"):
        cell.add_device(line)
    for line in dummies.netlist(dummy_placed, "VSS"):
        cell.add_device(line)

    # Record the placement
    cell.placement["rows"].append(row.record("ladder", dummy_placed))
    cell.placement["guard_rings"].append(ring.record(outer, inner))
    return cell
