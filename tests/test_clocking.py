"""Sample-and-hold clocking figure tests"""

import re

import pytest

from pilaster.char.clocking import COLUMNS, HELD_FILE, ClockingError, figures, main, read_frames
from pilaster.spice.run import run

IFS_NA = 1000.0
SHIFT_MV = 2.0


# Worked example of every figure, currents in nA
#
# Case 0 samples 0, 0, +ifs, +ifs, -ifs, -ifs, +ifs, +ifs, -ifs, -ifs, 0, 0
# with ifs = 1000 nA. Frames 1, 3, 4 and 5 each match a figure's pattern but
# are not its last frame, so their held values must not reach any figure.
#     offset_delayed_na = held at frame 11 = 1.6
#     H+ = held at frame 7 = 1000.2 and H- = held at frame 9 = -996.8
#     held_gain_signed_pct = ((1000.2 + 996.8) / 2000 - 1) x 100 = -0.15
#     held_gain_pct = 0.15
#     rising error = frame 6 minus H+ = 999.2 - 1000.2 = -1.0
#     settling_rise_pct = 1.0 / 2000 x 100 = 0.05
#     falling error = frame 8 minus H- = -992.8 + 996.8 = 4.0
#     settling_fall_pct = 4.0 / 2000 x 100 = 0.2, which is also settling_pct
# Case 1 reads 7.5 at its last zero after zero, so offset_conventional_na = 7.5
# Case 2 is shifted by 2 mV and reads 2.3, so common_na_per_mv = (2.3 - 1.6) / 2 = 0.35
WORKED = {
    "offset_delayed_na": 1.6,
    "offset_conventional_na": 7.5,
    "common_na_per_mv": 0.35,
    "held_gain_signed_pct": -0.15,
    "held_gain_pct": 0.15,
    "settling_rise_pct": 0.05,
    "settling_fall_pct": 0.2,
    "settling_pct": 0.2,
}
PRINTED = [f"{name} = {value:.6f}" for name, value in WORKED.items()]


def delayed_frames(high=1000.2, low=-996.8, rising=-1.0, falling=4.0, negative=-IFS_NA):
    """Return case 0 of the worked example as (input, held) in nA, frame by frame."""
    return [
        (0.0, 3.0),
        (0.0, 2.5),
        (IFS_NA, high + 3.8),
        (IFS_NA, high + 0.8),
        (negative, low + 3.8),
        (negative, low - 0.2),
        (IFS_NA, high + rising),
        (IFS_NA, high),
        (negative, low + falling),
        (negative, low),
        (0.0, 4.0),
        (0.0, 1.6),
    ]


CONVENTIONAL_FRAMES = [(0.0, 8.0), (IFS_NA, 1010.0), (0.0, 9.0), (0.0, 7.5)]
COMMON_FRAMES = [(0.0, 1.0), (0.0, 2.3)]


def level_frames(levels):
    """Return frames at the given levels of ifs, each held 1 nA above its input."""
    return [(level * IFS_NA, level * IFS_NA + 1.0) for level in levels]


def table(delayed=None, conventional=CONVENTIONAL_FRAMES, common=COMMON_FRAMES, shifts=(0.0, 0.0, SHIFT_MV)):
    """Return the rows of a held file as (case, shift_mv, frame, input, held), currents in A."""
    delayed = delayed_frames() if delayed is None else delayed
    rows = []
    for case, frames in enumerate((delayed, conventional, common)):
        for frame, (input_current, held) in enumerate(frames):
            rows.append((case, shifts[case], frame, input_current * 1e-9, held * 1e-9))
    return rows


def held_row(fields):
    """Return one row in the layout that ngspice wrdata writes."""
    return "".join(field if isinstance(field, str) else f"{field: .15e} " for field in fields) + "\n"


def held_lines(rows, scale="index"):
    """Return the lines of a held file with a scale column of the given name."""
    lines = ["".join(f" {name:<22}" for name in (scale,) + COLUMNS) + "\n"]
    lines += [held_row((number,) + tuple(row)) for number, row in enumerate(rows)]
    return lines


def write_held(folder, lines):
    """Write a held file into a folder and return its path."""
    path = folder / HELD_FILE
    path.write_text("".join(lines))
    return path


def check_fails(path, reason, capsys):
    """Check that a held file fails with the reason and prints no figure."""
    with pytest.raises(ClockingError, match=re.escape(reason)):
        figures(read_frames(path))

    # Exit non-zero and print no figure
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert reason in captured.err
    assert "=" not in captured.err
    print(f"{path.name} fails with {captured.err.strip()}")


@pytest.mark.parametrize("scale", ["index", "frame"])
def test_worked_example(scale, tmp_path, capsys):
    path = write_held(tmp_path, held_lines(table(), scale))

    # Print the figures in the order of the worked example
    assert main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == PRINTED

    # Compare every figure with the worked number
    results = figures(read_frames(path))
    for name, value in WORKED.items():
        print(f"{name} reads {results[name]:.6f} against {value}")
        assert results[name] == pytest.approx(value, abs=1e-9)


def test_ngspice_file_reads(tmp_path, capsys):
    # Write the worked example with wrdata, taking frame as the scale as a bench may
    rows = table()
    vectors = ["frame"] + [name for name in COLUMNS if name != "frame"]
    deck = ["* worked example of the clocking figures", ".control", "setplot new"]
    for name in vectors:
        # Bracket each value, because compose reads 1 -1 as the difference 0
        values = " ".join(f"({row[COLUMNS.index(name)]:.15e})" for row in rows)
        deck.append(f"compose {name} values {values}")
    deck += ["set wr_singlescale", "set wr_vecnames", "set numdgt=15", f"wrdata {HELD_FILE} {' '.join(COLUMNS)}"]

    # Quit inside the control block, because batch mode refuses a deck with no circuit once the block ends
    deck += ["quit", ".endc", ".end"]
    run("\n".join(deck) + "\n", tmp_path, "clocking")

    # Read the same figures from the ngspice file
    assert main([str(tmp_path / HELD_FILE)]) == 0
    assert capsys.readouterr().out.splitlines() == PRINTED
    print(f"ngspice header {(tmp_path / HELD_FILE).read_text().split()[:6]} reads the worked figures")


@pytest.mark.parametrize("rising, falling", [(-1.0, 4.0), (4.0, -1.0), (1.0, -4.0), (-4.0, 1.0)])
def test_settling_picks_larger_step(rising, falling, tmp_path):
    path = write_held(tmp_path, held_lines(table(delayed_frames(rising=rising, falling=falling))))
    results = figures(read_frames(path))
    print(f"rising {rising} nA and falling {falling} nA read {results['settling_pct']:.6f} %")

    # Check each step and the larger of the two over 2000 nA
    assert results["settling_rise_pct"] == pytest.approx(abs(rising) / 20, abs=1e-9)
    assert results["settling_fall_pct"] == pytest.approx(abs(falling) / 20, abs=1e-9)
    assert results["settling_pct"] == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("gain", [0.501, -0.501])
def test_gain_past_limit_is_reported(gain, tmp_path, capsys):
    # Spread H+ and H- evenly so that H+ - H- is 2000 nA (1 + gain / 100)
    swing = IFS_NA * (1 + gain / 100)
    path = write_held(tmp_path, held_lines(table(delayed_frames(high=swing, low=-swing))))

    assert main([str(path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    print(printed[3:5])
    assert printed[3] == f"held_gain_signed_pct = {gain:.6f}"
    assert printed[4] == "held_gain_pct = 0.501000"


@pytest.mark.parametrize("mismatch_pa, reads", [(0.9, True), (-0.9, True), (1.1, False), (-1.1, False)])
def test_unequal_full_scale_limit(mismatch_pa, reads, tmp_path, capsys):
    # Make -ifs larger or smaller than +ifs by a few tenths of 1 pA around the 1 pA limit
    negative = -(IFS_NA + mismatch_pa * 1e-3)
    path = write_held(tmp_path, held_lines(table(delayed_frames(negative=negative))))

    # Expect the figures to move by no more than the mismatch over ifs
    if reads:
        results = figures(read_frames(path))
        for name, value in WORKED.items():
            assert results[name] == pytest.approx(value, abs=1e-3)
        assert main([str(path)]) == 0
        assert len(capsys.readouterr().out.splitlines()) == len(WORKED)
        print(f"-ifs {mismatch_pa} pA off +ifs reads")
    else:
        check_fails(path, "more than 1e-12 A", capsys)


@pytest.mark.parametrize("leak_pa, reads", [(0.9, True), (-0.9, True), (1.1, False), (-1.1, False)])
def test_zero_input_limit(leak_pa, reads, tmp_path, capsys):
    # Leave a few tenths of 1 pA around the 1 pA limit on the input of the last frame of case 1
    conventional = CONVENTIONAL_FRAMES[:-1] + [(leak_pa * 1e-3, 7.5)]
    path = write_held(tmp_path, held_lines(table(conventional=conventional)))

    if reads:
        assert main([str(path)]) == 0
        assert capsys.readouterr().out.splitlines() == PRINTED
        print(f"input of {leak_pa} pA reads as 0")
    else:
        check_fails(path, "at frame 3, which is not 0 or 1.000000e-06 A of either sign", capsys)


def fault_lines():
    """Return the lines of every broken held file, by name."""
    good = held_lines(table())
    faults = {"empty": [], "headerless": good[1:]}

    # Break the header or one row of the worked example
    faults["unscaled"] = ["".join(f" {name:<22}" for name in COLUMNS) + "\n"] + [line[23:] for line in good[1:]]
    swapped = ("index", "case", "shift_mv", "frame", "held", "input")
    faults["swapped_columns"] = ["".join(f" {name:<22}" for name in swapped) + "\n"] + good[1:]
    faults["garbled"] = good[:4] + [good[4].replace("e-06", "e-O6")] + good[5:]
    faults["truncated"] = good[:6] + [good[6][:70] + "\n"] + good[7:]
    faults["nan"] = good[:8] + [held_row((7, 0.0, 0.0, 7, " nan ", 1e-6))] + good[9:]
    faults["infinite"] = good[:8] + [held_row((7, 0.0, 0.0, 7, 1e-6, " inf "))] + good[9:]
    faults["unknown_case"] = good + [held_row((18, 3.0, 0.0, 0, 0.0, 0.0))]
    faults["fractional_case"] = good + [held_row((18, 0.5, 0.0, 0, 0.0, 0.0))]

    # Leave out a case
    rows = table()
    for case in (0, 1, 2):
        faults[f"no_case_{case}"] = held_lines([row for row in rows if row[0] != case])

    # Disorder the frames of a case
    faults["late_start"] = held_lines(rows[1:])
    faults["swapped_frames"] = held_lines(rows[:16] + [rows[17], rows[16]])
    faults["repeated_frame"] = held_lines(rows[:13] + [rows[12]] + rows[13:])
    faults["fractional_frame"] = held_lines(rows[:3] + [rows[3][:2] + (2.5,) + rows[3][3:]] + rows[4:])

    # Give a case no zero input after a zero input
    faults["no_zero_0"] = held_lines(table(delayed=level_frames([0, 1, 1, -1, -1, 1, 0])))
    faults["no_zero_1"] = held_lines(table(conventional=level_frames([0, 1, 0])))
    faults["no_zero_2"] = held_lines(table(common=level_frames([0])))

    # Leave a step or a settled level out of case 0
    faults["no_high"] = held_lines(table(delayed=level_frames([0, 0, 1, -1, -1, 1, -1, 0, 0])))
    faults["no_low"] = held_lines(table(delayed=level_frames([0, 0, 1, 1, -1, 1, 1, 0, 0])))
    faults["no_rise"] = held_lines(table(delayed=level_frames([0, 0, 1, 1, -1, -1, 0, 0])))
    faults["no_fall"] = held_lines(table(delayed=level_frames([0, 0, -1, -1, 1, 1, 0, 0])))
    faults["half_scale"] = held_lines(table(delayed=delayed_frames()[:-1] + [(IFS_NA / 2, 1.6)]))

    # Shift the wrong case or leave case 2 unshifted
    faults["shift_0"] = held_lines(table(shifts=(SHIFT_MV, 0.0, SHIFT_MV)))
    faults["shift_1"] = held_lines(table(shifts=(0.0, -SHIFT_MV, SHIFT_MV)))
    faults["unshifted_2"] = held_lines(table(shifts=(0.0, 0.0, 0.0)))
    faults["two_shifts_2"] = held_lines(rows[:-1] + [rows[-1][:1] + (1.0,) + rows[-1][2:]])
    return faults


FAULTS = [
    ("empty", "does not begin with a scale and the columns case shift_mv frame input held"),
    ("headerless", "does not begin with a scale and the columns"),
    ("unscaled", "does not begin with a scale and the columns"),
    ("swapped_columns", "does not begin with a scale and the columns"),
    ("garbled", "line 5 is not 6 numbers"),
    ("truncated", "line 7 is not 6 numbers"),
    ("nan", "line 9 holds a value that is not finite"),
    ("infinite", "line 9 holds a value that is not finite"),
    ("unknown_case", "line 20 names case 3, which is not 0, 1 or 2"),
    ("fractional_case", "line 20 names case 0.5, which is not 0, 1 or 2"),
    ("no_case_0", "misses case 0"),
    ("no_case_1", "misses case 1"),
    ("no_case_2", "misses case 2"),
    ("late_start", "lists frame 1 of case 0 where frame 0 belongs"),
    ("swapped_frames", "lists frame 1 of case 2 where frame 0 belongs"),
    ("repeated_frame", "lists frame 0 of case 1 where frame 1 belongs"),
    ("fractional_frame", "lists frame 2.5 of case 0 where frame 3 belongs"),
    ("no_zero_0", "case 0 has no frame at 0 after a frame at 0"),
    ("no_zero_1", "case 1 has no frame at 0 after a frame at 0"),
    ("no_zero_2", "case 2 has no frame at 0 after a frame at 0"),
    ("no_high", "case 0 has no frame at +ifs after a frame at +ifs"),
    ("no_low", "case 0 has no frame at -ifs after a frame at -ifs"),
    ("no_rise", "case 0 has no frame at +ifs after a frame at -ifs"),
    ("no_fall", "case 0 has no frame at -ifs after a frame at +ifs"),
    ("half_scale", "case 0 samples 5.000000e-07 A at frame 11, which is not 0 or 1.000000e-06 A of either sign"),
    ("shift_0", "case 0 has shift_mv 2 at frame 0, but only case 2 is shifted"),
    ("shift_1", "case 1 has shift_mv -2 at frame 0, but only case 2 is shifted"),
    ("unshifted_2", "case 2 has shift_mv 0 at frame 0"),
    ("two_shifts_2", "case 2 has more than one shift_mv, 1 and 2"),
]


@pytest.mark.parametrize("name, reason", FAULTS)
def test_bad_file_fails(name, reason, tmp_path, capsys):
    path = tmp_path / f"{name}.txt"
    path.write_text("".join(fault_lines()[name]))
    check_fails(path, reason, capsys)


def test_every_fault_is_tested():
    # Keep the fault files and the parametrized reasons in step
    names = [name for name, _reason in FAULTS]
    print(f"{len(names)} faults tested")
    assert sorted(names) == sorted(fault_lines())


def test_missing_file_fails(tmp_path, capsys):
    check_fails(tmp_path / HELD_FILE, "no held file at", capsys)


def test_run_folder_is_default(tmp_path, monkeypatch, capsys):
    write_held(tmp_path, held_lines(table()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert main([]) == 0
    assert capsys.readouterr().out.splitlines() == PRINTED


def test_no_file_named_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "give a held file or set SIGNOFF_DIR" in captured.err
