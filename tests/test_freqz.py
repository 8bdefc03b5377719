"""Frequency response tests"""

import math

import numpy as np
import pytest

from pilaster.char.freqz import FreqzError, ideal_response, largest_difference_db, measured_response

# Hand calculation of the words 3F, 15, 0B and 06, which are 63, 21, 11 and 6
#     H(omega) = (63 + 21 e^(-j omega) + 11 e^(-2j omega) + 6 e^(-3j omega)) / 64
#     at DC every term counts +1, H = (63 + 21 + 11 + 6) / 64 = 101/64
#     at fclk/2 the terms alternate in sign, H = (63 - 21 + 11 - 6) / 64 = 47/64
WORDS = [0x3F, 0x15, 0x0B, 0x06]
AT_DC = 101 / 64
AT_HALF_CLOCK = 47 / 64
TOLERANCE = 1e-12


def taps_of(words, errors=(0, 0, 0, 0)):
    """Return the realised weights of the words, each off by its error in LSB."""
    return [(word + error) / 64 for word, error in zip(words, errors)]


def report(name, result):
    print(f"{name}: largest {result.largest_db:.6f} dB at {result.at_omega / math.pi:.6f} pi, "
          f"{result.skipped} left out")
    return result


@pytest.mark.parametrize("points", [2, 3, 257])
def test_both_ends_match_hand_values(points):
    print(f"evaluating {WORDS} at {points} points")
    omega, ideal = ideal_response(WORDS, points)
    measured_omega, measured = measured_response(taps_of(WORDS), points)

    # Check the grid and both ends of each response
    assert len(omega) == len(ideal) == len(measured) == points
    assert np.array_equal(omega, measured_omega)
    assert omega[0] == 0.0 and omega[-1] == math.pi
    for response in (ideal, measured):
        assert abs(response[0] - AT_DC) < TOLERANCE
        assert abs(response[-1] - AT_HALF_CLOCK) < TOLERANCE


def test_measured_matches_ideal_between_the_ends():
    _omega, ideal = ideal_response(WORDS, 257)
    _omega, measured = measured_response(taps_of(WORDS), 257)

    assert np.max(np.abs(measured - ideal)) < TOLERANCE
    result = report("exact taps", largest_difference_db(taps_of(WORDS), WORDS))
    assert result.largest_db < 1e-9
    assert result.skipped == 0


def test_doubled_taps_read_six_db():
    # A factor of 2 is 20 log10(2) = 6.0206 dB at every frequency
    doubled = [2 * tap for tap in taps_of(WORDS)]
    result = report("doubled taps", largest_difference_db(doubled, WORDS))

    assert result.largest_db == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert result.skipped == 0


def test_swapped_taps_are_caught():
    # Swapping h1 and h2 gives (21 - 63 + 11 - 6) / 64 = -37/64 at fclk/2, 20 log10(47/37) = 2.0779 dB from 47/64
    swapped = taps_of([WORDS[1], WORDS[0], WORDS[2], WORDS[3]])
    _omega, measured = measured_response(swapped, 257)
    assert abs(measured[-1] + 37 / 64) < TOLERANCE

    # Check the largest difference is at least the one at fclk/2
    result = report("h1 and h2 swapped", largest_difference_db(swapped, WORDS))
    assert result.largest_db >= 20 * math.log10(47 / 37) - 1e-9
    assert result.skipped == 0


# Words 29, b, 29 and 0 at 5 points, omega 0, pi/4, pi/2, 3 pi/4 and pi
#     H(omega) = e^(-j omega) (b + 58 cos omega) / 64
#     at 3 pi/4, cos omega = -sqrt(2)/2, so 64 |H| = |b - 29 sqrt(2)| and 29 sqrt(2) = 41.0122
#     b = 40 gives 1.0122 LSB, just above the floor, and b = 42 gives 0.9878 LSB, just below
#     at the other points 64 |H| is b + 58, b + 41.01, b and |b - 58|, at least 16 LSB
# The measured taps raise b by a quarter LSB, which adds 0.25 to b + 58 cos omega.
#     b = 40, at 3 pi/4 the measured 64 |H| is 41.0122 - 40.25 = 0.7622, the largest difference
#     b = 42, 3 pi/4 is left out and the largest is at pi, where -16 becomes -15.75
ROOT_TWO = 29 * math.sqrt(2)
FLOOR_CASES = {
    "just above": (40, ROOT_TWO - 40, 0, 3 * math.pi / 4, 20 * math.log10((ROOT_TWO - 40) / (ROOT_TWO - 40.25))),
    "just below": (42, 42 - ROOT_TWO, 1, math.pi, 20 * math.log10(16 / 15.75)),
}


@pytest.mark.parametrize("case", sorted(FLOOR_CASES))
def test_lsb_floor(case):
    middle, lsbs, skipped, at_omega, largest = FLOOR_CASES[case]
    words = [29, middle, 29, 0]
    print(f"words {words} give {lsbs:.4f} LSB at 3 pi/4, {case} the floor")
    _omega, ideal = ideal_response(words, 5)
    assert abs(64 * abs(ideal[3]) - lsbs) < TOLERANCE

    # Check 3 pi/4 is judged above the floor and left out below it
    result = report(case, largest_difference_db(taps_of(words, (0, 0.25, 0, 0)), words, points=5))
    assert result.skipped == skipped
    assert result.at_omega == pytest.approx(at_omega, abs=TOLERANCE)
    assert result.largest_db == pytest.approx(largest, abs=1e-9)


# Errors of (d + e, d - e, d + e, d - e) LSB add 4d to 64 H at DC and 4e at fclk/2, and nothing at the other end
#     low, d = 2 and e = 0.25, DC 20 log10(109/101) = 0.6621 dB against fclk/2 20 log10(48/47) = 0.1829 dB
#     high, d = 0.5 and e = 1, DC 20 log10(103/101) = 0.1703 dB against fclk/2 20 log10(51/47) = 0.7094 dB
ORDER_CASES = {
    "larger at DC": ((2.25, 1.75, 2.25, 1.75), 0.0, 20 * math.log10(109 / 101), 20 * math.log10(48 / 47)),
    "larger at fclk/2": ((1.5, -0.5, 1.5, -0.5), math.pi, 20 * math.log10(51 / 47), 20 * math.log10(103 / 101)),
}


@pytest.mark.parametrize("case", sorted(ORDER_CASES))
def test_largest_is_picked_in_either_order(case):
    errors, at_omega, larger, smaller = ORDER_CASES[case]
    print(f"errors {errors} LSB, {larger:.4f} dB against {smaller:.4f} dB")
    result = report(case, largest_difference_db(taps_of(WORDS, errors), WORDS))

    assert result.at_omega == pytest.approx(at_omega, abs=TOLERANCE)
    assert result.largest_db == pytest.approx(larger, abs=1e-9)
    assert result.largest_db > smaller


def test_measured_null_reads_infinite():
    result = report("all taps zero", largest_difference_db([0.0] * 4, WORDS))

    assert math.isinf(result.largest_db)


def test_limits_just_inside():
    # Check the words 0 and 63 and two points are taken
    result = report("words 63 and 0", largest_difference_db(taps_of([63, 0, 0, 0]), [63, 0, 0, 0], points=2))

    assert result.largest_db < 1e-9
    assert result.skipped == 0


REFUSED = {
    "taps shorter than words": lambda: largest_difference_db(taps_of(WORDS)[:3], WORDS),
    "words shorter than taps": lambda: largest_difference_db(taps_of(WORDS), WORDS[:3]),
    "1 point": lambda: largest_difference_db(taps_of(WORDS), WORDS, points=1),
    "2.5 points": lambda: largest_difference_db(taps_of(WORDS), WORDS, points=2.5),
    "ideal at 1 point": lambda: ideal_response(WORDS, 1),
    "measured at 1 point": lambda: measured_response(taps_of(WORDS), 1),
    "tap NaN": lambda: largest_difference_db([math.nan, 0.3, 0.2, 0.1], WORDS),
    "tap infinite": lambda: largest_difference_db([0.9, math.inf, 0.2, 0.1], WORDS),
    "tap not a number": lambda: largest_difference_db(["x", 0.3, 0.2, 0.1], WORDS),
    "no taps": lambda: measured_response([], 5),
    "word -1": lambda: largest_difference_db(taps_of(WORDS), [-1, 21, 11, 6]),
    "word 64": lambda: largest_difference_db(taps_of(WORDS), [64, 21, 11, 6]),
    "word 1.5": lambda: largest_difference_db(taps_of(WORDS), [1.5, 21, 11, 6]),
    "no words": lambda: ideal_response([], 5),
    "words all 0": lambda: largest_difference_db(taps_of(WORDS), [0, 0, 0, 0]),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refused(case):
    print(f"calling with {case}")
    with pytest.raises(FreqzError):
        REFUSED[case]()
