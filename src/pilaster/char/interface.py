"""Tap bank interface figures"""

import argparse
import math
import sys
from pathlib import Path

from pilaster.char import bench_file

READS_FILE = "interface_reads.txt"
COLUMNS = ("case", "cycle", "sum_mv", "dum_mv", "sum")
TAPS = 4
NANO = 1e9


class InterfaceError(Exception):
    """An input that the calculation cannot judge."""


def read_cases(path):
    """Return each case's SUM and DUM shifts in mV and the SUM currents of its last frame, by case.

    The first column is the scale that ngspice wrdata writes with
    wr_singlescale. Its name and values are not used.
    """
    path = Path(path)
    if not path.is_file():
        raise InterfaceError(f"no reads file at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0][1:]) != COLUMNS:
        raise InterfaceError(f"{path} does not begin with a scale and the columns {' '.join(COLUMNS)}")

    # Parse one row per cycle
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS) + 1:
            raise InterfaceError(f"{path} line {number} is not {len(COLUMNS) + 1} numbers")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise InterfaceError(f"{path} line {number} is not {len(COLUMNS) + 1} numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise InterfaceError(f"{path} line {number} holds a value that is not finite")
        if values[1] != len(rows):
            raise InterfaceError(f"{path} lists cycle {values[1]:g} where cycle {len(rows)} belongs")
        rows.append(values)

    # Group the cycles of each case, which must run in one stretch with one shift
    cases = {}
    for case, cycle, sum_mv, dum_mv, current in rows:
        entry = cases.setdefault(case, {"shifts": (sum_mv, dum_mv), "cycles": []})
        if entry["cycles"] and entry["cycles"][-1][0] != cycle - 1:
            raise InterfaceError(f"case {case:g} comes back at cycle {cycle:g}")
        if entry["shifts"] != (sum_mv, dum_mv):
            raise InterfaceError(f"case {case:g} changes its shifts at cycle {cycle:g}")
        entry["cycles"].append((cycle, current))

    # Keep the last frame of each case, which every cell has sampled under its shifts
    result = {}
    for case, entry in cases.items():
        if len(entry["cycles"]) < 2 * TAPS:
            raise InterfaceError(f"case {case:g} has {len(entry['cycles'])} cycles, fewer than two frames")
        last = entry["cycles"][-TAPS:]
        result[case] = (entry["shifts"], {int(cycle) % TAPS: current for cycle, current in last})
    return result


def figures(cases):
    """Return the differential and common sensitivities in nA per mV, the largest over the four reads."""
    def find(what, test):
        found = [value for value in cases.values() if test(*value[0])]
        if len(found) != 1:
            raise InterfaceError(f"the reads hold {len(found)} cases {what}, not one")
        return found[0]

    base = find("with SUM and DUM at VB", lambda sum_mv, dum_mv: sum_mv == 0 and dum_mv == 0)
    differential = find("with SUM and DUM apart", lambda sum_mv, dum_mv: sum_mv != dum_mv)
    common = find("with SUM and DUM both shifted", lambda sum_mv, dum_mv: sum_mv == dum_mv != 0)

    def sensitivity(case, millivolts):
        return max(abs(case[1][phase] - base[1][phase]) for phase in base[1]) * NANO / abs(millivolts)

    return {
        "offset_na": max(abs(current) for current in base[1].values()) * NANO,
        "differential_na_per_mv": sensitivity(differential, differential[0][0] - differential[0][1]),
        "common_na_per_mv": sensitivity(common, common[0][0]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pilaster.char.interface",
        description="Print the differential and common sensitivities of an interface bench run.",
    )
    parser.add_argument("file", nargs="?", help=f"reads file, by default $SIGNOFF_DIR/{READS_FILE}")
    arguments = parser.parse_args(argv)

    # Judge the run, printing no figure on any failure
    try:
        results = figures(read_cases(bench_file(arguments.file, READS_FILE, "reads", InterfaceError)))
    except InterfaceError as error:
        print(f"interface: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for name, value in results.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
