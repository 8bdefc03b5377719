"""Mirror and pair primitive tests"""

import re

import pytest

from pilaster import prims, tech
from pilaster.checks.geometry import check
from pilaster.prims.mirror import centroid_order, parse_ratio, units_per_side
from pilaster.prims.pair import row_orders

NFET = prims.Unit("nfet_01v8", w=2, l=1)
PFET = prims.Unit("pfet_01v8", w=4, l=1)


def centroid(order, kind):
    positions = [index for index, unit in enumerate(order) if unit == kind]
    return sum(positions) / len(positions)


def device_lines(cell):
    return [line for line in cell.spice().splitlines() if line.startswith("X")]


@pytest.mark.parametrize(
    "ratio, order",
    [((1, 1), "ABBA"), ((1, 4), "BBABB"), ((1, 2), "BAB"), ((2, 1), "ABA"), ((2, 3), "BABAB"),
     ((1, 3), "BABBBBAB"), ((3, 1), "ABAAAABA"), ((2, 2), "ABBA"), ((4, 4), "ABBAABBA")],
)
def test_mirror_order(ratio, order):
    copies = units_per_side(*ratio)
    found = centroid_order(copies * ratio[0], copies * ratio[1])
    print(f"{ratio[0]}:{ratio[1]} with k = {copies}: {found}")
    assert found == order
    assert centroid(found, "A") == centroid(found, "B")


@pytest.mark.parametrize("ratio, copies", [((1, 1), 2), ((1, 4), 1), ((3, 5), 2), ((2, 3), 1), ((4, 1), 1)])
def test_fewest_copies(ratio, copies):
    print(f"{ratio[0]}:{ratio[1]} needs k = {copies}")
    assert units_per_side(*ratio) == copies


def test_bowl_balance_picks_inner_reference():
    # Compare the mean squared distance of A and B for 1:3, where A at the ends leaves B nearer the centre
    order = centroid_order(2, 6)
    middle = (len(order) - 1) / 2
    moments = {kind: sum((index - middle) ** 2 for index, unit in enumerate(order) if unit == kind)
               / order.count(kind) for kind in "AB"}
    print(f"1:3 order {order}, mean squared distance A {moments['A']:g}, B {moments['B']:g}")
    assert abs(moments["A"] - moments["B"]) < abs(12.25 - (0.25 + 2.25 + 6.25) / 3)


@pytest.mark.parametrize("text", ["0:1", "1:0", "1:x", "1.5:1", "1", "1:1:1", "-1:1", ""])
def test_bad_ratio_refused(text):
    print(f"ratio {text!r}")
    with pytest.raises(ValueError, match="ratio"):
        parse_ratio(text)


@pytest.mark.parametrize("ratio", [(1, 0), (1.5, 1), (True, 1), (1, 2, 3)])
def test_bad_ratio_pair_refused(ratio):
    print(f"ratio {ratio!r}")
    with pytest.raises(ValueError, match="ratio"):
        prims.Mirror(NFET, ratio)


def test_too_many_units_refused():
    print("ratio 1:32 needs 33 units")
    with pytest.raises(ValueError, match="more than the 32"):
        prims.Mirror(NFET, "1:32")


@pytest.mark.parametrize(
    "unit, guard, reason",
    [(NFET, "n", "need the p guard ring, not n"), (PFET, "p", "need the n guard ring, not p"),
     (NFET, "q", "guard must be p, n or None")],
)
def test_unsuited_ring_refused(unit, guard, reason):
    print(f"{unit.kind} asked for guard {guard}")
    with pytest.raises(ValueError, match=reason):
        prims.Mirror(unit, "1:1", guard=guard)
    with pytest.raises(ValueError, match=reason):
        prims.Pair(unit, 2, guard=guard)


def test_mirror_netlist():
    cell = prims.Mirror(NFET, "1:1", guard="p").cell()
    lines = device_lines(cell)
    print("\n".join(lines))

    # Count one instance a unit and no multiplier
    assert cell.spice().splitlines()[1] == ".subckt mirror REF OUT VSS"
    assert [line.split()[:5] for line in lines] == [
        ["XA1", "REF", "REF", "VSS", "VSS"],
        ["XB1", "OUT", "REF", "VSS", "VSS"],
        ["XB2", "OUT", "REF", "VSS", "VSS"],
        ["XA2", "REF", "REF", "VSS", "VSS"],
        ["XDUMMY_LEFT", "VSS", "VSS", "VSS", "VSS"],
        ["XDUMMY_RIGHT", "VSS", "VSS", "VSS", "VSS"],
    ]
    assert all(" l=1 w=2 nf=1 " in line for line in lines)
    assert not any(re.search(r"\bm=", line) for line in lines)


def test_pfet_mirror_takes_vdd():
    cell = prims.Mirror(prims.Unit("pfet_01v8", w=2, l=1), "1:2").cell("pmirror")
    lines = device_lines(cell)
    print("\n".join(lines))
    assert cell.ports == ["REF", "OUT", "VDD"]
    assert [line.split()[0] for line in lines] == ["XB1", "XA1", "XB2", "XDUMMY_LEFT", "XDUMMY_RIGHT"]
    assert all(line.split()[3:6] == ["VDD", "VDD", "sky130_fd_pr__pfet_01v8"] for line in lines)
    assert cell.placement["guard_rings"][0]["kind"] == "n"


@pytest.mark.parametrize("fingers, rows, orders", [
    (2, 1, ["ABBA"]), (4, 1, ["ABBAABBA"]), (2, 2, ["AB", "BA"]), (4, 2, ["ABBA", "BAAB"]), (6, 2, ["ABBAAB", "BAABBA"]),
])
def test_pair_orders(fingers, rows, orders):
    found = row_orders(fingers, rows)
    print(f"{fingers} fingers in {rows} rows: {' over '.join(found)}")
    assert found == orders

    # Check the common centroid over both rows
    points = {kind: [(x, y) for y, order in enumerate(found) for x, unit in enumerate(order) if unit == kind]
              for kind in "AB"}
    for axis in (0, 1):
        assert sum(point[axis] for point in points["A"]) == sum(point[axis] for point in points["B"])


def test_pair_netlist_and_record():
    cell = prims.Pair(PFET, 4, rows=2, guard="n").cell()
    lines = device_lines(cell)
    print("\n".join(lines))
    assert cell.spice().splitlines()[1] == ".subckt pair DA GA DB GB S VDD"

    # Give each device its four fingers and the dummies the well net
    assert sorted(line.split()[0] for line in lines if line.split()[1] == "DA") == ["XA1", "XA2", "XA3", "XA4"]
    assert all(line.split()[2:5] == ["GA", "S", "VDD"] for line in lines if line.split()[1] == "DA")
    assert all(line.split()[2:5] == ["GB", "S", "VDD"] for line in lines if line.split()[1] == "DB")
    assert sum(line.split()[1:5] == ["VDD"] * 4 for line in lines) == 4

    # Record two rows of one group, the top row ABBA
    rows = cell.placement["rows"]
    assert [row["name"] for row in rows] == ["pair_bottom", "pair_top"]
    assert {row["group"] for row in rows} == {"pair"}
    top = sorted(rows[1]["devices"], key=lambda entry: entry["x"])
    assert "".join(entry["device"] for entry in top) == "ABBA"
    assert cell.placement["guard_rings"][0]["well"]


def test_pair_well_on_source():
    cell = prims.Pair(PFET, 2, well="S").cell("input_pair")
    print(cell.spice())
    assert cell.ports == ["DA", "GA", "DB", "GB", "S"]
    assert all(line.split()[4] == "S" for line in device_lines(cell))


@pytest.mark.parametrize("fingers, rows, reason", [
    (0, 1, "at least 1"), (3, 1, "no common centroid"), (2, 3, "rows must be 1 or 2"), (2.0, 1, "whole number"),
])
def test_bad_pair_refused(fingers, rows, reason):
    print(f"{fingers} fingers in {rows} rows")
    with pytest.raises(ValueError, match=reason):
        prims.Pair(PFET, fingers, rows=rows)


def test_pfet_group_sits_in_its_well():
    cell = prims.Pair(PFET, 2).cell()
    ring = cell.placement["guard_rings"][0]
    enclosure = tech.rule("diff/tap.10")
    print(f"ring outer {ring['outer']}, well {ring['well']}")
    assert ring["well"] == [round(ring["outer"][0] - enclosure, 4), round(ring["outer"][1] - enclosure, 4),
                            round(ring["outer"][2] + enclosure, 4), round(ring["outer"][3] + enclosure, 4)]


def test_group_without_ring_records_its_well():
    cell = prims.Pair(PFET, 2, guard=None).cell()
    print(cell.placement.get("wells"))
    assert cell.placement["guard_rings"] == []
    assert cell.placement["wells"][0]["net"] == "VDD"


@pytest.mark.parametrize("prim", [
    prims.Mirror(NFET, "1:1", guard="p"), prims.Pair(PFET, 4, rows=2, guard="n"),
    prims.Mirror(prims.Unit("pfet_01v8", w=4, l=0.15, fingers=4), "2:3"),
], ids=["mirror", "pair", "pfet_fingers"])
def test_coordinates_on_grid(prim):
    cell = prim.cell()
    for layer in cell.layout.layer_indexes():
        for shape in cell.top.shapes(layer).each():
            box = shape.bbox()
            for value in (box.left, box.bottom, box.right, box.top):
                assert value % 5 == 0, f"{value} nm off grid on layer {cell.layout.get_info(layer)}"


@pytest.mark.parametrize("prim", [
    prims.Mirror(NFET, "1:1", guard="p"),
    prims.Mirror(NFET, "1:4", guard="p"),
    prims.Mirror(prims.Unit("pfet_01v8", w=2, l=1), "2:3", guard="n"),
    prims.Pair(PFET, 4, rows=2, guard="n"),
    prims.Pair(PFET, 2, guard="n", well="S"),
    prims.Pair(NFET, 4, guard="p"),
    prims.Pair(prims.Unit("pfet_01v8", w=8, l=0.5, fingers=4), 2, rows=2, guard="n"),
], ids=["mirror", "mirror_1_4", "pfet_mirror_2_3", "pair", "input_pair", "nfet_pair", "pfet_fingers"])
def test_geometry_check_passes(prim, tmp_path):
    cell = prim.cell()
    gds = cell.write_gds(tmp_path / f"{cell.name}.gds")
    placement = cell.write_placement(tmp_path / f"{cell.name}.place.json")
    findings = check(gds, placement)
    print(f"{cell.name}: {cell.spice().splitlines()[0]}, findings {findings}")
    assert findings == []


@pytest.mark.parametrize("unit", [NFET, PFET], ids=["nfet", "pfet"])
def test_group_without_ring_is_reported(unit, tmp_path):
    cell = prims.Mirror(unit, "1:1", guard=None).cell()
    gds = cell.write_gds(tmp_path / "mirror.gds")
    placement = cell.write_placement(tmp_path / "mirror.place.json")
    findings = check(gds, placement)
    print(f"{unit.kind} mirror without a ring: {findings}")
    assert findings == ["mirror: block has no guard ring in its record"]


@pytest.mark.parametrize("prim", [prims.Mirror(NFET, "1:1"), prims.Pair(PFET, 4, rows=2)], ids=["mirror", "pair"])
def test_ports_labelled_on_metal(prim):
    cell = prim.cell()
    labels = set()
    for name in ("met1_label", "met2_label"):
        for shape in cell.top.shapes(cell.layout.layer(*tech.layer(name))).each():
            if shape.is_text():
                labels.add(shape.text.string)
    print(f"{cell.name} labels {sorted(labels)}")
    assert labels == set(cell.ports)
