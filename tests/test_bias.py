"""Bias block tests"""

import copy
import re

import pytest

from pilaster.blocks.bias import COUNT_KEYS, DEVICE_KEYS, PORTS, REFERENCE_UA, bias, sizes
from pilaster.blocks.sicell import bias_device
from pilaster.blocks.sicell import sizes as cell_sizes
from pilaster.sizes import device
from pilaster.spice.run import SimulationError, run, schematic_deck

MODELS = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"}
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"

# VB window and the largest error of the copied J
VB_TARGET = 0.400
VB_TOLERANCE = 0.020
J_TOLERANCE = 0.02

# Buffer devices by name, drain, gate, source, bulk and size entry
BUFFER = {
    "XMT": ("T", "VBP", "VDD", "VDD", "tail"),
    "XMP": ("M", "N2", "T", "T", "input_pair"),
    "XMN": ("VB", "VB", "T", "T", "input_pair"),
    "XML": ("M", "M", "VSS", "VSS", "load"),
    "XMK": ("VB", "M", "VSS", "VSS", "load"),
}

# Bench of VB and J, IBIAS from an ideal source, J copied into a source with
# its drain at 0.4 V, and the three phases one frame of 200 ns apart. VB is
# read over the last frame of 2 us, after the divider has settled from the
# initial state.
BENCH = """* fir4_bias VB and J over ten frames
.include ../build/spice/fir4_bias.spice
vdd vdd 0 {vdd}
ibias 0 ibias 10u
vphi1 phi1 0 pulse(0 {vdd} 1n 100p 100p 33.9n 200n)
vphi2 phi2 0 pulse(0 {vdd} 51n 100p 100p 33.9n 200n)
vphi3 phi3 0 pulse(0 {vdd} 101n 100p 100p 33.9n 200n)
vphi4 phi4 0 pulse(0 {vdd} 151n 100p 100p 33.9n 200n)
xdut ibias vbp vb phi1 phi2 phi3 phi4 vdd 0 fir4_bias
vcopy copy 0 0.4
{copy}
.control
set num_threads=1
tran 0.1n 2u 0 1n
meas tran vb_low min v(vb) from=1.8u to=2u
meas tran vb_high max v(vb) from=1.8u to=2u
meas tran copy avg i(vcopy) from=1.8u to=2u
let copy_ua = copy * 1e6
echo vb_v = $&vb_low
echo vb_v = $&vb_high
echo copy_ua = $&copy_ua
.endc
.end
"""


def devices(cell):
    """Return each device line of a cell by instance name."""
    return {line.split()[0]: line.split() for line in cell.devices}


def parameters(fields):
    """Return the parameters of one device line as text, by name."""
    return dict(field.split("=") for field in fields[6:])


def bench_deck():
    """Return the bench with a copy of the J source of the cell's sizes."""
    copy_line = device(cell_sizes(), "source", "pfet_01v8").netlist_line("COPY", "copy", "vbp", "vdd", "vdd")
    return BENCH.replace("{copy}", copy_line)


def read_point(text):
    """Return VB in V farthest from its target and the copied J in uA from an ngspice log."""
    found = {}
    for name in ("vb_v", "copy_ua"):
        matches = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if not matches:
            raise SimulationError(f"the log prints no {name}")
        try:
            found[name] = [float(match) for match in matches]
        except ValueError:
            raise SimulationError(f"the log's {name} is {' '.join(matches)}, not a number") from None
    return max(found["vb_v"], key=lambda value: abs(value - VB_TARGET)), found["copy_ua"][0]


def judge(vb, current, target_ua):
    """Return the reasons a point misses VB or J, empty if it meets both."""
    reasons = []
    if abs(vb - VB_TARGET) > VB_TOLERANCE:
        reasons.append(f"VB {vb * 1e3:.1f} mV lies outside {VB_TARGET * 1e3:.0f} +/- {VB_TOLERANCE * 1e3:.0f} mV")
    if abs(current / target_ua - 1) > J_TOLERANCE:
        reasons.append(f"J {current:.3f} uA lies more than {J_TOLERANCE:.0%} from {target_ua:g} uA")
    return reasons


def run_point(text, folder):
    """Run the bench on a netlist text at tt, 27 C and return VB and J."""
    netlist = folder / "fir4_bias.spice"
    netlist.write_text(text)
    log = run(schematic_deck(bench_deck(), netlist, corner="tt", temp=27), folder, "bias")
    return read_point(log)


def test_ports_and_kit_devices_only():
    cell = bias()
    text = cell.spice()
    print(text)

    # Name every port in order
    assert cell.name == "fir4_bias"
    assert text.splitlines()[1] == f".subckt fir4_bias {' '.join(PORTS)}"
    assert list(PORTS) == ["IBIAS", "VBP", "VB", "PHI1", "PHI2", "PHI3", "PHI4", "VDD", "VSS"]

    # Use only the kit's transistors and MIM capacitors, never an ideal element or m=
    for line in cell.devices:
        assert line.startswith("X"), line
        fields = line.split()
        assert fields[5] in MODELS.values() or fields[3] == CAPACITOR, line
        assert " m=" not in line


def test_mirror_units_are_separate_lines():
    table = sizes()
    lines = devices(bias())
    diodes = sorted(name for name in lines if name.startswith("XMB"))
    outputs = sorted(name for name in lines if name.startswith("XMS"))
    print(f"{len(diodes)} diode units, {len(outputs)} output units")

    # Give each unit its own line of the one unit size
    assert len(diodes) == table["diode_units"] == 5
    assert len(outputs) == table["output_units"] == 16
    unit = table["mirror_unit"]
    for name in diodes + outputs:
        values = parameters(lines[name])
        assert lines[name][5] == MODELS["nfet_01v8"]
        assert (float(values["w"]), float(values["l"]), int(values["nf"])) == (unit["w"], unit["l"], unit["fingers"])

    # Join the diode units to IBIAS and the output units to VBP
    for name in diodes:
        assert lines[name][1:5] == ["IBIAS", "IBIAS", "VSS", "VSS"], name
    for name in outputs:
        assert lines[name][1:5] == ["VBP", "IBIAS", "VSS", "VSS"], name


def test_bias_diode_is_the_cells():
    lines = devices(bias())
    print(" ".join(lines["XBIAS"]))

    # Take the diode from the cell's bias device, drain and gate on VBP
    assert " ".join(lines["XBIAS"]) == f"XBIAS VBP VBP VDD VDD {bias_device(cell_sizes())}"


def test_bias_diode_follows_the_cell_sizes():
    cell_table = copy.deepcopy(cell_sizes())
    cell_table["source"] = {"w": 24, "l": 2, "fingers": 4}
    line = " ".join(devices(bias(cell_table=cell_table))["XBIAS"])
    print(line)

    assert "l=2 w=24 nf=4" in line
    assert line == f"XBIAS VBP VBP VDD VDD {bias_device(cell_table)}"


def test_divider_of_two_and_seven_units():
    table = sizes()
    lines = devices(bias())
    units = {}
    for name, fields in lines.items():
        if fields[3] == CAPACITOR:
            assert fields[2] == "VSS", name
            assert fields[4:] == [f"w={table['capacitor_unit']['w']:g}", f"l={table['capacitor_unit']['l']:g}"], name
            units[fields[1]] = units.get(fields[1], 0) + 1
    print(f"divider units by top plate {units}")

    # Divide VDD by 9 over 2, bottom plates on VSS
    assert units == {"C1": 2, "C2": 7, "N2": table["hold_units"]}

    # Charge and empty in PHI1, share in PHI2, hold from PHI3 to PHI4, the dummy on N2
    assert lines["XSCHARGE"][1:5] == ["C1", "PHIB1", "VDD", "VDD"]
    assert lines["XSEMPTY"][1:5] == ["C2", "PHI1", "VSS", "VSS"]
    assert lines["XSSHARE"][1:5] == ["C1", "PHI2", "C2", "VSS"]
    assert lines["XSHOLD"][1:5] == ["C2", "HOLD", "N2", "VSS"]
    assert lines["XSHOLDD"][1:5] == ["N2", "HOLDB", "N2", "VSS"]
    assert float(parameters(lines["XSHOLD"])["w"]) == 2 * float(parameters(lines["XSHOLDD"])["w"])

    # Set HOLD by PHI3 and reset it by PHI4 through two NOR gates
    assert sorted(lines[name][2] for name in ("XNHN0", "XNHN1")) == ["HOLDB", "PHI4"]
    assert sorted(lines[name][2] for name in ("XNHBN0", "XNHBN1")) == ["HOLD", "PHI3"]
    assert {lines[name][1] for name in ("XNHN0", "XNHN1", "XNHP1")} == {"HOLD"}
    assert {lines[name][1] for name in ("XNHBN0", "XNHBN1", "XNHBP1")} == {"HOLDB"}


@pytest.mark.parametrize("upper, lower, passes", [(2, 7, True), (4, 14, True), (3, 7, False), (2, 8, False)],
                         ids=["ratio_2_7", "ratio_4_14", "one_upper_more", "one_lower_more"])
def test_divider_ratio_gives_two_ninths(upper, lower, passes):
    table = copy.deepcopy(sizes())
    table["upper_units"], table["lower_units"] = upper, lower
    print(f"{upper} upper and {lower} lower units divide VDD by {(upper + lower) / upper:g}")
    if passes:
        bias(table)
    else:
        with pytest.raises(ValueError, match="not 9/2"):
            bias(table)


def test_buffer_connections():
    table = sizes()
    lines = devices(bias())

    # Follow N2 onto VB with the pair's well on the tail node
    for name, (drain, gate, source, bulk, key) in BUFFER.items():
        print(" ".join(lines[name][:9]))
        assert lines[name][1:5] == [drain, gate, source, bulk], name
        values = parameters(lines[name])
        assert float(values["w"]) == table[key]["w"], name
        assert float(values["l"]) == table[key]["l"], name


def test_tail_is_one_source_finger():
    tail, source = sizes()["tail"], cell_sizes()["source"]
    print(f"tail W {tail['w']} L {tail['l']}, source finger W {source['w'] / source['fingers']:g} L {source['l']}")

    assert (tail["w"], tail["l"], tail["fingers"]) == (source["w"] / source["fingers"], source["l"], 1)


def test_every_device_is_named():
    names = sorted(devices(bias()))
    print(" ".join(names))

    expected = ([f"XMB{index}" for index in range(1, 6)] + [f"XMS{index}" for index in range(1, 17)] + ["XBIAS"]
                + [f"XCU{index}" for index in range(1, 3)] + [f"XCL{index}" for index in range(1, 8)]
                + [f"XCH{index}" for index in range(1, 2)]
                + ["XIP1P", "XIP1N", "XSCHARGE", "XSEMPTY", "XSSHARE", "XSHOLD", "XSHOLDD"]
                + [f"XNH{part}" for part in ("P0", "P1", "N0", "N1", "BP0", "BP1", "BN0", "BN1")] + list(BUFFER))
    assert names == sorted(expected)


@pytest.mark.parametrize("diode_units, output_units, passes", [
    (5, 16, True), (10, 32, True), (5, 15, False), (5, 17, False), (4, 16, False), (6, 16, False),
], ids=["ratio_5_16", "ratio_10_32", "one_output_fewer", "one_output_more", "one_diode_fewer", "one_diode_more"])
def test_unit_ratio_copies_the_reference_into_j(diode_units, output_units, passes):
    table = copy.deepcopy(sizes())
    table["diode_units"], table["output_units"] = diode_units, output_units
    current = REFERENCE_UA * output_units / diode_units
    print(f"{diode_units} diode and {output_units} output units copy {current:g} uA")

    # Accept only the ratio that gives J exactly
    if passes:
        assert len([name for name in devices(bias(table)) if name.startswith("XMS")]) == output_units
    else:
        with pytest.raises(ValueError, match=re.escape(f"into {current:g} uA, not J of 32 uA")):
            bias(table)


def test_ratio_follows_the_cell_current():
    cell_table = copy.deepcopy(cell_sizes())
    cell_table["bias_current_ua"] = 30
    print("cell J of 30 uA against 5 diode and 16 output units")

    with pytest.raises(ValueError, match="into 32 uA, not J of 30 uA"):
        bias(cell_table=cell_table)


@pytest.mark.parametrize("key", DEVICE_KEYS + COUNT_KEYS)
def test_missing_size_fails(key):
    table = copy.deepcopy(sizes())
    del table[key]
    print(f"sizes without {key}")

    with pytest.raises(ValueError, match=f"the sizes lack {key}"):
        bias(table)


@pytest.mark.parametrize("count", [16.0, "16", True, 0, -16], ids=["float", "text", "boolean", "zero", "negative"])
def test_garbled_unit_count_fails(count):
    table = copy.deepcopy(sizes())
    table["output_units"] = count
    print(f"output_units {count!r}")

    with pytest.raises(ValueError, match=re.escape(f"the size output_units needs a whole number of units of at least 1, "
                                                   f"not {count!r}")):
        bias(table)


def test_garbled_size_fails():
    table = copy.deepcopy(sizes())
    table["load"] = {"w": "8", "l": 2}
    print("load W given as text")

    with pytest.raises(ValueError, match="the size load needs a number w, not '8'"):
        bias(table)


def test_sizes_file_read(tmp_path):
    path = tmp_path / "bias.toml"
    path.write_text("diode_units = 5\n[load]\nw = 8\nl = 2\n")
    print(f"read {path.name}")

    assert sizes(path) == {"diode_units": 5, "load": {"w": 8, "l": 2}}


def test_garbled_sizes_file_fails(tmp_path):
    path = tmp_path / "bias.toml"
    path.write_text("[load]\nw = 8 um\n")
    print(f"read the garbled {path.name}")

    with pytest.raises(ValueError, match="is not valid TOML"):
        sizes(path)


def test_missing_sizes_file_fails(tmp_path):
    path = tmp_path / "missing.toml"
    print(f"read the missing {path.name}")

    with pytest.raises(FileNotFoundError, match="missing.toml"):
        sizes(path)


@pytest.mark.parametrize("vb, current, reasons", [
    (0.400, 32.0, []),
    (0.4199, 32.0, []), (0.4201, 32.0, ["VB"]), (0.3801, 32.0, []), (0.3799, 32.0, ["VB"]),
    (0.400, 32.63, []), (0.400, 32.65, ["J"]), (0.400, 31.37, []), (0.400, 31.35, ["J"]),
    (0.4201, 32.65, ["VB", "J"]),
], ids=["centre", "vb_below_high", "vb_past_high", "vb_above_low", "vb_past_low", "j_below_high", "j_past_high",
        "j_above_low", "j_past_low", "both_past"])
def test_judge_limits(vb, current, reasons):
    found = judge(vb, current, 32)
    print(f"VB {vb * 1e3:.1f} mV, J {current} uA: {found or 'meets both'}")

    assert [reason.split()[0] for reason in found] == reasons


@pytest.mark.parametrize("text, says", [
    ("vb_v = 4.0e-01\n", "prints no copy_ua"),
    ("vb_v = 4.0e-01\ncopy_ua = 3.2e+O1\n", "copy_ua is 3.2e+O1, not a number"),
    ("", "prints no vb_v"),
], ids=["no_current", "garbled_current", "empty"])
def test_unreadable_log_fails(text, says):
    print(f"read a log that {says}")

    with pytest.raises(SimulationError, match=re.escape(says)):
        read_point(text)


def test_operating_point_at_tt(tmp_path):
    target = cell_sizes()["bias_current_ua"]
    print("run fir4_bias at tt, 27 C", flush=True)
    vb, current = run_point(bias().spice(), tmp_path)

    # Hold VB in its window and copy J into a source at 0.4 V
    print(f"VB {vb * 1e3:.2f} mV, J {current:.3f} uA against {target} uA")
    assert judge(vb, current, target) == []


def test_missing_output_unit_misses_j(tmp_path):
    # Drop one of the 16 output units, for 30 uA
    text = "\n".join(line for line in bias().spice().splitlines() if not line.startswith("XMS16 "))
    print("run fir4_bias with 15 output units at tt, 27 C", flush=True)
    vb, current = run_point(text + "\n", tmp_path)

    print(f"VB {vb * 1e3:.2f} mV, J {current:.3f} uA")
    assert [reason.split()[0] for reason in judge(vb, current, 32)] == ["J"]


def test_third_upper_unit_misses_vb(tmp_path):
    # Join a third unit to C1, for 3/10 of VDD or 0.54 V
    text = bias().spice().replace("XCU2 C1 VSS", "XCU2 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8\nXCU3 C1 VSS", 1)
    assert "XCU3 C1 VSS" in text
    print("run fir4_bias with three upper units at tt, 27 C", flush=True)
    vb, current = run_point(text, tmp_path)

    print(f"VB {vb * 1e3:.2f} mV, J {current:.3f} uA")
    assert [reason.split()[0] for reason in judge(vb, current, 32)] == ["VB"]


# A diode string held VB only through the solver's gmin, so hold the divider
# to its window with a gmin a thousand times smaller
def test_vb_holds_with_a_small_gmin(tmp_path):
    netlist = tmp_path / "fir4_bias.spice"
    netlist.write_text(bias().spice())
    print("run fir4_bias at tt, 27 C with gmin 1e-15", flush=True)
    deck = schematic_deck(bench_deck(), netlist, corner="tt", temp=27, options="gmin=1e-15")
    vb, current = read_point(run(deck, tmp_path, "bias"))

    print(f"VB {vb * 1e3:.2f} mV, J {current:.3f} uA")
    assert judge(vb, current, cell_sizes()["bias_current_ua"]) == []
