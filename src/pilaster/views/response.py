"""Filter response plots"""

from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from pilaster.char.freqz import FULL_SCALE, ideal_response, measured_response

GENERATOR = "pilaster fir"
SIZE_INCHES = (8, 7)
RESOLUTION_DPI = 100


def save(figure, path):
    """Write a figure through the Agg canvas, which needs no display."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    FigureCanvasAgg(figure)
    figure.savefig(path, dpi=RESOLUTION_DPI, metadata={"Software": GENERATOR})
    return path


def draw_impulse(words, responses, path):
    """Draw each run's realised tap weights beside the ideal word/64, and their errors in LSB.

    responses maps a label to an object with phases and weights in LSB.
    A bar is a tap's mean over the phases and the dots on it each phase.
    """
    taps = np.arange(1, len(words) + 1)
    count = len(responses) + 1
    width = 0.8 / count
    figure = Figure(figsize=SIZE_INCHES)
    weight_axes, error_axes = figure.subplots(2, 1, sharex=True)

    # Draw the ideal taps first
    offsets = (np.arange(count) - (count - 1) / 2) * width
    weight_axes.bar(taps + offsets[0], np.asarray(words) / FULL_SCALE, width, label="ideal word/64", color="0.6")

    # Draw each run's mean and phases
    for offset, (label, response) in zip(offsets[1:], responses.items()):
        weights = np.asarray(response.weights) / FULL_SCALE
        bars = weight_axes.bar(taps + offset, weights, width, label=label)
        colour = bars.patches[0].get_facecolor()
        error_axes.bar(taps + offset, np.asarray(response.weights) - np.asarray(words), width, color=colour)
        for phase in response.phases:
            weight_axes.plot(taps + offset, np.asarray(phase) / FULL_SCALE, ".", color="black", markersize=3)
            error_axes.plot(taps + offset, np.asarray(phase) - np.asarray(words), ".", color="black", markersize=3)

    # Label both panels
    weight_axes.set_ylabel("tap weight")
    weight_axes.set_title(f"Impulse response, words {','.join(f'{word:02X}' for word in words)}")
    weight_axes.legend(fontsize="small")
    error_axes.axhline(0, color="black", linewidth=0.5)
    error_axes.set_ylabel("error (LSB)")
    error_axes.set_xlabel("tap, dots are the four phases")
    error_axes.set_xticks(taps)
    figure.tight_layout()
    return save(figure, path)


def draw_magnitude(words, responses, fclk, points, path):
    """Draw each run's magnitude response beside freqz of the words from 0 to fclk/2, and the difference."""
    figure = Figure(figsize=SIZE_INCHES)
    magnitude_axes, difference_axes = figure.subplots(2, 1, sharex=True)

    # Draw freqz of the ideal words
    # A null of either response is minus infinity in dB, which the axes leave out.
    omega, ideal = ideal_response(words, points)
    frequency = omega / np.pi * fclk / 2 / 1e6
    with np.errstate(divide="ignore"):
        ideal_db = 20 * np.log10(np.abs(ideal))
    magnitude_axes.plot(frequency, ideal_db, color="black", linestyle="--", label="freqz of word/64")

    # Draw each run's response and its difference
    for label, response in responses.items():
        _omega, measured = measured_response(np.asarray(response.weights) / FULL_SCALE, points)
        with np.errstate(divide="ignore"):
            measured_db = 20 * np.log10(np.abs(measured))
        magnitude_axes.plot(frequency, measured_db, label=label)
        difference_axes.plot(frequency, measured_db - ideal_db, label=label)

    # Label both panels
    magnitude_axes.set_ylabel("magnitude (dB)")
    magnitude_axes.set_title(f"Magnitude response, words {','.join(f'{word:02X}' for word in words)}")
    magnitude_axes.legend(fontsize="small")
    difference_axes.axhline(0, color="black", linewidth=0.5)
    difference_axes.set_ylabel("measured less freqz (dB)")
    difference_axes.set_xlabel("frequency (MHz)")
    figure.tight_layout()
    return save(figure, path)
