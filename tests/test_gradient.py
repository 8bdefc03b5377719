"""Centroid order and gradient run tests"""

import re

import numpy as np
import pytest

from pilaster import blocks, build
from pilaster.blocks.mocd import centroid_order, ladder_units
from pilaster.char import gradient
from pilaster.char.linearity import inl
from pilaster.char.network import gradient_inl, sum_currents
from pilaster.spice.run import SimulationError, run, schematic_deck

# Conductance change a unit pitch of the resistor-network estimate
NETWORK_SLOPE = 1e-3


def slot_offsets(names):
    """Return each name's offset from the row centre, in slots."""
    centre = (len(names) - 1) / 2
    return {name: index - centre for index, name in enumerate(names)}


def worst_network_inl(bits, names, slope=NETWORK_SLOPE):
    units = ladder_units(bits)
    return float(np.abs(gradient_inl(units, bits, slot_offsets(names), slope)).max())


def test_network_ladder_order_matches_estimate():
    # Compare with the estimate of 0.069 LSB at 0.1 % a pitch
    names = [name for name, *_ in ladder_units(6)]
    value = worst_network_inl(6, names)
    print(f"ladder order, 6 bits: {value:.4f} LSB")
    assert value == pytest.approx(0.069, abs=0.001)


@pytest.mark.parametrize("bits", range(2, 9))
def test_centroid_order_is_symmetric(bits):
    names = centroid_order(bits)
    offsets = slot_offsets(names)
    print(f"{bits} bits: {' '.join(names)}")

    # Use every unit once
    assert sorted(names) == sorted(name for name, *_ in ladder_units(bits))

    # Mirror every branch pair about the termination
    assert offsets["T"] == 0
    for bit in range(bits):
        assert offsets[f"S{bit}"] == -offsets[f"D{bit}"] != 0
    for bit in range(bits - 1):
        assert offsets[f"R{bit}A"] == -offsets[f"R{bit}B"] != 0


@pytest.mark.parametrize("bits", [6, 7])
def test_centroid_order_cuts_network_inl(bits):
    ladder = worst_network_inl(bits, [name for name, *_ in ladder_units(bits)])
    centroid = worst_network_inl(bits, centroid_order(bits))
    print(f"{bits} bits: ladder order {ladder:.4f}, centroid {centroid:.4f}, ratio {ladder / centroid:.2f}")
    assert ladder / centroid >= 3


@pytest.mark.parametrize("bits", [5, 6])
def test_centroid_order_is_least_among_neighbours(bits):
    # Solve near first order with a tiny slope
    names = centroid_order(bits)
    chosen = worst_network_inl(bits, names, slope=1e-6)
    switches = [index for index, name in enumerate(names) if name[0] in "SD"]

    # Flip the sides of one pair or swap two pairs
    neighbours = []
    for bit in range(bits):
        neighbours.append([{f"S{bit}": f"D{bit}", f"D{bit}": f"S{bit}"}.get(name, name) for name in names])
    for first in range(bits):
        for second in range(first + 1, bits):
            swap = {f"S{first}": f"S{second}", f"S{second}": f"S{first}",
                    f"D{first}": f"D{second}", f"D{second}": f"D{first}"}
            neighbours.append([swap.get(name, name) for name in names])
    values = [worst_network_inl(bits, order, slope=1e-6) for order in neighbours]
    print(f"{bits} bits: chosen {chosen * 1e6:.4f}, best neighbour {min(values) * 1e6:.4f} (x1e-6 LSB), "
          f"{len(switches)} switch slots")
    assert all(chosen <= value * (1 + 1e-6) for value in values)


def test_shifted_netlist_raises_threshold_to_the_right():
    cell = blocks.mocd(bits=6, unit=build.MOCD_UNITS[6])
    text, shifts = gradient.shifted_netlist(cell, 1e-3)
    sources = {match.group(1): float(match.group(2))
               for match in re.finditer(r"^V(\w+)_SHIFT \S+ \S+ (\S+)$", text, re.M)}
    print(f"{len(sources)} gate sources, from {min(sources.values()):.4f} to {max(sources.values()):.4f} V")

    # Shift every matched unit and no dummy
    assert set(sources) == {name for name, *_ in ladder_units(6)}
    assert not any(name.startswith("DUMMY") for name in sources)

    # Lower the gate of the rightmost unit, which raises its threshold
    row = cell.placement["rows"][0]["devices"]
    rightmost = max(row, key=lambda device: device["x"])["name"]
    leftmost = min(row, key=lambda device: device["x"])["name"]
    assert sources[rightmost] < 0 < sources[leftmost]
    assert sources[rightmost] == pytest.approx(-shifts[rightmost])


def test_shifted_netlist_fails_on_missing_unit():
    # Record a unit that the netlist lacks
    cell = blocks.mocd(bits=6, unit=build.MOCD_UNITS[6])
    cell.placement["rows"][0]["devices"].append({"name": "S9", "x": 1.0, "role": "matched"})
    with pytest.raises(SimulationError, match="S9"):
        gradient.shifted_netlist(cell, 1e-3)


def test_schematic_deck_needs_one_cell_include(tmp_path):
    with pytest.raises(SimulationError):
        schematic_deck("* title\n.end\n", tmp_path / "cell.spice")
    with pytest.raises(SimulationError):
        schematic_deck("* title\n.include ../build/spice/a.spice\n.include ../build/spice/b.spice\n",
                       tmp_path / "cell.spice")


def test_run_fails_on_error(tmp_path):
    # Run a deck with an unknown model
    deck = "* broken\nx1 a b nokit_model\n.op\n.end\n"
    with pytest.raises(SimulationError):
        run(deck, tmp_path)


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice"):
        run("* empty\n.end\n", tmp_path)


def unit_sensitivity(folder):
    """Return the relative conductance change of one unit per volt of threshold, from ngspice."""
    unit = build.MOCD_UNITS[6]
    line = unit.netlist_line("U", "D", "GS", "S", "0")
    deck = "\n".join([
        "* unit conductance against threshold",
        ".include ../build/spice/unit.spice",
        "vg g 0 1.8",
        "vshift gs g 0",
        "vs s 0 0.40",
        "vd d 0 0.401",
        ".control",
        "op",
        "let base = -vd#branch",
        "set base_value = $&base",
        "alter vshift dc = -1m",
        "op",
        "let shifted = -vd#branch",
        "echo sensitivity = $base_value $&shifted",
        ".endc",
        ".end",
    ])
    folder.mkdir(parents=True)
    netlist = folder / "unit.spice"
    netlist.write_text(f"{line}\n")
    log = run(schematic_deck(deck, netlist, options=gradient.OPTIONS), folder)
    base, shifted = (float(value) for value in re.search(r"sensitivity = (\S+) (\S+)", log).groups())
    return (base - shifted) / base / 1e-3


def test_gradient_run_matches_network(tmp_path):
    # Measure the unit's sensitivity in a second simulation
    slope = gradient.SLOPE_MV_PER_UM * 1e-3
    sensitivity = unit_sensitivity(tmp_path / "unit")
    print(f"unit conductance falls {sensitivity * 0.1:.4f} % per mV of threshold")

    # Run the ladder bench on both orders
    figures = gradient.study(6, slope, tmp_path / "study")

    # Solve the same gradient as a conductance network
    for order, centroid in (("ladder_order", False), ("centroid", True)):
        cell = blocks.mocd(bits=6, unit=build.MOCD_UNITS[6], centroid=centroid)
        _text, shifts = gradient.shifted_netlist(cell, slope)
        units = ladder_units(6)
        conductance = {name: 1.0 - sensitivity * shifts[name] for name, *_ in units}
        network = float(np.abs(inl(sum_currents(units, 6, conductance))).max())
        simulated = figures[order]["gradient"]
        print(f"{order}: ngspice {simulated:.5f} LSB, network {network:.5f} LSB")
        assert simulated == pytest.approx(network, rel=0.2)

    # Cut the gradient's INL three times
    assert figures["ladder_order"]["gradient"] >= 3 * figures["centroid"]["gradient"]
