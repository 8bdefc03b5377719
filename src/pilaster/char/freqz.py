"""Frequency response against freqz"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import signal

# Full scale of a six-bit coefficient word, so a tap weighs word / 64
FULL_SCALE = 64
LSB = 1 / FULL_SCALE


class FreqzError(Exception):
    """An input that the comparison cannot judge."""


@dataclass
class Difference:
    """The largest magnitude difference, where it lies and how many frequencies were left out."""

    largest_db: float
    at_omega: float
    skipped: int


def checked_points(points):
    if isinstance(points, bool) or not isinstance(points, (int, np.integer)):
        raise FreqzError(f"point count {points!r} is not a whole number")
    if points < 2:
        raise FreqzError(f"need at least 2 frequencies from 0 to fclk/2, got {points}")
    return int(points)


def checked_words(words):
    """Return the words as a float array, or raise on a word the bank cannot hold."""
    try:
        values = np.asarray(words, dtype=float)
    except (TypeError, ValueError):
        raise FreqzError(f"words {words!r} are not numbers") from None
    if values.ndim != 1 or values.size == 0:
        raise FreqzError("need a list of one or more words")
    if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
        raise FreqzError(f"words {words!r} are not all whole numbers")
    if np.any(values < 0) or np.any(values >= FULL_SCALE):
        raise FreqzError(f"words {words!r} are not all within 0 to {FULL_SCALE - 1}")
    return values


def checked_taps(taps):
    """Return the measured taps as a float array, or raise on a value that is not finite."""
    try:
        values = np.asarray(taps, dtype=float)
    except (TypeError, ValueError):
        raise FreqzError(f"taps {taps!r} are not numbers") from None
    if values.ndim != 1 or values.size == 0:
        raise FreqzError("need a list of one or more taps")
    if not np.all(np.isfinite(values)):
        raise FreqzError(f"taps {taps!r} hold a value that is not finite")
    return values


def ideal_response(words, points):
    """Return the frequencies from 0 to pi and the response of the taps word / 64 there."""
    taps = checked_words(words) / FULL_SCALE
    omega = np.linspace(0.0, math.pi, checked_points(points))

    # Return the grid given, as freqz scales its copy and rounds it
    _omega, response = signal.freqz(taps, worN=omega)
    return omega, response


def measured_response(taps, points):
    """Return the frequencies from 0 to pi and the FFT of the measured taps there.

    An FFT of length 2 (points - 1) puts its bins on the frequencies of
    ideal_response. numpy cuts an impulse response longer than the FFT, so
    the FFT is made a whole multiple of that length that holds every tap,
    and every multiple-th bin is kept.
    """
    values = checked_taps(taps)
    points = checked_points(points)

    # Pad to a multiple of the base length that holds every tap
    base = 2 * (points - 1)
    multiple = math.ceil(values.size / base)
    spectrum = np.fft.rfft(values, n=base * multiple)[::multiple]
    return np.linspace(0.0, math.pi, points), spectrum


def largest_difference_db(taps, words, points=257):
    """Return the largest difference of magnitude in dB between the measured taps and the words.

    Where the ideal magnitude is below one LSB the difference in dB means
    nothing, so those frequencies are left out and counted.
    """
    # Check both inputs before comparing their lengths
    measured_taps = checked_taps(taps)
    word_values = checked_words(words)
    if measured_taps.size != word_values.size:
        raise FreqzError(f"{measured_taps.size} measured taps against {word_values.size} words")

    # Evaluate both responses on one grid
    omega, ideal = ideal_response(word_values, points)
    _omega, measured = measured_response(measured_taps, points)

    # Leave out the frequencies below one LSB
    kept = np.abs(ideal) >= LSB
    if not np.any(kept):
        words = word_values.astype(int).tolist()
        raise FreqzError(f"the words {words} give less than one LSB at every frequency, nothing to compare")

    # Take the magnitudes in dB where the ideal is kept
    # A measured null gives an infinite difference, which fails any limit as it should.
    with np.errstate(divide="ignore"):
        measured_db = 20 * np.log10(np.abs(measured[kept]))
    ideal_db = 20 * np.log10(np.abs(ideal[kept]))
    differences = np.abs(measured_db - ideal_db)

    # Pick the largest
    index = int(np.argmax(differences))
    return Difference(float(differences[index]), float(omega[kept][index]), int(np.count_nonzero(~kept)))
