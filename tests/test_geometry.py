"""Geometry check tests"""

import json
import math
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from pilaster import blocks, prims, tech
from pilaster.checks.geometry import GeometryError, check, main
from pilaster.device import Canvas

CASES = Path(__file__).parent / "cases" / "geometry"
GRID = 0.005
CELL = "mocd6"
ROW = "ladder"


@pytest.fixture(scope="module")
def mocd6(tmp_path_factory):
    """Write the package's mocd6 once and return its GDS and record."""
    folder = tmp_path_factory.mktemp("mocd6")
    cell = blocks.mocd()
    gds = cell.write_gds(folder / f"{CELL}.gds")
    record = cell.write_placement(folder / f"{CELL}.place.json")
    print(f"built {CELL} in {folder}")
    return gds, record


def read_layout(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(CELL)


def layer_of(layout, name):
    return layout.layer(*tech.layer(name))


def read_json(path):
    return json.loads(Path(path).read_text())


def write_case(tmp_path, layout, record):
    """Write an edited layout and record and return their paths."""
    gds = tmp_path / f"{CELL}.gds"
    layout.write(str(gds))
    placement = tmp_path / f"{CELL}.place.json"
    placement.write_text(json.dumps(record, indent=2))
    return gds, placement


def findings_of(gds, placement):
    findings = check(gds, placement)
    for finding in findings:
        print(f"finding {finding}")
    return findings


def ordered_devices(record):
    return [device["name"] for device in sorted(record["rows"][0]["devices"], key=lambda device: device["x"])]


def entry(record, name):
    row = record["rows"][0]
    return next(item for item in row["devices"] + row["dummies"] if item["name"] == name)


def slot(record, name):
    """Return the box of one pitch around a device of the row, inside the ring."""
    row = record["rows"][0]
    inner = record["guard_rings"][0]["inner"]
    center = entry(record, name)["x"] + row["unit"]["l"] / 2
    return db.DBox(center - row["pitch"] / 2, inner[1], center + row["pitch"] / 2, inner[3])


def shapes_inside(cell, layer, box):
    return [shape for shape in cell.shapes(layer).each() if shape.dbbox().inside(box)]


def move_device(layout, cell, box, dx):
    """Move the diffusion and poly of one device along the row."""
    for name in ("diff", "poly"):
        layer = layer_of(layout, name)
        for shape in shapes_inside(cell, layer, box):
            cell.shapes(layer).transform(shape, db.DTrans(dx, 0))


def widen_diffusion(layout, cell, box):
    """Widen the one diffusion within the box by a grid step."""
    (diffusion,) = shapes_inside(cell, layer_of(layout, "diff"), box)
    drawn = diffusion.dbbox()
    diffusion.dbox = db.DBox(drawn.left, drawn.bottom, drawn.right, drawn.top + GRID)


def remove_device(layout, cell, box):
    """Erase every shape that lies within the box."""
    for layer in layout.layer_indexes():
        for shape in shapes_inside(cell, layer, box):
            cell.shapes(layer).erase(shape)


def ring_contacts(layout, cell, ring, side):
    """Return the ring's licon shapes on one side, in order along the side."""
    outer, inner = ring["outer"], ring["inner"]
    bands = {
        "bottom": lambda center: outer[1] <= center.y <= inner[1],
        "top": lambda center: inner[3] <= center.y <= outer[3],
        "left": lambda center: outer[0] <= center.x <= inner[0],
        "right": lambda center: inner[2] <= center.x <= outer[2],
    }
    shapes = [shape for shape in cell.shapes(layer_of(layout, "licon")).each()
              if bands[side](shape.dbbox().center())]
    along = (lambda shape: shape.dbbox().left) if side in ("bottom", "top") else (lambda shape: shape.dbbox().bottom)
    return sorted(shapes, key=along)


@pytest.mark.parametrize("bits", range(2, 9))
@pytest.mark.parametrize("size", [2, 4], ids=["w2l2", "w4l4"])
@pytest.mark.parametrize("centroid", [False, True], ids=["ladder_order", "centroid_order"])
def test_package_mocd_passes(bits, size, centroid, tmp_path):
    cell = blocks.mocd(bits, prims.Unit("nfet_01v8", w=size, l=size), centroid=centroid)
    gds = cell.write_gds(tmp_path / f"mocd{bits}.gds")
    placement = cell.write_placement(tmp_path / f"mocd{bits}.place.json")

    print(f"mocd{bits} W {size} L {size}{' in centroid order' if centroid else ''}")
    assert findings_of(gds, placement) == []


def test_record_order_does_not_matter(mocd6, tmp_path):
    layout, _cell = read_layout(mocd6[0])
    record = read_json(mocd6[1])

    # List the devices and dummies right to left
    row = record["rows"][0]
    row["devices"].reverse()
    row["dummies"].reverse()

    print("record listed right to left")
    assert findings_of(*write_case(tmp_path, layout, record)) == []


def test_command_line_prints_what_it_checked(mocd6, capsys):
    assert main([str(path) for path in mocd6]) == 0

    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines == [f"{CELL}: checked 1 row, 23 devices, 2 dummies and 1 guard ring", "findings = 0"]


def test_module_runs_as_command(mocd6):
    start = time.perf_counter()
    result = subprocess.run([sys.executable, "-m", "pilaster.checks.geometry", *map(str, mocd6)],
                            capture_output=True, text=True)
    elapsed = time.perf_counter() - start

    print(f"command took {elapsed:.2f} s and printed {result.stdout!r}")
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "findings = 0"
    assert elapsed < 2.0


def test_hierarchy_does_not_matter(mocd6, tmp_path):
    layout, cell = read_layout(mocd6[0])

    # Move every shape into a child cell placed 10 um along
    child = layout.create_cell(f"{CELL}_core")
    for layer in layout.layer_indexes():
        child.shapes(layer).insert(cell.shapes(layer), db.Trans(-10000, 0))
        cell.shapes(layer).clear()
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(10000, 0)))

    print("shapes moved into a placed child cell")
    assert findings_of(*write_case(tmp_path, layout, read_json(mocd6[1]))) == []


@pytest.mark.parametrize(
    "name, dx, distance",
    [
        ("DUMMY_LEFT", -GRID, "3.175"),
        ("DUMMY_RIGHT", GRID, "3.175"),
        ("DUMMY_LEFT", GRID, "3.165"),
        ("DUMMY_RIGHT", 0.001, "3.171"),
    ],
    ids=["left_out", "right_out", "left_in", "right_one_unit"],
)
def test_dummy_off_pitch(mocd6, tmp_path, name, dx, distance):
    layout, cell = read_layout(mocd6[0])
    record = read_json(mocd6[1])
    devices = ordered_devices(record)
    neighbour = devices[0] if name == "DUMMY_LEFT" else devices[-1]

    # Move the dummy along the row
    move_device(layout, cell, slot(record, name), dx)

    print(f"{name} moved {dx * 1000:g} nm")
    assert findings_of(*write_case(tmp_path, layout, record)) == [
        f"{CELL}: row {ROW} dummy {name} sits {distance} um from device {neighbour}, not one pitch of 3.17 um"
    ]


@pytest.mark.parametrize("place", ["first", "last"])
def test_unit_one_grid_step_wider(mocd6, tmp_path, place):
    layout, cell = read_layout(mocd6[0])
    record = read_json(mocd6[1])
    devices = ordered_devices(record)
    odd = devices[0] if place == "first" else devices[-1]
    reference = devices[1] if place == "first" else devices[0]

    # Widen the diffusion of one unit
    widen_diffusion(layout, cell, slot(record, odd))

    print(f"{place} unit {odd} widened by 5 nm")
    assert findings_of(*write_case(tmp_path, layout, record)) == [
        f"{CELL}: row {ROW} device {odd} differs from device {reference} in its diffusion"
    ]


def test_gate_one_grid_step_longer(mocd6, tmp_path):
    layout, cell = read_layout(mocd6[0])
    record = read_json(mocd6[1])
    devices = ordered_devices(record)
    odd = devices[5]

    # Lengthen the gate of one unit below the diffusion
    gates = shapes_inside(cell, layer_of(layout, "poly"), slot(record, odd))
    gate = min(gates, key=lambda shape: shape.dbbox().bottom)
    box = gate.dbbox()
    gate.dbox = db.DBox(box.left, box.bottom - GRID, box.right, box.top)

    print(f"gate of {odd} lengthened by 5 nm")
    assert findings_of(*write_case(tmp_path, layout, record)) == [
        f"{CELL}: row {ROW} device {odd} differs from device {devices[0]} in its poly"
    ]


@pytest.mark.parametrize("name", ["DUMMY_LEFT", "DUMMY_RIGHT"])
def test_dummy_unlike_unit(mocd6, tmp_path, name):
    layout, cell = read_layout(mocd6[0])
    record = read_json(mocd6[1])

    # Widen the diffusion of one dummy
    widen_diffusion(layout, cell, slot(record, name))

    print(f"{name} widened by 5 nm")
    assert findings_of(*write_case(tmp_path, layout, record)) == [
        f"{CELL}: row {ROW} dummy {name} differs from device {ordered_devices(record)[0]} in its diffusion"
    ]


@pytest.mark.parametrize("name, side", [("DUMMY_LEFT", "left"), ("DUMMY_RIGHT", "right")])
def test_dummy_missing_from_gds(mocd6, tmp_path, name, side):
    layout, cell = read_layout(mocd6[0])
    record = read_json(mocd6[1])

    # Erase the dummy
    remove_device(layout, cell, slot(record, name))

    print(f"{name} erased")
    assert findings_of(*write_case(tmp_path, layout, record)) == [
        f"{CELL}: row {ROW} has no dummy at its {side} end, the GDS lacks {name}"
    ]


@pytest.mark.parametrize("name, side", [("DUMMY_LEFT", "left"), ("DUMMY_RIGHT", "right")])
def test_dummy_missing_from_record(mocd6, tmp_path, name, side):
    layout, _cell = read_layout(mocd6[0])
    record = read_json(mocd6[1])

    # Drop the dummy from the record
    row = record["rows"][0]
    row["dummies"] = [dummy for dummy in row["dummies"] if dummy["name"] != name]

    print(f"{name} left out of the record")
    assert findings_of(*write_case(tmp_path, layout, record)) == [f"{CELL}: row {ROW} has no dummy at its {side} end"]


@pytest.mark.parametrize("position", ["first", "last"])
def test_record_claims_dummy_gds_lacks(mocd6, tmp_path, position):
    layout, _cell = read_layout(mocd6[0])
    record = read_json(mocd6[1])

    # Claim a second dummy beyond the right one
    row = record["rows"][0]
    right = entry(record, "DUMMY_RIGHT")["x"]
    far = {"name": "DUMMY_FAR", "x": round(right + row["pitch"], 4), "role": "dummy"}
    row["dummies"].insert(0 if position == "first" else len(row["dummies"]), far)

    print(f"record claims DUMMY_FAR, listed {position}")
    assert findings_of(*write_case(tmp_path, layout, record)) == [
        f"{CELL}: row {ROW} dummy DUMMY_FAR is missing from the GDS"
    ]


def test_record_claims_device_gds_lacks(mocd6, tmp_path):
    layout, cell = read_layout(mocd6[0])
    record = read_json(mocd6[1])
    name = ordered_devices(record)[7]

    # Erase one unit in the middle of the row
    remove_device(layout, cell, slot(record, name))

    print(f"{name} erased")
    assert findings_of(*write_case(tmp_path, layout, record)) == [
        f"{CELL}: row {ROW} device {name} is missing from the GDS"
    ]


def test_record_claims_ring_gds_lacks(mocd6, tmp_path):
    layout, _cell = read_layout(mocd6[0])
    record = read_json(mocd6[1])

    # Claim a second ring above the block
    ring = record["guard_rings"][0]
    record["guard_rings"].append({
        "kind": "p",
        "net": "VDD",
        "outer": [ring["outer"][0], 40.0, ring["outer"][2], 45.0],
        "inner": [ring["inner"][0], 41.0, ring["inner"][2], 44.0],
    })

    print("record claims ring p VDD")
    assert findings_of(*write_case(tmp_path, layout, record)) == [f"{CELL}: guard ring p VDD is missing"]


def test_ring_tap_erased(mocd6, tmp_path):
    layout, cell = read_layout(mocd6[0])
    cell.shapes(layer_of(layout, "tap")).clear()

    print("ring tap erased")
    assert findings_of(*write_case(tmp_path, layout, read_json(mocd6[1]))) == [f"{CELL}: guard ring p VSS is missing"]


def test_record_without_ring(mocd6, tmp_path):
    layout, _cell = read_layout(mocd6[0])
    record = read_json(mocd6[1])
    record["guard_rings"] = []

    print("record lists no ring")
    assert findings_of(*write_case(tmp_path, layout, record)) == [f"{CELL}: block has no guard ring in its record"]


@pytest.mark.parametrize("side", ["top", "left"])
def test_ring_gap_of_one_grid_step(mocd6, tmp_path, side):
    layout, cell = read_layout(mocd6[0])
    record = read_json(mocd6[1])
    ring = record["guard_rings"][0]
    outer, inner = ring["outer"], ring["inner"]

    # Cut a slit one grid step wide between two contacts
    contacts = ring_contacts(layout, cell, ring, side)
    after = contacts[len(contacts) // 2].dbbox()
    if side == "top":
        slit = db.DBox(after.right + 0.1, inner[3] - 0.1, after.right + 0.1 + GRID, outer[3] + 0.1)
    else:
        slit = db.DBox(outer[0] - 0.1, after.top + 0.1, inner[0] + 0.1, after.top + 0.1 + GRID)
    tap = layer_of(layout, "tap")
    cut = db.Region(cell.shapes(tap)) - db.Region(slit.to_itype(layout.dbu))
    cell.shapes(tap).clear()
    cell.shapes(tap).insert(cut)

    print(f"{side} side of the ring cut by 5 nm")
    assert findings_of(*write_case(tmp_path, layout, record)) == [f"{CELL}: guard ring p VSS is open"]


def test_p_ring_drawn_as_n_tap(mocd6, tmp_path):
    layout, cell = read_layout(mocd6[0])

    # Draw the ring's implant as nsdm
    psdm, nsdm = layer_of(layout, "psdm"), layer_of(layout, "nsdm")
    cell.shapes(nsdm).insert(cell.shapes(psdm))
    cell.shapes(psdm).clear()

    print("ring implant drawn as nsdm")
    assert findings_of(*write_case(tmp_path, layout, read_json(mocd6[1]))) == [
        f"{CELL}: guard ring p VSS is not p+ tap, its tap lies outside psdm and under nsdm"
    ]


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_side_without_contacts(mocd6, tmp_path, side):
    layout, cell = read_layout(mocd6[0])
    record = read_json(mocd6[1])

    # Erase every contact of one side
    licon = layer_of(layout, "licon")
    for shape in ring_contacts(layout, cell, record["guard_rings"][0], side):
        cell.shapes(licon).erase(shape)

    print(f"{side} side contacts erased")
    assert findings_of(*write_case(tmp_path, layout, record)) == [
        f"{CELL}: guard ring p VSS has no contact on its {side} side"
    ]


def test_ring_contacts_without_li(mocd6, tmp_path):
    layout, cell = read_layout(mocd6[0])
    record = read_json(mocd6[1])
    outer, inner = record["guard_rings"][0]["outer"], record["guard_rings"][0]["inner"]

    # Erase the li of the right side
    li = layer_of(layout, "li")
    side = db.DBox(inner[2], inner[1], outer[2], inner[3])
    for shape in cell.shapes(li).each():
        if shape.dbbox() == side:
            cell.shapes(li).erase(shape)
            break
    else:
        pytest.fail("the ring has no li box on its right side")

    print("right side li erased")
    assert findings_of(*write_case(tmp_path, layout, record)) == [
        f"{CELL}: guard ring p VSS has no contact on its right side"
    ]


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_longest_bare_stretch_named(mocd6, tmp_path, first, second):
    layout, cell = read_layout(mocd6[0])
    record = read_json(mocd6[1])

    # Erase one run of contacts low on the left side and another high on it
    contacts = ring_contacts(layout, cell, record["guard_rings"][0], "left")
    erased = contacts[1:1 + first] + contacts[-1 - second:-1]
    licon = layer_of(layout, "licon")
    for shape in erased:
        cell.shapes(licon).erase(shape)

    print(f"left side runs of {first} and {second} contacts erased")
    assert findings_of(*write_case(tmp_path, layout, record)) == [
        f"{CELL}: guard ring p VSS has 1.36 um without a contact on its left side"
    ]


@pytest.mark.parametrize(
    "name",
    ["missing.gds", "empty.gds", "garbled.gds", "truncated.gds"],
)
def test_bad_gds_fails(mocd6, tmp_path, name, capsys):
    reasons = {
        "missing.gds": "no GDS file at",
        "empty.gds": "is empty",
        "garbled.gds": "is not a GDS file",
        "truncated.gds": "cannot be read",
    }

    # Write the GDS case
    gds = tmp_path / name
    if name == "empty.gds":
        gds.write_bytes(b"")
    elif name == "garbled.gds":
        gds.write_bytes(b"this is no layout but a line of text\n")
    elif name == "truncated.gds":
        gds.write_bytes(Path(mocd6[0]).read_bytes()[:200])

    print(f"{name} should fail with {reasons[name]!r}")
    with pytest.raises(GeometryError, match=reasons[name]):
        check(gds, mocd6[1])
    capsys.readouterr()
    assert main([str(gds), str(mocd6[1])]) == 2
    output = capsys.readouterr()
    print(output.err, end="")
    assert output.out == ""
    assert len(output.err.splitlines()) == 1


@pytest.mark.parametrize(
    "name, reason",
    [
        ("missing.json", "no placement record at"),
        ("empty.json", "is empty"),
        ("garbled.json", "is not JSON"),
        ("list.json", "is not a JSON object"),
        ("no_rows.json", "lacks rows"),
        ("no_guard_rings.json", "lacks guard_rings"),
        ("no_pitch.json", r"lacks rows\[0\]\.pitch"),
        ("no_x.json", r"lacks rows\[0\]\.dummies\[1\]\.x"),
        ("text_pitch.json", r"gives rows\[0\]\.pitch as 'wide', not a number"),
        ("no_devices.json", "lists no devices"),
        ("ring_kind.json", "not p or n"),
        ("ring_box.json", r"gives guard_rings\[0\]\.outer as .*, not four numbers"),
        ("other_cell.json", "holds no cell mocd9"),
        ("unit_kind.json", r"gives rows\[0\]\.unit\.kind as 'nokit_nfet', not nfet_01v8 or pfet_01v8"),
        ("no_kind.json", r"lacks rows\[0\]\.unit\.kind"),
        ("group.json", r"gives rows\[0\]\.group as 7, not a name"),
        ("orientation.json", r"gives rows\[0\]\.orientation as 0, not R0, MY, R180 or MX"),
        ("orientation_r90.json", r"gives rows\[0\]\.orientation as 'R90', not R0, MY, R180 or MX"),
        ("ring_well.json", r"gives guard_rings\[0\]\.well as \[1, 2, 3\], not four numbers"),
        ("p_ring_well.json", r"gives guard_rings\[0\]\.well for a p ring, which has no n-well"),
        ("wells_box.json", r"gives wells\[0\]\.box\[2\] as 'wide', not a number"),
        ("group_orientation.json", "gives the rows of group ladder different orientations, MX and R0"),
        ("group_unit.json", "gives the rows of group ladder different units"),
    ],
)
def test_bad_record_fails(mocd6, name, reason, capsys):
    print(f"{name} should fail with {reason!r}")
    with pytest.raises(GeometryError, match=reason):
        check(mocd6[0], CASES / name)
    capsys.readouterr()
    assert main([str(mocd6[0]), str(CASES / name)]) == 2
    output = capsys.readouterr()
    print(output.err, end="")
    assert output.out == ""
    assert len(output.err.splitlines()) == 1


def test_findings_exit_one(mocd6, tmp_path, capsys):
    layout, cell = read_layout(mocd6[0])
    record = read_json(mocd6[1])
    remove_device(layout, cell, slot(record, "DUMMY_LEFT"))
    gds, placement = write_case(tmp_path, layout, record)

    assert main([str(gds), str(placement)]) == 1
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines == [f"{CELL}: row {ROW} has no dummy at its left end, the GDS lacks DUMMY_LEFT"]


# A small cell drawn here with klayout.db boxes alone, three units and two
# dummies of diffusion and poly under nsdm, closed by a p+ tap ring of four
# abutting boxes with contacts covered by li
SMALL = "trio"
UNIT_W = 1.0
UNIT_L = 0.5
CONTACT_LENGTH = 0.3
PITCH = 1.7
CUT = 0.17
SPACE = 0.3
INNER = (-0.8, -0.6, 8.1, 1.6)
RING_WIDTH = 0.41
IMPLANT = 0.125


def draw_ring(box, inner, implant, top_gaps=None):
    """Draw a contacted tap ring of four abutting boxes around a box and return its outer box."""
    x0, y0, x1, y1 = inner
    outer = (x0 - RING_WIDTH, y0 - RING_WIDTH, x1 + RING_WIDTH, y1 + RING_WIDTH)
    sides = {
        "bottom": (outer[0], outer[1], outer[2], y0),
        "top": (outer[0], y1, outer[2], outer[3]),
        "left": (outer[0], y0, x0, y1),
        "right": (x1, y0, outer[2], y1),
    }
    for name, side in sides.items():
        box("tap", *side)
        box("li", *side)
        box(implant, side[0] - IMPLANT, side[1] - IMPLANT, side[2] + IMPLANT, side[3] + IMPLANT)

        # Contact the side at an even spacing, with wider gaps after the contacts named
        gaps = (top_gaps or {}) if name == "top" else {}
        horizontal = name in ("bottom", "top")
        start, end = (x0, x1) if horizontal else (y0, y1)
        middle = (side[1] + side[3]) / 2 if horizontal else (side[0] + side[2]) / 2
        low = start + 0.1
        count = 0
        while low + CUT <= end:
            if horizontal:
                box("licon", low, middle - CUT / 2, low + CUT, middle + CUT / 2)
            else:
                box("licon", middle - CUT / 2, low, middle + CUT / 2, low + CUT)
            low += CUT + gaps.get(count, SPACE)
            count += 1
    return outer


def draw_small(folder, dummies=("DUMMY_LEFT", "DUMMY_RIGHT"), top_gaps=None, implant_of_b="nsdm", stray=False):
    """Write the small cell and its record and return their paths."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(SMALL)

    def box(name, x0, y0, x1, y1):
        cell.shapes(layout.layer(*tech.layer(name))).insert(db.DBox(x0, y0, x1, y1))

    def unit(x, y, implant):
        box("diff", x - CONTACT_LENGTH, y, x + UNIT_L + CONTACT_LENGTH, y + UNIT_W)
        box("poly", x, y - 0.15, x + UNIT_L, y + UNIT_W + 0.15)
        box(implant, x - CONTACT_LENGTH - IMPLANT, y - IMPLANT, x + UNIT_L + CONTACT_LENGTH + IMPLANT,
            y + UNIT_W + IMPLANT)

    # Draw the units and dummies
    names = ["DUMMY_LEFT", "A", "B", "C", "DUMMY_RIGHT"]
    for index, name in enumerate(names):
        if name in dummies or not name.startswith("DUMMY"):
            unit(index * PITCH, 0.0, implant_of_b if name == "B" else "nsdm")

    # Draw a row outside the ring
    if stray:
        for index in range(3):
            unit(index * PITCH, 4.0, "nsdm")

    # Close the ring from four abutting boxes
    outer = draw_ring(box, INNER, "psdm", top_gaps)

    # Record the placement
    rows = [{
        "name": "units",
        "unit": {"kind": "nfet_01v8", "w": UNIT_W, "l": UNIT_L, "fingers": 1},
        "pitch": PITCH,
        "y": 0.0,
        "orientation": "R0",
        "devices": [{"name": name, "x": round(index * PITCH, 4), "role": "matched"}
                    for index, name in enumerate(names) if not name.startswith("DUMMY")],
        "dummies": [{"name": "DUMMY_LEFT", "x": 0.0, "role": "dummy"},
                    {"name": "DUMMY_RIGHT", "x": round(4 * PITCH, 4), "role": "dummy"}],
    }]
    if stray:
        rows.append({**rows[0], "name": "stray", "y": 4.0,
                     "devices": [{"name": "E", "x": PITCH, "role": "matched"}],
                     "dummies": [{"name": "DUMMY_E_LEFT", "x": 0.0, "role": "dummy"},
                                 {"name": "DUMMY_E_RIGHT", "x": 2 * PITCH, "role": "dummy"}]})
    record = {
        "cell": SMALL,
        "rows": rows,
        "guard_rings": [{"kind": "p", "net": "VSS", "outer": [round(v, 4) for v in outer], "inner": list(INNER)}],
    }
    gds = folder / f"{SMALL}.gds"
    layout.write(str(gds))
    placement = folder / f"{SMALL}.place.json"
    placement.write_text(json.dumps(record, indent=2))
    return gds, placement


def test_small_cell_passes(tmp_path):
    print("small cell drawn whole")
    assert findings_of(*draw_small(tmp_path)) == []


@pytest.mark.parametrize("missing, side", [("DUMMY_LEFT", "left"), ("DUMMY_RIGHT", "right")])
def test_small_cell_names_missing_dummy(tmp_path, missing, side):
    kept = [name for name in ("DUMMY_LEFT", "DUMMY_RIGHT") if name != missing]

    print(f"small cell drawn without {missing}")
    assert findings_of(*draw_small(tmp_path, dummies=kept)) == [
        f"{SMALL}: row units has no dummy at its {side} end, the GDS lacks {missing}"
    ]


@pytest.mark.parametrize("gap, found", [(0.5, False), (0.505, True)])
def test_bare_stretch_either_side_of_limit(tmp_path, gap, found):
    findings = findings_of(*draw_small(tmp_path, top_gaps={8: gap}))

    print(f"top side gap of {gap} um")
    expected = [f"{SMALL}: guard ring p VSS has {gap:g} um without a contact on its top side"]
    assert findings == (expected if found else [])


@pytest.mark.parametrize("first, second", [(0.6, 0.8), (0.8, 0.6)])
def test_small_cell_names_longest_stretch(tmp_path, first, second):
    print(f"top side gaps of {first} and {second} um")
    assert findings_of(*draw_small(tmp_path, top_gaps={3: first, 12: second})) == [
        f"{SMALL}: guard ring p VSS has 0.8 um without a contact on its top side"
    ]


def test_device_under_wrong_implant(tmp_path):
    print("unit B drawn under psdm")
    assert findings_of(*draw_small(tmp_path, implant_of_b="psdm")) == [
        f"{SMALL}: row units device B is not n+ diffusion inside guard ring p VSS, "
        "its diffusion lies outside nsdm and under psdm"
    ]


def test_devices_outside_ring(tmp_path):
    print("second row drawn above the ring")
    assert findings_of(*draw_small(tmp_path, stray=True)) == [
        f"{SMALL}: row stray device E lies inside no guard ring",
        f"{SMALL}: row stray dummy DUMMY_E_LEFT lies inside no guard ring",
        f"{SMALL}: row stray dummy DUMMY_E_RIGHT lies inside no guard ring",
    ]


def test_unrecorded_device_outside_ring(mocd6, tmp_path):
    # Draw a transistor above the ring that the record does not list
    layout, cell = read_layout(mocd6[0])
    record = read_json(mocd6[1])
    top = record["guard_rings"][0]["outer"][3]
    cell.shapes(layer_of(layout, "diff")).insert(db.DBox(10.0, top + 20.0, 12.0, top + 21.0))
    cell.shapes(layer_of(layout, "poly")).insert(db.DBox(10.8, top + 19.8, 11.2, top + 21.2))
    print(f"unrecorded transistor drawn at (10, {top + 20:g}) um")

    assert findings_of(*write_case(tmp_path, layout, record)) == [
        f"{CELL}: a device at (10, {top + 20:g}) um lies inside no guard ring"
    ]


def test_unrecorded_device_inside_ring_passes(mocd6, tmp_path):
    # Draw a transistor inside the ring, between the row and the ring's bottom side
    layout, cell = read_layout(mocd6[0])
    record = read_json(mocd6[1])
    inner = record["guard_rings"][0]["inner"]
    print("unrecorded transistor drawn inside the ring")
    cell.shapes(layer_of(layout, "diff")).insert(db.DBox(10.0, inner[1] + 0.1, 12.0, inner[1] + 0.3))
    cell.shapes(layer_of(layout, "poly")).insert(db.DBox(10.8, inner[1] + 0.05, 11.2, inner[1] + 0.35))
    cell.shapes(layer_of(layout, "nsdm")).insert(db.DBox(9.9, inner[1] + 0.0, 12.1, inner[1] + 0.4))

    assert findings_of(*write_case(tmp_path, layout, record)) == []


# A second small cell, one matched group of two rows of two units with a
# dummy at each end, its gate heads above the diffusion as in R0. A pfet
# group stands in an n ring with the ring's n-well, or in an n-well of its
# own recorded without a ring. An nfet group stands in a p ring.
PAIR = "pair"
NO_RING = f"{PAIR}: block has no guard ring in its record"
HEAD = 0.4
TAIL = 0.15
TOP_ROW = 2.2
PAIR_ROWS = {"bottom": (0.0, ["A1", "B1"]), "top": (TOP_ROW, ["B2", "A2"])}
PAIR_INNER = (-0.9, -0.6, 6.5, 4.0)
WELL_OF_DIFFUSION = tech.rule("diff/tap.8")
WELL_OF_TAP = tech.rule("diff/tap.10")
NWELL_SPACE = tech.rule("diff/tap.9")
IMPLANTS = {"nfet_01v8": "nsdm", "pfet_01v8": "psdm"}
TAP_IMPLANTS = {"p": "psdm", "n": "nsdm"}
RING_NETS = {"p": "VSS", "n": "VDD"}
SIDE_NAMES = ("left", "bottom", "right", "top")


def pair_slots():
    """Return the row, name and x of every unit and dummy of the pair, row by row."""
    slots = []
    for row, (_y, devices) in PAIR_ROWS.items():
        names = [f"DUMMY_{row.upper()}_LEFT", *devices, f"DUMMY_{row.upper()}_RIGHT"]
        slots += [(row, name, round(index * PITCH, 4)) for index, name in enumerate(names)]
    return slots


def pair_diffusion(name):
    """Return the diffusion box of one unit or dummy of the pair."""
    row, x = next((row, x) for row, slot, x in pair_slots() if slot == name)
    y = PAIR_ROWS[row][0]
    return (x - CONTACT_LENGTH, y, x + UNIT_L + CONTACT_LENGTH, y + UNIT_W)


def grown(box, enclosures):
    """Grow a box by an enclosure on each side, given by side name."""
    return (box[0] - enclosures["left"], box[1] - enclosures["bottom"],
            box[2] + enclosures["right"], box[3] + enclosures["top"])


def around(enclosure, **sides):
    """Return an enclosure on every side, with the sides named set apart."""
    return {side: sides.get(side, enclosure) for side in SIDE_NAMES}


def draw_pair(folder, kind="pfet_01v8", ring="n", ring_well=None, row_well=None, well_cuts=(), stray_well=None,
              wider=None, flipped=(), orientation="R0"):
    """Write the pair cell and its record and return their paths.

    ring_well and row_well give the n-well's enclosure of the ring's outer
    box and of the rows' diffusion on each side, well_cuts boxes cut from the
    n-well and stray_well one more n-well box that the record does not list.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(PAIR)

    def box(name, x0, y0, x1, y1):
        cell.shapes(layout.layer(*tech.layer(name))).insert(db.DBox(x0, y0, x1, y1))

    # Draw every unit and dummy, with its gate head below the diffusion when flipped
    for _row, name, _x in pair_slots():
        x0, y0, x1, y1 = pair_diffusion(name)
        if name == wider:
            y1 += GRID
        box("diff", x0, y0, x1, y1)
        box(IMPLANTS[kind], x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        gate = x0 + CONTACT_LENGTH
        if name in flipped:
            box("poly", gate, y0 - HEAD, gate + UNIT_L, y0 + UNIT_W + TAIL)
            box("poly", gate - 0.1, y0 - HEAD, gate + UNIT_L + 0.1, y0 - 0.1)
        else:
            box("poly", gate, y0 - TAIL, gate + UNIT_L, y0 + UNIT_W + HEAD)
            box("poly", gate - 0.1, y0 + UNIT_W + 0.1, gate + UNIT_L + 0.1, y0 + UNIT_W + HEAD)

    # Close the ring and cover an n ring with its n-well
    wells = []
    rings = []
    if ring:
        outer = draw_ring(box, PAIR_INNER, TAP_IMPLANTS[ring])
        rings.append({"kind": ring, "net": RING_NETS[ring], "outer": [round(value, 4) for value in outer],
                      "inner": list(PAIR_INNER)})
        if ring == "n":
            well = grown(outer, ring_well or around(WELL_OF_TAP))
            wells.append(well)
            rings[0]["well"] = [round(value, 4) for value in well]

    # Draw an n-well around the rows alone
    recorded = []
    if row_well:
        boxes = [pair_diffusion(name) for _row, name, _x in pair_slots()]
        extent = (min(box[0] for box in boxes), min(box[1] for box in boxes),
                  max(box[2] for box in boxes), max(box[3] for box in boxes))
        well = grown(extent, row_well)
        wells.append(well)
        recorded.append({"net": "VDD", "box": [round(value, 4) for value in well]})
    if stray_well:
        wells.append(stray_well)

    # Draw the n-well less its cuts
    drawn = db.Region()
    for well in wells:
        drawn.insert(db.DBox(*well).to_itype(layout.dbu))
    for cut in well_cuts:
        drawn -= db.Region(db.DBox(*cut).to_itype(layout.dbu))
    cell.shapes(layout.layer(*tech.layer("nwell"))).insert(drawn)

    # Record the placement
    rows = []
    for row, (y, devices) in PAIR_ROWS.items():
        slots = [(name, x) for slot_row, name, x in pair_slots() if slot_row == row]
        rows.append({
            "name": row,
            "group": PAIR,
            "unit": {"kind": kind, "w": UNIT_W, "l": UNIT_L, "fingers": 1},
            "pitch": PITCH,
            "y": y,
            "orientation": orientation,
            "devices": [{"name": name, "x": x, "role": "matched", "device": name[0]}
                        for name, x in slots if name in devices],
            "dummies": [{"name": name, "x": x, "role": "dummy"} for name, x in slots if name not in devices],
        })
    record = {"cell": PAIR, "rows": rows, "guard_rings": rings}
    if recorded:
        record["wells"] = recorded
    gds = folder / f"{PAIR}.gds"
    layout.write(str(gds))
    placement = folder / f"{PAIR}.place.json"
    placement.write_text(json.dumps(record, indent=2))
    return gds, placement


def pair_entries():
    """Return the row, role and name of every unit and dummy in the order of the record."""
    entries = []
    for row, (_y, devices) in PAIR_ROWS.items():
        names = [name for slot_row, name, _x in pair_slots() if slot_row == row]
        entries += [(row, "device", name) for name in names if name in devices]
        entries += [(row, "dummy", name) for name in names if name not in devices]
    return entries


@pytest.mark.parametrize("kind, ring", [("pfet_01v8", "n"), ("nfet_01v8", "p")], ids=["pfet", "nfet"])
def test_pair_passes(tmp_path, kind, ring):
    print(f"pair of {kind} drawn whole in a {ring} ring")
    assert findings_of(*draw_pair(tmp_path, kind=kind, ring=ring)) == []


def test_pair_without_ring_reports_only_the_ring(tmp_path, capsys):
    gds, placement = draw_pair(tmp_path, ring=None, row_well=around(WELL_OF_DIFFUSION))

    print("pair of pfet_01v8 drawn in an n-well of its own at the kit's enclosure")
    assert findings_of(gds, placement) == [NO_RING]
    capsys.readouterr()
    assert main([str(gds), str(placement)]) == 1
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines == [NO_RING]


@pytest.mark.parametrize("short", [True, False], ids=["under_rule", "at_rule"])
@pytest.mark.parametrize("side", ["left", "top"])
def test_pfet_well_either_side_of_limit(tmp_path, side, short):
    enclosure = round(WELL_OF_DIFFUSION - GRID, 4) if short else WELL_OF_DIFFUSION
    named = [(row, role, name) for row, role, name in pair_entries()
             if (side == "left" and name.endswith("_LEFT")) or (side == "top" and row == "top")]

    print(f"n-well {enclosure:g} um beyond the diffusion on the {side} side")
    findings = findings_of(*draw_pair(tmp_path, ring=None, row_well=around(WELL_OF_DIFFUSION, **{side: enclosure})))
    expected = [f"{PAIR}: row {row} {role} {name} has {enclosure:g} um of n-well enclosure, "
                f"less than the kit's {WELL_OF_DIFFUSION:g} um (diff/tap.8)" for row, role, name in named]
    assert findings == [NO_RING] + (expected if short else [])


@pytest.mark.parametrize("left, bottom", [(GRID, 2 * GRID), (2 * GRID, GRID)], ids=["bottom_least", "left_least"])
def test_pfet_least_well_enclosure_named(tmp_path, left, bottom):
    x0, y0, x1, y1 = pair_diffusion("DUMMY_BOTTOM_LEFT")
    well_left, well_bottom = x0 - WELL_OF_DIFFUSION, y0 - WELL_OF_DIFFUSION

    # Cut a notch into the n-well beside the dummy and another below it
    cuts = [(well_left - 0.1, y0, well_left + left, y1), (x0, well_bottom - 0.1, x1, well_bottom + bottom)]

    print(f"n-well notched {left * 1000:g} nm at the left and {bottom * 1000:g} nm below DUMMY_BOTTOM_LEFT")
    findings = findings_of(*draw_pair(tmp_path, ring=None, row_well=around(WELL_OF_DIFFUSION), well_cuts=cuts))
    least = round(WELL_OF_DIFFUSION - max(left, bottom), 4)
    assert findings == [NO_RING, f"{PAIR}: row bottom dummy DUMMY_BOTTOM_LEFT has {least:g} um of n-well enclosure, "
                        f"less than the kit's {WELL_OF_DIFFUSION:g} um (diff/tap.8)"]


@pytest.mark.parametrize("left, fault", [(4.7, "lies outside any n-well"), (5.3, "lies partly outside the n-well")],
                         ids=["outside", "partly"])
def test_pfet_outside_well_named(tmp_path, left, fault):
    # Cut the corner of the n-well at DUMMY_TOP_RIGHT
    cut = (left, TOP_ROW - 0.1, 7.0, 4.0)

    print(f"n-well cut right of x = {left:g} um in the top row")
    findings = findings_of(*draw_pair(tmp_path, ring=None, row_well=around(WELL_OF_DIFFUSION), well_cuts=[cut]))
    assert findings == [NO_RING, f"{PAIR}: row top dummy DUMMY_TOP_RIGHT {fault}"]


@pytest.mark.parametrize("short", [True, False], ids=["under_rule", "at_rule"])
def test_ring_well_either_side_of_limit(tmp_path, short):
    enclosure = round(WELL_OF_TAP - GRID, 4) if short else WELL_OF_TAP

    print(f"n-well {enclosure:g} um beyond the n ring's tap on the right side")
    findings = findings_of(*draw_pair(tmp_path, ring_well=around(WELL_OF_TAP, right=enclosure)))
    expected = [f"{PAIR}: guard ring n VDD has {enclosure:g} um of n-well enclosure, "
                f"less than the kit's {WELL_OF_TAP:g} um (diff/tap.10)"]
    assert findings == (expected if short else [])


@pytest.mark.parametrize("left, top", [(GRID, 2 * GRID), (2 * GRID, GRID)], ids=["top_least", "left_least"])
def test_ring_least_well_enclosure_named(tmp_path, left, top):
    sides = around(WELL_OF_TAP, left=round(WELL_OF_TAP - left, 4), top=round(WELL_OF_TAP - top, 4))

    print(f"n-well short of the kit's enclosure of the n ring by {left * 1000:g} nm at the left "
          f"and {top * 1000:g} nm at the top")
    least = round(WELL_OF_TAP - max(left, top), 4)
    assert findings_of(*draw_pair(tmp_path, ring_well=sides)) == [
        f"{PAIR}: guard ring n VDD has {least:g} um of n-well enclosure, "
        f"less than the kit's {WELL_OF_TAP:g} um (diff/tap.10)"
    ]


def test_ring_without_well_named(tmp_path):
    # Cut away the n ring's n-well
    cut = grown(PAIR_INNER, around(2.0))

    print("n ring drawn without its n-well")
    findings = findings_of(*draw_pair(tmp_path, well_cuts=[cut]))
    assert findings == [f"{PAIR}: guard ring n VDD lies outside any n-well"] + [
        f"{PAIR}: row {row} {role} {name} lies outside any n-well" for row, role, name in pair_entries()
    ]


@pytest.mark.parametrize(
    "wider, expected",
    [
        ("A1", "row bottom device A1 differs from device B1 in its diffusion"),
        ("A2", "row top device A2 differs from device A1 of row bottom in its diffusion"),
    ],
    ids=["bottom_row", "top_row"],
)
def test_pair_unit_one_grid_step_wider(tmp_path, wider, expected):
    print(f"unit {wider} widened by 5 nm")
    assert findings_of(*draw_pair(tmp_path, wider=wider)) == [f"{PAIR}: {expected}"]


@pytest.mark.parametrize(
    "flipped, expected",
    [
        ("A1", "row bottom device A1 is drawn in another orientation than device B1"),
        ("B2", "row top device B2 is drawn in another orientation than device A1 of row bottom"),
        ("DUMMY_TOP_RIGHT", "row top dummy DUMMY_TOP_RIGHT is drawn in another orientation than device A1 "
                            "of row bottom"),
    ],
    ids=["first_unit", "top_row", "dummy"],
)
def test_unit_flipped_named(tmp_path, flipped, expected):
    print(f"{flipped} drawn upside down")
    assert findings_of(*draw_pair(tmp_path, flipped=[flipped])) == [f"{PAIR}: {expected}"]


@pytest.mark.parametrize(
    "flipped, orientation, side",
    [(True, "R0", "below"), (True, "MX", None), (False, "MX", "above"), (False, "R180", "above")],
    ids=["flipped_as_r0", "flipped_as_mx", "upright_as_mx", "upright_as_r180"],
)
def test_group_orientation_against_record(tmp_path, flipped, orientation, side):
    names = [name for _row, name, _x in pair_slots()] if flipped else []

    print(f"pair drawn {'upside down' if flipped else 'upright'}, recorded as {orientation}")
    findings = findings_of(*draw_pair(tmp_path, flipped=names, orientation=orientation))
    expected = [f"{PAIR}: group {PAIR} is drawn with the gate heads of its units {side} their diffusion, "
                f"not in {orientation} as recorded"]
    assert findings == (expected if side else [])


def test_pfet_row_inside_p_ring(tmp_path):
    print("pair of pfet_01v8 in its own n-well inside a p ring")
    findings = findings_of(*draw_pair(tmp_path, ring="p", row_well=around(WELL_OF_DIFFUSION)))
    assert findings == [
        f"{PAIR}: row {row} holds pfet_01v8 units but lies inside guard ring p VSS, not inside an n ring"
        for row in PAIR_ROWS
    ]


def test_nfet_row_inside_n_ring(tmp_path):
    print("pair of nfet_01v8 inside an n ring and its n-well")
    findings = findings_of(*draw_pair(tmp_path, kind="nfet_01v8", ring="n"))
    kinds = [f"{PAIR}: row {row} holds nfet_01v8 units but lies inside guard ring n VDD, not inside a p ring"
             for row in PAIR_ROWS]
    wells = [f"{PAIR}: row {row} {role} {name} is nfet_01v8 diffusion inside an n-well"
             for row, role, name in pair_entries()]
    assert findings == kinds + wells


@pytest.mark.parametrize("overlap, found", [(GRID, True), (-NWELL_SPACE, False)], ids=["one_step_in", "at_spacing"])
def test_nfet_inside_well_named(tmp_path, overlap, found):
    x0, _y0, x1, y1 = pair_diffusion("B1")

    # Draw an n-well between the rows, over B1 alone
    bottom = round(y1 - overlap, 4)
    stray = (x0, bottom, x1, bottom + 0.5)

    print(f"n-well from {bottom:g} um up, above nfet B1 whose diffusion ends at {y1:g} um")
    findings = findings_of(*draw_pair(tmp_path, kind="nfet_01v8", ring="p", stray_well=stray))
    assert findings == ([f"{PAIR}: row bottom device B1 is nfet_01v8 diffusion inside an n-well"] if found else [])


# A shielded route of G on met4 over a met3 plate, with two bends and an
# opening at each end, drawn by the package and then cut with klayout.db.
# Along its first segment the signal spans -0.165 to 0.165 um, each shield
# track is judged over 0.465 to 0.765 um on its side and the plate under
# both, over -0.765 to 0.765 um.
ROUTE = "route"
ROUTE_PATH = [(0.0, 0.0), (10.0, 0.0), (10.0, 8.0), (20.0, 8.0)]
ROUTE_OPENINGS = [(0.0, 0.0), (20.0, 8.0)]
SHIELD = f"{ROUTE}: shield of G"


def draw_route(folder, cuts=(), additions=(), openings=None):
    """Write the route with each (layer, box) cut out and added, and return its GDS and record."""
    cell = prims.ShieldedRoute("G").cell(ROUTE, ROUTE_PATH, ROUTE_OPENINGS)
    dbu = cell.layout.dbu
    for name, box in cuts:
        layer = cell.layout.find_layer(*tech.layer(name))
        kept = db.Region(cell.top.shapes(layer)) - db.Region(db.DBox(*box).to_itype(dbu))
        cell.top.shapes(layer).clear()
        cell.top.shapes(layer).insert(kept)
    for name, box in additions:
        cell.top.shapes(cell.layout.find_layer(*tech.layer(name))).insert(db.DBox(*box))

    # Record other openings than were drawn
    if openings is not None:
        cell.placement["shields"][0]["openings"] = openings
    gds = cell.write_gds(folder / f"{ROUTE}.gds")
    placement = cell.write_placement(folder / f"{ROUTE}.place.json")
    return gds, placement


def test_route_passes(tmp_path, capsys):
    gds, placement = draw_route(tmp_path)
    print("route drawn whole")
    assert findings_of(gds, placement) == []

    # Print what was checked
    capsys.readouterr()
    assert main([str(gds), str(placement)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines == [f"{ROUTE}: checked 1 shielded route", "findings = 0"]


@pytest.mark.parametrize("gap", [GRID, 1.0], ids=["one_grid_step", "one_um"])
@pytest.mark.parametrize(
    "part, layer, low, high, found",
    [
        ("left shield track", "met4", 0.4, 0.9, (0.465, 0.765)),
        ("right shield track", "met4", -0.9, -0.4, (-0.765, -0.465)),
        ("plate", "met3", -1.2, 1.2, (-0.765, 0.765)),
        ("signal", "met4", -0.2, 0.2, (-0.165, 0.165)),
    ],
    ids=["left", "right", "plate", "signal"],
)
def test_route_gap_named(tmp_path, gap, part, layer, low, high, found):
    # Cut across the part in the middle of the first segment
    x1 = round(5.0 + gap, 4)
    print(f"{part} cut by {gap:g} um at x = 5 um")
    findings = findings_of(*draw_route(tmp_path, cuts=[(layer, (5.0, low, x1, high))]))
    assert findings == [
        f"{SHIELD} has a gap in its {part} on {layer} from (5, {found[0]:g}) to ({x1:g}, {found[1]:g}) um"
    ]


def test_route_notch_is_a_gap(tmp_path):
    # Cut half way into the left shield track from the space
    print("left shield track notched by 0.1 um from its inner edge")
    findings = findings_of(*draw_route(tmp_path, cuts=[("met4", (5.0, 0.4, 5.2, 0.565))]))
    assert findings == [f"{SHIELD} has a gap in its left shield track on met4 from (5, 0.465) to (5.2, 0.565) um"]


def test_route_gap_at_a_bend(tmp_path):
    # Cut a slit up through the outer corner of the first bend, which the right shield track turns round
    print("right shield track slit at the outer corner of the first bend")
    findings = findings_of(*draw_route(tmp_path, cuts=[("met4", (10.6, -0.9, 10.605, -0.4))]))
    assert findings == [
        f"{SHIELD} has a gap in its right shield track on met4 from (10.6, -0.765) to (10.605, -0.4) um"
    ]


@pytest.mark.parametrize("first, second", [(3.0, 7.0), (7.0, 3.0)])
def test_route_gaps_named_in_order(tmp_path, first, second):
    cuts = [("met4", (x, 0.4, x + GRID, 0.9)) for x in (first, second)]
    print(f"left shield track cut at x = {first:g} um and then at {second:g} um")
    assert findings_of(*draw_route(tmp_path, cuts=cuts)) == [
        f"{SHIELD} has a gap in its left shield track on met4 from ({x:g}, 0.465) to ({x + GRID:g}, 0.765) um"
        for x in (3.0, 7.0)
    ]


def test_route_metal_in_space_named(tmp_path):
    print("met4 drawn between the signal and the left shield track")
    findings = findings_of(*draw_route(tmp_path, additions=[("met4", (5.0, 0.2, 5.3, 0.4))]))
    assert findings == [f"{SHIELD} has met4 in its left space from (5, 0.2) to (5.3, 0.4) um"]


def test_route_shield_one_step_nearer(tmp_path):
    # Move the left shield track of the first segment one grid step towards the signal
    additions = [("met4", (1.0, 0.465 - GRID, 9.0, 0.465))]
    print("left shield track widened one grid step into the space")
    assert findings_of(*draw_route(tmp_path, additions=additions)) == [
        f"{SHIELD} has met4 in its left space from (1, 0.46) to (9, 0.465) um"
    ]


def test_route_unrecorded_holes_named(tmp_path):
    print("route recorded without its openings")
    assert findings_of(*draw_route(tmp_path, openings=[])) == [
        f"{SHIELD} has a gap in its plate on met3 from (-0.165, -0.545) to (0.545, 0.545) um",
        f"{SHIELD} has a gap in its plate on met3 from (19.455, 7.455) to (20.165, 8.545) um",
    ]


def test_route_beside_group(mocd6, tmp_path, capsys):
    # Draw the route above the block's ring and record it with the block
    layout, cell = read_layout(mocd6[0])
    record = read_json(mocd6[1])
    top = record["guard_rings"][0]["outer"][3]
    y = math.ceil(top + 5.0)
    route = prims.ShieldedRoute("G")
    placed = route.place(Canvas(layout, cell), [(0.0, y), (30.0, y)])
    record["shields"] = [route.record(placed)]
    gds, placement = write_case(tmp_path, layout, record)
    print(f"route drawn at y = {y} um above {CELL}")
    capsys.readouterr()
    assert main([str(gds), str(placement)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines[0] == f"{CELL}: checked 1 row, 23 devices, 2 dummies, 1 guard ring and 1 shielded route"

    # Cut the plate and find the gap
    plate = layer_of(layout, "met3")
    kept = db.Region(cell.shapes(plate)) - db.Region(db.DBox(12.0, y - 2.0, 13.0, y + 2.0).to_itype(layout.dbu))
    cell.shapes(plate).clear()
    cell.shapes(plate).insert(kept)
    print("plate cut at x = 12 um")
    assert findings_of(*write_case(tmp_path, layout, record)) == [
        f"{CELL}: shield of G has a gap in its plate on met3 from (12, {y - 0.765:g}) to (13, {y + 0.765:g}) um"
    ]


@pytest.mark.parametrize(
    "name, reason",
    [
        ("shield_diagonal.json",
         r"gives shields\[0\] as no route, the segment from \(10, 0\) to \(12, 8\) is diagonal"),
        ("shield_metal.json", r"gives shields\[0\]\.metal as 'met5', not met2, met3 or met4"),
        ("shield_no_space.json", r"lacks shields\[0\]\.space"),
        ("shield_no_openings.json", r"lacks shields\[0\]\.openings"),
        ("shield_plate.json", r"gives shields\[0\]\.plate as 'met2', not met3, the metal below met4"),
        ("shield_joined.json", r"gives shields\[0\]\.segments\[1\] starting at \(10, 0\.5\), not where"),
        ("shield_opening.json", r"gives shields\[0\] as no route, the opening \(5, 1\) is not on the path"),
        ("shield_segment.json", r"gives shields\[0\]\.segments\[0\] as \[0\.0, 0\.0, 10\.0\], not 4 numbers"),
        ("shield_no_segments.json", r"lists no segments in shields\[0\]\.segments"),
        ("shield_width.json", r"gives shields\[0\]\.width as 'wide', not a number"),
        ("shield_object.json", r"gives shields as \{'net': 'G'\}, not a list"),
    ],
)
def test_bad_shield_record_fails(tmp_path, name, reason, capsys):
    gds, _placement = draw_route(tmp_path)
    print(f"{name} should fail with {reason!r}")
    with pytest.raises(GeometryError, match=reason):
        check(gds, CASES / name)
    capsys.readouterr()
    assert main([str(gds), str(CASES / name)]) == 2
    output = capsys.readouterr()
    print(output.err, end="")
    assert output.out == ""
    assert len(output.err.splitlines()) == 1
