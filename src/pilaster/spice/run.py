"""ngspice runs on the schematic"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from pilaster import tech

# Each run is given this long before it counts as failed
TIMEOUT_SECONDS = 600


class SimulationError(RuntimeError):
    """An ngspice run that failed or could not start."""


def schematic_deck(deck, netlist, corner="tt", temp=27, vdd=1.8, options=""):
    """Return a bench deck set up to run alone on a schematic netlist.

    The bench's own .include of a cell netlist is replaced by the netlist
    given, and the kit's models, the temperature and vdd are added after the
    title line, as the sign-off tool adds them.
    """
    lines = deck.splitlines()
    includes = [index for index, line in enumerate(lines) if re.match(r"\.include\s+\S*/build/spice/", line)]
    if len(includes) != 1:
        raise SimulationError("the deck must include exactly one cell netlist from build/spice")
    lines[includes[0]] = f".include {Path(netlist).resolve()}"
    header = [f".lib {tech.model_library()} {corner}", f".temp {temp}", f".param vdd={vdd}"]
    if options:
        header.append(f".options {options}")
    return "\n".join(lines[:1] + header + lines[1:]) + "\n"


def run(deck, folder, name="run"):
    """Run a deck in a folder of its own on one thread and return the log text."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # Run in batch mode
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log.name, path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} did not finish in {TIMEOUT_SECONDS} s") from None
    text = log.read_text() if log.is_file() else ""

    # Fail on any error line, because ngspice exits 0 after many of them
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if result.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit code {result.returncode}"
        raise SimulationError(f"{path}: {reason}")
    return text
