"""Testbench decks from templates"""

import argparse
import sys
from pathlib import Path

import jinja2

GENERATOR = "python3 -m pilaster.spice.benches"
LADDERS = {"ladder.sp": 6, "ladder7.sp": 7}


def environment():
    """Return the environment that loads the package's templates."""
    return jinja2.Environment(
        loader=jinja2.PackageLoader("pilaster.spice", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def ladder_deck(bits):
    """Return the ladder linearity deck of the MOCD with this many bits."""
    template = environment().get_template("ladder.sp.j2")
    return template.render(
        cell=f"mocd{bits}",
        bits=bits,
        words=2**bits,
        bit_order=list(reversed(range(bits))),
        generator=GENERATOR,
    )


def decks():
    """Return the text of every deck, by file name."""
    return {name: ladder_deck(bits) for name, bits in LADDERS.items()}


def write_decks(out):
    """Write every deck into a folder."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in decks().items():
        path = out / name
        print(f"write {path}", flush=True)
        path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write the testbench decks from their templates.")
    parser.add_argument("--out", required=True, help="folder to write the decks into")
    arguments = parser.parse_args(argv)
    write_decks(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
