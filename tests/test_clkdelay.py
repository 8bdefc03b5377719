"""Clock delay cell tests"""

import re

import pytest

from pilaster import tech
from pilaster.blocks.clkdelay import DEVICE_KEYS, PORTS, clkdelay, sizes
from pilaster.checks.geometry import check
from pilaster.spice import benches
from pilaster.spice.run import SimulationError, run, schematic_deck

MINIMUM_NS = 0.2
MAXIMUM_NS = 1.0
MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}

# Name, drain, gate, source and bulk of each device, first inverter first
TOPOLOGY = {
    "XI1P": ("PHIB", "PHI", "VDD", "VDD", "first_p"),
    "XI1N": ("PHIB", "PHI", "VSS", "VSS", "first_n"),
    "XI2P": ("PHID", "PHIB", "VDD", "VDD", "second_p"),
    "XI2N": ("PHID", "PHIB", "VSS", "VSS", "second_n"),
}

# Ring kind that suits the units of each group
RING_KINDS = {"nfet_01v8": ("p", "VSS"), "pfet_01v8": ("n", "VDD")}


def delay_deck():
    """Return the delay deck as the generator renders it."""
    return benches.environment().get_template("delay.sp.j2").render(generator=benches.GENERATOR)


def device_lines(cell):
    """Return the device lines of a cell's netlist, by name."""
    lines = [line.split() for line in cell.spice().splitlines() if not line.startswith(("*", "."))]
    return {fields[0]: fields for fields in lines}


def parameters(fields):
    """Return the parameters of one device line as text, by name."""
    return dict(field.split("=") for field in fields[6:])


def delays(text):
    """Return every clock delay an ngspice log prints, in ns."""
    values = re.findall(r"^clock_delay_ns = (.*)$", text, re.M)
    return [float(value) for value in values]


def test_two_inverters_in_series():
    cell = clkdelay()
    text = cell.spice()
    lines = device_lines(cell)
    print(f"{cell.name} has {len(lines)} devices on ports {' '.join(cell.ports)}")

    # Check the ports and every connection
    assert cell.name == "clkdelay"
    assert text.splitlines()[1].split() == [".subckt", "clkdelay", *PORTS]
    assert list(PORTS) == ["PHI", "PHID", "VDD", "VSS"]
    assert sorted(lines) == sorted(TOPOLOGY)
    for name, (drain, gate, source, bulk, _key) in TOPOLOGY.items():
        assert lines[name][1:5] == [drain, gate, source, bulk], name

    # Check the kit's transistors are the only elements
    for name, fields in lines.items():
        assert fields[5] == MODELS[name[-1].lower()], name
    assert " m=" not in text


def test_sizes_come_from_the_file():
    table = sizes()
    lines = device_lines(clkdelay())

    # Compare each device with its entry
    assert sorted(table) == sorted(DEVICE_KEYS)
    for name, (_drain, _gate, _source, _bulk, key) in TOPOLOGY.items():
        values = parameters(lines[name])
        print(f"{name} W {values['w']} L {values['l']} fingers {values['nf']} from {key}")
        assert float(values["w"]) == pytest.approx(table[key]["w"])
        assert float(values["l"]) == pytest.approx(table[key]["l"])
        assert int(values["nf"]) == table[key]["fingers"]


def test_first_inverter_has_long_channels():
    table = sizes()

    # Check the first inverter's channels are longer than the second's
    print(f"first L {table['first_n']['l']} and {table['first_p']['l']}, "
          f"second L {table['second_n']['l']} and {table['second_p']['l']} um")
    assert min(table["first_n"]["l"], table["first_p"]["l"]) > max(table["second_n"]["l"], table["second_p"]["l"])


def test_table_given_sets_the_sizes():
    table = sizes()
    table["first_n"] = {"w": 0.84, "l": 2, "fingers": 2}
    fields = device_lines(clkdelay(table))["XI1N"]
    print(f"XI1N from a table given reads {' '.join(fields[6:9])}")

    assert parameters(fields)["w"] == "0.84"
    assert parameters(fields)["l"] == "2"
    assert parameters(fields)["nf"] == "2"


@pytest.mark.parametrize("key", DEVICE_KEYS)
def test_missing_size_fails(key):
    table = sizes()
    del table[key]
    print(f"sizes without {key}")

    with pytest.raises(ValueError, match=f"the sizes lack {key}"):
        clkdelay(table)


@pytest.mark.parametrize(
    "entry, reason",
    [
        ({"l": 1, "fingers": 1}, "needs a number w, not None"),
        ({"w": "0.42", "l": 1}, "needs a number w, not '0.42'"),
        ({"w": 0.42, "l": True}, "needs a number l, not True"),
        ({"w": 0.42, "l": 1, "fingers": 1.5}, "needs a whole number of fingers, not 1.5"),
        (0.42, "is not a table of w, l and fingers"),
    ],
    ids=["no_width", "text_width", "boolean_length", "fractional_fingers", "bare_number"],
)
def test_garbled_size_fails(entry, reason):
    table = sizes()
    table["second_p"] = entry
    print(f"second_p {entry!r} fails with {reason}")

    with pytest.raises(ValueError, match=re.escape(f"the size second_p {reason}")):
        clkdelay(table)


@pytest.mark.parametrize(
    "w, l, passes, rule",
    [(0.42, 0.15, True, ""), (0.415, 0.15, False, "diff/tap.2"), (0.42, 0.145, False, "poly.1a")],
    ids=["at_minimum", "width_below", "length_below"],
)
def test_kit_minimum_sizes(w, l, passes, rule):
    table = sizes()
    table["first_n"] = {"w": w, "l": l, "fingers": 1}
    print(f"first_n W {w} L {l} {'passes' if passes else 'fails on ' + rule}")

    # Take the kit's minimum and refuse a size 5 nm below it
    if passes:
        assert "w=0.42" in device_lines(clkdelay(table))["XI1N"]
    else:
        with pytest.raises(ValueError, match=re.escape(rule)):
            clkdelay(table)


def test_sizes_file_read(tmp_path):
    path = tmp_path / "clkdelay.toml"
    path.write_text("[first_n]\nw = 0.84\nl = 2\nfingers = 2\n")
    print(f"read {path.name}")

    assert sizes(path) == {"first_n": {"w": 0.84, "l": 2, "fingers": 2}}


def test_garbled_sizes_file_fails(tmp_path):
    path = tmp_path / "clkdelay.toml"
    path.write_text("[first_n]\nw = 0.42 um\n")
    print(f"read the garbled {path.name}")

    with pytest.raises(ValueError, match="is not valid TOML"):
        sizes(path)


def test_missing_sizes_file_fails(tmp_path):
    path = tmp_path / "missing.toml"
    print(f"read the missing {path.name}")

    with pytest.raises(FileNotFoundError, match="missing.toml"):
        sizes(path)


def test_deck_text():
    text = delay_deck()
    lines = text.splitlines()
    print(f"delay deck of {len(lines)} lines")

    # Check the title, the cell's include and the supply
    assert lines[0].startswith("* clkdelay delay from PHI to PHID")
    assert lines[0].endswith(f"generated by {benches.GENERATOR}")
    assert ".include ../build/spice/clkdelay.spice" in lines
    assert "vdd vdd 0 {vdd}" in lines
    assert "xdut phi phid vdd 0 clkdelay" in lines

    # Check the load on PHID, seven gate pairs besides S1 and the inverter
    gates = [line.split() for line in lines if line.startswith("x") and line.split()[2] == "phid"]
    assert sorted(fields[5] for fields in gates if fields[0] != "xdut") == [MODELS["n"]] * 9 + [MODELS["p"]] * 8
    assert "cwire phid 0 20f" in lines

    # Leave the models, temperature and vdd to the sign-off
    assert not any(line.startswith((".lib", ".temp", ".param vdd")) for line in lines)
    assert text.count("echo clock_delay_ns = ") == 2


def test_delays_at_tt_lie_in_the_window(tmp_path):
    netlist = clkdelay().write_spice(tmp_path / "clkdelay.spice")
    print("run delay on the clkdelay schematic at tt, 27 C", flush=True)
    text = run(schematic_deck(delay_deck(), netlist, corner="tt", temp=27), tmp_path, "delay")

    # Judge the rising and the falling edge
    values = delays(text)
    assert len(values) == 2, f"the deck printed {len(values)} delays, not 2"
    print(f"rise {values[0]:.3f} ns, fall {values[1]:.3f} ns")
    for value in values:
        assert MINIMUM_NS <= value <= MAXIMUM_NS


def test_stuck_phase_fails_the_run(tmp_path):
    # Leave PHID without its pull-up, so that it never rises
    text = clkdelay().spice().replace("XI2P PHID", "XI2P NOWHERE")
    netlist = tmp_path / "clkdelay.spice"
    netlist.write_text(text)
    print("run delay on a clkdelay whose PHID never rises", flush=True)

    with pytest.raises(SimulationError, match="rise_delay"):
        run(schematic_deck(delay_deck(), netlist), tmp_path, "delay")


@pytest.fixture(scope="module")
def drawn_delay(tmp_path_factory):
    """Draw the clock delay once and return it with its GDS and record."""
    folder = tmp_path_factory.mktemp("clkdelay")
    cell = clkdelay(draw=True)
    gds = cell.write_gds(folder / "clkdelay.gds")
    record = cell.write_placement(folder / "clkdelay.place.json")
    print(f"built clkdelay in {folder}")
    return cell, gds, record


def test_drawn_ports_on_the_edges(drawn_delay):
    cell = drawn_delay[0]
    left, bottom, right, top = cell.bounding_box()
    print(f"clkdelay box ({left:g}, {bottom:g}) to ({right:g}, {top:g}) um")

    # Find the pin under every label on metal
    pins = {}
    for metal in ("met1", "met2", "met3", "met4"):
        texts = cell.top.shapes(cell.layout.layer(*tech.layer(f"{metal}_label")))
        boxes = [shape.dbbox() for shape in cell.top.shapes(cell.layout.layer(*tech.layer(f"{metal}_pin"))).each()]
        for shape in texts.each():
            if shape.is_text():
                point = shape.dtext.trans.disp.to_p()
                (pins[shape.dtext.string],) = [box for box in boxes if box.contains(point)]
    for name, pin in sorted(pins.items()):
        print(f"port {name} pin {pin}")

    # Put PHI and the supplies on the top edge and PHID on the bottom edge
    assert sorted(pins) == sorted(PORTS)
    for name in ("PHI", "VDD", "VSS"):
        assert pins[name].top == pytest.approx(top), name
    assert pins["PHID"].bottom == pytest.approx(bottom)


def test_drawn_groups_in_their_rings(drawn_delay):
    record = drawn_delay[0].placement
    names = [group["name"] for group in record["groups"]]
    print(f"groups {names}, {len(record['guard_rings'])} guard rings")
    assert sorted(names) == sorted(name[1:] for name in TOPOLOGY)
    assert len(record["guard_rings"]) == len(names)

    # Find one ring of the suited kind in every group's box
    for group in record["groups"]:
        x0, y0, x1, y1 = group["box"]
        (ring,) = [ring for ring in record["guard_rings"]
                   if x0 <= ring["outer"][0] and y0 <= ring["outer"][1]
                   and ring["outer"][2] <= x1 and ring["outer"][3] <= y1]
        rows = [row for row in record["rows"] if row["group"] == group["name"]]
        print(f"group {group['name']} in guard ring {ring['kind']} {ring['net']} {ring['outer']}")
        assert rows
        for row in rows:
            assert (ring["kind"], ring["net"]) == RING_KINDS[row["unit"]["kind"]]

            # Keep every unit inside the ring's hole
            left, bottom, right, top = ring["inner"]
            assert bottom < row["y"] and row["y"] + row["unit"]["w"] < top
            for entry in row["devices"] + row["dummies"]:
                assert left < entry["x"] and entry["x"] + row["unit"]["l"] < right


def test_drawn_geometry_check_passes(drawn_delay):
    _cell, gds, record = drawn_delay
    findings = check(gds, record)
    print(f"clkdelay findings {findings}")
    assert findings == []
