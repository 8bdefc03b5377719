"""Testbench decks from templates"""

import argparse
import sys
from pathlib import Path

import jinja2

from pilaster.blocks.sicell import bias_device, parameter_name, sizes
from pilaster.build import PRIMITIVES
from pilaster.prims.mirror import parse_ratio

GENERATOR = "python3 -m pilaster.spice.benches"
LADDERS = {"ladder.sp": 6, "ladder7.sp": 7}

# Frames of the clocking bench, each (case, input in units of ifs). Case 0 is
# delayed clocking, 1 conventional clocking and 2 delayed clocking with SUM
# and DUM 1 mV above VB. Zero is sampled twice in each case before it is
# read, and the last five frames hold -ifs twice, step up, hold +ifs and
# step down.
CLOCKING_FRAMES = [(0, 0), (0, 0), (0, 0), (1, 0), (1, 0), (2, 0), (2, 0), (0, -1), (0, -1), (0, 1), (0, 1), (0, -1)]
SHIFT_MV = 1

# Ratio of the mirror cell the build draws, reference units to output units,
# with the bench's reference current and the step of OUT above the diode's drain
MIRROR_ARGUMENTS = PRIMITIVES["mirror"].split()
MIRROR_RATIO = MIRROR_ARGUMENTS[MIRROR_ARGUMENTS.index("--ratio") + 1]
MIRROR_REFERENCE_UA = 10
MIRROR_STEP_V = 0.3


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


def bias(table, parameters=None):
    """Return the template values of the bias diode, searched sizes as netlist parameters."""
    current = f"{table['bias_current_ua']:g}u"
    if "bias_current_ua" in (parameters or ()):
        current = f"{{{parameter_name('bias_current_ua')}*1e-6}}"
    return {"bias_current": current, "bias_device": bias_device(table, parameters)}


def loop_deck(table=None, parameters=None):
    """Return the loop gain deck of the sample-and-hold cell."""
    table = sizes() if table is None else table
    return environment().get_template("loop.sp.j2").render(generator=GENERATOR, **bias(table, parameters))


def clocking_frames(schedule=CLOCKING_FRAMES):
    """Return each frame's case, input level, shift, clocking and index within its case."""
    frames = []
    counts = {}
    for case, level in schedule:
        frames.append({"case": case, "level": level, "shift": SHIFT_MV if case == 2 else 0,
                       "conventional": 1 if case == 1 else 0, "index": counts.get(case, 0)})
        counts[case] = counts.get(case, 0) + 1
    return frames


def clocking_deck(table=None, schedule=CLOCKING_FRAMES, parameters=None):
    """Return the clocking deck of the sample-and-hold cell.

    Inputs, clocking and shift change in the hold of the frame before, two
    cycles into it, over 1 ns.
    """
    table = sizes() if table is None else table
    frames = clocking_frames(schedule)
    changes = [(f"{{{index - 1}*frame+2*period}}", f"{{{index - 1}*frame+2*period+1n}}", index)
               for index in range(1, len(frames))]
    return environment().get_template("clocking.sp.j2").render(
        generator=GENERATOR, frames=frames, changes=changes, **bias(table, parameters))


def delay_deck():
    """Return the delay deck of the clock delay cell."""
    return environment().get_template("delay.sp.j2").render(generator=GENERATOR)


def mirror_deck(ratio=MIRROR_RATIO):
    """Return the copy error and output conductance deck of the mirror of this ratio."""
    reference, output = parse_ratio(ratio)
    return environment().get_template("mirror.sp.j2").render(
        generator=GENERATOR, ratio=ratio, reference_units=reference, output_units=output,
        reference_ua=MIRROR_REFERENCE_UA, step_v=MIRROR_STEP_V)


def decks():
    """Return the text of every deck, by file name."""
    texts = {name: ladder_deck(bits) for name, bits in LADDERS.items()}
    texts["loop.sp"] = loop_deck()
    texts["clocking.sp"] = clocking_deck()
    texts["delay.sp"] = delay_deck()
    texts["mirror.sp"] = mirror_deck()
    return texts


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
