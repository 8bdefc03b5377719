"""Sample-and-hold cell layout"""

import math

from pilaster import tech
from pilaster.blocks.assembly import columns
from pilaster.device import Mos, cuts, snap
from pilaster.prims.capacitor import Capacitor
from pilaster.prims.group import GATE_WIDTH, Slot, check_guard, group_cell
from pilaster.prims.mirror import centroid_order
from pilaster.prims.pair import row_orders
from pilaster.prims.shield import ShieldedRoute, landing
from pilaster.route import Track
from pilaster.sizes import device

# Nets that join groups, in the order of their bus lines, with a supply line between M and O
BUS = ("IN", "DUM", "X", "A", "D", "Y", "Z", "VDD", "M", "VSS", "O", "VBP", "T", "PHI", "PHIB", "PHID", "PHIDB",
       "OUT")
SUPPLY_WIDTH = 0.8
GAP = 1.5

# Run G this far from the left column's edge, inside every group it crosses
ROUTE_X = 3.0


def units(table, key, kind, split=1):
    """Return the unit of one size entry, each finger cut into split units, and the unit count."""
    whole = device(table, key, kind)
    count = whole.fingers * split
    return Mos(kind, round(whole.w / count, 6), whole.l), count


def even_units(table, key, kind):
    """Return the unit and count of a pair device, splitting its fingers until the count is even."""
    unit, count = units(table, key, kind)
    return units(table, key, kind, 2) if count % 2 else (unit, count)


def pair_rows(orders, a, b):
    """Return the slots of a common-centroid pair, bottom row first, for the nets of devices A and B."""
    counts = {"A": 0, "B": 0}
    rows = []
    for order in reversed(orders):
        row = []
        for kind in order:
            counts[kind] += 1
            name, source, gate, drain = a if kind == "A" else b
            row.append(Slot(f"{name}{counts[kind]}", name, source, gate, drain))
        rows.append(row)
    return rows


def group(name, unit, rows, bulk, order=None, widths=None, light=()):
    """Draw one group with dummies and the ring that suits its units, every net a port."""
    nets = []
    for row in rows:
        for slot in row:
            for net in (slot.source, slot.gate, slot.drain):
                if net not in nets:
                    nets.append(net)
    if bulk not in nets:
        nets.append(bulk)
    title = f"{name}: {unit.kind} W {unit.w:g} L {unit.l:g}"
    return group_cell(name, title, nets, unit, rows, bulk, check_guard(unit, "auto"), True, bulk_track=True,
                      order=order, widths=widths, light=light)


def groups(table, replica):
    """Return the groups of the left and right columns, each from the bottom up."""

    # Draw the memory pair over two rows
    unit, count = even_units(table, "memory", "nfet_01v8")
    orders = row_orders(count, 2)
    # Put VSS last in each channel of the memory pair, so that it stands between G and the drains
    memory = group("memory", unit, pair_rows(orders, ("MM", "VSS", "G", "D"), ("MO", "VSS", "G", "Y")), "VSS",
                   order={"VSS": 1})

    # Draw the J sources over two rows and the tail apart
    unit, count = even_units(table, "source", "pfet_01v8")
    orders = row_orders(count, 2)
    sources = group("sources", unit, pair_rows(orders, ("JM", "VDD", "VBP", "D"), ("JO", "VDD", "VBP", "Y")), "VDD")
    unit, count = units(table, "tail", "pfet_01v8")
    tail = group("tail", unit, [[Slot(f"MT{index + 1}", "MT", "VDD", "VBP", "T") for index in range(count)]], "VDD")

    # Draw the OTA input pair in its well on the tail node and its load mirror, with the source track
    # between M and O in each, because their coupling bypasses the mirror and costs phase margin
    unit, count = even_units(table, "input_pair", "pfet_01v8")
    order = centroid_order(count, count)
    ota = group("input_pair", unit, pair_rows([order], ("MP", "T", "X", "M"), ("MN", "T", "DUM", "O")), "T",
                order={"M": -1, "O": 1})
    unit, count = even_units(table, "load", "nfet_01v8")
    order = centroid_order(count, count)
    load = group("load", unit, pair_rows([order], ("ML", "VSS", "M", "M"), ("MK", "VSS", "M", "O")), "VSS",
                 order={"M": -1, "O": 1})

    # Draw the replica's two units
    rows = [[Slot("RRA", "RRA", "D", "VDD", "A"), Slot("RRB", "RRB", "D", "VDD", "A")]]
    replica_group = group("replica", replica, rows, "VSS")

    # Interleave S3r, S3 and S3y so that their on-resistances match
    unit, count = units(table, "s3", "nfet_01v8", 2)
    nets = {"R": ("S3R", "A", "VDD", "X"), "S": ("S3", "DUM", "PHIDB", "A"), "Y": ("S3Y", "OUT", "VDD", "Y")}
    order = "RSY" * (count // 2) + "YSR" * (count // 2)
    rows = [[Slot(f"{nets[kind][0]}{index + 1}", *nets[kind]) for index, kind in enumerate(order)]]
    switches3 = group("s3", unit, rows, "VSS")

    # Draw S1, S2 and its dummy from one unit
    unit = device(table, "s2_dummy", "nfet_01v8")
    counts = {}
    for key in ("s1", "s2", "s2_dummy"):
        entry = device(table, key, "nfet_01v8")
        share = round(entry.w / unit.w, 6)
        if entry.l != unit.l or entry.fingers != 1 or share != int(share):
            raise ValueError(f"the size {key} is no whole number of units W {unit.w:g} L {unit.l:g}")
        counts[key] = int(share)
    slots = [Slot(f"S1{index + 1}", "S1", "IN", "PHID", "X") for index in range(counts["s1"])]
    half = counts["s2"] // 2

    # Face the G sides of S2 towards its dummy and keep the O sides outside
    s2 = [Slot(f"S2{index + 1}", "S2", *(("O", "PHI", "G") if index < half else ("G", "PHI", "O")))
          for index in range(counts["s2"])]
    dummy = [Slot(f"S2D{index + 1}", "S2D", "G", "PHIB", "G") for index in range(counts["s2_dummy"])]

    # Keep O off G, because O swings with the held current in hold and couples into G. G runs nearest
    # the row, narrow and behind VSS, so that no stub of G crosses O and the stubs of O cross little of
    # G, and both contact only at the lower end of their diffusion.
    switches = group("switches", unit, [slots + s2[:half] + dummy + s2[half:]], "VSS", order={"G": -2, "VSS": -1},
                     widths={"G": GATE_WIDTH}, light=("G", "O"))

    # Draw the nulling device and the phase inverters
    unit = device(table, "nulling", "nfet_01v8")
    nulling = group("nulling", unit, [[Slot("RC", "RC", "Z", "VDD", "D")]], "VSS")
    unit = device(table, "inverter_n", "nfet_01v8")
    rows = [[Slot("IPHIN", "IPHIN", "VSS", "PHI", "PHIB"), Slot("IPHIDN", "IPHIDN", "VSS", "PHID", "PHIDB")]]
    inverters_n = group("inverters_n", unit, rows, "VSS")
    unit = device(table, "inverter_p", "pfet_01v8")
    rows = [[Slot("IPHIP", "IPHIP", "VDD", "PHI", "PHIB"), Slot("IPHIDP", "IPHIDP", "VDD", "PHID", "PHIDB")]]
    inverters_p = group("inverters_p", unit, rows, "VDD")

    left = [memory, switches, switches3, replica_group, nulling, inverters_n]
    right = [sources, tail, ota, load, inverters_p]
    return left, right


def layout(cell, table, replica):
    """Draw the cell's groups in two columns joined by a bus, Cc below the left column and G shielded."""
    r = tech.rules()
    left, right = groups(table, replica)

    # Place Cc at the foot of the left column
    entry = table["capacitor"]
    capacitor = Capacitor(entry["w"], entry["l"])
    side, below = capacitor.margins()
    plates = capacitor.place(cell.canvas, side, below)
    cell.placement["capacitors"] = [capacitor.record("CC", side, below)]

    # Take Z down from the bottom plate's strip below capm
    cut = r["via2.1a"]
    pad = cut + 2 * r["via2.5"]
    center = snap((plates.landing[1] + plates.landing[3]) / 2)
    for x0 in cuts(plates.landing[0], plates.landing[2] - plates.landing[0], cut, r["via2.2"]):
        cell.canvas.box("via2", x0, center - cut / 2, x0 + cut, center + cut / 2)
    cell.canvas.box("met2", plates.landing[0] - r["via2.5"], center - pad / 2, plates.bottom[2], center + pad / 2)
    z = Track("Z", center - pad / 2, center + pad / 2, plates.landing[0], plates.bottom[2])

    # Stack the groups above Cc and join them by the bus
    widths = {"VDD": SUPPLY_WIDTH, "VSS": SUPPLY_WIDTH}
    assembly, _bus = columns(cell, left, right, BUS, top=("PHI", "PHID", "VBP", "VDD"), bottom=("IN", "DUM", "VSS"),
                             side=("OUT",), widths=widths, gap=GAP, start=plates.bottom[3] + GAP,
                             reserved=plates.bottom, taps=[z])
    hold(cell, plates, assembly.parts["memory"], assembly.parts["switches"])


def hold(cell, plates, memory, switches):
    """Run G as a shielded route from Cc's top plate over the memory pair to S2.

    The route starts far enough above Cc for its plate to keep the kit's
    spacing from Cc's bottom plate, and a bare met4 bridge joins it to Cc's
    top plate. A via stack drops to every G track of the memory pair and
    of the switches through a hole in the plate, and the shields and plate
    tie to every VSS track of the memory pair they cross.
    """
    r = tech.rules()
    route = ShieldedRoute("G", "VSS", "met4")
    plate_margin = route.sizes.plate_width

    # Find the route's ends and openings
    x = ROUTE_X
    start = snap(plates.bottom[3] + r["capm.2b"] + route.extension + plate_margin)
    tracks = sorted(memory.tracks["G"] + switches.tracks["G"], key=lambda track: track.center_y)
    openings = [(x, round(track.center_y, 4)) for track in tracks]
    end = openings[-1]
    placed = route.place(cell.canvas, [(x, start), end], openings=openings)
    cell.placement["shields"] = [route.record(placed)]

    # Bridge from Cc's top plate to the route
    half = route.width / 2
    cell.canvas.box("met4", x - half, plates.top[3] - route.width, x + half, start)

    # Drop a via stack to every G track
    cut2, cut3 = r["via2.1a"], r["via3.1a"]
    pad = snap_up(max(landing("met3", below=False), landing("met3", below=True), math.sqrt(r["m3.6"])))
    for x0, y0 in openings:
        cell.canvas.box("via3", x0 - cut3 / 2, y0 - cut3 / 2, x0 + cut3 / 2, y0 + cut3 / 2)
        cell.canvas.box("met3", x0 - pad / 2, y0 - pad / 2, x0 + pad / 2, y0 + pad / 2)
        cell.canvas.box("via2", x0 - cut2 / 2, y0 - cut2 / 2, x0 + cut2 / 2, y0 + cut2 / 2)

    # Tie the shields and the plate to the memory pair's VSS tracks
    offset = route.width / 2 + route.space + route.shield_width / 2
    for track in memory.tracks["VSS"]:
        y0 = track.center_y
        for x0 in (x - offset, x + offset):
            cell.canvas.box("via3", x0 - cut3 / 2, y0 - cut3 / 2, x0 + cut3 / 2, y0 + cut3 / 2)
            cell.canvas.box("via2", x0 - cut2 / 2, y0 - cut2 / 2, x0 + cut2 / 2, y0 + cut2 / 2)


def snap_up(value, grid=0.01):
    """Round a pad size up to twice the grid, so that a centred pad keeps its edges on the grid."""
    return math.ceil(round(value / grid, 6)) * grid
