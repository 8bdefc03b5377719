"""Sizing of the sample-and-hold cell"""

import copy
import csv
import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import optuna

from pilaster import blocks, sizes, tech
from pilaster.blocks.sicell import parameter_name
from pilaster.build import MOCD_UNITS
from pilaster.char.clocking import HELD_FILE, ClockingError, read_frames
from pilaster.char.clocking import figures as clocking_figures
from pilaster.char.loop import RESPONSE_FILE, LoopError, loop_figures, read_response
from pilaster.spice import benches
from pilaster.spice.batch import Run, run_batch
from pilaster.spice.run import schematic_deck

CELLS = ("sicell",)
BENCHES = ("loop", "clocking")
SUPPLY_VOLTS = 1.8

# Temperatures of the cell's rows in signoff/fir4.toml
TEMPERATURES = (-40, 125)

# Resistor and capacitor levels of the specification's corners. Any other
# corner of the kit runs with its section as it is.
CORNER_LEVELS = {"tt": ("nom", "nom"), "ss": ("high", "high"), "ff": ("low", "low")}
DEFAULT_CORNERS = ("tt", "ss", "ff")

# Limits of the cell's rows in signoff/fir4.toml
MARGIN_MIN_DEG = 55
SETTLING_MAX_PCT = 0.5
HELD_GAIN_MAX_PCT = 0.5

# Supply budget of a cell in the plan, 30 + 30 + 20 uA for J, Jo and the OTA tail
SUPPLY_MAX_UA = 80

# Committed sizes that blocks.sicell() reads
SIZES_FILE = Path(sizes.__file__).parent / "sicell.toml"

# Trials in each batch that the sampler asks for
BATCH_TRIALS = 8

# Read the supply current at the loop bench's operating point before its
# sweeps. The supply also feeds the bias diode, whose current the bench sets.
SUPPLY_FILE = "supply.txt"
SUPPLY_LINES = ("op", "let supply = -vdd#branch", f"print supply > {SUPPLY_FILE}")

# Worst figures over the corners, each with the pick that makes it worst
WORST = {
    "settling_pct": max,
    "held_gain_pct": max,
    "offset_na": lambda values: max(values, key=abs),
    "phase_margin_deg": min,
    "supply_ua": max,
}


# Names of the constraints, each met at or below 0
CONSTRAINTS = ("supply", "margin", "settling", "held_gain")


class SizingError(ValueError):
    """A search space, size or run that the sizing cannot use."""


@dataclass(frozen=True)
class Range:
    """The values low, low + step and so on up to high."""

    low: float
    high: float
    step: float

    def values(self):
        count = round((self.high - self.low) / self.step)
        return [clean(self.low + index * self.step) for index in range(count + 1)]


@dataclass
class Result:
    """The figures of one trial at each corner and temperature, or why it failed."""

    points: dict = field(default_factory=dict)
    failure: str = ""


def clean(value):
    """Return a grid value without float noise, whole values as int."""
    value = round(value, 6)
    return int(value) if value == int(value) else value


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_space(path=None):
    """Return the search range of each size, by names like memory.w and bias_current_ua."""
    try:
        table = sizes.read("sicell.search", path)
    except (OSError, ValueError) as error:
        raise SizingError(f"the search space cannot be read, {error}") from None
    space = {}
    for key, value in table.items():
        if not isinstance(value, dict):
            raise SizingError(f"the search space entry {key} is not a range or a table of ranges")
        if set(value) == {"low", "high", "step"}:
            space[key] = value
            continue
        for name, entry in value.items():
            space[f"{key}.{name}"] = entry

    # Check each range
    ranges = {}
    for name, entry in space.items():
        if not isinstance(entry, dict) or set(entry) != {"low", "high", "step"}:
            raise SizingError(f"the search range of {name} must give low, high and step")
        if not all(number(entry[key]) for key in entry):
            raise SizingError(f"the search range of {name} must hold numbers")
        low, high, step = entry["low"], entry["high"], entry["step"]
        if not 0 < low < high or step <= 0:
            raise SizingError(f"the search range of {name} must have 0 < low < high and a positive step")
        count = (high - low) / step
        if abs(count - round(count)) > 1e-6:
            raise SizingError(f"the search range of {name} does not reach {high:g} in steps of {step:g}")
        ranges[name] = Range(low, high, step)
    if not ranges:
        raise SizingError("the search space is empty")
    return ranges


def size_of(table, name):
    """Return the value of a size named like memory.w."""
    key, _, part = name.partition(".")
    value = table.get(key)
    if part:
        value = value.get(part) if isinstance(value, dict) else None
    if not number(value):
        raise SizingError(f"the sizes have no number {name}")
    return value


def apply(base, values):
    """Return a copy of the sizes with the searched values put in."""
    table = copy.deepcopy(base)
    for name, value in values.items():
        size_of(table, name)
        key, _, part = name.partition(".")
        if part:
            table[key][part] = clean(value)
        else:
            table[key] = clean(value)
    return table


def check_space(space, base):
    """Raise unless every value of every range gives the kit's devices a valid size."""
    for name, spread in space.items():
        size_of(base, name)
        for value in spread.values():
            try:
                blocks.sicell(apply(base, {name: value}))
            except ValueError as error:
                raise SizingError(f"{name} {value:g} of the search space is not a valid size, {error}") from None


def start_values(space, base):
    """Return the committed sizes when all lie on the grid, or None."""
    values = {name: clean(size_of(base, name)) for name in space}
    if all(values[name] in spread.values() for name, spread in space.items()):
        return values
    return None


def worst(points, ifs):
    """Return the worst of each figure over the points, the objective and the constraints.

    The objective is the sum of the worst settling error, the worst held
    gain error and the worst offset, each in % of full scale. A constraint
    is met at or below 0.
    """
    if not points:
        raise SizingError("no corner gave figures")
    figures = {name: pick([point[name] for point in points.values()]) for name, pick in WORST.items()}
    objective = figures["settling_pct"] + figures["held_gain_pct"] + abs(figures["offset_na"]) * 1e-9 / ifs * 100
    constraints = [
        figures["supply_ua"] - SUPPLY_MAX_UA,
        MARGIN_MIN_DEG - figures["phase_margin_deg"],
        figures["settling_pct"] - SETTLING_MAX_PCT,
        figures["held_gain_pct"] - HELD_GAIN_MAX_PCT,
    ]
    return figures, objective, constraints


def read_supply(path, bias_ua):
    """Return the cell's supply current in uA from the loop bench's supply file."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no supply file at {path}")
    fields = path.read_text().split()
    if len(fields) != 3 or fields[:2] != ["supply", "="]:
        raise SizingError(f"{path} does not read supply = number")
    try:
        total = float(fields[2])
    except ValueError:
        raise SizingError(f"{path} does not read supply = number") from None
    if not math.isfinite(total):
        raise SizingError(f"{path} holds a supply that is not finite")
    return total * 1e6 - bias_ua


def point_figures(folders, bias_ua):
    """Return the figures of one trial at one corner and temperature from its run folders."""
    clocking = clocking_figures(read_frames(folders["clocking"] / HELD_FILE))
    loop = loop_figures(*read_response(folders["loop"] / RESPONSE_FILE))
    return {
        "settling_pct": clocking["settling_pct"],
        "held_gain_pct": clocking["held_gain_pct"],
        "offset_na": clocking["offset_delayed_na"],
        "phase_margin_deg": loop["phase_margin_deg"],
        "supply_ua": read_supply(folders["loop"] / SUPPLY_FILE, bias_ua),
    }


class Simulator:
    """Runs batches of trials in one ngspice process for each corner and bench."""

    def __init__(self, base, names, folder, fclk, ifs, corners=DEFAULT_CORNERS, jobs=1, models=None):
        """Prepare the netlists and decks.

        models, a function of the corner name, returns the model lines of a
        corner in place of the specification's corner with the kit's files.
        """
        self.names = list(names)
        self.folder = Path(folder)
        self.corners = list(corners)
        self.jobs = jobs
        self.count = 0

        # Remove the batches of an earlier search
        for old in self.folder.glob("batch[0-9][0-9][0-9]"):
            shutil.rmtree(old)

        # Write the netlists once, the cell's searched sizes as parameters
        netlists = self.folder / "netlists"
        netlists.mkdir(parents=True, exist_ok=True)
        cells = [blocks.sicell(base, replica=MOCD_UNITS[6], parameters=self.names), blocks.clkdelay(),
                 blocks.mocd(bits=6, unit=MOCD_UNITS[6], centroid=True)]
        self.netlists = {}
        for cell in cells:
            self.netlists[cell.name] = netlists / f"{cell.name}.spice"
            cell.write_spice(self.netlists[cell.name])

        # Render each corner's deck of each bench with the committed sizes as defaults
        decks = {"loop": benches.loop_deck(base, parameters=self.names),
                 "clocking": benches.clocking_deck(base, parameters=self.names)}
        defaults = {"fclk": fclk, "ifs": ifs}
        defaults.update({parameter_name(name): size_of(base, name) for name in self.names})
        self.decks = {}
        for corner in self.corners:
            lines = models(corner) if models else tech.corner_models(corner, *CORNER_LEVELS.get(corner, ("nom", "nom")))
            for bench, deck in decks.items():
                self.decks[corner, bench] = schematic_deck(deck, self.netlists, corner, TEMPERATURES[0],
                                                           SUPPLY_VOLTS, parameters=defaults, models=lines)

    def parameters(self, table):
        return {parameter_name(name): size_of(table, name) for name in self.names}

    def __call__(self, tables):
        """Return the result of each table of sizes."""
        batch = self.folder / f"batch{self.count:03d}"
        self.count += 1
        shutil.rmtree(batch, ignore_errors=True)
        results = [Result() for _ in tables]

        # Refuse sizes the kit cannot take before any run
        valid = []
        for index, table in enumerate(tables):
            try:
                blocks.sicell(table)
                valid.append(index)
            except ValueError as error:
                results[index].failure = f"sizes not valid, {error}"

        # Run every valid trial at every temperature, one process for each corner and bench
        tasks = []
        for (corner, bench), deck in self.decks.items():
            runs = [Run(batch / corner / f"trial{index}_{temperature}" / bench, temperature, self.parameters(tables[index]))
                    for index in valid for temperature in TEMPERATURES]
            before = SUPPLY_LINES if bench == "loop" else ()
            tasks.append((corner, bench, deck, runs, before))

        def execute(task):
            corner, bench, deck, runs, before = task
            if not runs:
                return []
            return run_batch(deck, runs, batch / corner / f"{bench}_process", before=before)

        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            reasons = list(pool.map(execute, tasks))

        # Fail a trial on any failed run
        for (corner, bench, _deck, runs, _before), found in zip(tasks, reasons):
            for order, reason in enumerate(found):
                index = valid[order // len(TEMPERATURES)]
                if reason and not results[index].failure:
                    results[index].failure = f"{bench} at {corner} {TEMPERATURES[order % len(TEMPERATURES)]} C, {reason}"

        # Read the figures of every trial that ran
        for index in valid:
            if results[index].failure:
                continue
            for corner in self.corners:
                for temperature in TEMPERATURES:
                    folder = batch / corner / f"trial{index}_{temperature}"
                    try:
                        figures = point_figures({bench: folder / bench for bench in BENCHES},
                                                size_of(tables[index], "bias_current_ua"))
                    except (ClockingError, LoopError, SizingError) as error:
                        results[index].failure = f"{corner} {temperature} C, {error}"
                        break
                    results[index].points[corner, temperature] = figures
                if results[index].failure:
                    results[index].points = {}
                    break
        return results


@dataclass
class Trial:
    """One told trial."""

    number: int
    values: dict
    failure: str = ""
    figures: dict = field(default_factory=dict)
    objective: float = math.nan
    constraints: list = field(default_factory=list)

    @property
    def feasible(self):
        return not self.failure and all(value <= 0 for value in self.constraints)


def search(space, base, trials, seed, evaluate, ifs, batch=BATCH_TRIALS, progress=print):
    """Ask for trials in batches, evaluate each batch and tell the results, and return every trial.

    evaluate takes a list of size tables and returns a Result for each. The
    committed sizes, when they lie on the grid, are the first trial.
    """
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    start = start_values(space, base)
    if start is not None:
        study.enqueue_trial(start)
    told = []
    known = {}
    batches = math.ceil(trials / batch)

    for number in range(batches):
        count = min(batch, trials - len(told))
        asked = [study.ask() for _ in range(count)]
        values = [{name: clean(trial.suggest_float(name, spread.low, spread.high, step=spread.step))
                   for name, spread in space.items()} for trial in asked]

        # Simulate only sizes not simulated before, because the sampler may ask for a point twice
        keys = [tuple(sorted(value.items())) for value in values]
        fresh = [index for index, key in enumerate(keys) if key not in known and key not in keys[:index]]
        found = evaluate([apply(base, values[index]) for index in fresh])
        if len(found) != len(fresh):
            raise SizingError(f"the evaluation gave {len(found)} results for {len(fresh)} trials")
        known.update({keys[index]: result for index, result in zip(fresh, found)})
        results = [known[key] for key in keys]

        # Tell a failed trial as failed, never as a value
        for trial, value, result in zip(asked, values, results):
            record = Trial(trial.number, value, failure=result.failure)
            if result.failure:
                study.tell(trial, state=optuna.trial.TrialState.FAIL)
            else:
                record.figures, record.objective, record.constraints = worst(result.points, ifs)
                for name, amount in zip(CONSTRAINTS, record.constraints):
                    trial.set_constraint(name, amount)
                study.tell(trial, record.objective)
            told.append(record)

        # Report the batch
        failed = sum(1 for record in told if record.failure)
        best = best_trial(told)
        standing = f"best {best.objective:.4f} % at trial {best.number}" if best else "no trial meets the constraints yet"
        progress(f"batch {number + 1} of {batches}: {len(told)} trials done, {failed} failed, {standing}", flush=True)
    return told


def best_trial(told):
    """Return the feasible trial of the least objective, the earlier one on a tie, or None."""
    feasible = [record for record in told if record.feasible]
    return min(feasible, key=lambda record: (record.objective, record.number)) if feasible else None


def format_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    return f"{clean(value)}"


def sizes_text(table, command):
    """Return the text of a sizes file, with a header naming the command that wrote it."""
    lines = ["# Sizes of the sample-and-hold cell in um and uA, read by blocks.sicell()",
             f"# Generated by {command}"]
    scalars = [(key, value) for key, value in table.items() if not isinstance(value, dict)]
    lines += [f"{key} = {format_value(value)}" for key, value in scalars]
    for key, entry in table.items():
        if isinstance(entry, dict):
            lines += ["", f"[{key}]"] + [f"{name} = {format_value(value)}" for name, value in entry.items()]
    return "\n".join(lines) + "\n"


def write_trials(told, path):
    """Write one row for each trial, its state, objective, worst figures and sizes."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(told[0].values) if told else []
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["trial", "failure", "objective_pct", *WORST, *names])
        for record in told:
            figures = [f"{record.figures[name]:.6g}" if record.figures else "" for name in WORST]
            objective = "" if record.failure else f"{record.objective:.6g}"
            writer.writerow([record.number, record.failure, objective, *figures, *(record.values[name] for name in names)])


def report(told, best, space, base):
    """Return the lines of the table of the best sizes and figures, beside the first trial's."""
    start = told[0] if told and start_values(space, base) is not None else None
    lines = [f"best trial {best.number} of {len(told)}, objective {best.objective:.4f} % of full scale", "",
             "| Size | Committed | Best |", "|---|---|---|"]
    lines += [f"| {name} | {size_of(base, name):g} | {best.values[name]:g} |" for name in space]
    limits = {"settling_pct": f"at most {SETTLING_MAX_PCT}", "held_gain_pct": f"at most {HELD_GAIN_MAX_PCT}",
              "offset_na": "", "phase_margin_deg": f"at least {MARGIN_MIN_DEG}",
              "supply_ua": f"at most {SUPPLY_MAX_UA}"}
    lines += ["", "| Worst figure | Committed | Best | Limit |", "|---|---|---|---|"]
    for name in WORST:
        committed = f"{start.figures[name]:.4g}" if start and start.figures else "failed" if start else "off the grid"
        lines.append(f"| {name} | {committed} | {best.figures[name]:.4g} | {limits[name]} |")
    return lines
