"""Filter response runs"""

from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pilaster import blocks, build, tech
from pilaster.blocks.fir4 import BITS, TAPS, fir4
from pilaster.char.fir import READS_FILE, FirError, full_scale, read_reads, weight_errors
from pilaster.char.freqz import LSB, FreqzError, ideal_response, largest_difference_db
from pilaster.sizing import CORNER_LEVELS
from pilaster.spice.benches import fir_deck, words_text
from pilaster.spice.run import SimulationError, run, schematic_deck
from pilaster.views.response import draw_impulse, draw_magnitude

FULL_SCALE = 2**BITS
DEFAULT_CORNERS = ("tt", "ss", "ff")
DEFAULT_TEMPERATURES = (-40, 125)
SUPPLY_VOLTS = 1.8

# Frequencies from 0 to fclk/2 at which the response is compared with freqz
POINTS = 257

# The bank has no layout, so every run takes its schematic
NETLIST = "schematic, the bank has no layout yet"

NETLIST_FILE = "fir4.spice"
DECK_FILE = "fir.sp"
REPORT_FILE = "report.txt"
IMPULSE_FILE = "impulse.png"
MAGNITUDE_FILE = "magnitude.png"
RUNS_FOLDER = "runs"
OUTPUT_FILES = (NETLIST_FILE, DECK_FILE, REPORT_FILE, IMPULSE_FILE, MAGNITUDE_FILE)

# The reads give ifs back as a printed level times ifs, so allow this relative difference
IFS_TOLERANCE = 1e-6


class ResponseError(RuntimeError):
    """A run whose reads cannot give the bank's response."""


@dataclass(frozen=True)
class Run:
    """One run of the bank, seed 0 for the nominal run without mismatch."""

    corner: str
    temperature: float
    seed: int

    def point(self):
        return self.corner, self.temperature

    def label(self):
        draw = "nominal" if self.seed == 0 else f"seed {self.seed}"
        return f"{self.corner} {temperature_text(self.temperature)} {draw}"

    def folder(self, out):
        draw = "nominal" if self.seed == 0 else f"seed{self.seed}"
        return Path(out) / RUNS_FOLDER / f"{self.corner}_{self.temperature:g}C" / draw


@dataclass
class Response:
    """The realised response of one run, every weight in LSB.

    phases[p][j] is the weight of tap j + 1 read from the impulse in phase
    p + 1 and phase_errors[p][j] that weight less its word. weights[j] is
    the mean of tap j + 1 over the phases and errors[j] that mean less its
    word.
    """

    phases: list
    phase_errors: list
    weights: list
    errors: list
    freqz_db: float


@dataclass
class Draw:
    """The figures of one corner and temperature over its mismatch samples."""

    worst_errors: list
    worst_phase_errors: list
    sigmas: list
    worst_freqz_db: float


def temperature_text(temperature):
    return f"{temperature:g} C"


def runs_of(corners, temperatures, samples):
    """Return the nominal run and the seeds 1 to samples at every corner and temperature."""
    return [Run(corner, float(temperature), seed)
            for corner in corners for temperature in temperatures for seed in range(samples + 1)]


def models(corner, seed):
    """Return the model lines of a run, the kit's mismatch section for a seeded one.

    ss and ff take the resistor and capacitor levels of the specification's
    corners, as the sign-off does, because the cell's hold capacitor is a
    MIM capacitor whose value moves with them.
    """
    section = corner if seed == 0 else f"{corner}_mm"
    return tech.corner_models(section, *CORNER_LEVELS.get(corner, ("nom", "nom")))


def comparable(words):
    """Return whether the words reach one LSB at some frequency, where freqz can judge the response."""
    _omega, ideal = ideal_response(words, POINTS)
    return bool(np.any(np.abs(ideal) >= LSB))


def netlist_text():
    """Return the bank's schematic with every subcircuit it instantiates."""
    unit = build.MOCD_UNITS[BITS]
    cells = [blocks.sicell(replica=unit), blocks.mocd(bits=BITS, unit=unit, centroid=True),
             blocks.clkdelay(draw=False), fir4()]
    return "".join(cell.spice() + "\n" for cell in cells)


def response_of(path, words, ifs):
    """Return the realised response of a reads file against the words and the ifs of the run."""
    try:
        reads = read_reads(path)
        measured_ifs = full_scale(reads)
        if abs(measured_ifs - ifs) > IFS_TOLERANCE * ifs:
            raise FirError(f"the input steps by {measured_ifs:.6e} A, not by ifs {ifs:.6e} A")
        results = weight_errors(reads, measured_ifs)
    except FirError as error:
        raise ResponseError(f"{path}: {error}") from None

    # Take the one set of the deck, one impulse in each phase
    if list(results) != [0]:
        raise ResponseError(f"{path} holds sets {sorted(results)}, not the one set 0")
    read_words, impulses, _worst = results[0]
    if tuple(read_words) != tuple(words):
        raise ResponseError(f"{path} holds the words {words_text(read_words)}, not {words_text(words)}")
    found = sorted(impulse.phase for impulse in impulses)
    if found != list(range(1, TAPS + 1)):
        raise ResponseError(f"{path} holds impulses in phases {found}, not one in each of 1 to {TAPS}")

    # Average each tap over the phases and compare it with freqz
    ordered = sorted(impulses, key=lambda impulse: impulse.phase)
    phases = [[FULL_SCALE * float(weight) for weight in impulse.weights] for impulse in ordered]
    phase_errors = [[weight - word for weight, word in zip(weights, words)] for weights in phases]
    weights = [float(value) for value in np.mean(phases, axis=0)]
    try:
        difference = largest_difference_db([weight / FULL_SCALE for weight in weights], words, POINTS)
    except FreqzError as error:
        raise ResponseError(f"{path}: {error}") from None
    errors = [weight - word for weight, word in zip(weights, words)]
    return Response(phases, phase_errors, weights, errors, difference.largest_db)


def draw_of(responses):
    """Return each tap's worst errors and sigma over the samples, and the worst freqz difference.

    The worst error is that of the tap's mean over the phases, the worst
    phase error that of any one phase, as the sign-off judges a weight.
    Each keeps its sign and the first of equal magnitudes. sigma is the
    sample standard deviation of the mean, which one sample cannot give, so
    it is None then.
    """
    if not responses:
        raise ResponseError("a draw needs one sample or more")
    worst_errors, worst_phase_errors, sigmas = [], [], []
    for tap in range(TAPS):
        worst_errors.append(max((response.errors[tap] for response in responses), key=abs))
        worst_phase_errors.append(max((errors[tap] for response in responses for errors in response.phase_errors),
                                      key=abs))
        weights = [response.weights[tap] for response in responses]
        sigmas.append(float(np.std(weights, ddof=1)) if len(weights) > 1 else None)
    return Draw(worst_errors, worst_phase_errors, sigmas, max(response.freqz_db for response in responses))


def report_lines(words, fclk, ifs, nominal, draws):
    """Return the report, one block of tables for each corner and temperature.

    nominal maps each (corner, temperature) to its nominal Response and
    draws maps it to the list of its mismatch samples' Responses, in the
    order of their seeds 1, 2 and on, left out without a draw.
    """
    stray = [point for point in draws if point not in nominal]
    if stray:
        raise ResponseError(f"the draws at {stray} have no nominal run")
    lines = [f"fir4 words {words_text(words)} at fclk {fclk / 1e6:g} MHz and ifs {ifs * 1e6:g} uA",
             f"netlist = {NETLIST}"]
    for point, response in nominal.items():
        name = f"{point[0]} {temperature_text(point[1])}"

        # Tabulate the impulse response of each phase
        lines += ["", f"{name} impulse response in LSB, one row per phase",
                  f"{'phase':<5}" + "".join(f"{f'tap {tap}':>10}" for tap in range(1, TAPS + 1))]
        for phase, weights in enumerate(response.phases, start=1):
            lines.append(f"{phase:<5d}" + "".join(f"{weight:>10.3f}" for weight in weights))

        # Tabulate each tap's mean and error
        lines += ["", f"{name} realised weights in LSB, mean of the phases",
                  f"{'tap':<5}{'word':>6}{'ideal':>8}{'weight':>10}{'error':>10}"]
        for tap, (word, weight, error) in enumerate(zip(words, response.weights, response.errors), start=1):
            lines.append(f"{tap:<5d}{f'{word:02X}':>6}{word:>8d}{weight:>10.3f}{error:>+10.3f}")
        lines.append(f"{name} largest difference from freqz to fclk/2 = {response.freqz_db:.4f} dB")

        # Tabulate the mismatch draw
        samples = draws.get(point, [])
        if not samples:
            continue
        draw = draw_of(samples)
        seeds = "1 sample, seed 1" if len(samples) == 1 else f"{len(samples)} samples, seeds 1 to {len(samples)}"
        lines += ["", f"{name} mismatch, {seeds}, in LSB of the mean over the phases but the worst phase",
                  f"{'tap':<5}{'word':>6}{'worst error':>13}{'worst phase':>13}{'sigma':>10}"]
        rows = zip(words, draw.worst_errors, draw.worst_phase_errors, draw.sigmas)
        for tap, (word, worst, worst_phase, sigma) in enumerate(rows, start=1):
            spread = "-" if sigma is None else f"{sigma:.3f}"
            lines.append(f"{tap:<5d}{f'{word:02X}':>6}{worst:>+13.3f}{worst_phase:>+13.3f}{spread:>10}")
        if len(samples) == 1:
            lines.append(f"{name} sigma needs two samples or more")
        lines.append(f"{name} worst difference from freqz to fclk/2 = {draw.worst_freqz_db:.4f} dB")
    return lines


def execute(task, deck, netlist, words, fclk, ifs, out):
    """Run one task's deck in its own folder and return its response."""
    folder = task.folder(out)

    # Remove the reads of an earlier run, so that a run that writes none fails
    (folder / READS_FILE).unlink(missing_ok=True)
    options = f"seed={task.seed}" if task.seed else ""
    text = schematic_deck(deck, {"fir4": netlist}, task.corner, f"{task.temperature:g}", SUPPLY_VOLTS, options,
                          {"fclk": repr(fclk), "ifs": repr(ifs)}, models(task.corner, task.seed))
    run(text, folder)
    return response_of(folder / READS_FILE, words, ifs)


def run_all(tasks, deck, netlist, words, fclk, ifs, out, jobs, progress=print):
    """Run every task, jobs at once, and return the response of each.

    The first failure cancels the tasks not yet started and is raised once
    the running ones end.
    """
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(execute, task, deck, netlist, words, fclk, ifs, out): task for task in tasks}
        for future in as_completed(futures):
            task = futures[future]
            try:
                results[task] = future.result()
            except (SimulationError, ResponseError):
                for other in futures:
                    other.cancel()
                raise
            progress(f"ran {task.label()}, {len(results)} of {len(tasks)}", flush=True)
    return results


def respond(words, corners, temperatures, samples, fclk, ifs, jobs, out, progress=print):
    """Build the netlist and deck, run every corner, temperature and sample, and report the response.

    Every input must have been checked, because this writes into out.
    """
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # Write the netlist and the deck
    netlist = out / NETLIST_FILE
    netlist.write_text(netlist_text())
    progress(f"wrote {netlist}")
    deck = fir_deck([tuple(words)], steps=False, conventional=False,
                    title=f"impulse run of the words {words_text(words)}")
    (out / DECK_FILE).write_text(deck)
    progress(f"wrote {out / DECK_FILE}")

    # Run every corner, temperature and sample
    tasks = runs_of(corners, temperatures, samples)
    count = "1 run" if len(tasks) == 1 else f"{len(tasks)} runs, {min(jobs, len(tasks))} at once,"
    progress(f"{count} in {out / RUNS_FOLDER}", flush=True)
    results = run_all(tasks, deck, netlist, words, fclk, ifs, out, jobs, progress)
    nominal = {task.point(): results[task] for task in tasks if task.seed == 0}
    draws = {}
    for task in tasks:
        if task.seed:
            draws.setdefault(task.point(), []).append(results[task])

    # Print and write the tables
    lines = report_lines(words, fclk, ifs, nominal, draws)
    for line in lines:
        progress(line)
    (out / REPORT_FILE).write_text("\n".join(lines) + "\n")
    progress(f"wrote {out / REPORT_FILE}")

    # Draw the nominal responses
    labels = {f"{corner} {temperature_text(temperature)}": response
              for (corner, temperature), response in nominal.items()}
    draw_impulse(words, labels, out / IMPULSE_FILE)
    progress(f"wrote {out / IMPULSE_FILE}")
    draw_magnitude(words, labels, fclk, POINTS, out / MAGNITUDE_FILE)
    progress(f"wrote {out / MAGNITUDE_FILE}")
    return 0
