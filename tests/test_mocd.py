"""MOCD netlist and layout tests"""

import numpy as np
import pytest

from pilaster import blocks, prims, tech
from pilaster.blocks.mocd import ladder_units
from pilaster.char.network import sum_currents


def test_ladder_counts():
    # Count the units of the plan
    units = ladder_units(6)
    switches = [u for u in units if u[3] in ("SUM", "DUM") and u[2] != "VDD"]
    series = [u for u in units if u[0].startswith("R")]
    print(f"{len(switches)} switch, {len(series)} series, {len(units) - len(switches) - len(series)} termination")
    assert (len(switches), len(series), len(units)) == (12, 10, 23)


@pytest.mark.parametrize("word", [0, 1, 21, 32, 42, 63])
def test_ladder_divides_by_word(word):
    # Solve the ladder with equal conductances
    assert sum_currents(ladder_units(6), 6)[word] == pytest.approx(word / 64, abs=1e-12)


def test_wrong_msb_unit_moves_the_current():
    # Make the MSB switch to SUM 2 % stronger
    weak = sum_currents(ladder_units(6), 6)[32]
    strong = sum_currents(ladder_units(6), 6, {"S5": 1.02})[32]
    assert strong == pytest.approx(1.02 / 2.02)
    assert strong > weak


def test_netlist_has_every_unit_once():
    cell = blocks.mocd(bits=6, unit=prims.Unit("nfet_01v8", w=2, l=2))
    text = cell.spice()
    lines = [line for line in text.splitlines() if line.startswith("X")]
    print(f"{len(lines)} devices")
    assert len(lines) == 25
    assert all("l=2 w=2" in line for line in lines)
    assert " m=" not in text
    assert text.splitlines()[1].split()[2:] == cell.ports


def test_placement_record():
    cell = blocks.mocd(bits=6, unit=prims.Unit("nfet_01v8", w=2, l=2))
    row = cell.placement["rows"][0]
    xs = [d["x"] for d in row["devices"]]
    dummies = [d["x"] for d in row["dummies"]]

    # Check dummies at both ends and one pitch
    assert min(dummies) < min(xs) and max(dummies) > max(xs)
    steps = np.diff(sorted(xs + dummies))
    assert np.allclose(steps, row["pitch"])

    # Check the ring encloses the row
    ring = cell.placement["guard_rings"][0]
    assert ring["kind"] == "p" and ring["net"] == "VSS"
    assert ring["inner"][0] < min(dummies) and ring["inner"][2] > max(dummies) + row["unit"]["l"]


def test_ports_labelled_on_metal():
    cell = blocks.mocd(bits=6, unit=prims.Unit("nfet_01v8", w=2, l=2))
    labels = set()
    for layer in (cell.layout.layer(*tech.layer("met2_label")), cell.layout.layer(*tech.layer("met1_label"))):
        for shape in cell.top.shapes(layer).each():
            if shape.is_text():
                labels.add(shape.text.string)
    assert labels == set(cell.ports)


def test_unknown_device_fails():
    with pytest.raises(ValueError):
        prims.Unit("nokit_fet", w=2, l=2)


def test_size_without_model_bin_fails():
    with pytest.raises(ValueError):
        prims.Unit("nfet_01v8", w=0.2, l=2)


def test_coordinates_on_grid():
    # Check every shape lies on the 5 nm grid
    cell = blocks.mocd(bits=6, unit=prims.Unit("nfet_01v8", w=2, l=2))
    for layer in cell.layout.layer_indexes():
        for shape in cell.top.shapes(layer).each():
            box = shape.bbox()
            for value in (box.left, box.bottom, box.right, box.top):
                assert value % 5 == 0, f"{value} nm off grid on layer {cell.layout.get_info(layer)}"
