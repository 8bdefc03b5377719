"""pilaster command line"""

import argparse

from pilaster import build


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pilaster", description="Matched SKY130 layout primitives and blocks")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="build every layout and netlist")
    make.add_argument("--out", default="build")
    args = parser.parse_args(argv)

    # Run the command
    if args.command == "build":
        build.build(args.out)


if __name__ == "__main__":
    main()
