"""MOS-only current divider"""

import functools
import itertools

import numpy as np

from pilaster import tech
from pilaster.char.network import profile_shifts, sensitivity
from pilaster.cell import Cell
from pilaster.device import snap
from pilaster.prims import EndDummies, GuardRing, LadderRow, Unit
from pilaster.route import Channel, contact_column, contact_row, stub_width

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


def centroid_offsets(bits, pairs, signs):
    """Return each unit's slot offset from the row centre for one common-centroid order.

    The termination sits at the centre. The branch pairs stand in the order
    of pairs from the centre outward, Sk for the switches of bit k and Rk for
    the halves of series element k. The SUM switch of bit k sits on the side
    of signs[k], and the A half of a series element on the right.
    """
    offsets = {"T": 0}
    for distance, pair in enumerate(pairs, start=1):
        bit = int(pair[1:])
        if pair.startswith("S"):
            offsets[f"S{bit}"] = signs[bit] * distance
            offsets[f"D{bit}"] = -signs[bit] * distance
        else:
            offsets[f"R{bit}A"] = distance
            offsets[f"R{bit}B"] = -distance
    return offsets


@functools.lru_cache
def centroid_pairs(bits):
    """Return the branch pairs of the centroid order from the centre outward, and the SUM switch sides.

    A linear profile along the row leaves the mean conductance of every
    mirror-symmetric pair unchanged, and what remains comes from the two
    switches of a bit, which sit on opposite sides. An even profile such as
    a bowl shifts both units of a pair alike, so what it leaves depends on
    how far out each pair sits. The search starts with each bit's switch
    pair next to the series pair below its node, the MSB nearest the centre.
    It swaps two pairs while that raises the lesser of two cuts of the worst
    first-order INL against ladder order, the linear profile's and that of a
    bowl with the same end shift. The side of each SUM switch is the one
    that makes the linear profile's INL least.
    """
    units = ladder_units(bits)
    names = [name for name, *_ in units]
    column = {name: position for position, name in enumerate(names)}
    response = sensitivity(units, bits)
    signs = np.array(list(itertools.product((1, -1), repeat=bits))).T

    def first_order(offsets, profile):
        """Return the worst first-order INL of a profile of slope 1 over slot offsets."""
        shifts = profile_shifts(offsets, 1.0, profile)
        return float(np.abs(response @ np.array([shifts[name] for name in names])).max())

    # Take the INL of ladder order under both profiles
    centre = (len(names) - 1) / 2
    ladder = {name: position - centre for position, name in enumerate(names)}
    ladder_linear, ladder_bowl = first_order(ladder, "linear"), first_order(ladder, "bowl")

    def cost(pairs):
        """Return the larger error of an order against ladder order, and the best sides.

        Each profile's INL is weighed by the other's INL in ladder order
        rather than divided by its own, which ranks orders alike and stays
        finite for one bit, where ladder order has no INL.
        """
        fixed = np.zeros(len(names))
        for name, offset in centroid_offsets(bits, pairs, [0] * bits).items():
            fixed[column[name]] = offset
        switches = np.zeros((len(names), bits))
        for distance, pair in enumerate(pairs, start=1):
            if pair.startswith("S"):
                bit = int(pair[1:])
                switches[column[f"S{bit}"], bit] = distance
                switches[column[f"D{bit}"], bit] = -distance
        linear = np.abs(response @ switches @ signs + (response @ fixed)[:, None]).max(axis=0)
        choice = int(np.argmin(linear))
        bowl = first_order(centroid_offsets(bits, pairs, [1] * bits), "bowl")
        value = max(linear[choice] * ladder_bowl, bowl * ladder_linear)
        return value, tuple(int(sign) for sign in signs[:, choice])

    # Start with each switch pair next to the series pair below its node
    pairs = []
    for bit in reversed(range(bits)):
        pairs.append(f"S{bit}")
        if bit > 0:
            pairs.append(f"R{bit - 1}")
    pairs = tuple(pairs)
    worst, sides = cost(pairs)

    # Swap pairs while the larger error falls
    improved = True
    while improved:
        improved = False
        for first, second in itertools.combinations(range(len(pairs)), 2):
            trial = list(pairs)
            trial[first], trial[second] = trial[second], trial[first]
            trial_worst, trial_sides = cost(tuple(trial))
            if trial_worst < worst * (1 - 1e-9):
                pairs, worst, sides = tuple(trial), trial_worst, trial_sides
                improved = True
    return pairs, sides


def centroid_order(bits):
    """Return the unit names of the centroid order, left to right.

    Every branch pair of a ladder node (the two switches of a bit, the two
    halves of a series element) is placed mirror-symmetric about the
    termination unit at the row centre, in the order of centroid_pairs.
    """
    pairs, sides = centroid_pairs(bits)
    offsets = centroid_offsets(bits, pairs, sides)
    return sorted((name for name, *_ in ladder_units(bits)), key=lambda name: offsets[name])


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
    right = dummy_placed[-1].x + unit.width - sd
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
    width, narrow = stub_width(unit, SIGNAL_WIDTH)

    # Connect every unit by one stub a terminal
    for device, (_name, left_net, gate_net, right_net) in zip(placed, row.devices):
        terminals = [(terminal, left_net) for terminal in device.sources]
        terminals += [(terminal, right_net) for terminal in device.drains]
        for terminal, net in terminals:
            metal = contact_column(canvas, terminal, strip)
            below.stub(canvas, net, terminal.center_x, metal.top, width, narrow)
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
