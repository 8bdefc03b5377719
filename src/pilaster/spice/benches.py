"""Testbench decks from templates"""

import argparse
import sys
from pathlib import Path

import jinja2

from pilaster import blocks, rotation
from pilaster.blocks.fir4 import BITS, TAPS, fir4, word_ports
from pilaster.blocks.sicell import bias_device, parameter_name, sizes
from pilaster.build import MOCD_UNITS, PRIMITIVES
from pilaster.prims.mirror import parse_ratio
from pilaster.spice import subcircuit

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


# Word sets of the fir bench, h1 to h4, and the figure each one's weight error is printed as
FIR_SETS = ((0x00, 0x00, 0x00, 0x3F), (0x3F, 0x15, 0x0B, 0x06), (0x3F, 0x36, 0x2E, 0x27))
FIR_OUTPUT = "fir_reads.txt"
FIR_COLUMNS = ("set", "cycle", "input", "sum", "conventional", "vbp_window", "vbp_read", "vb", "idd",
               "h1", "h2", "h3", "h4")

# Cycles of zero input before the first set's impulses, and before each later set's.
# VB settles from 0 V in about four frames, and a cell then needs up to three
# windows to acquire, so the first set's zero reads begin in the sixth frame.
FIR_LEAD = 24
FIR_SET_LEAD = 8

# Input levels of every cell's steps, in units of ifs, one frame each
FIR_STEPS = (-1, -1, 1, 1, -1)

# Words and input frames of the edges bench, and the first frame it judges,
# after VB has settled from 0 V
EDGES_WORDS = FIR_SETS[1]
EDGES_FRAMES = (1, 1, 1, 1, -1, -1, -1)
EDGES_FIRST_FRAME = 3

# Words, frames and shifts of the interface bench, each case (SUM mV, DUM mV,
# frames), the first case long enough for VB to settle from 0 V
INTERFACE_WORDS = FIR_SETS[1]
INTERFACE_CASES = ((0, 0, 6), (0.5, 0, 2), (1, 1, 2))
INTERFACE_OUTPUT = "interface_reads.txt"


# Fraction of the cycle at which every window closes, and at which the input
# changes for the cycle after, while Sd holds IN
WINDOW_CLOSE = 0.8
INPUT_CHANGE = 0.9


def environment():
    """Return the environment that loads the package's templates."""
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("pilaster.spice", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )
    environment.globals.update(window=f"{WINDOW_CLOSE:g}", change=f"{INPUT_CHANGE:g}")
    return environment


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


def impulses(taps=TAPS):
    """Return one impulse of +ifs in each phase, each followed by taps cycles at zero."""
    return [level for _tap in range(taps) for level in [1] + [0] * taps]


def fir_schedule(word_sets=FIR_SETS, steps=True, taps=TAPS):
    """Return the set index and input level of every cycle of a fir run.

    Each set opens with cycles at zero, so that every cell has sampled
    zero twice before the set's zero frame, and then places an impulse in
    each of the four phases. With steps, the first set then gives every cell
    the frames of FIR_STEPS and a frame at zero, through its last tap.
    """
    schedule = []
    for index, _words in enumerate(word_sets):
        lead = FIR_LEAD if index == 0 else FIR_SET_LEAD
        levels = [0] * lead + impulses(taps)
        if steps and index == 0:
            levels += [level for level in FIR_STEPS for _cycle in range(taps)] + [0] * taps
        schedule += [(index, level) for level in levels]
    return schedule


def stepped(values, offset="", rise="100p"):
    """Return PWL points of a level per cycle that changes at each cycle's start, moved by an offset."""
    points = [("0", values[0])]
    for cycle in range(1, len(values)):
        if values[cycle] != values[cycle - 1]:
            points.append((f"{{{cycle}*period{offset}}}", values[cycle - 1]))
            points.append((f"{{{cycle}*period{offset}+{rise}}}", values[cycle]))
    return points


def conventional_copy(bank, cells):
    """Return the lines of a copy of the bank with each delayed phase joined to its phase.

    The copy, its bias block and the cells it instantiates take names of
    their own. A copy that named the cells themselves would make the
    sign-off supply their extracted netlists to the deck beside the
    schematics inside the bank, two definitions of each. The copy loses its
    clock delays. cells are the schematic cells the bank instantiates.
    """
    block = bank.subcells[0]
    name = f"{bank.name}_conventional"
    renamed = {cell.name: f"{cell.name}_{name}" for cell in cells}
    renamed[block.name] = f"{name}_bias"
    joined = {f"PHID{tap}": f"PHI{tap}" for tap in range(1, TAPS + 1)}
    devices = []
    for line in bank.devices:
        if line.startswith("XDELAY"):
            continue
        fields = [joined.get(field, field) for field in line.split()]
        fields[-1] = renamed.get(fields[-1], fields[-1])
        devices.append(" ".join(fields))
    text = subcircuit(renamed[block.name], block.ports, block.devices, title=f"Bias block of {name}")
    for cell in cells:
        text += subcircuit(renamed[cell.name], cell.ports, cell.devices, title=f"{cell.name} of {name}")
    text += subcircuit(name, bank.ports, devices, title="Copy of fir4 with each delayed phase joined to its phase")
    return text.splitlines()


def bank_cells():
    """Return the schematic cells that the bank's copy instantiates, as the build makes them."""
    unit = MOCD_UNITS[6]
    return [blocks.sicell(replica=unit), blocks.mocd(bits=6, unit=unit, centroid=True)]


def word_sources(word_sets, sets):
    """Return the PWL source of every word bit, each set's words rotated through the MOCDs.

    sets gives the set index of each cycle. Cycle n of a deck, counted
    from 0, is cycle n + 1 of the rotation schedule.
    """
    sources = []
    for tap in range(1, TAPS + 1):
        held = [rotation.held_word(word_sets[index], cycle + 1, tap) for cycle, index in enumerate(sets)]
        for port in word_ports(tap):
            bit = int(port.rsplit("_", 1)[1])
            values = [(word >> bit) & 1 for word in held]
            net = port.lower()
            points = [f"{time} {{{value}*vdd}}" for time, value in stepped(values)]
            lines = [" ".join(points[start:start + 6]) for start in range(0, len(points), 6)]
            sources.append(f"v{net} {net} 0 pwl({lines[0]}" + "".join(f"\n+ {line}" for line in lines[1:]) + ")")
    return sources


def bank_nets():
    """Return the phase and word nets of a bench's bank instance."""
    return {"phase_nets": " ".join(f"phi{tap}" for tap in range(1, TAPS + 1)),
            "word_nets": " ".join(port.lower() for tap in range(1, TAPS + 1) for port in word_ports(tap))}


def input_source(levels):
    """Return the input source of a level per cycle in units of ifs, stepping at INPUT_CHANGE of the cycle before."""
    points = [f"{time} {{{value}*ifs}}" for time, value in stepped(levels, f"-{1 - INPUT_CHANGE:g}*period", "1n")]
    lines = [" ".join(points[start:start + 6]) for start in range(0, len(points), 6)]
    return "iin 0 in pwl(" + lines[0] + "".join(f"\n+ {line}" for line in lines[1:]) + ")"


def words_text(words):
    """Return words as the hexadecimal list the documents use."""
    return ",".join(f"{word:02X}" for word in words)


def fir_deck(word_sets=FIR_SETS, steps=True, conventional=True, title=None):
    """Return the fir deck of the bank for word sets of four words each.

    The bench rotates each set's words through the MOCDs from the package's
    rotation schedule, so that MOCD k holds h_j in cycle n with j = n - k + 1
    modulo 4. Cycle n of the deck, counted from 0, is cycle n + 1 of the
    schedule.
    """
    for words in word_sets:
        if len(words) != TAPS or any(not 0 <= word < 2**BITS for word in words):
            raise ValueError(f"each word set needs {TAPS} words of 0 to {2**BITS - 1}, not {list(words)}")
    schedule = fir_schedule(word_sets, steps)
    cycles = [{"index": index, "set": set_index, "level": level,
               **{f"h{tap}": word_sets[set_index][tap - 1] for tap in range(1, TAPS + 1)}}
              for index, (set_index, level) in enumerate(schedule)]

    # Rotate the words and step the input
    sources = word_sources(word_sets, [cycle["set"] for cycle in cycles])
    levels = [cycle["level"] for cycle in cycles]
    columns = [column for column in FIR_COLUMNS if conventional or column != "conventional"]
    return environment().get_template("fir.sp.j2").render(
        generator=GENERATOR, title=title or "impulse, step and supply run over three word sets",
        taps=range(1, TAPS + 1), cycles=cycles, word_sources=sources, input_source=input_source(levels),
        conventional=conventional_copy(fir4(), bank_cells()) if conventional else None,
        output=FIR_OUTPUT, columns=" ".join(columns), **bank_nets())


def edges_deck(words=EDGES_WORDS, frames=EDGES_FRAMES):
    """Return the edges deck, a frame at each input level in turn.

    A window from EDGES_FIRST_FRAME on is steady when its cell samples the
    level it held in its two windows before, so that the edges are judged
    apart from the acquisition of a new level and from the start from the
    initial state.
    """
    levels = [level for level in frames for _tap in range(TAPS)]
    steady = [(cycle, cycle % TAPS + 1) for cycle in range(EDGES_FIRST_FRAME * TAPS, len(levels))
              if levels[cycle] == levels[cycle - TAPS] == levels[cycle - 2 * TAPS]]
    return environment().get_template("edges.sp.j2").render(
        generator=GENERATOR, taps=range(1, TAPS + 1), cycles=len(levels), words=words_text(words),
        steady=steady, windows=range(EDGES_FIRST_FRAME * TAPS, len(levels)),
        word_sources=word_sources([words], [0] * len(levels)), input_source=input_source(levels),
        **bank_nets())


def interface_deck(words=INTERFACE_WORDS, cases=INTERFACE_CASES):
    """Return the interface deck, zero input with the shifts of SUM and DUM of each case in turn."""
    cycles = []
    for case, (sum_mv, dum_mv, frames) in enumerate(cases):
        cycles += [{"index": len(cycles) + index, "case": case, "sum_mv": sum_mv, "dum_mv": dum_mv}
                   for index in range(frames * TAPS)]

    def shift(key):
        points = [f"{time} {value}m" for time, value in stepped([cycle[key] for cycle in cycles])]
        return " ".join(points)

    differential = next(sum_mv - dum_mv for sum_mv, dum_mv, _frames in cases if sum_mv != dum_mv)
    common = next(sum_mv for sum_mv, dum_mv, _frames in cases if sum_mv == dum_mv != 0)
    return environment().get_template("interface.sp.j2").render(
        generator=GENERATOR, taps=range(1, TAPS + 1), cycles=cycles, words=words_text(words),
        word_sources=word_sources([words], [0] * len(cycles)), sum_shift=shift("sum_mv"), dum_shift=shift("dum_mv"),
        differential_mv=f"{differential:g}", common_mv=f"{common:g}", output=INTERFACE_OUTPUT, **bank_nets())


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
    texts["fir.sp"] = fir_deck()
    texts["edges.sp"] = edges_deck()
    texts["interface.sp"] = interface_deck()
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
