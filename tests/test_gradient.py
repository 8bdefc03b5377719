"""Centroid order and gradient run tests"""

import itertools
import re

import numpy as np
import pytest

from pilaster import blocks, build
from pilaster.blocks.mocd import centroid_order, ladder_units
from pilaster.char import gradient
from pilaster.char.linearity import inl
from pilaster.char.network import gradient_inl, profile_shifts, sum_currents
from pilaster.spice.run import SimulationError, run, schematic_deck

# Conductance change a unit pitch of the resistor-network estimate
NETWORK_SLOPE = 1e-3


def slot_offsets(names):
    """Return each name's offset from the row centre, in slots."""
    centre = (len(names) - 1) / 2
    return {name: index - centre for index, name in enumerate(names)}


def worst_network_inl(bits, names, slope=NETWORK_SLOPE, profile="linear"):
    units = ladder_units(bits)
    return float(np.abs(gradient_inl(units, bits, slot_offsets(names), slope, profile)).max())


def larger_error(bits, names, slope):
    """Return the larger of the linear and bowl INL of an order, each against ladder order's."""
    ladder = [name for name, *_ in ladder_units(bits)]
    return max(worst_network_inl(bits, names, slope, profile) / worst_network_inl(bits, ladder, slope, profile)
               for profile in ("linear", "bowl"))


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


@pytest.mark.parametrize("profile", ["linear", "bowl"])
@pytest.mark.parametrize("bits", [6, 7])
def test_centroid_order_cuts_network_inl(bits, profile):
    ladder = worst_network_inl(bits, [name for name, *_ in ladder_units(bits)], profile=profile)
    centroid = worst_network_inl(bits, centroid_order(bits), profile=profile)
    print(f"{bits} bits, {profile}: ladder order {ladder:.4f}, centroid {centroid:.4f}, ratio {ladder / centroid:.2f}")
    assert ladder / centroid >= 3


def test_centroid_order_shares_slots():
    # Mix series pairs among the switch pairs, which the bowl needs
    names = centroid_order(6)
    offsets = slot_offsets(names)
    switch = max(abs(offsets[f"S{bit}"]) for bit in range(6))
    series = min(abs(offsets[f"R{bit}A"]) for bit in range(5))
    print(f"6 bits: outermost switch pair {switch:g}, innermost series pair {series:g} slots from the centre")
    assert series < switch


@pytest.mark.parametrize("bits", [5, 6])
def test_centroid_order_is_least_among_neighbours(bits):
    # Solve near first order with a tiny slope
    names = centroid_order(bits)
    chosen = larger_error(bits, names, slope=1e-6)
    offsets = slot_offsets(names)

    # Flip the sides of one switch pair
    neighbours = []
    for bit in range(bits):
        neighbours.append([{f"S{bit}": f"D{bit}", f"D{bit}": f"S{bit}"}.get(name, name) for name in names])

    # Swap two branch pairs of any kind, each switch keeping its side
    pairs = [(f"S{bit}", f"D{bit}") for bit in range(bits)] + [(f"R{bit}A", f"R{bit}B") for bit in range(bits - 1)]
    pairs = [pair if offsets[pair[0]] > 0 else pair[::-1] for pair in pairs]
    for (right, left), (other_right, other_left) in itertools.combinations(pairs, 2):
        swap = {right: other_right, other_right: right, left: other_left, other_left: left}
        neighbours.append([swap.get(name, name) for name in names])
    values = [larger_error(bits, order, slope=1e-6) for order in neighbours]
    print(f"{bits} bits: chosen {chosen:.4f}, best of {len(values)} neighbours {min(values):.4f} of ladder order")
    assert all(chosen <= value * (1 + 1e-6) for value in values)


def test_profile_shifts_by_hand():
    # Shift the ladder-order row of mocd6, 23 units at a pitch of 3.17 um
    slope = gradient.SLOPE_MV_PER_UM * 1e-3
    cell = blocks.mocd(bits=6, unit=build.MOCD_UNITS[6])
    _text, linear = gradient.shifted_netlist(cell, slope)
    text, bowl = gradient.shifted_netlist(cell, slope, "bowl")
    print(f"bowl from {min(bowl.values()) * 1e3:.4f} to {max(bowl.values()) * 1e3:.4f} mV")

    # End shift 0.25 mV/um times 11 pitches, 8.7175 mV at both ends
    assert bowl["R2A"] == pytest.approx(0, abs=1e-12)
    assert bowl["T"] == pytest.approx(8.7175e-3)
    assert bowl["D5"] == pytest.approx(8.7175e-3)
    assert linear["D5"] == pytest.approx(bowl["D5"])
    assert linear["T"] == pytest.approx(-bowl["T"])

    # Scale a unit 5 pitches out by (5 / 11) squared
    assert bowl["D1"] == pytest.approx(8.7175e-3 * 25 / 121)

    # Lower the gate of the end units, which raises their threshold
    source = re.search(r"^VT_SHIFT \S+ \S+ (\S+)$", text, re.M)
    assert float(source.group(1)) == pytest.approx(-8.7175e-3)


@pytest.mark.parametrize("positions, far", [({"a": 0, "b": 1, "c": 5}, "c"), ({"a": 0, "b": 4, "c": 5}, "a")],
                         ids=["far_right", "far_left"])
def test_profile_shifts_take_the_farther_end(positions, far):
    linear = profile_shifts(positions, 1.0)
    bowl = profile_shifts(positions, 1.0, "bowl")
    print(f"{positions}: linear {linear}, bowl {bowl}")

    # Match the end shift at the end farther from the centre
    assert abs(linear[far]) == pytest.approx(3)
    assert bowl[far] == pytest.approx(3)
    assert max(bowl.values()) == bowl[far]


def test_profile_shifts_fail_on_bad_input():
    print("unknown profile, one distinct position, no positions")
    with pytest.raises(ValueError, match="cubic"):
        profile_shifts({"a": 0, "b": 1}, 1.0, "cubic")
    with pytest.raises(ValueError, match="two distinct"):
        profile_shifts({"a": 2, "b": 2}, 1.0, "bowl")
    with pytest.raises(ValueError, match="two distinct"):
        profile_shifts({}, 1.0)


def test_gradient_command_refuses_unknown_profile(capsys):
    with pytest.raises(SystemExit) as exit_info:
        gradient.main(["--profile", "cubic"])
    print(capsys.readouterr().err.strip().splitlines()[-1])
    assert exit_info.value.code == 2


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


@pytest.mark.parametrize("profile", ["linear", "bowl"])
def test_gradient_run_matches_network(tmp_path, profile):
    # Measure the unit's sensitivity in a second simulation
    slope = gradient.SLOPE_MV_PER_UM * 1e-3
    sensitivity = unit_sensitivity(tmp_path / "unit")
    print(f"unit conductance falls {sensitivity * 0.1:.4f} % per mV of threshold")

    # Run the ladder bench on both orders
    figures = gradient.study(6, slope, tmp_path / "study", profile=profile)

    # Solve the same gradient as a conductance network
    for order, centroid in (("ladder_order", False), ("centroid", True)):
        cell = blocks.mocd(bits=6, unit=build.MOCD_UNITS[6], centroid=centroid)
        _text, shifts = gradient.shifted_netlist(cell, slope, profile)
        units = ladder_units(6)
        conductance = {name: 1.0 - sensitivity * shifts[name] for name, *_ in units}
        network = float(np.abs(inl(sum_currents(units, 6, conductance))).max())
        simulated = figures[order]["gradient"]
        print(f"{profile}, {order}: ngspice {simulated:.5f} LSB, network {network:.5f} LSB")
        assert simulated == pytest.approx(network, rel=0.2)

    # Cut the gradient's INL three times
    assert figures["ladder_order"]["gradient"] >= 3 * figures["centroid"]["gradient"]
