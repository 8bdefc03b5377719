"""Tap bank interface figure tests"""

import re

import pytest

from pilaster.char.interface import COLUMNS, READS_FILE, InterfaceError, figures, main, read_cases

# Worked example, SUM currents in nA by phase of each case's last frame
#
# The base case reads 12, -20, 8 and 15 nA, so offset_na = 20.
# With SUM 0.5 mV above DUM the reads are 512, 380, 408 and 515 nA. The
# changes are 500, 400, 400 and 500 nA, the largest 500, over 0.5 mV,
# so differential_na_per_mv = 1000.
# With both 1 mV above VB the reads are 14, -17, 8 and 16 nA. The changes
# are 2, 3, 0 and 1 nA, the largest 3, so common_na_per_mv = 3.
BASE = (12, -20, 8, 15)
DIFFERENTIAL = (512, 380, 408, 515)
COMMON = (14, -17, 8, 16)
CASES = ((0, 0, BASE), (0.5, 0, DIFFERENTIAL), (1, 1, COMMON))
WORKED = {"offset_na": 20.0, "differential_na_per_mv": 1000.0, "common_na_per_mv": 3.0}


def rows(cases=CASES, frames=2):
    """Return (case, cycle, sum_mv, dum_mv, sum) rows, the last frame of each case at its reads."""
    result = []
    for case, (sum_mv, dum_mv, reads) in enumerate(cases):
        for frame in range(frames):
            for phase in range(4):
                current = reads[phase] if frame == frames - 1 else 999.0
                result.append((case, len(result), sum_mv, dum_mv, current * 1e-9))
    return result


def write(folder, table, names=COLUMNS):
    lines = ["".join(f" {name:<22}" for name in ("index",) + tuple(names))]
    lines += ["".join(f"{value: .15e} " for value in (number,) + tuple(row)) for number, row in enumerate(table)]
    path = folder / READS_FILE
    path.write_text("\n".join(lines) + "\n")
    return path


def check_fails(path, reason, capsys):
    with pytest.raises(InterfaceError, match=re.escape(reason)):
        figures(read_cases(path))
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert reason in captured.err
    print(f"{path.name} fails with {captured.err.strip()}")


def test_worked_example(tmp_path, capsys):
    path = write(tmp_path, rows())
    assert main([str(path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == [f"{name} = {value:.6f}" for name, value in WORKED.items()]
    results = figures(read_cases(path))
    for name, value in WORKED.items():
        print(f"{name} reads {results[name]:.6f} against {value}")
        assert results[name] == pytest.approx(value, abs=1e-6)


@pytest.mark.parametrize("order", ["first", "last"])
def test_largest_change_in_either_phase(order, tmp_path):
    # The largest change sits in phase 1 or in phase 4
    changed = (700, 400, 400, 500) if order == "first" else (500, 400, 400, 700)
    differential = tuple(base + change for base, change in zip(BASE, changed))
    results = figures(read_cases(write(tmp_path, rows(((0, 0, BASE), (0.5, 0, differential), (1, 1, COMMON))))))
    print(f"largest change {order}: {results['differential_na_per_mv']:.3f} nA per mV")
    assert results["differential_na_per_mv"] == pytest.approx(1400, abs=1e-6)


def test_dum_above_sum_reads_the_same_size(tmp_path):
    # DUM 0.5 mV above SUM gives the same sensitivity per mV
    results = figures(read_cases(write(tmp_path, rows(((0, 0, BASE), (0, 0.5, DIFFERENTIAL), (1, 1, COMMON))))))
    assert results["differential_na_per_mv"] == pytest.approx(1000, abs=1e-6)


def test_first_frame_of_a_case_is_left_out(tmp_path):
    # The first frame reads 999 nA in every case and reaches no figure
    results = figures(read_cases(write(tmp_path, rows(frames=3))))
    assert results == pytest.approx(WORKED, abs=1e-6)


def test_missing_file_fails(tmp_path, capsys):
    check_fails(tmp_path / READS_FILE, "no reads file", capsys)


def test_wrong_columns_fail(tmp_path, capsys):
    table = [row[:4] for row in rows()]
    check_fails(write(tmp_path, table, COLUMNS[:4]), "does not begin with a scale and the columns", capsys)


def test_garbled_number_fails(tmp_path, capsys):
    path = write(tmp_path, rows())
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e-", "q-", 1)
    path.write_text("\n".join(lines) + "\n")
    check_fails(path, "line 4 is not 6 numbers", capsys)


def test_short_case_fails(tmp_path, capsys):
    check_fails(write(tmp_path, rows(frames=1)), "fewer than two frames", capsys)


def test_missing_common_case_fails(tmp_path, capsys):
    check_fails(write(tmp_path, rows(CASES[:2])), "0 cases with SUM and DUM both shifted", capsys)


def test_two_base_cases_fail(tmp_path, capsys):
    check_fails(write(tmp_path, rows((CASES[0], CASES[0], CASES[2]))), "2 cases with SUM and DUM at VB", capsys)


def test_case_coming_back_fails(tmp_path, capsys):
    table = rows()
    table[-1] = (0,) + table[-1][1:]
    check_fails(write(tmp_path, table), "comes back at cycle", capsys)


def test_shift_changing_within_a_case_fails(tmp_path, capsys):
    table = rows()
    table[5] = table[5][:2] + (0.25,) + table[5][3:]
    check_fails(write(tmp_path, table), "changes its shifts at cycle 5", capsys)
