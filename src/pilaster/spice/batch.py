"""Batches of runs in one ngspice process"""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from pilaster.spice.run import TIMEOUT_SECONDS, SimulationError, error_lines

MARKER = "pilaster run"


class Ngspice(NGspiceSimulator):
    """ngspice as spicelib starts it, without a compatibility mode, as the benches are written for plain ngspice."""

    _compatibility_mode = None


@dataclass
class Run:
    """One pass of a bench's control section, in a folder of its own."""

    folder: Path
    temperature: float
    parameters: dict = field(default_factory=dict)


def control_body(deck):
    """Return the lines of the deck before its control section and the lines inside it."""
    lines = deck.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SimulationError("the deck must hold exactly one .control section")
    return lines[:starts[0]], lines[starts[0] + 1:ends[0]]


def batch_deck(deck, runs, before=()):
    """Return the deck with its control section repeated once for each run.

    Each pass sets the run's parameters with alterparam, rebuilds the
    circuit with reset, sets the temperature and works in the run's folder.
    The temperature is set after reset, because reset restores the deck's
    own. Markers around each pass let the log be split by run. before holds
    control lines that each pass runs ahead of the bench's own.
    """
    head, body = control_body(deck)
    lines = head + [".control"]
    for index, run in enumerate(runs):
        folder = Path(run.folder).resolve()
        if re.search(r"\s", str(folder)):
            raise SimulationError(f"the run folder {folder} holds a space, which ngspice's cd cannot take")
        lines.append(f"echo {MARKER} {index} begin")
        lines += [f"alterparam {name}={value!r}" for name, value in run.parameters.items()]
        lines += ["reset", f"option temp={run.temperature!r}", f"cd {folder}"]
        lines += list(before) + body
        lines += [f"echo {MARKER} {index} end", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def split_log(text, count):
    """Return the reason each run of a log failed, or None for a run that passed.

    A run passes when its pass ended and printed no error. An error before
    the first pass fails every run. A run whose pass did not end, and every
    run after it, fails as not reached.
    """
    lines = text.splitlines()
    begins = {}
    ends = {}
    for number, line in enumerate(lines):
        match = re.match(rf"\s*{MARKER} (\d+) (begin|end)\s*$", line)
        if match:
            (begins if match.group(2) == "begin" else ends)[int(match.group(1))] = number

    # Fail every run on an error while loading
    first = begins.get(0, len(lines))
    loading = error_lines("\n".join(lines[:first]))
    if loading:
        return [f"loading failed, {loading[0].strip()}"] * count

    # Judge each pass between its markers
    reasons = []
    for index in range(count):
        if index not in begins:
            reasons.append("not reached")
            continue
        if index not in ends:
            reasons.append("did not finish")
            continue
        errors = error_lines("\n".join(lines[begins[index]:ends[index]]))
        reasons.append(errors[0].strip() if errors else None)
    return reasons


def run_batch(deck, runs, folder, name="batch", before=()):
    """Run every run of a deck in as few ngspice processes as it takes, and return each run's failure or None.

    A failed run may leave ngspice in a state that no error reports, so the
    runs after it start again in a fresh process.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for run in runs:
        Path(run.folder).mkdir(parents=True, exist_ok=True)
    if not Ngspice.is_available():
        raise SimulationError("ngspice is not on PATH")

    # Hold ngspice to one thread through this process's environment, because spicelib passes it on unchanged
    os.environ["OMP_NUM_THREADS"] = "1"

    # Run what is left until every run is judged
    reasons = [None] * len(runs)
    start = 0
    attempt = 0
    while start < len(runs):
        path = folder / f"{name}_{attempt}.sp"
        path.write_text(batch_deck(deck, runs[start:], before))
        timeout = TIMEOUT_SECONDS * (len(runs) - start)
        try:
            code = Ngspice.run(path, timeout=timeout, cwd=folder, exe_log=True)
        except subprocess.TimeoutExpired:
            code = f"a time-out after {timeout} s"
        log = path.with_suffix(".log")
        found = split_log(log.read_text(errors="replace") if log.is_file() else "", len(runs) - start)

        # Fail every run of a process that ran none or exits with an error but printed none
        if found[0] == "not reached":
            found = [f"ngspice ran no pass and ended with {code}"] * len(found)
        elif code != 0 and not any(found):
            found = [f"ngspice ended with {code}"] * len(found)
        failed = [index for index, reason in enumerate(found) if reason]
        if not failed or found[0] and found[0].startswith(("loading failed", "ngspice ran no pass")):
            reasons[start:] = found
            break
        reasons[start:start + failed[0] + 1] = found[:failed[0] + 1]
        start += failed[0] + 1
        attempt += 1
    return reasons
