"""MOS-only current divider"""

from pilaster import tech
from pilaster.cell import Cell
from pilaster.prims import EndDummies, GuardRing, LadderRow, Unit
from pilaster.route import Channel, contact_column, contact_row

CLEARANCE = 0.5
TRACK_SPACE = 0.3
SIGNAL_WIDTH = 0.32
CURRENT_WIDTH = 1.0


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


def mocd(bits=6, unit=None):
    """Build the MOCD cell: schematic, layout and placement record."""
    unit = unit or Unit("nfet_01v8", w=2, l=2)
    name = f"mocd{bits}"
    bit_names = [f"B{k}" for k in reversed(range(bits))]
    ports = ["IN", "SUM", "DUM", *bit_names, *[f"BN{k}" for k in reversed(range(bits))], "VDD", "VSS"]
    cell = Cell(name, ports, f"{name}: {bits}-bit MOS-only current divider, M-2M ladder")
    canvas = cell.canvas

    # Draw the row with its end dummies
    row = LadderRow(unit, ladder_units(bits))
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
    for net in ["IN", "SUM", "DUM"]:
        below.add(net, CURRENT_WIDTH)
    for k in reversed(range(bits - 1)):
        below.add(f"N{k}", SIGNAL_WIDTH)
    above = Channel(outer[3], +1, TRACK_SPACE)
    above.add("VDD", SIGNAL_WIDTH)
    for k in reversed(range(bits)):
        above.add(f"B{k}", SIGNAL_WIDTH)
        above.add(f"BN{k}", SIGNAL_WIDTH)

    # Connect every unit by one stub a terminal
    strip = 2 * tech.rule("met1.4") + tech.rule("mcon.1")
    for device, (_name, left_net, gate_net, right_net) in zip(placed, row.devices):
        terminals = [(terminal, left_net) for terminal in device.sources]
        terminals += [(terminal, right_net) for terminal in device.drains]
        for terminal, net in terminals:
            metal = contact_column(canvas, terminal, strip)
            below.stub(canvas, net, terminal.center_x, metal.top, SIGNAL_WIDTH)
        metal = contact_row(canvas, device.gate)
        above.stub(canvas, gate_net, (device.gate.x0 + device.gate.x1) / 2, metal.bottom, SIGNAL_WIDTH)

    # Label every port on metal
    span = (outer[0], outer[2])
    below.draw(canvas, span, ports)
    above.draw(canvas, span, ports)
    for track in list(below.tracks.values()) + list(above.tracks.values()):
        if track.net in ports:
            x = track.x0 + 0.2
            canvas.box("met2_pin", track.x0, track.y0, track.x0 + 0.4, track.y1)
            canvas.label("met2_label", track.net, x, track.center_y)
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
