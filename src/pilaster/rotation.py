"""Coefficient rotation of the circulating bank"""

import operator

# Taps of the bank fir4, one sample-and-hold cell and one MOCD each
TAPS = 4


def whole(value, what):
    """Return the value as an int, or raise ValueError if it is not a whole number."""
    try:
        return operator.index(value)
    except TypeError:
        raise ValueError(f"{what} {value!r} is not a whole number") from None


def checked_taps(taps):
    taps = whole(taps, "tap count")
    if taps < 1:
        raise ValueError(f"tap count {taps} is less than 1")
    return taps


def checked_cycle(cycle):
    cycle = whole(cycle, "cycle")
    if cycle < 1:
        raise ValueError(f"cycle {cycle} is before the first cycle, which is 1")
    return cycle


def checked_mocd(mocd, taps):
    mocd = whole(mocd, "MOCD")
    if not 1 <= mocd <= taps:
        raise ValueError(f"MOCD {mocd} is outside 1 to {taps}")
    return mocd


def coefficient(cycle, mocd, taps=TAPS):
    """Return the 1-based coefficient index that the MOCD holds in the 1-based cycle.

    The cell of MOCD k samples in cycle k and every taps cycles after it,
    and its MOCD holds a1 in that cycle, a2 in the next and so on. Before
    the cell's first sample the MOCD holds no coefficient and this returns
    None, as the stars of Table I of the paper.
    """
    taps = checked_taps(taps)
    cycle = checked_cycle(cycle)
    mocd = checked_mocd(mocd, taps)
    if cycle < mocd:
        return None
    return (cycle - mocd) % taps + 1


def schedule(cycles, taps=TAPS):
    """Return the coefficient index of every MOCD in cycles 1 to cycles, one list a cycle."""
    taps = checked_taps(taps)
    cycles = whole(cycles, "cycle count")
    if cycles < 1:
        raise ValueError(f"cycle count {cycles} is less than 1")
    return [[coefficient(cycle, mocd, taps) for mocd in range(1, taps + 1)] for cycle in range(1, cycles + 1)]


def sampling_tap(cycle, taps=TAPS):
    """Return the tap whose cell samples the input in the 1-based cycle."""
    taps = checked_taps(taps)
    cycle = checked_cycle(cycle)
    return (cycle - 1) % taps + 1


def held_word(words, cycle, mocd):
    """Return the word that the MOCD holds in the cycle, taken from the words h1 to h_taps.

    A bench must drive a defined word into every MOCD from the first cycle,
    so before the cell's first sample this returns the word that the
    rotation wraps to, as if the bank had been running before cycle 1.
    """
    words = list(words)
    taps = len(words)
    if taps < 1:
        raise ValueError("no words to rotate")
    cycle = checked_cycle(cycle)
    mocd = checked_mocd(mocd, taps)
    return whole(words[(cycle - mocd) % taps], "word")
