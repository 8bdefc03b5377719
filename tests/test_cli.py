"""Command line tests"""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pilaster import cli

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
    (["--bits", "6", "--unit", "pfet_01v8:W=2,L=2"], "pfet_01v8 has no geometry yet"),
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
