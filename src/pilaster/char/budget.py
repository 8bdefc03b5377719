"""Sample-and-hold budget table"""

import argparse
import csv
import math
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pilaster import tech
from pilaster.blocks import sicell
from pilaster.blocks.sicell import bias_device, sizes
from pilaster.build import MOCD_UNITS
from pilaster.device import MODELS
from pilaster.spice.run import SimulationError, run

SUPPLY_VOLTS = 1.8
REFERENCE_VOLTS = 0.40
FULL_SCALE_UA = 10.0

# Factor of the settling constraint 2 ln(400) C_G / gm of DR12
SETTLING_FACTOR = 2 * math.log(400)

# Input current of each operating point, in units of full scale
STATES = {"zero": 0, "plus": 1, "minus": -1}

# Corner and temperature of the nominal point and of the six corners
NOMINAL = ("tt", 27)
CORNERS = [(corner, temperature) for corner in ("tt", "ss", "ff") for temperature in (-40, 125)]
POINTS = [NOMINAL] + CORNERS

# Most ngspice runs at once
PARALLEL_RUNS = 8

# Kind and instance parameters of each device read, by its name in the cell
DEVICES = {
    "mm": ("nfet_01v8", ("gm", "vdsat", "cgg", "cgso", "cgdo", "cgbo")),
    "mo": ("nfet_01v8", ("vdsat", "cgg", "cgso", "cgdo", "cgbo")),
    "s2": ("nfet_01v8", ("gds", "cdd", "cgdo", "capbd")),
    "s2d": ("nfet_01v8", ("cdd", "css", "cds", "csd", "cgdo", "cgso", "capbd", "capbs")),
    "mp": ("pfet_01v8", ("gm",)),
    "mn": ("pfet_01v8", ("gds",)),
    "mk": ("nfet_01v8", ("gds",)),
    "mt": ("pfet_01v8", ("vdsat",)),
}
NODES = ("g", "d", "y", "t", "o")

# Parameters that the figures divide by
POSITIVE = ("gm", "gds")

# Capacitances on G of each device, summed into C_G. Mm and Mo give their
# whole gate, because ngspice's cgg leaves out the overlap terms. S2 gives
# its drain at G, and S2D both its drain and its source, which G joins.
# ngspice names S2's drain by the higher of G and O, which differ by
# nanovolts, so cdd may be the O side. The two sides differ by under 1 fF.
GATE_TERMS = {
    "mm": ("cgg", "cgso", "cgdo", "cgbo"),
    "mo": ("cgg", "cgso", "cgdo", "cgbo"),
    "s2": ("cdd", "cgdo", "capbd"),
    "s2d": ("cdd", "css", "cds", "csd", "cgdo", "cgso", "capbd", "capbs"),
}

# Unit of each figure of one point, each figure at the input its name ends with
UNITS = {
    "supply_current_zero": "uA",
    "gm_mm_minus_ifs": "uS",
    "gm_mm_zero": "uS",
    "c_g_minus_ifs": "pF",
    "settling_minus_ifs": "ns",
    "g_plus_ifs": "V",
    "s2_ron_plus_ifs": "kOhm",
    "ota_gain_zero": "V/V",
    "d_headroom_plus_ifs": "V",
    "y_headroom_plus_ifs": "V",
    "tail_headroom_zero": "V",
    "tail_vdsat_zero": "V",
}

# Rows of the table, each a figure at one point or the worst over the six corners
ROWS = [
    ("supply_current_zero", "supply_current_zero", NOMINAL),
    ("supply_current_zero_largest", "supply_current_zero", max),
    ("gm_mm_minus_ifs", "gm_mm_minus_ifs", NOMINAL),
    ("gm_mm_minus_ifs_smallest", "gm_mm_minus_ifs", min),
    ("gm_mm_zero", "gm_mm_zero", NOMINAL),
    ("gm_mm_zero_smallest", "gm_mm_zero", min),
    ("c_g_minus_ifs", "c_g_minus_ifs", NOMINAL),
    ("settling_minus_ifs", "settling_minus_ifs", NOMINAL),
    ("settling_minus_ifs_largest", "settling_minus_ifs", max),
    ("g_plus_ifs", "g_plus_ifs", ("ss", -40)),
    ("s2_ron_plus_ifs", "s2_ron_plus_ifs", ("ss", -40)),
    ("ota_gain_zero", "ota_gain_zero", NOMINAL),
    ("ota_gain_zero_smallest", "ota_gain_zero", min),
    ("d_headroom_plus_ifs", "d_headroom_plus_ifs", ("ss", 125)),
    ("y_headroom_plus_ifs", "y_headroom_plus_ifs", ("ss", 125)),
    ("tail_headroom_zero", "tail_headroom_zero", ("ss", -40)),
    ("tail_vdsat_zero", "tail_vdsat_zero", ("ss", -40)),
]

HEADER = ("name", "corner", "value", "unit")


class BudgetError(Exception):
    """A run whose figures cannot be read."""


def notes(table):
    """Return the lines printed above the table."""
    unit = MOCD_UNITS[6]
    top = "G" if table["compensation"] == "gate" else "O"
    sums = ", ".join(f"{' '.join(terms)} of {device.upper()}" for device, terms in GATE_TERMS.items())
    return [
        f"sicell operating points with PHI and PHID at VDD, DUM at {REFERENCE_VOLTS:.2f} V, "
        f"IN fed 0, +ifs or -ifs of {FULL_SCALE_UA:g} uA",
        f"OUT feeds two MOCD units W {unit.w:g} L {unit.l:g} in parallel to {REFERENCE_VOLTS:.2f} V "
        "in place of the MOCD input",
        f"C_G sums {sums}",
        f"C_G leaves out Cc, which the sizes join to {top} with compensation {table['compensation']}",
        "settling is 2 ln(400) C_G / gm of MM, both at -ifs at the same corner",
        "OTA gain is gm of MP / (gds of MN + gds of MK), the gain of the single-stage OTA with a mirror load",
        "headroom at D and Y is v(D) - vdsat of MM and v(Y) - vdsat of MO, tail headroom is VDD - v(T)",
    ]


def label(point):
    """Return the printed name of a corner and temperature."""
    corner, temperature = point
    return f"{corner} {temperature} C"


def vector(state, device, parameter):
    """Return the ngspice vector name of one reading."""
    return f"{state}_{device}_{parameter}"


def readings(table):
    """Return the name, ngspice expression and device parameter of every reading of one state."""
    found = [("supply", "-i(vdd)", None)]
    found += [(f"v_{node}", f"v(xdut.{node})", None) for node in NODES]
    for device, (kind, parameters) in DEVICES.items():
        for parameter in parameters:
            found.append((f"{device}_{parameter}", f"@m.xdut.x{device}.m{MODELS[kind]}[{parameter}]", parameter))
    return found


def deck(point, table=None):
    """Return the deck that reads every operating point of one corner and temperature."""
    table = sizes() if table is None else table
    corner, temperature = point
    cell = sicell(table, replica=MOCD_UNITS[6])
    load = [MOCD_UNITS[6].netlist_line(name, "out", "aux", "sink", "0") for name in ("LOADA", "LOADB")]
    lines = [
        f"* sicell budget operating points at {label(point)}",
        f".lib {tech.model_library()} {corner}",
        f".temp {temperature}",
        cell.spice(),
        "* Supply the cell alone from vdd and everything else from aux",
        f"vdd vdd 0 {SUPPLY_VOLTS}",
        f"vaux aux 0 {SUPPLY_VOLTS}",
        "* Bias the sources from a diode-connected pfet of the source size",
        f"ibias vbp 0 {table['bias_current_ua']}u",
        f"xbias vbp vbp aux aux {bias_device(table)}",
        "* Hold DUM at VB and load OUT with the MOCD input, two units to VB",
        f"vdum dum 0 {REFERENCE_VOLTS}",
        f"vsink sink 0 {REFERENCE_VOLTS}",
        *load,
        "* Feed IN from a source that the control section sets, and hold the window open",
        "iin 0 in 0",
        "xdut in out dum aux aux vbp vdd 0 sicell",
        ".control",
        "set numdgt=12",
    ]

    # Read every state in turn
    for state, scale in STATES.items():
        lines.append(f"alter iin dc = {scale * FULL_SCALE_UA:g}u")
        lines.append("op")
        for name, expression, _parameter in readings(table):
            lines.append(f"let {state}_{name} = {expression}")
        lines.append("print " + " ".join(f"{state}_{name}" for name, _expression, _parameter in readings(table)))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_values(text, point, table=None):
    """Return every reading of a log by state, device and parameter, or raise on a missing or bad value."""
    table = sizes() if table is None else table
    printed = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.M):
        printed[match.group(1)] = match.group(2)

    # Check each reading that the deck prints
    values = {}
    for state in STATES:
        for name, _expression, parameter in readings(table):
            key = f"{state}_{name}"
            if key not in printed:
                raise BudgetError(f"{label(point)}: the ngspice log lacks {key}")
            try:
                value = float(printed[key])
            except ValueError:
                raise BudgetError(f"{label(point)}: {key} reads {printed[key]}, which is not a number") from None
            if not math.isfinite(value):
                raise BudgetError(f"{label(point)}: {key} reads {printed[key]}, which is not finite")
            if parameter in POSITIVE and value <= 0:
                raise BudgetError(f"{label(point)}: {key} reads {printed[key]}, which is not positive")
            values[key] = value
    return values


def gate_capacitance(values, state):
    """Return C_G of one state in F."""
    return sum(values[vector(state, device, term)] for device, terms in GATE_TERMS.items() for term in terms)


def point_figures(values):
    """Return every figure of one corner and temperature, in the units of UNITS."""
    value = lambda state, device, parameter: values[vector(state, device, parameter)]
    minus_gm = value("minus", "mm", "gm")
    minus_capacitance = gate_capacitance(values, "minus")

    # Gain of the OTA with the mirror load, from its input device and the two devices at O
    output_conductance = value("zero", "mn", "gds") + value("zero", "mk", "gds")
    return {
        "supply_current_zero": values["zero_supply"] * 1e6,
        "gm_mm_minus_ifs": minus_gm * 1e6,
        "gm_mm_zero": value("zero", "mm", "gm") * 1e6,
        "c_g_minus_ifs": minus_capacitance * 1e12,
        "settling_minus_ifs": SETTLING_FACTOR * minus_capacitance / minus_gm * 1e9,
        "g_plus_ifs": values["plus_v_g"],
        "s2_ron_plus_ifs": 1 / value("plus", "s2", "gds") / 1e3,
        "ota_gain_zero": value("zero", "mp", "gm") / output_conductance,
        "d_headroom_plus_ifs": values["plus_v_d"] - value("plus", "mm", "vdsat"),
        "y_headroom_plus_ifs": values["plus_v_y"] - value("plus", "mo", "vdsat"),
        "tail_headroom_zero": SUPPLY_VOLTS - values["zero_v_t"],
        "tail_vdsat_zero": value("zero", "mt", "vdsat"),
    }


def progress(text):
    """Print one line in a single write, because the runs print from several threads."""
    sys.stdout.write(f"{text}\n")
    sys.stdout.flush()


def measure(point, folder, table=None):
    """Run one corner and temperature in its own folder and return its figures."""
    name = f"{point[0]}_{point[1]}"
    progress(f"run {label(point)}")
    table = sizes() if table is None else table
    text = run(deck(point, table), Path(folder) / name, name="budget")
    figures = point_figures(read_values(text, point, table))
    progress(f"read {label(point)}")
    return figures


def worst(figures, name, pick):
    """Return the corner and value of the largest or smallest figure over the six corners."""
    point = pick(CORNERS, key=lambda corner: figures[corner][name])
    return point, figures[point][name]


def budget_rows(figures):
    """Return the rows of the table from the figures of every point."""
    rows = []
    for row, name, where in ROWS:
        if callable(where):
            point, value = worst(figures, name, where)
        else:
            point, value = where, figures[where][name]
        rows.append((row, label(point), value, UNITS[name]))
    return rows


def point_rows(point, figures):
    """Return one row per figure of a single corner and temperature."""
    return [(name, label(point), value, UNITS[name]) for name, value in figures.items()]


def format_table(rows, table=None):
    """Return the printed table with its notes above it."""
    table = sizes() if table is None else table
    lines = [f"# {note}" for note in notes(table)]
    lines.append(f"{HEADER[0]:<30} {HEADER[1]:<9} {HEADER[2]:>12} {HEADER[3]}")
    lines += [f"{name:<30} {corner:<9} {value:>12.5g} {unit}" for name, corner, value, unit in rows]
    return "\n".join(lines) + "\n"


def write_csv(rows, path):
    """Write the rows with the column names first."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        writer.writerows((name, corner, f"{value:.5g}", unit) for name, corner, value, unit in rows)


def measure_all(folder, table):
    """Run every point, up to eight at once, and return the figures by point."""
    with ThreadPoolExecutor(max_workers=min(len(POINTS), PARALLEL_RUNS)) as pool:
        results = list(pool.map(lambda point: measure(point, folder, table), POINTS))
    return dict(zip(POINTS, results))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pilaster.char.budget",
        description="Print the operating-point budget of the sample-and-hold cell at tt 27 C and the six corners.",
    )
    parser.add_argument("--out", help="folder for the ngspice runs and budget.csv")
    arguments = parser.parse_args(argv)

    # Run every point on one reading of the sizes, printing no table on any failure
    table = sizes()
    try:
        if arguments.out:
            figures = measure_all(Path(arguments.out), table)
        else:
            with tempfile.TemporaryDirectory() as folder:
                figures = measure_all(folder, table)
    except (BudgetError, SimulationError, tech.KitError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    # Print the table and write it
    rows = budget_rows(figures)
    print(format_table(rows, table), end="")
    if arguments.out:
        write_csv(rows, Path(arguments.out) / "budget.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
