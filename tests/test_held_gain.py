"""Held gain against a hand calculation"""

import math
import re
from pathlib import Path

import pytest

from pilaster import blocks, build, tech
from pilaster.blocks.sicell import CONNECTIONS, sicell, sizes
from pilaster.char.clocking import HELD_FILE, figures, read_frames
from pilaster.spice.benches import bias
from pilaster.spice.run import run, schematic_deck

BENCH = Path(__file__).parent.parent / "benches" / "clocking.sp"
CORNER = "tt"
TEMP = 27
VDD = 1.8
VB = 0.40
IFS = 10e-6
PARAMETERS = {"fclk": "20e6", "ifs": f"{IFS:g}"}

# Narrow S3 to 1 um, so that the change stands well above the design's own error
NARROW_WIDTH = 1

# Accept this factor either way between simulation and hand
FACTOR = 1.5

# Address the devices inside xdut as ngspice names them
NFET = "@m.xdut.x{}.msky130_fd_pr__nfet_01v8[{}]"
PFET = "@m.xdut.x{}.msky130_fd_pr__pfet_01v8[{}]"
CAPACITOR = "@c.xdut.xcc.c1[capacitance]"


class ReadError(Exception):
    """An ngspice log that lacks a value the calculation needs."""


def narrowed(text, width):
    """Return the cell netlist with S3 alone at the width given.

    The sizes hold one "s3" entry for S3r, S3 and S3y, so S3 is narrowed
    by replacing the width on the line that begins XS3. Its junction areas
    and contact squares stay those of the committed width.
    """
    lines = text.splitlines()
    switches = [number for number, line in enumerate(lines) if line.startswith("XS3 ")]
    if len(switches) != 1:
        raise ValueError(f"the netlist has {len(switches)} lines that begin XS3, not 1")
    line = lines[switches[0]]
    if len(re.findall(r" w=\S+", line)) != 1:
        raise ValueError(f"the XS3 line gives no single width, {line}")
    lines[switches[0]] = re.sub(r" w=\S+", f" w={width:g}", line)
    return "\n".join(lines) + "\n"


def with_gate_port(text):
    """Return the cell netlist with its hold node G as a last port, so that a source can force it."""
    header = re.compile(r"^\.subckt sicell .*$", re.M)
    if len(header.findall(text)) != 1:
        raise ValueError("the netlist has no single .subckt sicell line")
    return header.sub(lambda match: match.group(0) + " G", text)


def device_line(text, name):
    """Return the netlist line of one device of the cell, its name and nets left out."""
    lines = [line for line in text.splitlines() if line.startswith(f"X{name} ")]
    if len(lines) != 1:
        raise ValueError(f"the netlist has {len(lines)} lines that begin X{name}, not 1")
    return lines[0].split(" ", 5)[5]


def read_printed(log, names):
    """Return the values that ngspice printed as name = value, by name."""
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)} = (\S+)$", log, re.M)
        if not match:
            raise ReadError(f"the log prints no value of {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise ReadError(f"the log prints {name} as {match.group(1)}, which is not a number") from None
        if not math.isfinite(values[name]):
            raise ReadError(f"the log prints {name} as {match.group(1)}, which is not finite")
    return values


def agrees(simulated, hand, factor=FACTOR):
    """Return whether the simulated value has the hand value's sign and lies within the factor of it."""
    if hand == 0:
        raise ValueError("the hand value is zero, so no factor can be judged")
    ratio = simulated / hand
    return 1 / factor <= ratio <= factor


def write_cells(folder, compensation):
    """Write the committed and narrowed cells, the clock delay and the MOCD, and return their paths."""
    folder.mkdir(parents=True, exist_ok=True)
    committed = sicell(sizes(), replica=build.MOCD_UNITS[6], compensation=compensation).spice()
    paths = {
        "committed": folder / "sicell.spice",
        "narrowed": folder / "sicell_narrowed.spice",
        "clkdelay": folder / "clkdelay.spice",
        "mocd6": folder / "mocd6.spice",
    }
    paths["committed"].write_text(committed)
    paths["narrowed"].write_text(narrowed(committed, NARROW_WIDTH))
    blocks.clkdelay().write_spice(paths["clkdelay"])
    blocks.mocd(bits=6, unit=build.MOCD_UNITS[6], centroid=True).write_spice(paths["mocd6"])
    return paths


def held_gain(folder, cell, paths):
    """Run the clocking bench on one cell netlist and return held_gain_signed_pct."""
    netlists = {"sicell": cell, "clkdelay": paths["clkdelay"], "mocd6": paths["mocd6"]}
    deck = schematic_deck(BENCH.read_text(), netlists, corner=CORNER, temp=TEMP, parameters=PARAMETERS)
    run(deck, folder, "clocking")
    return figures(read_frames(folder / HELD_FILE))["held_gain_signed_pct"]


def cell_deck(cell, phases, extra):
    """Return an operating point deck of the cell at the given phase level, OUT and DUM at VB, input 0."""
    values = bias(sizes())
    lines = [
        "* sicell operating point",
        f".lib {tech.model_library()} {CORNER}",
        f".temp {TEMP}",
        f".include {Path(cell).resolve()}",
        f"vdd vdd 0 {VDD}",
        f"ibias vbp 0 {values['bias_current']}",
        f"xbias vbp vbp vdd vdd {values['bias_device']}",
        f"vphi phi 0 {phases}",
        f"vphid phid 0 {phases}",
        f"vdum dum 0 {VB}",
        f"vout out 0 {VB}",
        "iin 0 in 0",
        "xdut in out dum phi phid vbp vdd 0 g sicell",
    ]
    return "\n".join(lines + extra + [".end"]) + "\n"


def window_point(folder, cell):
    """Return the hold node voltage and the OTA input pair's gm in the window."""
    control = [".control", "op", "let gate = v(g)", "print gate",
               f"let pair_gm = {PFET.format('mp', 'gm')}", "print pair_gm", ".endc"]
    log = run(cell_deck(cell, VDD, control), folder, "window")
    return read_printed(log, ["gate", "pair_gm"])


def hold_quantities():
    """Return the ngspice expression of every quantity read in hold, by name."""
    quantities = {
        "mo_gm": NFET.format("mo", "gm"),
        "mm_gm": NFET.format("mm", "gm"),
        "mm_gds": NFET.format("mm", "gds"),
        "jm_gds": PFET.format("jm", "gds"),
        "capacitor": CAPACITOR,
    }
    for device in ("mm", "mo"):
        for term in ("cgg", "cgd", "cgdo", "cgso", "cgbo"):
            quantities[f"{device}_{term}"] = NFET.format(device, term)
    for term in ("cdd", "cgdo", "capbd"):
        quantities[f"s2_{term}"] = NFET.format("s2", term)
    for term in ("cdd", "cds", "csd", "css", "cgdo", "cgso", "capbd", "capbs"):
        quantities[f"s2d_{term}"] = NFET.format("s2d", term)
    return quantities


def hold_point(folder, cell, gate, text):
    """Return the device quantities in hold and the chord resistances of lone switch and replica copies.

    Each lone copy runs from a node held at VB to a source of +ifs or
    -ifs, gate at VDD, as S3 and S3r join DUM and X to A. The chord over
    both signs is taken rather than 1/gds, because the kit adds rsh times
    nrd and nrs outside the intrinsic device and ngspice's gds leaves them
    out, about 26 ohm for a 10 um switch.
    """
    lone = [f"vlone lone 0 {VB}"]
    copies = {"s3": ["S3"], "s3r": ["S3R"], "replica": ["RRA", "RRB"]}
    for copy, names in copies.items():
        for sign, current in (("plus", IFS), ("minus", -IFS)):
            node = f"{copy}_{sign}"
            lone.append(f"i{node} {node} 0 {current:g}")
            for name in names:
                lone.append(f"x{name.lower()}_{sign} lone vdd {node} 0 {device_line(text, name)}")

    # Force G to its window value so that the cell holds the zero input with S3 on
    control = [f"vforce g 0 {gate}", ".control", "op"]
    quantities = hold_quantities()
    for name, expression in quantities.items():
        control += [f"let {name} = {expression}", f"print {name}"]
    for copy in copies:
        control += [f"let {copy}_chord = (v({copy}_minus) - v({copy}_plus)) / {2 * IFS:g}", f"print {copy}_chord"]
    control.append(".endc")
    log = run(cell_deck(cell, 0, lone + control), folder, "hold")
    return read_printed(log, list(quantities) + [f"{copy}_chord" for copy in copies])


def gate_capacitance(values, device):
    """Return the capacitance at the gate of a device, intrinsic cgg and its three overlaps."""
    return sum(values[f"{device}_{term}"] for term in ("cgg", "cgdo", "cgso", "cgbo"))


def hand_change(window, hold, compensation):
    """Return the hand change of held_gain_signed_pct from narrowing S3, and print each term.

    At +ifs the input enters D in hold through the narrowed S3, so D falls
    by ifs dRon against the window, G follows it down through the coupling
    and Mo sinks less. At -ifs D rises and Mo sinks more. Both shrink the
    held swing, so the held gain error moves negative. The change in % is
    -gm(Mo) x step x share / loop x 100, with the step of D per ampere,
    the share of that step that reaches G, and the loop through Mm and D.
    """
    on_resistance = hold["s3_chord"] - hold["s3r_chord"]
    print(f"S3 {hold['s3_chord']:.1f} ohm and S3r {hold['s3r_chord']:.1f} ohm give dRon {on_resistance:.1f} ohm")

    # Take D's resistance through the replica and S3 to DUM, beside Mm and Jm
    series = hold["replica_chord"] + hold["s3_chord"]
    drain = 1 / (1 / series + hold["mm_gds"] + hold["jm_gds"])
    print(f"replica {hold['replica_chord']:.1f} ohm, D sees {drain:.1f} ohm")

    # Take Mm's gate-drain coupling as cgdo minus cgd. ngspice's BSIM4 cgd is the intrinsic dQg/dVd alone,
    # negative and near zero in saturation, and the overlap is the separate cgdo.
    coupling = hold["mm_cgdo"] - hold["mm_cgd"]

    # Sum the gates of Mm and Mo and the G side of S2 and its dummy
    total = gate_capacitance(hold, "mm") + gate_capacitance(hold, "mo")
    total += hold["s2_cdd"] + hold["s2_cgdo"] + hold["s2_capbd"]
    total += sum(hold[f"s2d_{term}"] for term in ("cdd", "cds", "csd", "css", "cgdo", "cgso", "capbd", "capbs"))
    print(f"Mm gate-drain {coupling * 1e15:.2f} fF, G without Cc {total * 1e15:.1f} fF")

    step = on_resistance

    # Add Cc to both when it runs from G to D
    if compensation == "gate":
        coupling += hold["capacitor"]
        total += hold["capacitor"]
        print(f"Cc {hold['capacitor'] * 1e15:.1f} fF joins G to D")
    else:
        # Scale the step by 1 + Gm R_D, because in hold X follows A away from DUM and the OTA
        # drives its output current through Cc and Rc into D.
        step *= 1 + window["pair_gm"] * drain
        print(f"OTA Gm {window['pair_gm'] * 1e6:.1f} uS through Cc into D scales the step by "
              f"{1 + window['pair_gm'] * drain:.3f}")
    share = coupling / total

    # Divide by the loop of G, Mm and D, since Mm's current change moves D back against G
    loop = 1 + share * hold["mm_gm"] * drain
    change = -hold["mo_gm"] * step * share / loop * 100
    print(f"gm(Mo) {hold['mo_gm'] * 1e6:.1f} uS, share {share:.4f}, loop {loop:.3f}, hand change {change:.3f} %")
    return change


@pytest.mark.parametrize("compensation", CONNECTIONS)
def test_narrowed_switch_moves_gain_as_calculated(compensation, tmp_path):
    paths = write_cells(tmp_path, compensation)
    print(f"cells with Cc to the {compensation} written, S3 narrowed to W {NARROW_WIDTH} um")

    # Run the bench on both cells
    committed = held_gain(tmp_path / "committed", paths["committed"], paths)
    print(f"committed held gain error {committed:.4f} %")
    narrow = held_gain(tmp_path / "narrowed", paths["narrowed"], paths)
    print(f"narrowed held gain error {narrow:.4f} %")
    simulated = narrow - committed
    print(f"simulated change {simulated:.4f} %")

    # Read the narrowed cell in the window and in hold
    text = paths["narrowed"].read_text()
    cell = tmp_path / "sicell_gate_port.spice"
    cell.write_text(with_gate_port(text))
    window = window_point(tmp_path / "window", cell)
    print(f"window G {window['gate']:.4f} V")
    hold = hold_point(tmp_path / "hold", cell, window["gate"], text)

    # Compare sign and size
    hand = hand_change(window, hold, compensation)
    print(f"simulated over hand {simulated / hand:.3f}")
    assert hand < 0, f"the hand change {hand:.4f} % is not negative, as a narrowed S3 makes it"
    assert agrees(simulated, hand), f"simulated {simulated:.4f} % is not within {FACTOR} of the hand {hand:.4f} %"


@pytest.mark.parametrize("simulated, expected", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False),
                                                 (-1.0, False), (-1.49, False)])
def test_agreement_limits(simulated, expected):
    # Judge a hand value of 1 and of -1, with the simulation mirrored
    for sign in (1, -1):
        print(f"simulated {sign * simulated:.4f} against hand {sign} agrees {agrees(sign * simulated, sign)}")
        assert agrees(sign * simulated, sign) == expected


def test_zero_hand_value_fails():
    with pytest.raises(ValueError, match="the hand value is zero"):
        agrees(1.0, 0.0)


def test_narrowing_needs_one_switch_line():
    text = sicell(sizes(), replica=build.MOCD_UNITS[6]).spice()
    widths = {line.split()[0]: line.split()[7] for line in narrowed(text, 1).splitlines() if line.startswith("XS3")}
    print(f"narrowed widths {widths}")
    committed = f"w={sizes()['s3']['w']:g}"
    assert widths == {"XS3Y": committed, "XS3R": committed, "XS3": "w=1"}

    # Fail on a netlist with no S3, two S3 or an S3 without width
    cases = {
        "no_switch": (text.replace("XS3 ", "XS9 "), "has 0 lines that begin XS3, not 1"),
        "two_switches": (text + "XS3 A B C D model w=2\n", "has 2 lines that begin XS3, not 1"),
        "no_width": (re.sub(r"^(XS3 .*) w=\S+", r"\1", text, flags=re.M), "the XS3 line gives no single width"),
    }
    for name, (broken, reason) in cases.items():
        print(f"{name} fails with {reason}")
        with pytest.raises(ValueError, match=re.escape(reason)):
            narrowed(broken, 1)


def test_gate_port_needs_one_header():
    text = sicell(sizes(), replica=build.MOCD_UNITS[6]).spice()
    assert ".subckt sicell IN OUT DUM PHI PHID VBP VDD VSS G\n" in with_gate_port(text)
    with pytest.raises(ValueError, match="no single .subckt sicell line"):
        with_gate_port(text.replace(".subckt sicell", ".subckt other"))


@pytest.mark.parametrize("log, reason", [
    ("gate = 6.7e-01\n", "the log prints no value of pair_gm"),
    ("gate = 6.7e-01\npair_gm = 1.O2e-04\n", "prints pair_gm as 1.O2e-04, which is not a number"),
    ("gate = 6.7e-01\npair_gm = nan\n", "prints pair_gm as nan, which is not finite"),
    ("", "the log prints no value of gate"),
])
def test_missing_or_garbled_value_fails(log, reason):
    print(f"log {log!r} fails with {reason}")
    with pytest.raises(ReadError, match=re.escape(reason)):
        read_printed(log, ["gate", "pair_gm"])
