"""pilaster command line"""

import argparse
import re
import sys
from pathlib import Path

from pilaster import blocks, build, prims, tech
from pilaster.checks.geometry import GeometryError, check

BITS = range(2, 9)
DEFAULT_UNIT = "nfet_01v8:W=2,L=2"
NUMBER = re.compile(r"\d+\.?\d*|\.\d+")


class InputError(ValueError):
    """A command line value that the command cannot use."""


class Parser(argparse.ArgumentParser):
    """An argument parser that reports a bad argument in one line, without the usage text."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def parse_unit(text):
    """Return the unit device of a string DEVICE:W=w,L=l, sizes in um."""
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
        if key not in ("W", "L"):
            raise InputError(f"--unit {text} has the unknown key {key!r}, only W and L are allowed")
        if key in values:
            raise InputError(f"--unit {text} gives {key} twice")
        if not NUMBER.fullmatch(value) or float(value) <= 0:
            raise InputError(f"--unit {text} has {key} {value!r}, which is not a positive number of um")
        values[key] = float(value)
    for key in ("W", "L"):
        if key not in values:
            raise InputError(f"--unit {text} has no {key}")

    # Check the device and its sizes against the kit
    try:
        unit = prims.Unit(kind, w=values["W"], l=values["L"])
    except ValueError as error:
        raise InputError(f"--unit {text} is not usable, {error}") from error

    # Refuse a device the package cannot draw yet
    if unit.kind != "nfet_01v8":
        raise InputError(f"--unit {text} is not usable, {unit.kind} has no geometry yet")
    return unit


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


def block(args):
    """Draw one block, write its views and check its geometry."""

    # Validate every input before drawing
    if args.bits not in BITS:
        raise InputError(f"--bits {args.bits} is outside {BITS.start} to {BITS.stop - 1}")
    unit = parse_unit(args.unit)
    out = output_folder(args.out)
    name = f"{args.block}{args.bits}"
    paths = {"gds": out / f"{name}.gds", "spice": out / f"{name}.spice", "placement": out / f"{name}.place.json"}
    for path in paths.values():
        if path.exists() and not path.is_file():
            raise InputError(f"{path} exists and is not a file")

    # Draw the block
    cell = blocks.mocd(bits=args.bits, unit=unit, centroid=args.centroid)

    # Write the views
    out.mkdir(parents=True, exist_ok=True)
    cell.write_gds(paths["gds"])
    print(f"wrote {paths['gds']}")
    cell.write_spice(paths["spice"])
    print(f"wrote {paths['spice']}")
    cell.write_placement(paths["placement"])
    print(f"wrote {paths['placement']}")
    left, bottom, right, top = cell.bounding_box()
    print(f"{name} size {right - left:.3f} x {top - bottom:.3f} um")

    # Check the drawn geometry
    findings = check(paths["gds"], paths["placement"])
    for finding in findings:
        print(finding)
    print(f"geometry check findings = {len(findings)}")
    return 1 if findings else 0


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
    args = parser.parse_args(argv)

    # Run the command
    if args.command == "build":
        build.build(args.out)
        return 0
    try:
        return block(args)
    except (InputError, GeometryError, tech.KitError) as error:
        print(f"{draw.prog}: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
