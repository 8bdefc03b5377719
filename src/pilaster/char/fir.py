"""Tap bank figures"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pilaster.char import bench_file
from pilaster.char.freqz import FreqzError, largest_difference_db

READS_FILE = "fir_reads.txt"
COLUMNS = ("set", "cycle", "input", "sum", "conventional", "vbp_window", "vbp_read", "vb", "idd",
           "h1", "h2", "h3", "h4")
OPTIONAL = ("conventional",)
TAPS = 4
FULL_SCALE = 64

# Count a read only after five frames, because VB settles from 0 V in about
# four frames and a cell then needs up to three windows to acquire
FIRST_READ = 5 * TAPS

# Average the supply current over this many cycles
SUPPLY_CYCLES = 8

# Inputs this close in A count as the same level
LEVEL_TOLERANCE = 1e-12
NANO, MICRO, MILLI = 1e9, 1e6, 1e3

# Figure name of each word set of the fir bench
SET_NAMES = {(0x00, 0x00, 0x00, 0x3F): "delay", (0x3F, 0x15, 0x0B, 0x06): "set1", (0x3F, 0x36, 0x2E, 0x27): "set2"}


class FirError(Exception):
    """An input that the calculation cannot judge."""


@dataclass
class Impulse:
    """One impulse of a set, its phase and the realised weight of each tap."""

    set: int
    cycle: int
    phase: int
    weights: list


def read_reads(path):
    """Return the columns of a reads file as arrays by name, one entry per cycle.

    The first column is the scale that ngspice wrdata writes with
    wr_singlescale. Its name and values are not used. The conventional
    column may be left out.
    """
    path = Path(path)
    if not path.is_file():
        raise FirError(f"no reads file at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise FirError(f"{path} is empty")

    # Check the column names after the scale
    names = tuple(lines[0][1:])
    required = tuple(name for name in COLUMNS if name not in OPTIONAL)
    if names not in (COLUMNS, required):
        raise FirError(f"{path} does not begin with a scale and the columns {' '.join(COLUMNS)}")

    # Parse one row per cycle
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names) + 1:
            raise FirError(f"{path} line {number} is not {len(names) + 1} numbers")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise FirError(f"{path} line {number} is not {len(names) + 1} numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise FirError(f"{path} line {number} holds a value that is not finite")
        rows.append(values)
    if not rows:
        raise FirError(f"{path} has no cycles")
    columns = {name: np.array([row[index] for row in rows]) for index, name in enumerate(names)}

    # Require cycles 0, 1, 2 and on in order
    expected = np.arange(len(rows))
    if not np.array_equal(columns["cycle"], expected):
        first = int(np.argmax(columns["cycle"] != expected))
        raise FirError(f"{path} lists cycle {columns['cycle'][first]:g} where cycle {first} belongs")
    return columns


def word_sets(reads):
    """Return the words h1 to h4 of each set index, checking that they hold within a set."""
    sets = {}
    for cycle, index in enumerate(reads["set"]):
        words = tuple(int(reads[f"h{tap}"][cycle]) for tap in range(1, TAPS + 1))
        if any(reads[f"h{tap}"][cycle] != words[tap - 1] or not 0 <= words[tap - 1] < FULL_SCALE
               for tap in range(1, TAPS + 1)):
            raise FirError(f"cycle {cycle} holds words that are not whole numbers from 0 to {FULL_SCALE - 1}")
        if index != int(index) or index < 0:
            raise FirError(f"cycle {cycle} names set {index:g}, which is not a whole number")
        if sets.setdefault(int(index), words) != words:
            raise FirError(f"set {int(index)} changes its words at cycle {cycle}")
    return sets


def full_scale(reads):
    """Return ifs, the largest absolute input, or raise if the inputs are not 0 or +/- ifs."""
    inputs = reads["input"]
    ifs = float(np.max(np.abs(inputs)))
    if ifs <= LEVEL_TOLERANCE:
        raise FirError("every input is zero")
    for cycle, value in enumerate(inputs):
        if abs(value) > LEVEL_TOLERANCE and abs(abs(value) - ifs) > LEVEL_TOLERANCE:
            raise FirError(f"cycle {cycle} samples {value:.6e} A, which is not 0 or {ifs:.6e} A of either sign")
    return ifs


def levels(reads, ifs):
    """Return each cycle's input as +1, 0 or -1 times ifs."""
    return [0 if abs(value) <= LEVEL_TOLERANCE else (1 if value > 0 else -1) for value in reads["input"]]


def zero_reads(reads, ifs):
    """Return the cycles whose read sees every cell holding zero sampled after zero."""
    sampled = levels(reads, ifs)
    return [cycle for cycle in range(FIRST_READ, len(sampled))
            if all(level == 0 for level in sampled[cycle - 2 * TAPS + 1:cycle + 1])]


def baseline(reads, zeros, cycle):
    """Return the SUM current of the last zero read before cycle in the same phase and set."""
    sets = reads["set"]
    earlier = [zero for zero in zeros if zero < cycle and zero % TAPS == cycle % TAPS and sets[zero] == sets[cycle]]
    if not earlier:
        raise FirError(f"cycle {cycle} has no earlier zero read in its phase and set")
    return reads["sum"][earlier[-1]]


def impulses(reads, ifs):
    """Return every impulse with the realised weight of each tap.

    An impulse is a nonzero input with zero input for a frame before it and
    for the rest of its frame after it, all in one set. Tap j reads j - 1
    cycles after the impulse, minus the baseline of that read.
    """
    sampled = levels(reads, ifs)
    zeros = zero_reads(reads, ifs)
    sets = reads["set"]
    found = []
    for cycle, level in enumerate(sampled):
        span = range(cycle - TAPS, cycle + TAPS)
        if level == 0 or span.start < 0 or span.stop > len(sampled):
            continue
        if any(sampled[other] != 0 for other in span if other != cycle) or len({sets[other] for other in span}) > 1:
            continue
        weights = [(reads["sum"][cycle + tap] - baseline(reads, zeros, cycle + tap)) / reads["input"][cycle]
                   for tap in range(TAPS)]
        found.append(Impulse(int(sets[cycle]), cycle, cycle % TAPS + 1, weights))
    return found


def weight_errors(reads, ifs):
    """Return each set's words, impulses and worst weight error in LSB over taps and phases."""
    results = {}
    groups = word_sets(reads)
    found = impulses(reads, ifs)
    for index, words in groups.items():
        own = [impulse for impulse in found if impulse.set == index]
        phases = {impulse.phase for impulse in own}
        missing = [phase for phase in range(1, TAPS + 1) if phase not in phases]
        if missing:
            raise FirError(f"set {index} has no impulse in phase {', '.join(map(str, missing))}")
        worst = max(abs(FULL_SCALE * weight - word) for impulse in own for weight, word in zip(impulse.weights, words))
        results[index] = (words, own, worst)
    return results


def held_steps(reads, ifs):
    """Return the rising and falling settling error of each cell in %, from a set with h1 to h3 at zero.

    With words 0, 0, 0 and h4, the read three cycles after a cell's window
    sees that cell alone, times h4/64. A step compares the read after a
    frame at the other level with the read after a frame at the same level.
    """
    sampled = levels(reads, ifs)
    groups = word_sets(reads)
    sets = reads["set"]
    held = [index for index, words in groups.items() if words[:3] == (0, 0, 0) and words[3] > 0]
    if not held:
        raise FirError("no set has words 00, 00, 00 and a nonzero h4 to read the steps")

    def last(phase, level, before):
        """Return the last cycle of the phase at level after a frame at before, read in a held set."""
        matches = [cycle for cycle in range(TAPS, len(sampled) - TAPS + 1)
                   if cycle % TAPS == phase and sampled[cycle] == level and sampled[cycle - TAPS] == before
                   and sets[cycle] in held and sets[cycle + TAPS - 1] == sets[cycle]]
        if not matches:
            raise FirError(f"phase {phase + 1} has no {'rising' if level > before else 'falling'} or level "
                           f"frame pair at {level:+d} after {before:+d} in a set of words 00, 00, 00, h4")
        return matches[-1]

    steps = {}
    for phase in range(TAPS):
        for name, level, other in (("rise", 1, -1), ("fall", -1, 1)):
            step, level_cycle = last(phase, level, other), last(phase, level, level)
            scale = 2 * ifs * groups[int(sets[step])][3] / FULL_SCALE
            error = reads["sum"][step + TAPS - 1] - reads["sum"][level_cycle + TAPS - 1]
            steps[(phase + 1, name)] = abs(error) / scale * 100
    return steps


def supply(reads):
    """Return the largest average supply current over the cycles before each set's first impulse, in A."""
    ifs = full_scale(reads)
    found = impulses(reads, ifs)
    averages = []
    for index in word_sets(reads):
        first = min(impulse.cycle for impulse in found if impulse.set == index)
        cycles = [cycle for cycle in range(first - SUPPLY_CYCLES, first) if cycle >= 0 and reads["set"][cycle] == index]
        if len(cycles) < SUPPLY_CYCLES:
            raise FirError(f"set {index} has {len(cycles)} cycles before its first impulse, not {SUPPLY_CYCLES}")
        averages.append(float(np.mean(reads["idd"][cycles])))
    return max(averages)


def vbp_step(reads):
    """Return VBP's largest change from a window's close to the reads that follow it, in V."""
    count = len(reads["cycle"])
    return max(abs(reads["vbp_read"][cycle + later] - reads["vbp_window"][cycle])
               for cycle in range(FIRST_READ, count) for later in range(TAPS) if cycle + later < count)


def figures(reads, names=SET_NAMES):
    """Return the fir figures as a list of (name, value), currents in nA or uA."""
    ifs = full_scale(reads)
    zeros = zero_reads(reads, ifs)
    if not zeros:
        raise FirError("no read sees every cell at zero")
    results = []

    # Read the settling of every cell's steps
    steps = held_steps(reads, ifs)
    results.append(("settling_pct", max(steps.values())))

    # Read the offsets at the zero reads
    results.append(("offset_na", max(abs(reads["sum"][cycle]) for cycle in zeros) * NANO))
    if "conventional" in reads:
        results.append(("offset_conventional_na", max(abs(reads["conventional"][cycle]) for cycle in zeros) * NANO))

    # Read every set's weights and response
    for index, (words, own, worst) in sorted(weight_errors(reads, ifs).items()):
        if words not in names:
            raise FirError(f"set {index} has words {','.join(f'{word:02X}' for word in words)}, which have no figure name")
        name = names[words]
        taps = np.mean([impulse.weights for impulse in own], axis=0)
        try:
            difference = largest_difference_db(taps, words)
        except FreqzError as error:
            raise FirError(f"set {index}: {error}") from None
        results.append((f"{name}_error_lsb", worst))
        results.append((f"{name}_freqz_db", difference.largest_db))
    missing = [name for name in names.values() if f"{name}_error_lsb" not in dict(results)]
    if missing:
        raise FirError(f"the reads hold no set for {', '.join(missing)}")

    # Read supply, VBP and VB, VB at both extremes so that both are judged
    reads_after = reads["vb"][FIRST_READ:]
    results.append(("idd_ua", supply(reads) * MICRO))
    results.append(("vbp_step_mv", vbp_step(reads) * MILLI))
    results.append(("vb_v", float(np.min(reads_after))))
    results.append(("vb_v", float(np.max(reads_after))))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pilaster.char.fir",
        description="Print the settling, offset, weight, supply and bias figures of a fir bench run.",
    )
    parser.add_argument("file", nargs="?", help=f"reads file, by default $SIGNOFF_DIR/{READS_FILE}")
    arguments = parser.parse_args(argv)

    # Judge the run, printing no figure on any failure
    try:
        results = figures(read_reads(bench_file(arguments.file, READS_FILE, "reads", FirError)))
    except FirError as error:
        print(f"fir: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for name, value in results:
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
