"""Ladder conductance network"""

import numpy as np

from pilaster.char.linearity import inl

# Shapes of a change along the row
PROFILES = ("linear", "bowl")


def conducts(gate, word):
    """Return whether a unit with this gate net is on for a word."""
    if gate == "VDD":
        return True
    if gate.startswith("BN"):
        return not word >> int(gate[2:]) & 1
    if gate.startswith("B"):
        return bool(word >> int(gate[1:]) & 1)
    raise ValueError(f"gate net {gate} is neither VDD nor a bit")


def sum_currents(units, bits, conductance=None):
    """Return the SUM current of every word for 1 A into IN.

    Each unit is (name, left net, gate net, right net) and conducts with the
    conductance given for its name, 1 by default. SUM and DUM are held at 0 V.
    """
    conductance = conductance or {}
    nodes = ["IN"] + [f"N{k}" for k in range(bits - 1)]
    index = {name: position for position, name in enumerate(nodes)}
    drive = np.zeros(len(nodes))
    drive[index["IN"]] = 1.0
    currents = np.zeros(2 ** bits)
    for word in range(2 ** bits):

        # Stamp every unit that is on
        matrix = np.zeros((len(nodes), len(nodes)))
        into_sum = []
        for name, left, gate, right in units:
            if not conducts(gate, word):
                continue
            value = conductance.get(name, 1.0)
            for near, far in ((left, right), (right, left)):
                if near in index:
                    matrix[index[near], index[near]] += value
                    if far in index:
                        matrix[index[near], index[far]] -= value
                    elif far == "SUM":
                        into_sum.append((index[near], value))

        # Solve the node voltages
        voltage = np.linalg.solve(matrix, drive)
        currents[word] = sum(voltage[node] * value for node, value in into_sum)
    return currents


def profile_shifts(positions, slope, profile="linear"):
    """Return each name's shift under a linear or bowl profile along the row.

    The linear shift is slope times the distance from the row centre, the
    mean position. The bowl shift grows with the square of that distance and
    equals the linear shift at the row end farthest from the centre, so both
    profiles have the same end shift. The bowl keeps its mean, a shift
    common to every unit, which changes every unit alike and so leaves the
    ratios of the ladder unchanged to first order.
    """
    if profile not in PROFILES:
        raise ValueError(f"profile {profile} is none of {', '.join(PROFILES)}")
    if len(set(positions.values())) < 2:
        raise ValueError("a profile needs at least two distinct positions")
    centre = sum(positions.values()) / len(positions)
    half_span = max(abs(x - centre) for x in positions.values())

    # Shift in proportion to the distance, or to its square
    if profile == "linear":
        return {name: slope * (x - centre) for name, x in positions.items()}
    end_shift = slope * half_span
    return {name: end_shift * ((x - centre) / half_span) ** 2 for name, x in positions.items()}


def gradient_inl(units, bits, positions, slope, profile="linear"):
    """Return the INL of every word when each conductance changes by the profile's shift at its position."""
    shifts = profile_shifts(positions, slope, profile)
    conductance = {name: 1.0 + shifts[name] for name, *_ in units}
    return inl(sum_currents(units, bits, conductance))


def sensitivity(units, bits, step=1e-6):
    """Return the change of every word's INL for a unit change of each conductance."""
    base = inl(sum_currents(units, bits))
    columns = []
    for name, *_ in units:
        columns.append((inl(sum_currents(units, bits, {name: 1.0 + step})) - base) / step)
    return np.array(columns).T
