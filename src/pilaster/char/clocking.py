"""Sample-and-hold clocking figures"""

import argparse
import math
import sys
from pathlib import Path

from pilaster.char import bench_file

HELD_FILE = "clocking_held.txt"
COLUMNS = ("case", "shift_mv", "frame", "input", "held")
DELAYED, CONVENTIONAL, COMMON = 0, 1, 2
CASES = (DELAYED, CONVENTIONAL, COMMON)

# Inputs this close in A count as the same level
LEVEL_TOLERANCE = 1e-12
NANO = 1e9
LEVEL_NAMES = {1: "+ifs", 0: "0", -1: "-ifs"}


class ClockingError(Exception):
    """An input that the calculation cannot judge."""


def read_frames(path):
    """Return the frames of each case as lists of (shift_mv, input, held), in frame order.

    The first column is the scale that ngspice wrdata writes with
    wr_singlescale. Its name and values are not used.
    """
    path = Path(path)
    if not path.is_file():
        raise ClockingError(f"no held file at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]

    # Check the column names after the scale
    if not lines or len(lines[0]) != len(COLUMNS) + 1 or tuple(lines[0][1:]) != COLUMNS:
        raise ClockingError(f"{path} does not begin with a scale and the columns {' '.join(COLUMNS)}")

    # Parse one row per frame
    frames = {case: [] for case in CASES}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS) + 1:
            raise ClockingError(f"{path} line {number} is not {len(COLUMNS) + 1} numbers")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ClockingError(f"{path} line {number} is not {len(COLUMNS) + 1} numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise ClockingError(f"{path} line {number} holds a value that is not finite")
        _scale, case, shift, frame, input_current, held = values
        if case not in CASES:
            raise ClockingError(f"{path} line {number} names case {case:g}, which is not 0, 1 or 2")
        frames[int(case)].append((frame, shift, input_current, held))

    # Require every case with frames 0, 1, 2 and on in order
    for case, rows in frames.items():
        if not rows:
            raise ClockingError(f"{path} misses case {case}")
        for expected, (frame, _shift, _input_current, _held) in enumerate(rows):
            if frame != expected:
                raise ClockingError(f"{path} lists frame {frame:g} of case {case} where frame {expected} belongs")
    return {case: [row[1:] for row in rows] for case, rows in frames.items()}


def check_shifts(frames):
    """Return the shift of case 2 in mV, or raise unless only case 2 is shifted."""

    # Require no shift in cases 0 and 1
    for case in (DELAYED, CONVENTIONAL):
        for frame, (shift, _input, _held) in enumerate(frames[case]):
            if shift != 0:
                raise ClockingError(f"case {case} has shift_mv {shift:g} at frame {frame}, but only case 2 is shifted")

    # Require one shift other than 0 in case 2
    for frame, (shift, _input, _held) in enumerate(frames[COMMON]):
        if shift == 0:
            raise ClockingError(f"case 2 has shift_mv 0 at frame {frame}")
    shifts = sorted({shift for shift, _input, _held in frames[COMMON]})
    if len(shifts) > 1:
        raise ClockingError(f"case 2 has more than one shift_mv, {' and '.join(f'{shift:g}' for shift in shifts)}")
    return shifts[0]


def full_scale(frames):
    """Return ifs, the largest absolute input of case 0, or raise if the two signs differ in size."""
    inputs = [input_current for _shift, input_current, _held in frames[DELAYED]]
    positive, negative = max(inputs), min(inputs)
    if positive > LEVEL_TOLERANCE and negative < -LEVEL_TOLERANCE and abs(positive + negative) > LEVEL_TOLERANCE:
        raise ClockingError(f"case 0 samples {positive:.6e} A and {negative:.6e} A, whose sizes differ by "
                            f"{abs(positive + negative):.2e} A, more than {LEVEL_TOLERANCE:g} A")
    return max(positive, -negative)


def levels(frames, case, ifs):
    """Return the level of each input of a case as +1, 0 or -1 times ifs."""
    result = []
    for frame, (_shift, input_current, _held) in enumerate(frames[case]):
        if abs(input_current) <= LEVEL_TOLERANCE:
            result.append(0)
        elif abs(input_current - ifs) <= LEVEL_TOLERANCE:
            result.append(1)
        elif abs(input_current + ifs) <= LEVEL_TOLERANCE:
            result.append(-1)
        else:
            raise ClockingError(f"case {case} samples {input_current:.6e} A at frame {frame}, "
                                f"which is not 0 or {ifs:.6e} A of either sign")
    return result


def held_after(frames, case, ifs, level, previous):
    """Return the held current of the last frame at level whose previous frame was at previous."""
    sampled = levels(frames, case, ifs)
    matches = [frame for frame in range(1, len(sampled)) if sampled[frame] == level and sampled[frame - 1] == previous]
    if not matches:
        raise ClockingError(f"case {case} has no frame at {LEVEL_NAMES[level]} after a frame at {LEVEL_NAMES[previous]}")
    _shift, _input, held = frames[case][matches[-1]]
    return held


def figures(frames):
    """Return the figures of the clocking bench, currents in nA and errors in %."""
    shift = check_shifts(frames)
    ifs = full_scale(frames)

    # Read the offsets at zero input after zero input
    offset_delayed = held_after(frames, DELAYED, ifs, 0, 0)
    offset_conventional = held_after(frames, CONVENTIONAL, ifs, 0, 0)
    offset_shifted = held_after(frames, COMMON, ifs, 0, 0)

    # Read the settled levels and the steps of case 0
    high = held_after(frames, DELAYED, ifs, 1, 1)
    low = held_after(frames, DELAYED, ifs, -1, -1)
    rising = held_after(frames, DELAYED, ifs, 1, -1) - high
    falling = held_after(frames, DELAYED, ifs, -1, 1) - low

    # Scale the errors to the full swing of 2 ifs
    gain = ((high - low) / (2 * ifs) - 1) * 100
    settling_rise = abs(rising) / (2 * ifs) * 100
    settling_fall = abs(falling) / (2 * ifs) * 100
    return {
        "offset_delayed_na": offset_delayed * NANO,
        "offset_conventional_na": offset_conventional * NANO,
        "common_na_per_mv": (offset_shifted - offset_delayed) * NANO / shift,
        "held_gain_signed_pct": gain,
        "held_gain_pct": abs(gain),
        "settling_rise_pct": settling_rise,
        "settling_fall_pct": settling_fall,
        "settling_pct": max(settling_rise, settling_fall),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pilaster.char.clocking",
        description="Print the offset, common-mode, gain and settling figures of a clocking bench run.",
    )
    parser.add_argument("file", nargs="?", help=f"held file, by default $SIGNOFF_DIR/{HELD_FILE}")
    arguments = parser.parse_args(argv)

    # Judge the run, printing no figure on any failure
    try:
        results = figures(read_frames(bench_file(arguments.file, HELD_FILE, "held", ClockingError)))
    except ClockingError as error:
        print(f"clocking: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for name, value in results.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
