"""Sample-and-hold cell netlist tests"""

import copy
import re

import pytest

from pilaster import blocks
from pilaster.blocks.sicell import PORTS, bias_device, sizes


def devices(cell):
    """Return each device line of a cell by instance name."""
    return {line.split()[0]: line.split() for line in cell.devices}


def test_ports_and_kit_devices_only():
    cell = blocks.sicell()
    text = cell.spice()
    print(text)

    # Name every port in order
    assert text.splitlines()[1] == f".subckt sicell {' '.join(PORTS)}"

    # Use only kit devices, never an ideal element or m=
    for line in cell.devices:
        assert line.startswith("X"), line
        assert re.search(r"\bsky130_fd_pr__(nfet_01v8|pfet_01v8|cap_mim_m3_1)\b", line), line
        assert " m=" not in line


def test_loop_connections():
    lines = devices(blocks.sicell())

    # Join D, G and Mo's drain Y through the memory pair
    assert lines["XMM"][1:5] == ["D", "G", "VSS", "VSS"]
    assert lines["XMO"][1:5] == ["Y", "G", "VSS", "VSS"]

    # Sense X against DUM, pair well tied to the tail
    assert lines["XMP"][1:5] == ["M", "X", "T", "T"]
    assert lines["XMN"][1:5] == ["O", "DUM", "T", "T"]

    # Keep S3r and S3y on, S3 on outside the delayed phase
    assert lines["XS3R"][1:4] == ["X", "VDD", "A"]
    assert lines["XS3"][1:4] == ["A", "PHIDB", "DUM"]
    assert lines["XS3Y"][1:4] == ["Y", "VDD", "OUT"]
    sizes_of = {name: lines[name][6:9] for name in ("XS3R", "XS3", "XS3Y")}
    print(f"switch sizes {sizes_of}")
    assert sizes_of["XS3R"] == sizes_of["XS3"] == sizes_of["XS3Y"]

    # Steer IN into X in the delayed phase, O into G in the phase
    assert lines["XS1"][1:4] == ["X", "PHID", "IN"]
    assert lines["XS2"][1:4] == ["G", "PHI", "O"]
    assert lines["XS2D"][1:4] == ["G", "PHIB", "G"]


@pytest.mark.parametrize("connection, top", [("gate", "G"), ("output", "O")])
def test_compensation_connection(connection, top):
    lines = devices(blocks.sicell(compensation=connection))
    print(f"Cc at {connection}: {' '.join(lines['XCC'])}")

    # Put the nulling device at the D end and the top plate on G or O
    assert lines["XRC"][1:4] == ["D", "VDD", "Z"]
    assert lines["XCC"][1:3] == [top, "Z"]


def test_replica_is_two_mocd_units():
    lines = devices(blocks.sicell())
    for name in ("XRRA", "XRRB"):
        print(" ".join(lines[name]))
        assert lines[name][1:5] == ["A", "VDD", "D", "VSS"]
        assert "l=2" in lines[name] and "w=2" in lines[name]


def test_bias_device_is_the_source_size():
    table = sizes()
    source = devices(blocks.sicell(table))["XJM"]
    print(f"bias diode {bias_device(table)}")
    assert bias_device(table).split()[:4] == source[5:9]


def test_unknown_compensation_fails():
    with pytest.raises(ValueError, match="compensation must be one of gate, output, not nokit"):
        blocks.sicell(compensation="nokit")


def test_missing_size_fails():
    table = copy.deepcopy(sizes())
    del table["s2_dummy"]
    with pytest.raises(ValueError, match="the sizes lack s2_dummy"):
        blocks.sicell(table)


def test_size_below_the_kit_minimum_fails():
    table = copy.deepcopy(sizes())
    table["s1"]["w"] = 0.415
    with pytest.raises(ValueError, match="below the kit's minimum"):
        blocks.sicell(table)
