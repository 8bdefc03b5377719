"""Sample-and-hold acquisition"""

import argparse
import math
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pilaster import blocks, build
from pilaster.char.clocking import COLUMNS, DELAYED, HELD_FILE, LEVEL_TOLERANCE, NANO
from pilaster.spice.benches import clocking_deck
from pilaster.spice.run import SimulationError, run, schematic_deck

CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 125)
VDD = 1.8
IFS = 10e-6
PARAMETERS = {"fclk": "20e6", "ifs": "10e-6"}

# Start the hold node G at either rail
STARTS = (0.0, VDD)

TOLERANCE_PCT = 0.25
WINDOWS = 5

# Judging a run takes a window to acquire in and two more to show it settled
LEAST_WINDOWS = 3

# Run at most this many benches at once, one thread each
WORKERS = 8


class AcquisitionError(Exception):
    """A run that the study cannot judge."""


def windows_to_acquire(held, fullscale, tolerance_pct=TOLERANCE_PCT):
    """Return the first window, counting from 1, from which every held value lies within tolerance of the last.

    held holds the output of consecutive windows at one constant input, and
    tolerance_pct is in % of fullscale.
    """
    try:
        values = [float(value) for value in held]
        fullscale = float(fullscale)
        tolerance_pct = float(tolerance_pct)
    except (TypeError, ValueError):
        raise AcquisitionError("the held values, full scale and tolerance must be numbers") from None

    # Check the inputs
    if len(values) < LEAST_WINDOWS:
        raise AcquisitionError(f"need the held values of at least {LEAST_WINDOWS} windows, not {len(values)}")
    for window, value in enumerate(values, start=1):
        if not math.isfinite(value):
            raise AcquisitionError(f"the held value of window {window} is not a finite number")
    if not (math.isfinite(fullscale) and fullscale > 0):
        raise AcquisitionError(f"full scale is {fullscale:g}, not a finite positive current")
    if not (math.isfinite(tolerance_pct) and tolerance_pct > 0):
        raise AcquisitionError(f"the tolerance is {tolerance_pct:g} %, not a finite positive share of full scale")

    # Refuse a run whose last two windows still differ, because its count would mean nothing
    errors = [abs(value - values[-1]) / fullscale * 100 for value in values]
    if errors[-2] > tolerance_pct:
        raise AcquisitionError(f"the last two windows differ by {errors[-2]:.4f} % of full scale, "
                               f"more than {tolerance_pct:g} %, so the run has not settled")

    # Count from the window after the last one outside the tolerance
    outside = [window for window, error in enumerate(errors, start=1) if error > tolerance_pct]
    return outside[-1] + 1 if outside else 1


def read_held(path, windows, fullscale=IFS):
    """Return the held current of each window of an acquisition run, in window order.

    The first column is the scale that ngspice wrdata writes with
    wr_singlescale. Its name and values are not used.
    """
    path = Path(path)
    if not path.is_file():
        raise AcquisitionError(f"no held file at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]

    # Check the column names after the scale
    if not lines or len(lines[0]) != len(COLUMNS) + 1 or tuple(lines[0][1:]) != COLUMNS:
        raise AcquisitionError(f"{path} does not begin with a scale and the columns {' '.join(COLUMNS)}")

    # Parse one row per window
    held = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS) + 1:
            raise AcquisitionError(f"{path} line {number} is not {len(COLUMNS) + 1} numbers")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise AcquisitionError(f"{path} line {number} is not {len(COLUMNS) + 1} numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise AcquisitionError(f"{path} line {number} holds a value that is not finite")
        _scale, case, _shift, frame, input_current, current = values
        if case != DELAYED:
            raise AcquisitionError(f"{path} line {number} names case {case:g}, not {DELAYED}, delayed clocking")
        if frame != len(held):
            raise AcquisitionError(f"{path} lists frame {frame:g} where frame {len(held)} belongs")
        if abs(input_current - fullscale) > LEVEL_TOLERANCE:
            raise AcquisitionError(f"{path} line {number} samples {input_current:.6e} A, not +ifs, {fullscale:.6e} A")
        held.append(current)

    # Require one row per window
    if len(held) != windows:
        raise AcquisitionError(f"{path} holds {len(held)} windows, not the {windows} that were run")
    return held


def start_deck(windows, start):
    """Return the clocking deck with windows frames at +ifs and G held at start until the transient begins.

    ngspice holds a node of an .ic line at its value for the operating
    point without uic and releases it when the transient starts.
    """
    lines = clocking_deck(schedule=[(DELAYED, 1)] * windows).splitlines()
    return "\n".join(lines[:1] + [f".ic v(xdut.g)={start:g}"] + lines[1:]) + "\n"


def write_netlists(folder):
    """Write the cells of the clocking bench into a folder and return their paths by name."""
    folder = Path(folder)
    cells = {
        "sicell": blocks.sicell(replica=build.MOCD_UNITS[6]),
        "clkdelay": blocks.clkdelay(),
        "mocd6": blocks.mocd(bits=6, unit=build.MOCD_UNITS[6], centroid=True),
    }
    return {name: cell.write_spice(folder / f"{name}.spice") for name, cell in cells.items()}


def acquire(corner, temp, start, windows, netlists, folder):
    """Run the clocking bench from G at start and return the held current of each window."""
    deck = schematic_deck(start_deck(windows, start), netlists, corner=corner, temp=temp, vdd=VDD,
                          parameters=PARAMETERS)
    run(deck, folder, "clocking")
    return read_held(Path(folder) / HELD_FILE, windows)


def cases():
    """Return the corner, temperature and start of G of every run."""
    return [(corner, temp, start) for corner in CORNERS for temp in TEMPS for start in STARTS]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pilaster.char.acquisition",
        description="Print the windows the sample-and-hold cell takes to acquire +ifs from G at either rail.",
    )
    parser.add_argument("--out", help="run folder, a new temporary one by default")
    parser.add_argument("--windows", type=int, default=WINDOWS,
                        help=f"windows at +ifs in each run, at least {LEAST_WINDOWS}")
    arguments = parser.parse_args(argv)
    if arguments.windows < LEAST_WINDOWS:
        print(f"acquisition: --windows is {arguments.windows}, but judging a run takes at least {LEAST_WINDOWS}",
              file=sys.stderr)
        return 1

    # Write the netlists once for every run
    folder = Path(arguments.out or tempfile.mkdtemp(prefix="acquisition_"))
    print(f"acquisition of +ifs over {arguments.windows} windows, runs in {folder}", flush=True)
    netlists = write_netlists(folder / "netlists")

    # Run every corner, temperature and start, one ngspice process and folder each
    counts = []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {}
        for corner, temp, start in cases():
            run_folder = folder / f"{corner}_{temp}C_g{start:g}V"
            futures[corner, temp, start] = pool.submit(acquire, corner, temp, start, arguments.windows, netlists,
                                                       run_folder)

        # Judge the runs in order, printing no worst on any failure
        for (corner, temp, start), future in futures.items():
            label = f"{corner} {temp} C from G at {start:g} V"
            try:
                held = future.result()
                windows = windows_to_acquire(held, IFS)
            except (SimulationError, AcquisitionError) as error:
                pool.shutdown(cancel_futures=True)
                print(f"acquisition: {label}, {error}", file=sys.stderr)
                return 1
            counts.append(windows)
            values = " ".join(f"{value * NANO:.2f}" for value in held)
            print(f"{label}, held {values} nA, windows = {windows}", flush=True)

    print(f"worst_windows = {max(counts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
