"""Sample-and-hold loop margin"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from pilaster.char import bench_file

RESPONSE_FILE = "loop_response.txt"
HEADER = ("frequency", "plus_re", "plus_im", "minus_re", "minus_im")

# Operating point of each case, by the name its columns begin with
CASES = {"plus": "+ifs", "minus": "-ifs"}

# Phase of T at the lowest frequency, which lies above the dominant pole, for
# a negative loop (0 to -90 degrees and margin) and for a positive one
NEGATIVE_PHASE_DEG = (-135.0, 45.0)
POSITIVE_PHASE_DEG = 90.0


class LoopError(Exception):
    """An input that the calculation cannot judge."""


def read_response(path):
    """Return the frequencies and the follower response H of each case."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no response file at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]

    # Check the column names
    if not lines or tuple(lines[0]) != HEADER:
        raise LoopError(f"{path} does not begin with the columns {' '.join(HEADER)}")

    # Parse one row per frequency
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise LoopError(f"{path} line {number} is not five numbers")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path} line {number} is not five numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path} line {number} holds a value that is not finite")
        rows.append(values)

    # Require a rising sweep of positive frequencies
    if len(rows) < 2:
        raise LoopError(f"{path} holds {len(rows)} of the 2 or more rows that a sweep needs")
    table = np.array(rows)
    frequencies = table[:, 0]
    if frequencies[0] <= 0:
        raise LoopError(f"{path} line 2 has frequency {frequencies[0]:g}, which is not positive")
    falling = np.flatnonzero(np.diff(frequencies) <= 0)
    if falling.size:
        number = falling[0] + 3
        raise LoopError(f"{path} line {number} has frequency {frequencies[falling[0] + 1]:g}, "
                        f"which does not rise above {frequencies[falling[0]]:g}")

    # Join each case's real and imaginary columns
    responses = {case: table[:, 1 + 2 * order] + 1j * table[:, 2 + 2 * order] for order, case in enumerate(CASES)}
    return frequencies, responses


def loop_gain(frequencies, response):
    """Return the loop gain T = H / (1 - H) of a follower response H."""
    response = np.asarray(response, dtype=complex)

    # Refuse an infinite or a zero T, which has no phase
    for value, reason in ((1, "T is infinite"), (0, "T is zero and has no phase")):
        points = np.flatnonzero(response == value)
        if points.size:
            raise LoopError(f"H is exactly {value} at {frequencies[points[0]]:g} Hz, so {reason}")
    return response / (1 - response)


def check_negative(frequencies, gain):
    """Raise unless T at the lowest frequency is above 1 with the phase of a negative loop.

    The sweep begins above the dominant pole, so a negative loop has a phase
    between 0 and -90 degrees there and a positive loop one between 90 and
    270. T between 45 and 90 degrees is neither, and fails without being
    called positive.
    """
    phase = math.degrees(np.angle(gain[0]))
    low, high = NEGATIVE_PHASE_DEG
    if phase >= POSITIVE_PHASE_DEG or phase < low:
        raise LoopError(f"the loop is positive, T at {frequencies[0]:g} Hz has phase {phase:.1f} degrees")
    if phase > high:
        raise LoopError(f"T at {frequencies[0]:g} Hz has phase {phase:.1f} degrees, "
                        f"outside {low:g} to {high:g} degrees")
    if abs(gain[0]) <= 1:
        raise LoopError(f"T at {frequencies[0]:g} Hz has magnitude {abs(gain[0]):.4g}, "
                        "not above 1, so the loop has no gain")


def unity_crossings(frequencies, gain):
    """Return the phase margin in degrees and the frequency in Hz of each fall of |T| through 1."""
    decibels = 20 * np.log10(np.abs(gain))
    phases = np.degrees(np.unwrap(np.angle(gain)))
    logs = np.log10(frequencies)

    # Interpolate in log frequency and dB between the points either side
    crossings = []
    for point in np.flatnonzero((decibels[:-1] > 0) & (decibels[1:] <= 0)):
        share = decibels[point] / (decibels[point] - decibels[point + 1])
        frequency = 10 ** (logs[point] + share * (logs[point + 1] - logs[point]))
        phase = phases[point] + share * (phases[point + 1] - phases[point])
        crossings.append((180 + phase, frequency))
    return crossings


def case_figures(frequencies, response):
    """Return the smallest phase margin, its unity-gain frequency and |T| at the lowest frequency."""
    gain = loop_gain(frequencies, response)
    check_negative(frequencies, gain)

    # Take the crossing with the smallest margin
    crossings = unity_crossings(frequencies, gain)
    if not crossings:
        raise LoopError(f"|T| stays above 1 up to {frequencies[-1]:g} Hz, the end of the sweep")
    margin, unity = min(crossings)
    return margin, unity, float(abs(gain[0]))


def loop_figures(frequencies, responses):
    """Return the printed figures of both cases, the smaller margin first."""
    cases = {}
    for case, point in CASES.items():
        try:
            cases[case] = case_figures(frequencies, responses[case])
        except LoopError as error:
            raise LoopError(f"at {point} {error}") from None

    # Pick the case with the smaller margin
    worst = min(CASES, key=lambda case: cases[case][0])
    figures = {"phase_margin_deg": cases[worst][0], "unity_gain_mhz": cases[worst][1] / 1e6}
    figures.update({f"phase_margin_{case}_deg": cases[case][0] for case in CASES})
    figures.update({f"unity_gain_{case}_mhz": cases[case][1] / 1e6 for case in CASES})
    figures.update({f"start_gain_{case}": cases[case][2] for case in CASES})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pilaster.char.loop",
        description="Print the phase margin and unity-gain frequency of a sample-and-hold loop bench run.",
    )
    parser.add_argument("file", nargs="?", help=f"response file, by default $SIGNOFF_DIR/{RESPONSE_FILE}")
    arguments = parser.parse_args(argv)

    # Judge the run, printing no figure on any failure
    try:
        path = bench_file(arguments.file, RESPONSE_FILE, "response", LoopError)
        frequencies, responses = read_response(path)
        figures = loop_figures(frequencies, responses)
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
