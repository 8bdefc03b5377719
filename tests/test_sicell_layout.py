"""Sample-and-hold cell layout tests"""

import copy

import klayout.db as db
import pytest

from pilaster import blocks, build, tech
from pilaster.blocks.sicell import PORTS, sizes
from pilaster.checks.geometry import check
from pilaster.prims.shield import ShieldedRoute

from test_geometry import layer_of, read_json

CELL = "sicell"
GROUPS = ["memory", "switches", "s3", "replica", "nulling", "inverters_n", "sources", "tail", "input_pair", "load",
          "inverters_p"]
METALS = ("met1", "met2", "met3", "met4")
BOTTOM = ("IN", "DUM", "VSS")
TOP = ("PHI", "PHID", "VBP", "VDD")
RIGHT = ("OUT",)

# Length of each piece cut out of G's shield, in um
CUT = 0.2


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Draw the cell as the build does once and return it with its GDS and record."""
    folder = tmp_path_factory.mktemp(CELL)
    cell = blocks.sicell(replica=build.MOCD_UNITS[6], draw=True)
    gds = cell.write_gds(folder / f"{CELL}.gds")
    record = cell.write_placement(folder / f"{CELL}.place.json")
    print(f"built {CELL} in {folder}")
    return cell, gds, record


def read_layout(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(CELL)


def write_case(tmp_path, layout):
    """Write an edited layout and return its path."""
    gds = tmp_path / f"{CELL}.gds"
    layout.write(str(gds))
    return gds


def findings_of(gds, placement):
    findings = check(gds, placement)
    for finding in findings:
        print(f"finding {finding}")
    return findings


def labels(cell):
    """Return every label on metal in the top cell as its text, metal and point."""
    found = []
    for metal in METALS:
        for shape in cell.top.shapes(cell.layout.layer(*tech.layer(f"{metal}_label"))).each():
            if shape.is_text():
                found.append((shape.dtext.string, metal, shape.dtext.trans.disp.to_p()))
    return found


def pin_of(cell, metal, point):
    """Return the one pin box on a metal that holds a point."""
    index = cell.layout.layer(*tech.layer(f"{metal}_pin"))
    (box,) = [shape.dbbox() for shape in cell.top.shapes(index).each() if shape.dbbox().contains(point)]
    return box


def cut(layout, cell, name, box):
    """Cut a box out of every shape of one layer."""
    layer = layer_of(layout, name)
    kept = db.Region(cell.shapes(layer)) - db.Region(db.DBox(*box).to_itype(layout.dbu))
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(kept)


def test_ports_labelled_once_on_metal(drawn):
    cell = drawn[0]
    found = labels(cell)
    print(f"{CELL} labels {sorted((text, metal) for text, metal, _point in found)}")

    # Label every port once and nothing else
    assert sorted(text for text, _metal, _point in found) == sorted(PORTS)

    # Put every label on its metal and its pin
    for text, metal, point in found:
        shapes = cell.top.shapes(cell.layout.layer(*tech.layer(metal)))
        assert any(shape.dbbox().contains(point) for shape in shapes.each()), f"{text} lies off {metal}"
        pin_of(cell, metal, point)


def test_ports_on_the_edges(drawn):
    cell = drawn[0]
    left, bottom, right, top = cell.bounding_box()
    pins = {text: pin_of(cell, metal, point) for text, metal, point in labels(cell)}
    print(f"{CELL} box ({left:g}, {bottom:g}) to ({right:g}, {top:g}) um")
    for text, pin in sorted(pins.items()):
        print(f"port {text} pin {pin}")

    # Find IN, DUM and VSS at the bottom, the phases, VBP and VDD at the top and OUT at the right
    assert sorted(BOTTOM + TOP + RIGHT) == sorted(PORTS)
    for text in BOTTOM:
        assert pins[text].bottom == pytest.approx(bottom), text
    for text in TOP:
        assert pins[text].top == pytest.approx(top), text
    for text in RIGHT:
        assert pins[text].right == pytest.approx(right), text


def test_geometry_check_passes(drawn):
    _cell, gds, record = drawn
    print(f"check {CELL} as drawn")
    assert findings_of(gds, record) == []


def test_missing_memory_dummy_found(drawn, tmp_path):
    _cell, gds, record = drawn
    layout, cell = read_layout(gds)
    row = next(row for row in read_json(record)["rows"] if row["group"] == "memory")
    dummy = min(row["dummies"], key=lambda entry: entry["x"])

    # Delete the diffusion of the dummy at the row's left end
    center = dummy["x"] + row["unit"]["l"] / 2
    box = db.DBox(center - row["pitch"] / 2, row["y"] - row["pitch"] / 2,
                  center + row["pitch"] / 2, row["y"] + row["unit"]["w"] + row["pitch"] / 2)
    diffusion = layer_of(layout, "diff")
    shapes = [shape for shape in cell.shapes(diffusion).each() if shape.dbbox().inside(box)]
    assert len(shapes) == 1
    cell.shapes(diffusion).erase(shapes[0])

    print(f"diffusion of {dummy['name']} deleted from row {row['name']}")
    assert findings_of(write_case(tmp_path, layout), record) == [
        f"{CELL}: row {row['name']} has no dummy at its left end, the GDS lacks {dummy['name']}"
    ]


@pytest.mark.parametrize("part", ["left shield track", "plate"])
def test_shield_gap_found(drawn, tmp_path, part):
    _cell, gds, record = drawn
    layout, cell = read_layout(gds)
    (shield,) = read_json(record)["shields"]
    route = ShieldedRoute("G", "VSS", "met4")

    # Take the route's first segment, which climbs from Cc
    x, low, x1, high = shield["segments"][0]
    assert x == x1 and high > low
    inner = shield["width"] / 2 + shield["space"]
    judged = inner + route.sizes.least_width
    y = round((low + shield["openings"][0][1]) / 2, 1)

    # Cut a short piece from the shield track west of G or from the whole plate
    if part == "plate":
        margin = route.outer + route.sizes.plate_width + 0.1
        cut(layout, cell, "met3", (x - margin, y, x + margin, y + CUT))
        layer, x0, x1 = "met3", x - judged, x + judged
    else:
        cut(layout, cell, "met4", (x - route.outer - 0.1, y, x - inner, y + CUT))
        layer, x0, x1 = "met4", x - judged, x - inner

    print(f"{part} of G cut on {layer} from y = {y:g} um to {y + CUT:g} um")
    assert findings_of(write_case(tmp_path, layout), record) == [
        f"{CELL}: shield of G has a gap in its {part} on {layer} from ({round(x0, 4):g}, {y:g}) "
        f"to ({round(x1, 4):g}, {round(y + CUT, 4):g}) um"
    ]


def test_record_holds_groups_capacitor_and_shield(drawn):
    record = read_json(drawn[2])
    names = [group["name"] for group in record["groups"]]
    print(f"groups {names}, capacitors {record['capacitors']}, shields {[item['net'] for item in record['shields']]}")

    # Record every group once and every row in one of them
    assert names == GROUPS
    assert {row["group"] for row in record["rows"]} == set(GROUPS)

    # Record Cc and G's shield
    assert len(record["capacitors"]) == 1
    assert record["capacitors"][0]["name"] == "CC"
    assert [item["net"] for item in record["shields"]] == ["G"]


def test_memory_pair_follows_the_sizes(drawn):
    entry = sizes()["memory"]
    rows = [row for row in read_json(drawn[2])["rows"] if row["group"] == "memory"]
    width = entry["w"] / entry["fingers"]
    print(f"memory W {entry['w']:g} L {entry['l']:g} in {entry['fingers']} fingers, "
          f"rows {[row['name'] for row in rows]}")

    # Draw each device as units of one finger each over two rows
    assert len(rows) == 2
    for row in rows:
        assert row["unit"] == {"kind": "nfet_01v8", "w": pytest.approx(width), "l": entry["l"], "fingers": 1}
    devices = [device["device"] for row in rows for device in row["devices"]]
    assert sorted(devices) == ["MM"] * entry["fingers"] + ["MO"] * entry["fingers"]

    # Match the committed 4 units of W 6 L 1
    assert (entry["fingers"], width, entry["l"]) == (4, 6, 1)


def test_s1_not_whole_units_refused():
    table = copy.deepcopy(sizes())
    table["s1"]["w"] = round(table["s2_dummy"]["w"] * 1.5, 4)
    print(f"s1 W {table['s1']['w']:g} against an S2 dummy unit of W {table['s2_dummy']['w']:g}")

    with pytest.raises(ValueError, match="the size s1 is no whole number of units"):
        blocks.sicell(table, draw=True)


def test_output_compensation_not_drawn():
    print("sicell drawn with Cc at the OTA output")
    with pytest.raises(ValueError, match="the layout draws Cc at G only"):
        blocks.sicell(compensation="output", draw=True)


def test_searched_parameters_not_drawn():
    print("sicell drawn with memory.w searched")
    with pytest.raises(ValueError, match="without searched parameters"):
        blocks.sicell(parameters=["memory.w"], draw=True)
