"""Device geometry tests"""

import math
import re

import klayout.db as db
import pytest

from pilaster import tech
from pilaster.device import Canvas, Mos


def drawn(mos):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("device")
    return layout, cell, mos.draw(Canvas(layout, cell), 0.0, 0.0)


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()


def test_netlist_line_of_one_finger():
    # Compare with the extent drawn
    line = Mos("nfet_01v8", 2, 2).netlist_line("M1", "d", "g", "s", "b")
    print(line)
    assert line.startswith("XM1 d g s b sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 ")
    assert "ad=0.57 as=0.57 pd=4.57 ps=4.57" in line


def test_netlist_line_of_four_fingers():
    # Count three source columns and two drain columns of 1 um each
    line = Mos("nfet_01v8", 4, 0.15, 4).netlist_line("M1", "d", "g", "s", "b")
    print(line)
    assert "ad=0.56 as=0.85" in line
    assert "pd=5.12 ps=7.7" in line


@pytest.mark.parametrize("w, l, fingers", [(2, 2, 1), (4, 0.15, 4), (9, 1, 3), (0.42, 0.15, 1)])
def test_drawn_channel_matches_size(w, l, fingers):
    mos = Mos("nfet_01v8", w, l, fingers)
    layout, cell, terminals = drawn(mos)

    # Measure the gate area and the diffusion length
    gate = region(layout, cell, "diff") & region(layout, cell, "poly")
    print(f"W {w} L {l} nf {fingers}: gate area {gate.area() * 1e-6:.4f} um2")
    assert gate.area() * 1e-6 == pytest.approx(w * l, rel=1e-6)
    assert region(layout, cell, "diff").bbox().width() * 1e-3 == pytest.approx(mos.width)

    # Count the contact columns
    assert len(terminals.sources) == fingers // 2 + 1
    assert len(terminals.drains) == (fingers + 1) // 2
    assert len(region(layout, cell, "poly")) == 1


def test_finger_off_grid_fails():
    with pytest.raises(ValueError):
        Mos("nfet_01v8", 10, 1, 3)


def test_pfet_drawn_under_p_implant():
    pfet = Mos("pfet_01v8", 2, 2)
    line = pfet.netlist_line("J", "D", "B", "VDD", "VDD")
    print(line)
    assert line.startswith("XJ D B VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1")

    # Put the diffusion under psdm with the kit's enclosure and nothing under nsdm
    layout, cell, _terminals = drawn(pfet)
    diffusion = region(layout, cell, "diff")
    implant = region(layout, cell, "psdm")
    enclosure = tech.rule("nsd.5a")
    print(f"psdm {implant.bbox()}, diffusion {diffusion.bbox()}")
    assert (diffusion.sized(round(enclosure * 1000)) - implant).is_empty()
    assert region(layout, cell, "nsdm").is_empty()


@pytest.mark.parametrize("kind, rule", [("nfet_01v8", "licon.14"), ("pfet_01v8", "licon.9 + psdm.5a")])
def test_gate_contacts_keep_their_space(kind, rule):
    # Measure from the diffusion's top edge to the lowest poly contact
    mos = Mos(kind, 2, 1)
    layout, cell, _terminals = drawn(mos)
    top = region(layout, cell, "diff").bbox().top
    contacts = region(layout, cell, "licon") & region(layout, cell, "poly")
    space = (contacts.bbox().bottom - top) / 1000
    print(f"{kind} gate contacts {space:g} um above the diffusion, rule {rule} {tech.rule(rule):g} um")
    assert space == pytest.approx(max(tech.rule("licon.14"), tech.rule(rule)))
    assert space > tech.rule("licon.14") or kind == "nfet_01v8"


@pytest.mark.parametrize("w, l, fingers, minimum", [
    (0.415, 2, 1, "0.42 um (diff/tap.2)"),
    (1.245, 2, 3, "0.42 um (diff/tap.2)"),
    (2, 0.145, 1, "0.15 um (poly.1a)"),
    (0.415, 0.145, 1, "0.42 um (diff/tap.2)"),
])
def test_size_below_kit_minimum_fails(w, l, fingers, minimum):
    with pytest.raises(ValueError, match=re.escape(minimum)) as error:
        Mos("nfet_01v8", w, l, fingers)
    print(error.value)


@pytest.mark.parametrize("w, l, fingers", [(0.42, 2, 1), (2, 0.15, 1), (1.26, 0.15, 3)])
def test_size_at_kit_minimum_passes(w, l, fingers):
    mos = Mos("nfet_01v8", w, l, fingers)
    print(f"W {mos.w} L {mos.l} nf {mos.fingers} accepted")


def test_minimum_follows_the_kit(monkeypatch):
    # Raise the kit's minimum width and check the device follows it
    raised = dict(tech.rules(), **{"diff/tap.2": 0.5})
    monkeypatch.setattr(tech, "rules", lambda kit=tech.KIT: raised)
    with pytest.raises(ValueError, match=re.escape("0.5 um (diff/tap.2)")) as error:
        Mos("nfet_01v8", 0.45, 2)
    print(error.value)
    Mos("nfet_01v8", 0.5, 2)


@pytest.mark.parametrize("w, l, fingers", [(math.nan, 2, 1), (2, math.inf, 1), (2, 2, 0)])
def test_garbled_size_fails(w, l, fingers):
    with pytest.raises(ValueError) as error:
        Mos("nfet_01v8", w, l, fingers)
    print(error.value)
