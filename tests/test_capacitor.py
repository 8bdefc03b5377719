"""MIM capacitor tests"""

import json

import klayout.db as db
import pytest

from pilaster import cli, prims, tech
from pilaster.blocks.sicell import capacitor_line
from pilaster.cell import Cell
from pilaster.prims.capacitor import MODEL

from test_cli import run

SIZES = [(1, 1), (2, 3.5), (14, 14), (30, 10), (7.35, 12.1)]



def boxes(cell, layer):
    """Return every box of one drawing of a cell, in um."""
    index = cell.layout().layer(*tech.layer(layer))
    return [shape.dbox for shape in cell.each_shape(index)]


def least_enclosure(outer, inner):
    """Return the least distance from an inner box's edge to the outer box around it."""
    least = None
    for box in inner:
        around = [candidate for candidate in outer if candidate.contains(box.p1) and candidate.contains(box.p2)]
        assert len(around) == 1, f"{box} lies in {len(around)} boxes"
        found = around[0]
        margin = min(box.left - found.left, box.bottom - found.bottom, found.right - box.right, found.top - box.top)
        least = margin if least is None else min(least, margin)
    return round(least, 4)


def test_netlist_line_matches_sicell():
    line = prims.Capacitor(14, 14).netlist_line("CC", "G", "Z")
    print(line)
    assert line == capacitor_line("CC", "G", "Z", {"w": 14, "l": 14})
    assert line == f"XCC G Z {MODEL} w=14 l=14"


def test_off_square_line():
    line = prims.Capacitor(7.35, 12.1).netlist_line("C1", "TOP", "BOTTOM")
    print(line)
    assert line == f"XC1 TOP BOTTOM {MODEL} w=7.35 l=12.1"


def test_least_size_accepted():
    capacitor = prims.Capacitor(1, 1)
    print(f"capacitor W {capacitor.w:g} L {capacitor.l:g} at the kit's minimum")
    assert (capacitor.w, capacitor.l) == (1.0, 1.0)


@pytest.mark.parametrize("w, l, reason", [
    (0.995, 14, "W 0.995 um is below the kit's minimum of 1 um \\(capm.1\\)"),
    (14, 0.995, "L 0.995 um is below the kit's minimum of 1 um \\(capm.1\\)"),
    (1.001, 14, "W 1.001 um is off the 0.005 um grid"),
    (14, 2.003, "L 2.003 um is off the 0.005 um grid"),
    ("14", 14, "W '14' is not a finite number"),
    (14, None, "L None is not a finite number"),
    (True, 14, "W True is not a finite number"),
    (float("nan"), 14, "W nan is not a finite number"),
    (14, float("inf"), "L inf is not a finite number"),
])
def test_bad_size_refused(w, l, reason):
    print(f"capacitor W {w!r} L {l!r}")
    with pytest.raises(ValueError, match=reason):
        prims.Capacitor(w, l)


@pytest.mark.parametrize("w, l", SIZES)
def test_enclosures(w, l):
    r = tech.rules()
    cell = prims.Capacitor(w, l).cell(f"mim_{w:g}x{l:g}")
    top = cell.top
    print(f"building {cell.name}")

    # Find one capm box of the size asked for
    capm = boxes(top, "capm")
    assert len(capm) == 1
    assert (round(capm[0].width(), 4), round(capm[0].height(), 4)) == (w, l)

    # Measure each enclosure on the layout
    met3 = boxes(top, "met3")
    met4 = boxes(top, "met4")
    via3 = boxes(top, "via3")
    found = {
        "capm.3": least_enclosure(met3, capm),
        "capm.4": least_enclosure(capm, via3),
        "m4.3": least_enclosure(met4, via3),
    }
    print(f"{len(via3)} via3 cuts, least enclosures {found}")
    for rule, value in found.items():
        assert value >= r[rule], rule
    assert found["capm.3"] == r["capm.3"]

    # Leave no room for one more via3 column or row
    pitch = r["via3.1a"] + r["via3.2"]
    assert found["capm.4"] < r["capm.4"] + pitch / 2

    # Check the via3 cuts with KLayout's own enclosure and space checks
    layout = cell.layout
    region = {name: db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(name))))
              for name in ("met3", "capm", "via3")}
    units = round(r["capm.3"] / layout.dbu)
    assert region["met3"].enclosing_check(region["capm"], units).is_empty()
    assert not region["met3"].enclosing_check(region["capm"], units + 5).is_empty()
    assert region["via3"].space_check(round(r["via3.2"] / layout.dbu)).is_empty()
    assert all(round(box.width(), 4) == r["via3.1a"] and round(box.height(), 4) == r["via3.1a"] for box in via3)


def test_via2_landing():
    r = tech.rules()
    capacitor = prims.Capacitor(2, 3.5)
    cell = Cell("landing", ["TOP", "BOTTOM"], "landing")
    plates = capacitor.place(cell.canvas, 10.0, 20.0)
    print(f"plates {plates}")

    # Keep via2 at capm.8 from capm and inside the plate by via2.5
    x0, y0, x1, y1 = plates.landing
    assert round(20.0 - y1, 4) == r["capm.8 - via2.4"] + r["via2.4"]
    assert round(y1 - y0, 4) >= r["via2.1a"]
    bottom = plates.bottom
    assert round(x0 - bottom[0], 4) == r["via2.5"]
    assert round(y0 - bottom[1], 4) >= r["via2.5"]
    assert round(bottom[2] - x1, 4) == r["via2.5"]
    assert plates.outer == bottom
    assert plates.top == plates.capm == (10.0, 20.0, 12.0, 23.5)


def test_cell_ports_and_record():
    cell = prims.Capacitor(30, 10).cell()
    print(cell.spice())
    assert cell.name == "mim"
    assert cell.ports == ["TOP", "BOTTOM"]
    assert [line for line in cell.spice().splitlines() if line.startswith("X")] == [
        f"XC1 TOP BOTTOM {MODEL} w=30 l=10"]
    assert cell.placement["capacitors"] == [
        {"name": "C1", "model": MODEL, "w": 30.0, "l": 10.0, "box": [0.0, 0.0, 30.0, 10.0]}]

    # Find each port label on the metal of its plate
    ports = (("met4_label", "met4_pin", "TOP", "met4"), ("met3_label", "met3_pin", "BOTTOM", "met3"))
    for layer, pin, name, metal in ports:
        index = cell.layout.layer(*tech.layer(layer))
        labels = [shape.dtext for shape in cell.top.each_shape(index)]
        assert [label.string for label in labels] == [name]
        point = db.DPoint(labels[0].x, labels[0].y)
        assert any(box.contains(point) for box in boxes(cell.top, pin))
        assert any(box.contains(point) for box in boxes(cell.top, metal))


def test_record_of_placement():
    record = prims.Capacitor(7.35, 12.1).record("CC", 1.5, 2.5)
    print(record)
    assert record == {"name": "CC", "model": MODEL, "w": 7.35, "l": 12.1, "box": [1.5, 2.5, 8.85, 14.6]}


def test_command_matches_sicell():
    cell = cli.primitive("mim --w 14 --l 14".split())
    lines = [line for line in cell.spice().splitlines() if line.startswith("X")]
    print(lines)
    assert lines == [capacitor_line("C1", "TOP", "BOTTOM", {"w": 14, "l": 14})]


def test_command_writes_views(capsys, tmp_path):
    out = tmp_path / "mim"
    code, output, error = run(["prim", "mim", "--w", "2", "--l", "3.5", "--out", str(out)], capsys)
    print(output)
    assert (code, error) == (0, "")
    for suffix in (".gds", ".spice", ".place.json"):
        assert f"wrote {out / ('mim' + suffix)}" in output
    assert "geometry check not run" in output

    # Read the views back
    layout = db.Layout()
    layout.read(str(out / "mim.gds"))
    capm = boxes(layout.cell("mim"), "capm")
    assert [(round(box.width(), 4), round(box.height(), 4)) for box in capm] == [(2, 3.5)]
    assert f"XC1 TOP BOTTOM {MODEL} w=2 l=3.5" in (out / "mim.spice").read_text()
    record = json.loads((out / "mim.place.json").read_text())
    assert record["capacitors"][0]["box"] == [0.0, 0.0, 2.0, 3.5]


@pytest.mark.parametrize("arguments, fragment", [
    (["--w", "0.995", "--l", "14"], "W 0.995 um is below the kit's minimum of 1 um (capm.1)"),
    (["--w", "14", "--l", "2.003"], "L 2.003 um is off the 0.005 um grid"),
    (["--w", "14"], "a mim needs --w W and --l L"),
    (["--w", "x", "--l", "14"], "argument --w: 'x' is not a positive number"),
    (["--w", "14", "--l", "-1"], "argument --l: '-1' is not a positive number"),
    (["--w", "14", "--l", "14", "--unit", "nfet_01v8:W=2,L=1"], "--unit belongs to a mirror or pair, not to a mim"),
    (["--w", "14", "--l", "14", "--guard", "p"], "--guard belongs to a mirror or pair, not to a mim"),
    (["--w", "14", "--l", "14", "--dummies"], "--dummies belongs to a mirror or pair, not to a mim"),
    (["--w", "14", "--l", "14", "--ratio", "1:1"], "--ratio belongs to a mirror, not to a mim"),
])
def test_command_refuses(arguments, fragment, capsys, tmp_path):
    out = tmp_path / "mim"
    code, output, error = run(["prim", "mim", *arguments, "--out", str(out)], capsys)
    print(f"prim mim {' '.join(arguments)} exits {code}: {error.strip()}")
    assert (code, output) == (2, "")
    assert fragment in error
    assert len(error.splitlines()) == 1
    assert not out.exists()


def test_group_needs_unit(capsys, tmp_path):
    code, _output, error = run(["prim", "mirror", "--ratio", "1:1", "--out", str(tmp_path / "mirror")], capsys)
    print(error.strip())
    assert code == 2
    assert "the following arguments are required: --unit" in error
