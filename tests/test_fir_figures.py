"""Tap bank figure tests"""

import re

import numpy as np
import pytest

from pilaster.char.fir import COLUMNS, FIRST_READ, READS_FILE, FirError, figures, main, read_reads
from pilaster.char.freqz import largest_difference_db
from pilaster.spice.benches import FIR_SETS, fir_schedule

IFS = 10e-6
NANO = 1e-9
TAPS = 4

# Worked example, every cell ideal except these
#
# Cell 2 (phase 2) holds 1 % more than it samples, so the impulse in phase 2
# reads each tap 1 % high: the error is h_j x 0.01 LSB, largest for h1.
#     delay set (00,00,00,3F): 63 x 0.01 = 0.63 LSB at tap 4
#     set1 (3F,15,0B,06): 63 x 0.01 = 0.63 LSB at tap 1
#     set2 (3F,36,2E,27): 63 x 0.01 = 0.63 LSB at tap 1
# Cell 3 holds 0.6 % of the full swing 2 ifs more after its rising step
# and cell 4 0.3 % less after its falling step, so settling_pct = 0.6.
# The zero reads of set2 carry 10, 20, -150 and 30 nA by phase and the other
# sets 5 nA, so offset_na = 150. The conventional column carries 40 nA and
# -175 nA at set1's last zero read, so offset_conventional_na = 175.
# The supply reads 350, 360 and 370 uA in sets 0, 1 and 2, with 500 uA in
# one cycle of set0's steps, outside every average, so idd_ua = 370.
# VBP steps 0.05 mV two cycles after one window's close, so vbp_step_mv = 0.05.
# VB runs from 0.3990 to 0.4012 V over the reads after FIRST_READ, and reads
# 0.35 V before it, so vb_v prints 0.3990 and 0.4012.
GAIN = {2: 0.01}
RISE = {3: 0.006}
FALL = {4: -0.003}
OFFSETS = {0: (5, 5, 5, 5), 1: (5, 5, 5, 5), 2: (10, 20, -150, 30)}
WORKED = [
    ("settling_pct", 0.6),
    ("offset_na", 150.0),
    ("offset_conventional_na", 175.0),
    ("delay_error_lsb", 0.63),
    ("set1_error_lsb", 0.63),
    ("set2_error_lsb", 0.63),
    ("idd_ua", 370.0),
    ("vbp_step_mv", 0.05),
    ("vb_v", 0.3990),
    ("vb_v", 0.4012),
]


def model(gain=GAIN, rise=RISE, fall=FALL, offsets=OFFSETS, word_sets=FIR_SETS, schedule=None):
    """Return the columns of a reads file of a linear bank with the given errors, currents in A."""
    schedule = fir_schedule(word_sets) if schedule is None else schedule
    count = len(schedule)
    levels = [level for _set, level in schedule]
    held = []
    for cycle, level in enumerate(levels):
        cell = cycle % TAPS + 1
        value = level * IFS * (1 + gain.get(cell, 0))
        before = levels[cycle - TAPS] if cycle >= TAPS else 0
        if level - before == 2:
            value += rise.get(cell, 0) * 2 * IFS
        if level - before == -2:
            value += fall.get(cell, 0) * 2 * IFS
        held.append(value)

    # Read each cycle's SUM as the rotated words times the held values
    columns = {name: np.zeros(count) for name in COLUMNS}
    for cycle, (index, level) in enumerate(schedule):
        words = word_sets[index]
        total = sum(words[tap] / 64 * held[cycle - tap] for tap in range(TAPS) if cycle - tap >= 0)
        columns["set"][cycle] = index
        columns["cycle"][cycle] = cycle
        columns["input"][cycle] = level * IFS
        columns["sum"][cycle] = total + offsets[index][cycle % TAPS] * NANO
        columns["conventional"][cycle] = 40 * NANO
        columns["vbp_window"][cycle] = 0.5
        columns["vbp_read"][cycle] = 0.5
        columns["vb"][cycle] = 0.4
        columns["idd"][cycle] = (350 + 10 * index) * 1e-6
        for tap in range(TAPS):
            columns[f"h{tap + 1}"][cycle] = words[tap]
    return columns


def worked():
    """Return the worked example's columns."""
    columns = model()
    sets = columns["set"]
    first = min(cycle for cycle in range(len(sets)) if sets[cycle] == 1 and columns["input"][cycle] > 0)
    columns["conventional"][first - 1] = -175 * NANO

    # Put a supply spike in set0's steps and a VBP step after one window
    steps = [cycle for cycle in range(len(sets)) if sets[cycle] == 0 and abs(columns["input"][cycle]) > 0][-1]
    columns["idd"][steps] = 500e-6
    columns["vbp_read"][30] = 0.5 + 0.05e-3

    # Spread VB, with a low read before FIRST_READ that no figure may take
    columns["vb"][FIRST_READ - 1] = 0.35
    columns["vb"][FIRST_READ + 3] = 0.3990
    columns["vb"][FIRST_READ + 40] = 0.4012
    return columns


def write_reads(folder, columns, names=COLUMNS, scale="index"):
    """Write a reads file in the layout that ngspice wrdata writes and return its path."""
    count = len(columns["cycle"])
    lines = ["".join(f" {name:<22}" for name in (scale,) + tuple(names))]
    for row in range(count):
        lines.append("".join(f"{value: .15e} " for value in [row] + [columns[name][row] for name in names]))
    path = folder / READS_FILE
    path.write_text("\n".join(lines) + "\n")
    return path


def check_fails(path, reason, capsys):
    """Check that a reads file fails with the reason and prints no figure."""
    with pytest.raises(FirError, match=re.escape(reason)):
        figures(read_reads(path))
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert reason in captured.err
    print(f"{path.name} fails with {captured.err.strip()}")


def test_worked_example(tmp_path, capsys):
    path = write_reads(tmp_path, worked())

    # Print every figure of the worked example
    assert main([str(path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    results = figures(read_reads(path))
    names = [name for name, _value in results]
    for name, value in WORKED:
        found = [number for found_name, number in results if found_name == name]
        print(f"{name} reads {found} against {value}")
        assert value == pytest.approx(found[0], abs=1e-6) or value == pytest.approx(found[-1], abs=1e-6)
    assert [name for name, _value in WORKED if name != "vb_v"] == [name for name in names
                                                                   if name != "vb_v" and "freqz" not in name]
    assert len(printed) == len(results)


def test_freqz_difference_of_the_mean_taps(tmp_path):
    # Cell 2's 1 % gain shows in one phase of four, so each mean tap is 0.25 % high
    results = dict(figures(read_reads(write_reads(tmp_path, worked()))))
    for name, words in zip(("delay", "set1", "set2"), FIR_SETS):
        taps = np.array(words) / 64 * 1.0025
        expected = largest_difference_db(taps, words).largest_db
        print(f"{name}_freqz_db reads {results[name + '_freqz_db']:.6f} against {expected:.6f}")
        assert results[name + "_freqz_db"] == pytest.approx(expected, abs=1e-9)
        assert expected == pytest.approx(20 * np.log10(1.0025), abs=1e-9)


def test_ideal_bank_reads_nothing(tmp_path):
    columns = model(gain={}, rise={}, fall={}, offsets={index: (0, 0, 0, 0) for index in range(3)})
    results = dict(figures(read_reads(write_reads(tmp_path, columns))))
    print(f"ideal bank reads {results}")
    for name in ("settling_pct", "offset_na", "delay_error_lsb", "set1_error_lsb", "set2_error_lsb"):
        assert results[name] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("cell", [1, 4])
def test_worst_gain_in_either_phase(cell, tmp_path):
    # A 2 % cell in phase 1 or phase 4 beside a 1 % cell in the other
    other = 5 - cell
    results = dict(figures(read_reads(write_reads(tmp_path, model(gain={cell: 0.02, other: 0.01})))))
    print(f"cell {cell} at 2 % and cell {other} at 1 % read set1 {results['set1_error_lsb']:.4f} LSB")
    assert results["set1_error_lsb"] == pytest.approx(63 * 0.02, abs=1e-6)


@pytest.mark.parametrize("rise, fall, worst", [(0.004, -0.002, 0.4), (0.002, -0.004, 0.4)])
def test_worst_of_rising_and_falling(rise, fall, worst, tmp_path):
    columns = model(rise={1: rise}, fall={1: fall})
    results = dict(figures(read_reads(write_reads(tmp_path, columns))))
    print(f"rise {rise}, fall {fall} read settling {results['settling_pct']:.4f} %")
    assert results["settling_pct"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("phase", [0, 3])
def test_worst_offset_in_either_phase(phase, tmp_path):
    offsets = [10, 10, 10, 10]
    offsets[phase] = -80
    offsets[3 - phase] = 60
    columns = model(gain={}, rise={}, fall={}, offsets={0: (0, 0, 0, 0), 1: (0, 0, 0, 0), 2: tuple(offsets)})
    results = dict(figures(read_reads(write_reads(tmp_path, columns))))
    print(f"offsets {offsets} read {results['offset_na']:.3f} nA")
    assert results["offset_na"] == pytest.approx(80, abs=1e-6)


def test_reads_before_the_first_read_are_left_out(tmp_path):
    # A large SUM in the read just before FIRST_READ reaches no figure
    columns = model(gain={}, rise={}, fall={}, offsets={index: (0, 0, 0, 0) for index in range(3)})
    columns["sum"][FIRST_READ - 1] = 5e-6
    results = dict(figures(read_reads(write_reads(tmp_path, columns))))
    assert results["offset_na"] == pytest.approx(0, abs=1e-9)

    # The same current at FIRST_READ is an offset
    columns["sum"][FIRST_READ] = 5e-6
    results = dict(figures(read_reads(write_reads(tmp_path, columns))))
    print(f"a read at FIRST_READ of 5 uA reads offset {results['offset_na']:.1f} nA")
    assert results["offset_na"] == pytest.approx(5000, abs=1e-6)


def test_reads_without_conventional_column(tmp_path, capsys):
    names = tuple(name for name in COLUMNS if name != "conventional")
    path = write_reads(tmp_path, worked(), names)
    assert main([str(path)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "offset_conventional_na" not in printed
    assert "offset_na = 150.000000" in printed


def test_missing_file_fails(tmp_path, capsys):
    check_fails(tmp_path / READS_FILE, "no reads file", capsys)


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / READS_FILE
    path.write_text("")
    check_fails(path, "is empty", capsys)


def test_wrong_columns_fail(tmp_path, capsys):
    names = tuple(name for name in COLUMNS if name != "vb")
    check_fails(write_reads(tmp_path, worked(), names), "does not begin with a scale and the columns", capsys)


def test_garbled_number_fails(tmp_path, capsys):
    path = write_reads(tmp_path, worked())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    check_fails(path, "line 6 is not 14 numbers", capsys)


def test_short_line_fails(tmp_path, capsys):
    path = write_reads(tmp_path, worked())
    lines = path.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    check_fails(path, "line 8 is not 14 numbers", capsys)


def test_not_finite_fails(tmp_path, capsys):
    columns = worked()
    columns["sum"][40] = float("nan")
    check_fails(write_reads(tmp_path, columns), "line 42 holds a value that is not finite", capsys)


def test_cycle_out_of_order_fails(tmp_path, capsys):
    columns = worked()
    columns["cycle"][10] = 11
    check_fails(write_reads(tmp_path, columns), "lists cycle 11 where cycle 10 belongs", capsys)


def test_words_changing_within_a_set_fail(tmp_path, capsys):
    columns = worked()
    columns["h2"][50] = 7
    check_fails(write_reads(tmp_path, columns), "set 0 changes its words at cycle 50", capsys)


def test_input_off_level_fails(tmp_path, capsys):
    columns = worked()
    columns["input"][30] = 0.5 * IFS
    check_fails(write_reads(tmp_path, columns), "cycle 30 samples", capsys)


def test_set_without_impulse_in_a_phase_fails(tmp_path, capsys):
    columns = worked()
    impulses = [cycle for cycle in range(len(columns["set"]))
                if columns["set"][cycle] == 2 and columns["input"][cycle] > 0]
    columns["input"][impulses[2]] = 0
    check_fails(write_reads(tmp_path, columns), "set 2 has no impulse in phase 3", capsys)


def test_missing_step_set_fails(tmp_path, capsys):
    schedule = fir_schedule(FIR_SETS, steps=False)
    check_fails(write_reads(tmp_path, model(schedule=schedule)), "phase 1 has no rising", capsys)


def test_unknown_words_fail(tmp_path, capsys):
    word_sets = (FIR_SETS[0], FIR_SETS[1], (0x3F, 0x20, 0x10, 0x08))
    check_fails(write_reads(tmp_path, model(word_sets=word_sets)), "which have no figure name", capsys)


def test_missing_set_fails(tmp_path, capsys):
    word_sets = FIR_SETS[:2]
    check_fails(write_reads(tmp_path, model(word_sets=word_sets, offsets=OFFSETS)), "no set for set2", capsys)
