"""Block assembly tests"""

import klayout.db as db
import pytest

from pilaster import prims, tech
from pilaster.blocks.assembly import LINE_WIDTH, Assembly, Bus, columns
from pilaster.cell import Cell
from pilaster.prims.group import Slot, check_guard, group_cell
from pilaster.route import Track

GRID = 0.01

# A bus of two lines from x = 8 um, A from 8 to 8.4 um and B from 8.8 to 9.2 um
BUS_X = 8.0
LEFT_TRACK = Track("A", 0.0, 1.0, 0.0, 5.0)
RIGHT_TRACK = Track("A", 4.0, 4.32, 12.0, 20.0)
CLIMB_X = 10.0


def drawn(cell, name):
    """Return the merged shapes of one layer in um."""
    index = cell.layout.find_layer(*tech.layer(name))
    region = db.Region() if index is None else db.Region(cell.top.shapes(index)).merged()
    return [polygon.bbox().to_dtype(cell.layout.dbu) for polygon in region.each()]


def at(boxes, x, y):
    """Return the boxes that hold a point."""
    return [box for box in boxes if box.contains(db.DPoint(x, y))]


def covers(cell, name, box):
    """Return whether the shapes of one layer cover a box in um."""
    index = cell.layout.find_layer(*tech.layer(name))
    region = db.Region(cell.top.shapes(index))
    return (db.Region(db.DBox(*box).to_itype(cell.layout.dbu)) - region).is_empty()


def small_group(name, kind="nfet_01v8"):
    """Draw a group of two units with dummies and the ring that suits them."""
    unit = prims.Unit(kind, w=1, l=0.5)
    bulk = "VSS" if kind == "nfet_01v8" else "VDD"
    rows = [[Slot("MA", "MA", bulk, "G", "A"), Slot("MB", "MB", bulk, "G", "B")]]
    return group_cell(name, f"{name}: {kind}", (bulk, "G", "A", "B"), unit, rows, bulk, check_guard(unit, "auto"),
                      True, bulk_track=True)


def test_left_and_right_taps_measured():
    cell = Cell("bus", ["A", "B"], "bus")
    bus = Bus(BUS_X, ("A", "B"))
    print(f"bus lines {bus.lines}, left track at y {LEFT_TRACK.center_y:g} um, right track at y "
          f"{RIGHT_TRACK.center_y:g} um climbing at x {CLIMB_X:g} um")

    # Tap A from the left and from the right and give B a tap of its own
    bus.tap(cell.canvas, LEFT_TRACK)
    bus.tap_over(cell.canvas, RIGHT_TRACK, CLIMB_X)
    bus.tap(cell.canvas, Track("B", 8.0, 8.32, 0.0, 5.0))
    bus.draw(cell.canvas)
    r = tech.rules()
    line_a, line_b = bus.lines["A"], bus.lines["B"]
    assert line_a == pytest.approx((8.0, 8.4)) and line_b == pytest.approx((8.8, 9.2))

    # Find the via2 of the left tap on line A
    lines = drawn(cell, "met3")
    vias = at(drawn(cell, "via2"), bus.center("A"), LEFT_TRACK.center_y)
    print(f"left tap via2 {vias}")
    assert len(vias) == 1
    via = vias[0]
    assert round(via.width(), 4) == round(via.height(), 4) == r["via2.1a"]
    (line,) = at(lines, bus.center("A"), LEFT_TRACK.center_y)
    assert (line.left, line.right) == pytest.approx(line_a)
    assert line.left + r["via2.5"] <= via.left and via.right + r["via2.5"] <= line.right

    # Run the left track on in met2 to the via2
    assert covers(cell, "met2", (LEFT_TRACK.x1, LEFT_TRACK.y0, via.right, LEFT_TRACK.y1))

    # Climb the right track at the climbing place through via2 and via3
    y = RIGHT_TRACK.center_y
    print(f"right tap via2 {at(drawn(cell, 'via2'), CLIMB_X, y)}, via3 {drawn(cell, 'via3')}")
    assert len(at(drawn(cell, "via2"), CLIMB_X, y)) == 1
    assert covers(cell, "met2", (CLIMB_X, RIGHT_TRACK.y0, RIGHT_TRACK.x0, RIGHT_TRACK.y1))
    assert len(at(drawn(cell, "via3"), CLIMB_X, y)) == 1
    assert len(at(drawn(cell, "via3"), bus.center("A"), y)) == 1

    # Cross line B in a met4 strap of the least width
    strap = (bus.center("A"), y - r["m4.1"] / 2, CLIMB_X, y + r["m4.1"] / 2)
    print(f"met4 strap {strap}")
    assert covers(cell, "met4", strap)
    assert not at(drawn(cell, "via3"), bus.center("B"), y)
    assert not at(drawn(cell, "via2"), bus.center("B"), y)

    # Stretch line A over both taps and keep the climbing pad off the lines
    assert line.bottom <= LEFT_TRACK.center_y and line.top >= y
    (climb,) = at(lines, CLIMB_X, y)
    assert climb.left > line_b[1]


@pytest.mark.parametrize("over", [False, True], ids=["left", "right"])
def test_tap_without_line_refused(over):
    cell = Cell("bus", ["A"], "bus")
    bus = Bus(BUS_X, ("A",))
    track = Track("C", 0.0, 1.0, 0.0, 5.0) if not over else Track("C", 4.0, 4.32, 12.0, 20.0)
    print(f"{'right' if over else 'left'} tap of net C on a bus of A alone")

    with pytest.raises(ValueError, match="the bus has no line for C"):
        if over:
            bus.tap_over(cell.canvas, track, CLIMB_X)
        else:
            bus.tap(cell.canvas, track)


def test_line_without_tap_refused():
    cell = Cell("bus", ["A", "B"], "bus")
    bus = Bus(BUS_X, ("A", "B"))
    bus.tap(cell.canvas, LEFT_TRACK)
    print("bus of A and B with a tap on A alone")

    with pytest.raises(ValueError, match="the bus line B has no tap"):
        bus.draw(cell.canvas)


def test_short_line_drawn_to_least_area():
    cell = Cell("bus", ["A"], "bus")
    bus = Bus(BUS_X, ("A",))
    track = Track("A", 0.0, 0.32, 0.0, 5.0)
    bus.tap(cell.canvas, track)
    bus.draw(cell.canvas)
    least = tech.rule("m3.6")

    # Measure the one line
    (line,) = drawn(cell, "met3")
    area = line.width() * line.height()
    print(f"line of {line.width():g} by {line.height():g} um, {area:g} um2 against {least:g} um2 (m3.6)")
    assert round(line.width(), 4) == LINE_WIDTH
    assert area >= least - 1e-9
    assert line.height() <= least / LINE_WIDTH + GRID + 1e-9

    # Keep the via2 on the line
    assert at(drawn(cell, "via2"), bus.center("A"), track.center_y)
    assert line.bottom < track.center_y < line.top


def test_side_port_not_last_refused():
    cell = Cell("block", ["A", "B"], "block")
    print("side port A on a bus of A and B")

    with pytest.raises(ValueError, match="only the last bus line can turn to the right edge"):
        columns(cell, [], [], ("A", "B"), side=("A",))


def test_second_group_of_a_name_refused():
    cell = Cell("block", ["VSS"], "block")
    assembly = Assembly(cell)
    assembly.place(small_group("pair"), 0.0, 0.0)
    print("group pair placed twice")

    with pytest.raises(ValueError, match="the block already has a group pair"):
        assembly.place(small_group("pair"), 30.0, 0.0)


@pytest.mark.parametrize("kind", ["nfet_01v8", "pfet_01v8"])
def test_record_moved_by_offset(kind):
    part = small_group("pair", kind)
    cell = Cell("block", ["VSS"], "block")
    left, bottom, right, top = part.bounding_box()
    x, y = 10.0, 20.0
    dx, dy = x - left, y - bottom
    placed = Assembly(cell).place(part, x, y)
    record = cell.placement
    print(f"{kind} group placed at ({x:g}, {y:g}) um, moved by ({dx:g}, {dy:g}) um")

    # Move every row's y and every device's and dummy's x
    assert len(record["rows"]) == len(part.placement["rows"])
    for moved, row in zip(record["rows"], part.placement["rows"]):
        print(f"row {row['name']} y {row['y']:g} to {moved['y']:g} um")
        assert moved["y"] == pytest.approx(row["y"] + dy)
        for key in ("devices", "dummies"):
            assert [entry["name"] for entry in moved[key]] == [entry["name"] for entry in row[key]]
            for after, before in zip(moved[key], row[key]):
                assert after["x"] == pytest.approx(before["x"] + dx)

    # Move every box of every ring
    assert len(record["guard_rings"]) == 1
    ring, original = record["guard_rings"][0], part.placement["guard_rings"][0]
    keys = ("outer", "inner", "well") if kind == "pfet_01v8" else ("outer", "inner")
    assert sorted(key for key in ring if key in ("outer", "inner", "well")) == sorted(keys)
    for key in keys:
        print(f"ring {key} {original[key]} to {ring[key]}")
        assert ring[key] == pytest.approx([original[key][0] + dx, original[key][1] + dy,
                                           original[key][2] + dx, original[key][3] + dy])

    # Record the group's box at the place asked
    assert record["groups"] == [{"name": "pair", "box": pytest.approx([x, y, right + dx, top + dy])}]
    assert placed.box == pytest.approx((x, y, right + dx, top + dy))
