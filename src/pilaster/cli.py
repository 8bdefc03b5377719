"""pilaster command line"""

import argparse
import math
import os
import re
import shlex
import sys
from pathlib import Path

from pilaster import blocks, build, prims, response, sizing, tech
from pilaster.blocks.sicell import sizes as sicell_sizes
from pilaster.checks.geometry import GeometryError, check
from pilaster.prims import shield
from pilaster.spice.run import SimulationError

BITS = range(2, 9)
DEFAULT_UNIT = "nfet_01v8:W=2,L=2"
NUMBER = re.compile(r"\d+\.?\d*|\.\d+")
HEXADECIMAL = re.compile(r"[0-9A-Fa-f]+")
PRIMITIVES = ("mirror", "pair", "mim", "shield")

# Options that belong to one primitive only
OWN_OPTIONS = {"mirror": ("ratio",), "pair": ("fingers", "rows", "well"), "mim": ("w", "l"),
               "shield": ("length", "metal", "bends")}

# Options of the matched groups that a capacitor does not take
GROUP_OPTIONS = ("unit", "dummies", "guard")


class InputError(ValueError):
    """A command line value that the command cannot use."""


class Parser(argparse.ArgumentParser):
    """An argument parser that reports a bad argument in one line, without the usage text."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


class InputParser(Parser):
    """An argument parser that raises InputError for a bad argument, for callers in Python."""

    def error(self, message):
        raise InputError(message)


def check_kit():
    """Raise KitError for a PDK_ROOT that is unset, names no kit or holds a kit the package cannot read."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise tech.KitError(f"PDK_ROOT is not set, set it to the folder that holds the {tech.KIT} kit")
    if not Path(root).is_dir():
        raise tech.KitError(f"PDK_ROOT {root} is not a folder")
    if not (Path(root) / tech.KIT).is_dir():
        raise tech.KitError(f"PDK_ROOT {root} holds no {tech.KIT} kit")

    # Read the layers and rules every command needs
    try:
        tech.layers()
        tech.rules()
    except (tech.KitError, OSError) as error:
        raise tech.KitError(f"PDK_ROOT {root} holds a {tech.KIT} kit that pilaster cannot read: {error}") from None


def parse_unit(text):
    """Return the unit device of a string DEVICE:W=w,L=l with an optional NF=n, sizes in um."""
    kind, colon, sizes = text.partition(":")
    if not colon:
        raise InputError(f"--unit {text} has no colon, write it as DEVICE:W=w,L=l")
    if not kind:
        raise InputError(f"--unit {text} names no device")

    # Read each size once
    values = {}
    for item in sizes.split(","):
        key, equals, value = item.partition("=")
        if not equals:
            raise InputError(f"--unit {text} has {item!r} where KEY=VALUE belongs")
        if key not in ("W", "L", "NF"):
            raise InputError(f"--unit {text} has the unknown key {key!r}, only W, L and NF are allowed")
        if key in values:
            raise InputError(f"--unit {text} gives {key} twice")
        if key == "NF":
            if not value.isdigit() or int(value) < 1:
                raise InputError(f"--unit {text} has NF {value!r}, which is not a whole number of at least 1")
            values[key] = int(value)
            continue
        if not NUMBER.fullmatch(value) or float(value) <= 0:
            raise InputError(f"--unit {text} has {key} {value!r}, which is not a positive number of um")
        values[key] = float(value)
    for key in ("W", "L"):
        if key not in values:
            raise InputError(f"--unit {text} has no {key}")

    # Check the device and its sizes against the kit
    try:
        return prims.Unit(kind, w=values["W"], l=values["L"], fingers=values.get("NF", 1))
    except ValueError as error:
        raise InputError(f"--unit {text} is not usable, {error}") from error


def output_folder(text):
    """Return the output folder, which need not exist yet but may not be a file."""
    out = Path(text)
    for folder in [out, *out.parents]:
        if folder.is_dir():
            break
        if folder.exists() and folder == out:
            raise InputError(f"--out {text} is not a folder")
        if folder.exists():
            raise InputError(f"--out {text} lies below {folder}, which is not a folder")
    return out


def build_all(args):
    """Build every layout and netlist."""
    build.build(args.out)
    return 0


def view_paths(out, name):
    """Return the paths of the three views of a cell, refusing one that is taken by a folder."""
    paths = {"gds": out / f"{name}.gds", "spice": out / f"{name}.spice", "placement": out / f"{name}.place.json"}
    for path in paths.values():
        if path.exists() and not path.is_file():
            raise InputError(f"{path} exists and is not a file")
    return paths


def write_views(cell, out, paths, judged=True):
    """Write the views of a drawn cell, check its geometry unless judged is false and return the exit code."""

    # Write the views
    out.mkdir(parents=True, exist_ok=True)
    cell.write_gds(paths["gds"])
    print(f"wrote {paths['gds']}")
    cell.write_spice(paths["spice"])
    print(f"wrote {paths['spice']}")
    cell.write_placement(paths["placement"])
    print(f"wrote {paths['placement']}")
    left, bottom, right, top = cell.bounding_box()
    print(f"{cell.name} size {right - left:.3f} x {top - bottom:.3f} um")

    # Leave a capacitor to DRC, because the geometry check has no rule for one
    if not judged:
        print(f"geometry check not run, {cell.name} has no matched rows, rings or shields, run DRC on it")
        return 0

    # Check the drawn geometry
    findings = check(paths["gds"], paths["placement"])
    for finding in findings:
        print(finding)
    print(f"geometry check findings = {len(findings)}")
    return 1 if findings else 0


def block(args):
    """Draw one block, write its views and check its geometry."""

    # Validate every input before drawing
    if args.bits not in BITS:
        raise InputError(f"--bits {args.bits} is outside {BITS.start} to {BITS.stop - 1}")
    unit = parse_unit(args.unit)
    if unit.kind != "nfet_01v8":
        raise InputError(f"--unit {args.unit} is not usable, the MOCD takes nfet_01v8 units only")
    if unit.fingers != 1:
        raise InputError(f"--unit {args.unit} is not usable, the MOCD takes units of one finger only")
    out = output_folder(args.out)
    paths = view_paths(out, f"{args.block}{args.bits}")

    # Draw the block and write its views
    cell = blocks.mocd(bits=args.bits, unit=unit, centroid=args.centroid)
    return write_views(cell, out, paths)


def add_primitive_arguments(parser):
    """Add the arguments of pilaster prim to a parser and return it."""
    parser.add_argument("primitive", choices=PRIMITIVES, help="primitive to draw")
    parser.add_argument("--unit", help="unit device as DEVICE:W=w,L=l in um, with NF=n for fingers")
    parser.add_argument("--ratio", help="mirror ratio M:N of reference to output units")
    parser.add_argument("--fingers", type=whole_number, help="unit fingers of each pair device, even")
    parser.add_argument("--rows", type=whole_number, help="pair rows, 1 or 2, by default 1")
    parser.add_argument("--dummies", action="store_true", help="draw an end dummy at each row end")
    parser.add_argument("--guard", choices=["p", "n"], help="guard ring, p for nfets and n for pfets, none without it")
    parser.add_argument("--well", help="bulk net of a pfet pair, by default VDD")
    parser.add_argument("--w", type=positive_number, help="capm width of a capacitor in um")
    parser.add_argument("--l", type=positive_number, help="capm length of a capacitor in um")
    parser.add_argument("--length", type=positive_number, help="length of a shielded route in um")
    parser.add_argument("--metal", choices=shield.ROUTE_METALS, help="metal of a shielded route, by default met4")
    parser.add_argument("--bends", type=whole_number, help="bends of a shielded route, by default 0")
    parser.add_argument("--out", default=".", help="folder for the GDS, netlist and placement record")
    return parser


class ShieldRun:
    """A shielded route along a fixed path, drawn as a primitive cell."""

    def __init__(self, route, points):
        self.route = route
        self.points = points

    def cell(self, name):
        try:
            return self.route.cell(name, self.points)
        except ValueError as error:
            raise InputError(str(error)) from error


def make_primitive(args):
    """Return the primitive of parsed prim arguments, refusing any bad one."""

    # Check the options fit the primitive
    for owner, options in OWN_OPTIONS.items():
        for option in options:
            if owner != args.primitive and getattr(args, option) is not None:
                raise InputError(f"--{option} belongs to a {owner}, not to a {args.primitive}")
    if args.primitive == "mirror" and args.ratio is None:
        raise InputError("a mirror needs --ratio M:N")
    if args.primitive == "pair" and args.fingers is None:
        raise InputError("a pair needs --fingers K")

    # Draw a capacitor from its size alone
    if args.primitive == "mim":
        for option in GROUP_OPTIONS:
            if getattr(args, option) not in (None, False):
                raise InputError(f"--{option} belongs to a mirror or pair, not to a mim")
        if args.w is None or args.l is None:
            raise InputError("a mim needs --w W and --l L")
        try:
            return prims.Capacitor(args.w, args.l)
        except ValueError as error:
            raise InputError(str(error)) from error

    # Draw a shielded route along a staircase of its length
    if args.primitive == "shield":
        for option in GROUP_OPTIONS:
            if getattr(args, option) not in (None, False):
                raise InputError(f"--{option} belongs to a mirror or pair, not to a shield")
        if args.length is None:
            raise InputError("a shield needs --length L")
        try:
            route = prims.ShieldedRoute("SIG", metal=args.metal or "met4")
            return ShieldRun(route, shield.staircase(args.length, 0 if args.bends is None else args.bends))
        except ValueError as error:
            raise InputError(str(error)) from error

    # Refuse a group without a unit in the parser's own words
    if args.unit is None:
        raise InputError("the following arguments are required: --unit")

    # Refuse a well for nfets
    unit = parse_unit(args.unit)
    if args.well is not None and not unit.in_well:
        raise InputError(f"--well {args.well} needs a pfet unit, the bulk of {unit.kind} is VSS")

    # Check the values against the primitive
    try:
        if args.primitive == "mirror":
            return prims.Mirror(unit, args.ratio, dummies=args.dummies, guard=args.guard)
        return prims.Pair(unit, args.fingers, rows=1 if args.rows is None else args.rows, dummies=args.dummies,
                          guard=args.guard, well="VDD" if args.well is None else args.well)
    except ValueError as error:
        raise InputError(str(error)) from error


def primitive(argv):
    """Return the drawn cell of the arguments after pilaster prim, without writing a file.

    A bad argument raises InputError. The cell takes the primitive's name.
    """
    args = add_primitive_arguments(InputParser(prog="pilaster prim")).parse_args(list(argv))
    return make_primitive(args).cell(name=args.primitive)


def prim(args):
    """Draw one primitive, write its views and check its geometry."""

    # Validate every input before drawing
    out = output_folder(args.out)
    paths = view_paths(out, args.primitive)
    part = make_primitive(args)

    # Draw the primitive and write its views
    cell = part.cell(name=args.primitive)
    return write_views(cell, out, paths, judged=args.primitive != "mim")


def positive_number(text):
    """Return a positive finite number of a command line value."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive number") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive number")
    return value


def whole_number(text):
    """Return an integer of a command line value."""
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not an integer") from None


def corner_list(text):
    """Return the corners of a comma-separated list, each a section of the kit's model library."""
    corners = [name.strip() for name in text.split(",")]
    if not all(corners):
        raise InputError(f"--corners {text} has an empty name")
    if len(set(corners)) != len(corners):
        raise InputError(f"--corners {text} names a corner twice")
    known = tech.model_sections()
    for corner in corners:
        if corner not in known:
            raise InputError(f"--corners names {corner}, which the kit does not have, it has {', '.join(known)}")
    return corners


def size(args, argv):
    """Size a cell with Optuna over batches of ngspice runs and write the best sizes."""

    # Validate every input before any run
    if args.trials <= 0:
        raise InputError(f"--trials {args.trials} is not a positive number of trials")
    if args.jobs <= 0:
        raise InputError(f"--jobs {args.jobs} is not a positive number of processes")
    if args.batch <= 0:
        raise InputError(f"--batch {args.batch} is not a positive number of trials")
    corners = corner_list(args.corners)
    out = Path(args.out) if args.out else sizing.SIZES_FILE
    if out.exists() and not out.is_file():
        raise InputError(f"--out {out} exists and is not a file")
    if not out.parent.is_dir():
        raise InputError(f"--out {out} lies in no folder")
    base = sicell_sizes()
    space = sizing.read_space(args.space)
    sizing.check_space(space, base)
    work = output_folder(args.work)

    # Search
    print(f"size {args.cell}: {args.trials} trials in batches of {args.batch}, corners {', '.join(corners)}, "
          f"{len(space)} sizes searched", flush=True)
    simulate = sizing.Simulator(base, space, work, args.fclk, args.ifs, corners, args.jobs)
    told = sizing.search(space, base, args.trials, args.seed, simulate, args.ifs, args.batch)
    sizing.write_trials(told, work / "trials.csv")
    print(f"wrote {work / 'trials.csv'}")
    best = sizing.best_trial(told)
    if best is None:
        print(f"{args.cell}: no trial met the constraints, no sizes written", file=sys.stderr)
        return 1

    # Write the best sizes and report them
    command = "pilaster " + shlex.join(argv)
    out.write_text(sizing.sizes_text(sizing.apply(base, best.values), command))
    for line in sizing.report(told, best, space, base):
        print(line)
    print(f"wrote {out}")
    return 0


def word_list(text, taps):
    """Return the words of a comma-separated list of hexadecimal words, one for each tap."""
    words = []
    for name in (name.strip() for name in text.split(",")):
        if not name:
            raise InputError(f"--words {text} has an empty word")
        if not HEXADECIMAL.fullmatch(name):
            raise InputError(f"--words names {name}, which is not a hexadecimal word")
        if int(name, 16) >= response.FULL_SCALE:
            raise InputError(f"--words names {name}, which is above {response.FULL_SCALE - 1:02X}")
        words.append(int(name, 16))
    if len(words) != taps:
        raise InputError(f"--words {text} gives {len(words)} words for {taps} taps")
    if not response.comparable(words):
        raise InputError(f"--words {text} give less than one LSB at every frequency, freqz cannot judge them")
    return tuple(words)


def temperature_list(text):
    """Return the temperatures of a comma-separated list in C."""
    temperatures = []
    for name in (name.strip() for name in text.split(",")):
        try:
            value = float(name)
        except ValueError:
            raise InputError(f"--temps {text} has {name!r}, which is not a temperature in C") from None
        if not math.isfinite(value):
            raise InputError(f"--temps {text} has {name!r}, which is not a temperature in C")
        temperatures.append(value)
    if len(set(temperatures)) != len(temperatures):
        raise InputError(f"--temps {text} names a temperature twice")
    return temperatures


def fir(args):
    """Run the bank's impulse response at every corner, temperature and sample and compare it with freqz."""

    # Validate every input before building
    if args.taps != response.TAPS:
        raise InputError(f"--taps {args.taps} is not a tap count of this release, which has {response.TAPS} only")
    words = word_list(args.words, args.taps)
    corners = corner_list(args.corners)
    temperatures = temperature_list(args.temps)
    if args.mc < 0:
        raise InputError(f"--mc {args.mc} is not a whole number of samples of at least 0")
    known = tech.model_sections()
    for corner in corners:
        if args.mc and f"{corner}_mm" not in known:
            raise InputError(f"--mc {args.mc} needs the mismatch section {corner}_mm, which the kit does not have")
        for seed in range(min(args.mc, 1) + 1):
            response.models(corner, seed)
    if args.jobs <= 0:
        raise InputError(f"--jobs {args.jobs} is not a positive number of processes")
    out = output_folder(args.out)
    for name in response.OUTPUT_FILES:
        if (out / name).exists() and not (out / name).is_file():
            raise InputError(f"{out / name} exists and is not a file")
    if (out / response.RUNS_FOLDER).exists() and not (out / response.RUNS_FOLDER).is_dir():
        raise InputError(f"{out / response.RUNS_FOLDER} exists and is not a folder")

    # Build, run and report
    return response.respond(words, corners, temperatures, args.mc, args.fclk, args.ifs, args.jobs, out)


def main(argv=None):
    parser = Parser(prog="pilaster", description="Matched SKY130 layout primitives and blocks")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="build every layout and netlist")
    make.add_argument("--out", default="build")
    draw = commands.add_parser("block", help="draw one block, write its views and check its geometry")
    draw.add_argument("block", choices=["mocd"])
    draw.add_argument("--bits", type=int, required=True, help="number of bits, 2 to 8")
    draw.add_argument("--unit", default=DEFAULT_UNIT, help="unit device as DEVICE:W=w,L=l in um")
    draw.add_argument("--centroid", action="store_true", help="place the units in centroid order")
    draw.add_argument("--out", default=".", help="folder for the GDS, netlist and placement record")
    shape = add_primitive_arguments(commands.add_parser("prim", help="draw one primitive, write its views "
                                                                     "and check its geometry"))
    search = commands.add_parser("size", help="size a cell by Optuna over batches of ngspice runs")
    search.add_argument("cell", choices=sizing.CELLS, help="cell to size")
    search.add_argument("--fclk", type=positive_number, required=True, help="clock frequency in Hz")
    search.add_argument("--ifs", type=positive_number, required=True, help="full-scale input current in A")
    search.add_argument("--trials", type=whole_number, required=True, help="number of trials")
    search.add_argument("--seed", type=whole_number, required=True, help="seed of the sampler")
    search.add_argument("--corners", default=",".join(sizing.DEFAULT_CORNERS), help="model corners of the kit")
    search.add_argument("--jobs", type=whole_number, default=os.cpu_count() or 1, help="ngspice processes at once")
    search.add_argument("--batch", type=whole_number, default=sizing.BATCH_TRIALS, help="trials in each batch")
    search.add_argument("--space", help="search space file, by default the committed one")
    search.add_argument("--out", help="sizes file to write, by default the committed one")
    search.add_argument("--work", default="build/size/sicell", help="folder for the runs")
    bank = commands.add_parser("fir", help="run the tap bank's impulse response and compare it with freqz")
    bank.add_argument("--taps", type=whole_number, default=response.TAPS, help="tap count, 4 in this release")
    bank.add_argument("--words", required=True, help="hexadecimal words h1 to h4, comma separated, each 00 to 3F")
    bank.add_argument("--corners", default=",".join(response.DEFAULT_CORNERS), help="model corners of the kit")
    bank.add_argument("--temps", default=",".join(f"{value:g}" for value in response.DEFAULT_TEMPERATURES),
                      help="temperatures in C, comma separated, as --temps=-40,125 for a leading minus")
    bank.add_argument("--mc", type=whole_number, default=0, help="mismatch samples at each corner and temperature")
    bank.add_argument("--fclk", type=positive_number, default=20e6, help="clock frequency in Hz")
    bank.add_argument("--ifs", type=positive_number, default=10e-6, help="full-scale input current in A")
    bank.add_argument("--jobs", type=whole_number, default=os.cpu_count() or 1, help="ngspice processes at once")
    bank.add_argument("--out", default="build/fir", help="folder for the netlist, runs, report and plots")
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)

    # Check the kit, then run the command
    command = {"build": (make, build_all), "block": (draw, block), "prim": (shape, prim),
               "size": (search, lambda parsed: size(parsed, argv)), "fir": (bank, fir)}
    subparser, function = command[args.command]
    try:
        check_kit()
        return function(args)
    except (InputError, GeometryError, tech.KitError, sizing.SizingError, SimulationError,
            response.ResponseError) as error:
        print(f"{subparser.prog}: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
