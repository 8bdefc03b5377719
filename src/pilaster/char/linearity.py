"""Ladder INL and DNL"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from pilaster.char import bench_file

CURRENTS_FILE = "ladder_currents.txt"
HEADER = ("word", "isum", "iin")


class LinearityError(Exception):
    """An input that the calculation cannot judge."""


def checked_currents(currents):
    """Return the SUM currents as a float array, or raise on bad values."""
    values = np.asarray(currents, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise LinearityError("need the SUM currents of at least two words")
    if not np.all(np.isfinite(values)):
        raise LinearityError("a SUM current is not a finite number")
    if values[-1] <= values[0]:
        raise LinearityError("full scale is zero or negative, the last word does not exceed word 0")
    return values


def lsb(currents):
    """Return the endpoint LSB of SUM currents given in word order."""
    values = checked_currents(currents)
    return (values[-1] - values[0]) / (values.size - 1)


def inl(currents):
    """Return the endpoint-fit INL of every word, in LSB."""
    values = checked_currents(currents)
    step = lsb(values)
    ideal = values[0] + np.arange(values.size) * step
    return (values - ideal) / step


def dnl(currents):
    """Return the DNL of words 1 to the last, in LSB."""
    values = checked_currents(currents)
    return np.diff(values) / lsb(values) - 1.0


def worst(errors):
    """Return the largest absolute error."""
    values = np.asarray(errors, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise LinearityError("no finite errors to judge")
    return float(np.max(np.abs(values)))


def read_currents(path):
    """Return the SUM and IN currents of a bench file, in word order."""
    path = Path(path)
    if not path.is_file():
        raise LinearityError(f"no currents file at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]

    # Check the column names
    if not lines or tuple(lines[0]) != HEADER:
        raise LinearityError(f"{path} does not begin with the columns {' '.join(HEADER)}")

    # Parse one row per word
    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        try:
            word, current, input_current = (float(field) for field in fields)
        except ValueError:
            raise LinearityError(f"{path} line {number} is not three numbers") from None
        if not all(math.isfinite(value) for value in (word, current, input_current)):
            raise LinearityError(f"{path} line {number} holds a value that is not finite")
        if word != round(word) or word < 0:
            raise LinearityError(f"{path} line {number} names word {word:g}, which is not a whole number of at least 0")
        if int(word) in rows:
            raise LinearityError(f"{path} repeats word {int(word)}")
        rows[int(word)] = (current, input_current)

    # Take the word count from the rows
    words = len(rows)
    if words < 4 or words & (words - 1):
        raise LinearityError(f"{path} holds {words} words, not a power of two of at least 4")

    # Require words 0 to the last once each
    missing = sorted(set(range(words)) - set(rows))
    if missing:
        raise LinearityError(f"{path} holds {words} words but misses words {missing} of 0 to {words - 1}")
    table = np.array([rows[word] for word in range(words)])
    return table[:, 0], table[:, 1]


def check_input_current(currents, input_currents):
    """Raise unless the IN current is positive and above every SUM current."""
    if np.any(input_currents <= 0):
        raise LinearityError("the IN current is zero or negative")
    above = np.flatnonzero(currents > input_currents)
    if above.size:
        raise LinearityError(f"the SUM current of word {above[0]} exceeds the IN current")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pilaster.char.linearity",
        description="Print the endpoint-fit INL and DNL of a ladder bench run.",
    )
    parser.add_argument("file", nargs="?", help=f"currents file, by default $SIGNOFF_DIR/{CURRENTS_FILE}")
    arguments = parser.parse_args(argv)

    # Judge the run, printing no figure on any failure
    try:
        path = bench_file(arguments.file, CURRENTS_FILE, "currents", LinearityError)
        currents, input_currents = read_currents(path)
        check_input_current(currents, input_currents)
        figures = {"inl_lsb": worst(inl(currents)), "dnl_lsb": worst(dnl(currents))}
    except LinearityError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
