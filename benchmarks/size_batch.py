"""Batch speed of the sizing runner"""

import argparse
import resource
import sys
import tempfile
from pathlib import Path

import numpy as np

from pilaster import sizing, tech
from pilaster.blocks.sicell import sizes

FCLK = 20e6
IFS = 10e-6

# Draw the trials with a fixed seed, so that every run times the same sizes
SEED = 7

# Figures of the two ways agree this closely, the tolerance of the benches' numbers
RELATIVE = 1e-6


def draw(space, base, count):
    """Return count tables of sizes drawn evenly from the search grid."""
    generator = np.random.default_rng(SEED)
    tables = []
    for _ in range(count):
        values = {name: spread.values()[generator.integers(len(spread.values()))] for name, spread in space.items()}
        tables.append(sizing.apply(base, values))
    return tables


def core_seconds():
    """Return the processor time of every ngspice process this script has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(label, simulator, tables, batched):
    """Run the trials batched or one process a trial and return the trials per core-second and the results."""
    start = core_seconds()
    if batched:
        results = simulator(tables)
    else:
        results = [simulator([table])[0] for table in tables]
    used = core_seconds() - start
    failed = sum(1 for result in results if result.failure)
    rate = len(tables) / used
    print(f"{label}: {len(tables)} trials, {failed} failed, {used:.1f} core-s, {rate:.4f} trials per core-second",
          flush=True)
    return rate, results


def largest_difference(first, second):
    """Return the largest relative difference of any figure of the trials that both ran."""
    largest = 0.0
    for one, other in zip(first, second):
        if one.failure or other.failure:
            continue
        for point, figures in one.points.items():
            for name, value in figures.items():
                scale = max(abs(value), abs(other.points[point][name]), 1e-12)
                largest = max(largest, abs(value - other.points[point][name]) / scale)
    return largest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benchmarks/size_batch.py",
                                     description="Time the sizing runs batched and one process a trial.")
    parser.add_argument("--trials", type=int, default=8, help="number of trials, 8 by default")
    parser.add_argument("--corners", default="tt", help="corners, tt by default")
    parser.add_argument("--lib", action="store_true",
                        help="load the models through the kit's .lib statement in place of the corner's files")
    arguments = parser.parse_args(argv)
    if arguments.trials <= 0:
        print("size_batch: --trials must be positive", file=sys.stderr)
        return 2

    # Draw the trials
    base = sizes()
    space = sizing.read_space()
    tables = draw(space, base, arguments.trials)
    corners = arguments.corners.split(",")
    models = (lambda corner: [f".lib {tech.model_library()} {corner}"]) if arguments.lib else None
    print(f"size_batch: {arguments.trials} trials at {', '.join(corners)}, "
          f"models {'through .lib' if arguments.lib else 'from the corner files'}", flush=True)

    # Time both ways, each with its own folder
    with tempfile.TemporaryDirectory(prefix="size_batch_") as folder:
        rates = {}
        results = {}
        for label, batched in (("batched", True), ("one process a trial", False)):
            simulator = sizing.Simulator(base, space, Path(folder) / label.replace(" ", "_"), FCLK, IFS, corners,
                                         jobs=2, models=models)
            rates[label], results[label] = measure(label, simulator, tables, batched)

    # Check both ways failed the same trials and gave the same figures
    failures = [(one.failure != "", other.failure != "") for one, other in
                zip(results["batched"], results["one process a trial"])]
    if any(one != other for one, other in failures):
        print("size_batch: the two ways failed different trials", file=sys.stderr)
        return 1
    difference = largest_difference(results["batched"], results["one process a trial"])
    print(f"largest relative difference of a figure = {difference:.3g}")
    if difference > RELATIVE:
        print(f"size_batch: the two ways differ by more than {RELATIVE:g}", file=sys.stderr)
        return 1
    print(f"ratio = {rates['batched'] / rates['one process a trial']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
