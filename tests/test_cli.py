"""Command line tests"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pilaster import cli, tech

README = Path(__file__).parent.parent / "README.md"
ENTRY_POINT = Path(sys.executable).parent / "pilaster"
VIEWS = (".gds", ".spice", ".place.json")


def run(argv, capsys):
    """Run the command in process and return its exit code, output and error lines."""
    try:
        code = cli.main(argv)
    except SystemExit as exit:
        code = exit.code
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def device_lines(path):
    return [line for line in path.read_text().splitlines() if line.startswith("X")]


def check_views(out, name, output):
    """Check the three views, the size line and a clean geometry check."""
    lines = output.splitlines()

    # Check each view was written and reported
    for suffix in VIEWS:
        path = out / f"{name}{suffix}"
        assert path.is_file() and path.stat().st_size > 0, f"{path} not written"
        assert f"wrote {path}" in lines

    # Compare the size line with the written layout
    layout = db.Layout()
    layout.read(str(out / f"{name}.gds"))
    box = layout.cell(name).dbbox()
    size = f"{name} size {box.width():.3f} x {box.height():.3f} um"
    assert size in lines
    print(size)

    # Check the geometry check ran clean
    assert lines[-1] == "geometry check findings = 0"


@pytest.mark.parametrize("bits", [2, 6, 8])
def test_block_writes_views_and_passes(bits, capsys, tmp_path):
    out = tmp_path / "views" / "mocd"
    code, output, error = run(["block", "mocd", "--bits", str(bits), "--out", str(out)], capsys)
    print(f"mocd{bits} exits {code}")

    assert (code, error) == (0, "")
    check_views(out, f"mocd{bits}", output)
    assert sorted(path.name for path in out.iterdir()) == sorted(f"mocd{bits}{suffix}" for suffix in VIEWS)


def test_centroid_writes_views_and_passes(capsys, tmp_path):
    code, output, error = run(["block", "mocd", "--bits", "6", "--centroid", "--out", str(tmp_path)], capsys)
    print(f"mocd6 in centroid order exits {code}")

    assert (code, error) == (0, "")
    check_views(tmp_path, "mocd6", output)


def test_default_out_and_unit(capsys, tmp_path, monkeypatch):
    # Write into the current folder with the default unit
    monkeypatch.chdir(tmp_path)
    code, output, error = run(["block", "mocd", "--bits", "2"], capsys)
    print(f"mocd2 into the current folder exits {code}")

    assert (code, error) == (0, "")
    check_views(Path("."), "mocd2", output)
    lines = device_lines(tmp_path / "mocd2.spice")
    assert lines and all(" l=2 w=2 " in line for line in lines)


@pytest.mark.parametrize("unit", ["nfet_01v8:W=1,L=2", "nfet_01v8:L=2,W=1"])
def test_unit_sizes_in_either_order(unit, capsys, tmp_path):
    code, output, error = run(["block", "mocd", "--bits", "3", "--unit", unit, "--out", str(tmp_path)], capsys)
    print(f"unit {unit} exits {code}")

    assert (code, error) == (0, "")
    check_views(tmp_path, "mocd3", output)
    lines = device_lines(tmp_path / "mocd3.spice")
    assert lines and all(" l=2 w=1 " in line for line in lines)


@pytest.mark.parametrize("unit, width, length", [
    ("nfet_01v8:W=0.42,L=2", "0.42", "2"),
    ("nfet_01v8:W=2,L=0.15", "2", "0.15"),
    ("nfet_01v8:W=0.42,L=0.15", "0.42", "0.15"),
])
def test_unit_at_the_kit_minimum_passes(unit, width, length, capsys, tmp_path):
    code, output, error = run(["block", "mocd", "--bits", "2", "--unit", unit, "--out", str(tmp_path)], capsys)
    print(f"unit {unit} exits {code}")

    assert (code, error) == (0, "")
    check_views(tmp_path, "mocd2", output)
    lines = device_lines(tmp_path / "mocd2.spice")
    assert lines and all(f" l={length} w={width} " in line for line in lines)


BAD_INPUTS = [
    (["--bits", "1"], "outside 2 to 8"),
    (["--bits", "9"], "outside 2 to 8"),
    (["--bits", "2.5"], "invalid int value"),
    (["--bits", "six"], "invalid int value"),
    ([], "required: --bits"),
    (["--bits", "6", "--unit", "nokit_nfet:W=2,L=2"], "unknown device nokit_nfet"),
    (["--bits", "6", "--unit", "pfet_01v8:W=2,L=2"], "the MOCD takes nfet_01v8 units only"),
    (["--bits", "6", "--unit", "nfet_01v8:W=4,L=2,NF=2"], "the MOCD takes units of one finger only"),
    (["--bits", "6", "--unit", "nfet_01v8:W=0.415,L=2"], "W 0.415 um per finger is below the kit's minimum of 0.42 um"),
    (["--bits", "6", "--unit", "nfet_01v8:W=2,L=0.145"], "L 0.145 um is below the kit's minimum of 0.15 um"),
    (["--bits", "6", "--unit", "nfet_01v8:W=2.001,L=2"], "W per finger 2.001 um is off the 0.005 um grid"),
    (["--bits", "6", "--unit", "nfet_01v8:W=2,L=2.001"], "L 2.001 um is off the 0.005 um grid"),
    (["--bits", "6", "--unit", "nfet_01v8:W=2"], "has no L"),
    (["--bits", "6", "--unit", "nfet_01v8:L=2"], "has no W"),
    (["--bits", "6", "--unit", "nfet_01v8:W=2,L=2,W=3"], "gives W twice"),
    (["--bits", "6", "--unit", "nfet_01v8:L=2,W=2,L=3"], "gives L twice"),
    (["--bits", "6", "--unit", "nfet_01v8:W=2,L=2,M=2"], "unknown key 'M'"),
    (["--bits", "6", "--unit", "nfet_01v8:w=2,l=2"], "unknown key 'w'"),
    (["--bits", "6", "--unit", "nfet_01v8"], "has no colon"),
    (["--bits", "6", "--unit", ":W=2,L=2"], "names no device"),
    (["--bits", "6", "--unit", "nfet_01v8:W=2,,L=2"], "where KEY=VALUE belongs"),
    (["--bits", "6", "--unit", "nfet_01v8:W2,L=2"], "where KEY=VALUE belongs"),
    (["--bits", "6", "--unit", "nfet_01v8:W=two,L=2"], "not a positive number"),
    (["--bits", "6", "--unit", "nfet_01v8:W=2,L="], "not a positive number"),
    (["--bits", "6", "--unit", "nfet_01v8:W=0,L=2"], "not a positive number"),
    (["--bits", "6", "--unit", "nfet_01v8:W=-2,L=2"], "not a positive number"),
    (["--bits", "6", "--unit", "nfet_01v8:W=inf,L=2"], "not a positive number"),
    (["--bits", "6", "--unit", "nfet_01v8:W=nan,L=2"], "not a positive number"),
    (["--bits", "6", "--unit", "nfet_01v8:W=2e0,L=2"], "not a positive number"),
]


def check_refused(code, output, error, fragment):
    """Check one error line that names the fault, and no other output."""
    lines = error.splitlines()
    print(f"exit {code}: {error.strip()}")
    assert code != 0
    assert output == ""
    assert len(lines) == 1, f"expected one error line, got {lines}"
    assert fragment in lines[0]


@pytest.mark.parametrize("arguments, fragment", BAD_INPUTS)
def test_bad_input_fails_in_one_line(arguments, fragment, capsys, tmp_path, monkeypatch):
    # Run from an empty folder into a folder that does not exist
    here = tmp_path / "here"
    here.mkdir()
    monkeypatch.chdir(here)
    out = tmp_path / "out"
    code, output, error = run(["block", "mocd", *arguments, "--out", str(out)], capsys)

    check_refused(code, output, error, fragment)
    assert not out.exists()
    assert list(here.iterdir()) == []


def test_unknown_block_fails_in_one_line(capsys, tmp_path):
    out = tmp_path / "out"
    code, output, error = run(["block", "nokit_block", "--bits", "6", "--out", str(out)], capsys)

    check_refused(code, output, error, "invalid choice: 'nokit_block'")
    assert not out.exists()


def test_bad_input_leaves_existing_folder_empty(capsys, tmp_path):
    code, output, error = run(["block", "mocd", "--bits", "9", "--out", str(tmp_path)], capsys)

    check_refused(code, output, error, "outside 2 to 8")
    assert list(tmp_path.iterdir()) == []


def test_out_that_is_a_file_fails(capsys, tmp_path):
    taken = tmp_path / "taken"
    taken.write_text("kept\n")
    code, output, error = run(["block", "mocd", "--bits", "6", "--out", str(taken)], capsys)

    check_refused(code, output, error, "is not a folder")
    assert taken.read_text() == "kept\n"
    assert list(tmp_path.iterdir()) == [taken]


def test_out_below_a_file_fails(capsys, tmp_path):
    taken = tmp_path / "taken"
    taken.write_text("kept\n")
    code, output, error = run(["block", "mocd", "--bits", "6", "--out", str(taken / "views")], capsys)

    check_refused(code, output, error, f"lies below {taken}, which is not a folder")
    assert list(tmp_path.iterdir()) == [taken]


def test_view_name_taken_by_a_folder_fails(capsys, tmp_path):
    (tmp_path / "mocd6.spice").mkdir()
    code, output, error = run(["block", "mocd", "--bits", "6", "--out", str(tmp_path)], capsys)

    check_refused(code, output, error, "is not a file")
    assert [path.name for path in tmp_path.iterdir()] == ["mocd6.spice"]


def test_finding_fails_and_keeps_views(capsys, tmp_path, monkeypatch):
    # Claim a dummy in the record that the layout lacks
    drawn = cli.blocks.mocd

    def with_false_dummy(**keywords):
        cell = drawn(**keywords)
        row = cell.placement["rows"][0]
        row["dummies"].append({"name": "DFALSE", "x": row["dummies"][-1]["x"] + 10 * row["pitch"], "role": "dummy"})
        return cell

    monkeypatch.setattr(cli.blocks, "mocd", with_false_dummy)
    code, output, error = run(["block", "mocd", "--bits", "2", "--out", str(tmp_path)], capsys)
    lines = output.splitlines()
    print(f"record with a false dummy exits {code}, {lines[-1]}")

    # Check the findings are printed and the views stay
    assert code == 1
    assert error == ""
    count = int(re.fullmatch(r"geometry check findings = (\d+)", lines[-1]).group(1))
    assert count >= 1
    assert len(lines) == len(VIEWS) + 1 + count + 1
    for suffix in VIEWS:
        assert (tmp_path / f"mocd2{suffix}").is_file()


def test_garbled_record_fails_in_one_line(capsys, tmp_path, monkeypatch):
    # Drop the guard rings from the record
    drawn = cli.blocks.mocd

    def without_rings(**keywords):
        cell = drawn(**keywords)
        del cell.placement["guard_rings"]
        return cell

    monkeypatch.setattr(cli.blocks, "mocd", without_rings)
    code, output, error = run(["block", "mocd", "--bits", "2", "--out", str(tmp_path)], capsys)
    print(f"record without guard rings exits {code}: {error.strip()}")

    assert code == 2
    assert len(error.splitlines()) == 1
    assert (tmp_path / "mocd2.place.json").is_file()


def test_entry_point_runs(tmp_path):
    # Run the installed command as a user does
    assert ENTRY_POINT.is_file(), f"no entry point {ENTRY_POINT}"
    out = tmp_path / "views"
    result = subprocess.run([str(ENTRY_POINT), "block", "mocd", "--bits", "6", "--out", str(out)],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, end="")

    assert (result.returncode, result.stderr) == (0, "")
    check_views(out, "mocd6", result.stdout)


def test_readme_example_runs(tmp_path, monkeypatch):
    # Take the one Python block out of the README
    blocks_found = re.findall(r"```python\n(.*?)```", README.read_text(), re.S)
    assert len(blocks_found) == 1, f"README holds {len(blocks_found)} Python blocks"
    print(blocks_found[0], end="")

    # Run it in an empty folder
    monkeypatch.chdir(tmp_path)
    exec(compile(blocks_found[0], str(README.name), "exec"), {})

    # Check the views and the unit size
    assert (tmp_path / "mocd6.gds").is_file()
    lines = device_lines(tmp_path / "mocd6.spice")
    print(f"{len(lines)} devices")
    assert len(lines) == 25
    assert all(" l=2 w=1 " in line for line in lines)


MIRROR = ["mirror", "--unit", "nfet_01v8:W=2,L=1", "--ratio", "1:1", "--dummies", "--guard", "p"]
PAIR = ["pair", "--unit", "pfet_01v8:W=4,L=1", "--fingers", "4", "--rows", "2", "--dummies", "--guard", "n"]


@pytest.mark.parametrize("arguments", [MIRROR, PAIR], ids=["mirror", "pair"])
def test_prim_writes_views_and_passes(arguments, capsys, tmp_path):
    # Run the command of the issue
    out = tmp_path / "views"
    code, output, error = run(["prim", *arguments, "--out", str(out)], capsys)
    print(f"prim {' '.join(arguments)} exits {code}")

    assert (code, error) == (0, "")
    check_views(out, arguments[0], output)
    assert sorted(path.name for path in out.iterdir()) == sorted(f"{arguments[0]}{suffix}" for suffix in VIEWS)


def test_prim_pair_records_both_rows(capsys, tmp_path):
    code, output, error = run(["prim", *PAIR, "--out", str(tmp_path)], capsys)
    record = json.loads((tmp_path / "pair.place.json").read_text())
    print(f"pair exits {code} with rows {[row['name'] for row in record['rows']]}")

    # Check two rows of four pfet units and their end dummies
    assert (code, error) == (0, "")
    assert len(record["rows"]) == 2
    for row in record["rows"]:
        assert len(row["devices"]) == 4 and len(row["dummies"]) == 2
        assert row["unit"]["kind"] == "pfet_01v8"
    lines = device_lines(tmp_path / "pair.spice")
    assert len(lines) == 12
    assert all("sky130_fd_pr__pfet_01v8" in line and " l=1 w=4 " in line for line in lines)


def test_prim_default_out_and_rows(capsys, tmp_path, monkeypatch):
    # Draw an nfet pair of one row into the current folder
    monkeypatch.chdir(tmp_path)
    code, output, error = run(["prim", "pair", "--unit", "nfet_01v8:W=2,L=1", "--fingers", "2", "--dummies",
                               "--guard", "p"], capsys)
    print(f"pair into the current folder exits {code}")

    assert (code, error) == (0, "")
    check_views(Path("."), "pair", output)
    record = json.loads((tmp_path / "pair.place.json").read_text())
    assert len(record["rows"]) == 1
    assert len(device_lines(tmp_path / "pair.spice")) == 6


def test_prim_without_dummies_reports_the_bare_ends(capsys, tmp_path):
    code, output, error = run(["prim", "pair", "--unit", "nfet_01v8:W=2,L=1", "--fingers", "2", "--guard", "p",
                               "--out", str(tmp_path)], capsys)
    lines = output.splitlines()
    print(f"pair without dummies exits {code}, {lines[-1]}")

    # Check the check finds both ends bare and the views stay
    assert code == 1
    assert error == ""
    assert lines[-3:] == ["pair: row pair has no dummy at its left end", "pair: row pair has no dummy at its right end",
                          "geometry check findings = 2"]
    record = json.loads((tmp_path / "pair.place.json").read_text())
    assert record["rows"][0]["dummies"] == []
    assert len(device_lines(tmp_path / "pair.spice")) == 4


def test_prim_unit_fingers(capsys, tmp_path):
    code, output, error = run(["prim", "mirror", "--unit", "nfet_01v8:W=4,L=1,NF=2", "--ratio", "1:2", "--dummies",
                               "--guard", "p", "--out", str(tmp_path)], capsys)
    print(f"mirror of two-finger units exits {code}")

    assert (code, error) == (0, "")
    check_views(tmp_path, "mirror", output)
    lines = device_lines(tmp_path / "mirror.spice")
    assert lines and all(" l=1 w=4 nf=2 " in line for line in lines)


def test_prim_without_guard_reports_the_missing_ring(capsys, tmp_path):
    # Draw the mirror of the issue without its ring
    code, output, error = run(["prim", *MIRROR[:-2], "--out", str(tmp_path)], capsys)
    lines = output.splitlines()
    print(f"mirror without a ring exits {code}, {lines[-1]}")

    assert code == 1
    assert error == ""
    assert "mirror: block has no guard ring in its record" in lines
    assert lines[-1] == "geometry check findings = 1"
    for suffix in VIEWS:
        assert (tmp_path / f"mirror{suffix}").is_file()


@pytest.mark.parametrize("arguments", [MIRROR, PAIR], ids=["mirror", "pair"])
def test_primitive_draws_the_command_cell_without_writing(arguments, capsys, tmp_path, monkeypatch):
    # Draw the cell in an empty folder
    here = tmp_path / "here"
    here.mkdir()
    monkeypatch.chdir(here)
    cell = cli.primitive(arguments)
    print(f"primitive {' '.join(arguments)} draws {cell.name} with ports {cell.ports}")

    assert cell.name == arguments[0]
    assert list(here.iterdir()) == []

    # Compare its netlist with the one the command writes
    out = tmp_path / "views"
    code, _output, error = run(["prim", *arguments, "--out", str(out)], capsys)
    assert (code, error) == (0, "")
    assert cell.spice() == (out / f"{arguments[0]}.spice").read_text()


@pytest.mark.parametrize("arguments, fragment", [
    (["nokit"], "invalid choice: 'nokit'"),
    (MIRROR[:3], "a mirror needs --ratio M:N"),
    (PAIR[:-1] + ["p"], "pfet_01v8 units need the n guard ring, not p"),
])
def test_primitive_raises_input_error(arguments, fragment, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(cli.InputError) as raised:
        cli.primitive(arguments)
    print(f"primitive {' '.join(arguments)} raises {raised.value}")

    assert fragment in str(raised.value)
    assert list(tmp_path.iterdir()) == []


PRIM_BAD_INPUTS = [
    (MIRROR[:3] + ["--ratio", "0:1"], "ratio 0:1 needs at least one unit on each side"),
    (MIRROR[:3] + ["--ratio", "1:0"], "ratio 1:0 needs at least one unit on each side"),
    (MIRROR[:3] + ["--ratio", "1:x"], "ratio '1:x' is not two whole numbers M:N"),
    (MIRROR[:3] + ["--ratio", "1.5:1"], "ratio '1.5:1' is not two whole numbers M:N"),
    (["mirror", "--unit", "nokit_nfet:W=2,L=1", "--ratio", "1:1"], "unknown device nokit_nfet"),
    (MIRROR[:-1] + ["q"], "argument --guard: invalid choice: 'q'"),
    (MIRROR[:-1] + ["n"], "nfet_01v8 units need the p guard ring, not n"),
    (PAIR[:-1] + ["p"], "pfet_01v8 units need the n guard ring, not p"),
    (PAIR[:3] + ["--fingers", "0"], "fingers must be a whole number of at least 1, not 0"),
    (PAIR[:3] + ["--fingers", "3"], "a pair of 3 fingers a device has no common centroid"),
    (PAIR[:3] + ["--fingers", "two"], "'two' is not an integer"),
    (PAIR[:5] + ["--rows", "3"], "rows must be 1 or 2, not 3"),
    (MIRROR[:3], "a mirror needs --ratio M:N"),
    (PAIR[:3], "a pair needs --fingers K"),
    (MIRROR[:1] + MIRROR[3:], "the following arguments are required: --unit"),
    (MIRROR + ["--fingers", "2"], "--fingers belongs to a pair, not to a mirror"),
    (PAIR + ["--ratio", "1:1"], "--ratio belongs to a mirror, not to a pair"),
    (["pair", "--unit", "nfet_01v8:W=2,L=1", "--fingers", "2", "--well", "VDD"], "--well VDD needs a pfet unit"),
    (PAIR + ["--well", "GA"], "the well net must be a net name other than a drain or gate"),
    (MIRROR[:2] + ["nfet_01v8:W=4,L=1,NF=0"] + MIRROR[3:], "has NF '0', which is not a whole number of at least 1"),
    (MIRROR[:2] + ["nfet_01v8:W=4,L=1,NF=3"] + MIRROR[3:], "W per finger 1.33333 um is off the 0.005 um grid"),
    (["nokit", "--unit", "nfet_01v8:W=2,L=1"], "invalid choice: 'nokit'"),
]


@pytest.mark.parametrize("arguments, fragment", PRIM_BAD_INPUTS)
def test_prim_bad_input_fails_in_one_line(arguments, fragment, capsys, tmp_path, monkeypatch):
    # Run from an empty folder into an empty folder
    here = tmp_path / "here"
    here.mkdir()
    monkeypatch.chdir(here)
    out = tmp_path / "out"
    out.mkdir()
    code, output, error = run(["prim", *arguments, "--out", str(out)], capsys)

    check_refused(code, output, error, fragment)
    assert code == 2
    assert list(out.iterdir()) == []
    assert list(here.iterdir()) == []


# Each command with arguments that are good apart from the kit
KIT_COMMANDS = {
    "build": lambda folder: ["build", "--out", str(folder)],
    "block": lambda folder: ["block", "mocd", "--bits", "6", "--out", str(folder)],
    "prim": lambda folder: ["prim", *MIRROR, "--out", str(folder)],
    "size": lambda folder: ["size", "sicell", "--fclk", "20e6", "--ifs", "10e-6", "--trials", "1", "--seed", "7",
                            "--out", str(folder / "sizes.toml"), "--work", str(folder)],
}


def broken_kit(case, tmp_path):
    """Return the PDK_ROOT of a broken kit case, None to leave it unset, and the message it gives."""
    if case == "unset":
        return None, "PDK_ROOT is not set"
    if case == "empty folder":
        root = tmp_path / "nokit"
        root.mkdir()
        return root, f"PDK_ROOT {root} holds no {tech.KIT} kit"
    if case == "folder without the kit":
        root = tmp_path / "kits"
        (root / "nokit").mkdir(parents=True)
        return root, f"PDK_ROOT {root} holds no {tech.KIT} kit"
    if case == "missing folder":
        root = tmp_path / "nokit"
        return root, f"PDK_ROOT {root} is not a folder"

    # Leave the kit folder empty
    root = tmp_path / "kits"
    (root / tech.KIT).mkdir(parents=True)
    return root, f"PDK_ROOT {root} holds a {tech.KIT} kit that pilaster cannot read"


@pytest.mark.parametrize("case", ["unset", "empty folder", "folder without the kit", "missing folder", "empty kit"])
@pytest.mark.parametrize("command", sorted(KIT_COMMANDS))
def test_broken_kit_fails_in_one_line(command, case, tmp_path):
    # Run the installed command without a usable kit
    root, fragment = broken_kit(case, tmp_path)
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    if root is not None:
        environment["PDK_ROOT"] = str(root)
    out = tmp_path / "out"
    result = subprocess.run([str(ENTRY_POINT), *KIT_COMMANDS[command](out)], capture_output=True, text=True,
                            env=environment, timeout=300)
    print(f"{command} with PDK_ROOT {case} exits {result.returncode}: {result.stderr.strip()}")

    assert result.returncode == 2
    assert result.stdout == ""
    assert "Traceback" not in result.stderr
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith(f"pilaster {command}: error: {fragment}")
    assert not out.exists()


def test_module_without_kit_fails_in_one_line(tmp_path):
    # Run the module as python3 -m does, with PDK_ROOT unset
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "pilaster.cli", "prim", *PAIR, "--out", str(out)],
                            capture_output=True, text=True, env=environment, timeout=300)
    print(f"python -m pilaster.cli without PDK_ROOT exits {result.returncode}: {result.stderr.strip()}")

    assert (result.returncode, result.stdout) == (2, "")
    message = f"PDK_ROOT is not set, set it to the folder that holds the {tech.KIT} kit"
    assert result.stderr == f"pilaster prim: error: {message}\n"
    assert not out.exists()
