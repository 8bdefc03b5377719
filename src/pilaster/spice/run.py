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


def error_lines(text):
    """Return the lines of an ngspice log that report an error.

    ngspice exits 0 after many errors and sometimes prints one at the end of
    a progress line, so every line is searched.
    """
    return [line for line in text.splitlines()
            if re.match(r"\s*(error|fatal)", line, re.I) or re.search(r"\b(error|fatal)\b:", line, re.I)]


def schematic_deck(deck, netlist, corner="tt", temp=27, vdd=1.8, options="", parameters=None, models=None):
    """Return a bench deck set up to run alone on schematic netlists.

    netlist is one netlist file, for a deck that includes one cell, or a
    mapping from cell name to netlist file. Each .include of a cell netlist
    from build/spice is replaced by the netlist given for it, and the kit's
    models, the temperature, vdd and any further parameters are added after
    the title line, as the sign-off tool adds them. The models are the
    lines of the kit's section of the corner, included file by file, because
    a .lib statement reads every section of the library and takes about 5 s
    more. models, a list of model lines, takes their place.
    """
    lines = deck.splitlines()
    pattern = re.compile(r"\.include\s+\S*/build/spice/(\w+)\.spice")
    includes = [index for index, line in enumerate(lines) if pattern.match(line)]
    if isinstance(netlist, dict):
        for index in includes:
            name = pattern.match(lines[index]).group(1)
            if name not in netlist:
                raise SimulationError(f"the deck includes {name}, for which no netlist was given")
            lines[index] = f".include {Path(netlist[name]).resolve()}"
    else:
        if len(includes) != 1:
            raise SimulationError("the deck must include exactly one cell netlist from build/spice")
        lines[includes[0]] = f".include {Path(netlist).resolve()}"
    header = list(models) if models is not None else tech.corner_models(corner)
    header += [f".temp {temp}", f".param vdd={vdd}"]
    header += [f".param {name}={value}" for name, value in (parameters or {}).items()]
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

    # Fail on any error
    errors = error_lines(text)
    if result.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit code {result.returncode}"
        raise SimulationError(f"{path}: {reason}")
    return text
