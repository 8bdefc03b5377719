"""Tap bank netlist tests"""

import re

import pytest

from pilaster.blocks.fir4 import BITS, DEVICE_KEYS, PORTS, TAPS, fir4, sizes, word_ports
from pilaster.spice.run import run, schematic_deck

MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
SUBCELLS = {"sicell", "mocd6", "clkdelay", "fir4_bias"}


def lines():
    """Return the bank's own device lines by instance name."""
    return {line.split()[0]: line.split() for line in fir4().devices}


def test_ports_follow_the_plan():
    ports = fir4().ports
    print(f"fir4 ports {' '.join(ports)}")
    assert ports[:5] == ["IN", "SUM", "DUM", "VB", "IBIAS"]
    assert ports[5:9] == ["PHI1", "PHI2", "PHI3", "PHI4"]
    assert ports[9:15] == ["W1_5", "W1_4", "W1_3", "W1_2", "W1_1", "W1_0"]
    assert ports[-2:] == ["VDD", "VSS"] and len(ports) == 11 + TAPS * BITS


def test_every_device_is_a_kit_device_or_a_cell():
    for name, fields in lines().items():
        model = fields[5] if fields[5] in MODELS else fields[-1]
        assert model in MODELS or model in SUBCELLS, f"{name} uses {model}"
    assert "=" not in " ".join(line for line in fir4().spice().splitlines() if line.startswith(("X", "x"))
                               and line.split()[-1] in SUBCELLS)
    print(f"{len(lines())} devices and instances, all kit devices or cells, none with m=")


def test_each_slice_has_a_cell_a_mocd_and_a_delay():
    devices = lines()
    for tap in range(1, TAPS + 1):
        assert devices[f"XDELAY{tap}"][1:] == [f"PHI{tap}", f"PHID{tap}", "VDD", "VSS", "clkdelay"]
        assert devices[f"XCELL{tap}"][1:] == ["IN", f"OUT{tap}", "DUM", f"PHI{tap}", f"PHID{tap}", "VBP", "VDD",
                                               "VSS", "sicell"]
        bits = [f"B{tap}_{bit}" for bit in reversed(range(BITS))]
        inverted = [f"BN{tap}_{bit}" for bit in reversed(range(BITS))]
        assert devices[f"XMOCD{tap}"][1:] == [f"OUT{tap}", "SUM", "DUM", *bits, *inverted, "VDD", "VSS", "mocd6"]
    assert devices["XBLOCK"][1:] == ["IBIAS", "VBP", "VB", "PHI1", "PHI2", "PHI3", "PHI4", "VDD", "VSS", "fir4_bias"]
    print("four slices and the bias block connected as the plan's table")


def test_dump_switch_and_its_slow_release():
    devices = lines()
    assert devices["XSD"][1:5] == ["IN", "SDG", "DUM", "VSS"]
    assert devices["XISDN"][1:5] == ["SDG", "SAMPLING", "VSS", "VSS"]
    length = float(re.search(r"\bl=(\S+)", " ".join(devices["XISDN"])).group(1))
    print(f"Sd's release nfet has L {length} um")
    assert length == sizes()["release_n"]["l"] > sizes()["release_p"]["l"]


def test_missing_size_fails():
    table = sizes()
    del table["release_n"]
    with pytest.raises(ValueError, match="lack release_n"):
        fir4(table)


# DC states of the gating, (PHIk, PHIDk) of each tap, with every word at 2A
# (bits 5, 3 and 1 high). A tap whose PHIk and PHIDk are both high samples.
STATES = {
    "idle": ((0, 0), (0, 0), (0, 0), (0, 0)),
    "tap 2 sampling": ((0, 0), (1, 1), (0, 0), (0, 0)),
    "tap 3 phase only": ((0, 0), (0, 0), (1, 0), (0, 0)),
    "tap 4 delayed phase only": ((0, 0), (0, 0), (0, 0), (0, 1)),
}


def gating_deck(state):
    """Return a deck of the bank's gates alone at one DC state, printing Sd's gate and tap bits."""
    text = fir4().spice()
    own = text[text.index(".subckt fir4 "):]
    gates = [line for line in own.splitlines()[1:-1] if line.split()[-1] not in SUBCELLS]
    sources = []
    for tap, (phase, delayed) in enumerate(state, start=1):
        sources.append(f"vphi{tap} PHI{tap} 0 {phase * 1.8}")
        sources.append(f"vphid{tap} PHID{tap} 0 {delayed * 1.8}")
        for port in word_ports(tap):
            bit = int(port.rsplit("_", 1)[1])
            sources.append(f"v{port} {port} 0 {1.8 if (0x2A >> bit) & 1 else 0}")
    probes = " ".join(["v(SDG)"] + [f"v(B{tap}_{bit})" for tap in range(1, TAPS + 1) for bit in (5, 4)])
    return "\n".join(["* fir4 gating at one state", "vdd VDD 0 1.8", "vss VSS 0 0", *sources, *gates,
                      ".control", "op", f"print {probes}", ".endc", ".end"]) + "\n"


def read_probes(log):
    return {name.lower(): float(value) for name, value in re.findall(r"^(v\(\w+\)) = (\S+)", log, re.M)}


@pytest.mark.parametrize("name", list(STATES))
def test_gating_at_each_state(name, tmp_path):
    state = STATES[name]
    deck = schematic_deck(gating_deck(state), {}, corner="tt", temp=27)
    values = read_probes(run(deck, tmp_path, "gating"))
    print(f"{name}: SDG {values['v(sdg)']:.2f} V")

    # Open Sd only while a tap samples
    sampling = any(phase and delayed for phase, delayed in state)
    assert values["v(sdg)"] == pytest.approx(0 if sampling else 1.8, abs=0.05)

    # Dump every bit of a tap whose delayed phase is high, pass the word otherwise
    for tap, (_phase, delayed) in enumerate(state, start=1):
        for bit in (5, 4):
            expected = 0 if delayed else 1.8 * ((0x2A >> bit) & 1)
            assert values[f"v(b{tap}_{bit})"] == pytest.approx(expected, abs=0.05), f"tap {tap} bit {bit}"


def test_sizes_name_every_device_key():
    assert set(DEVICE_KEYS) <= set(sizes())
