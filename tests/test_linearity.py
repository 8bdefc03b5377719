"""Ladder INL and DNL tests"""

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from pilaster.char.linearity import (
    CURRENTS_FILE,
    HEADER,
    LinearityError,
    check_input_current,
    dnl,
    inl,
    lsb,
    main,
    read_currents,
    worst,
)

CASES = Path(__file__).parent / "cases" / "linearity"
WORDS = 64
INPUT_CURRENT = 10e-6
UNIT = INPUT_CURRENT / WORDS
LIMIT = 0.5


def ladder_with_inl(errors):
    """Return SUM currents whose INL is the given error, in LSB, at each word."""
    # Leave words 0 and 63 on the line so that one LSB stays one unit
    offsets = np.zeros(WORDS)
    for word, error in errors.items():
        offsets[word] = error
    return (np.arange(WORDS) + offsets) * UNIT


def ladder_with_dnl(errors):
    """Return SUM currents whose DNL is the given error, in LSB, at each word."""
    # Give errors that add up to zero so that one LSB stays one unit
    steps = np.ones(WORDS - 1)
    for word, error in errors.items():
        steps[word - 1] += error
    return np.concatenate([[0.0], np.cumsum(steps)]) * UNIT


def test_ideal_ladder_reads_zero():
    currents = np.arange(WORDS) * UNIT

    assert lsb(currents) == pytest.approx(UNIT, rel=1e-12)
    assert worst(inl(currents)) == pytest.approx(0.0, abs=1e-12)
    assert worst(dnl(currents)) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("peak", [0.51, 0.49])
def test_inl_either_side_of_limit(peak):
    # Bend the line into a triangle that peaks at word 30
    words = np.arange(WORDS)
    shape = np.where(words <= 30, words / 30, (63 - words) / 33)
    currents = ladder_with_inl(dict(enumerate(peak * shape)))

    # Check the INL lands on the side of the limit that the peak is on
    figure = worst(inl(currents))
    print(f"INL peak {peak} LSB reads {figure:.6f} LSB")
    assert figure == pytest.approx(peak, abs=1e-9)
    assert (figure > LIMIT) == (peak > LIMIT)
    assert worst(dnl(currents)) < 0.05


@pytest.mark.parametrize("step", [0.51, 0.49])
def test_dnl_either_side_of_limit(step):
    # Narrow one code at word 21 and widen its neighbours
    currents = ladder_with_dnl({20: step / 2, 21: -step, 22: step / 2})

    # Check the DNL lands on the side of the limit that the step is on
    figure = worst(dnl(currents))
    print(f"DNL step {step} LSB reads {figure:.6f} LSB")
    assert figure == pytest.approx(step, abs=1e-9)
    assert (figure > LIMIT) == (step > LIMIT)
    assert worst(inl(currents)) == pytest.approx(step / 2, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.4, -0.3), (-0.3, 0.4), (-0.4, 0.3), (0.3, -0.4)])
def test_worst_inl_is_largest_magnitude(first, second):
    currents = ladder_with_inl({10: first, 40: second})

    assert worst(inl(currents)) == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.4, -0.3), (-0.3, 0.4), (-0.4, 0.3), (0.3, -0.4)])
def test_worst_dnl_is_largest_magnitude(first, second):
    currents = ladder_with_dnl({10: first, 30: second, 50: -(first + second)})

    assert worst(dnl(currents)) == pytest.approx(0.4, abs=1e-9)


# Paper solution of a ladder whose MSB switch to SUM has conductance (1 + d) g
#
# All other switch units and the termination have conductance g, and a series
# element is two units in parallel, 2g. SUM and DUM sit at the same potential,
# so below every node the rest of the ladder has conductance g, and an ideal
# node splits its current in half.
#
# At IN the MSB branch takes (1 + d) / (2 + d) of the input I when B5 is on,
# and 1/2 when it is off. The lower bits divide the rest, 1 / (2 + d) or 1/2
# of I, as in the ideal ladder. With w the word
#     I(w) = I w / 64                         for w from 0 to 31
#     I(w) = I (w + 32 d) / (32 (2 + d))      for w from 32 to 63
#
# The endpoint fit, with D = 63 + 32 d, gives
#     LSB = (I(63) - I(0)) / 63 = I D / (2016 (2 + d))
#     INL(w) = -w d / (2 D)                   for w from 0 to 31
#     INL(w) = 32 d (63 - w) / D              for w from 32 to 63
#
# At the major carry I(32) - I(31) = I (2 + 33 d) / (64 (2 + d)), so
#     DNL(w) = -d / (2 D)                     for w from 1 to 31
#     DNL(32) = 2015 d / (2 D)
#     DNL(w) = -32 d / D                      for w from 33 to 63
#
# For d = 0.02 the worst INL is 992 d / D = 0.3117536 LSB at word 32, and the
# worst DNL is 2015 d / (2 D) = 0.3166248 LSB at the major carry.
MISMATCH = 0.02


# Paper solution of the seven-bit ladder with the same MSB switch
#
# The split at IN is the same with 128 words, and D = 127 + 64 d
#     I(w) = I w / 128 for w from 0 to 63, because the lower bits divide I / 2 as in the ideal ladder
#     I(w) = I ((1 + d) + (w - 64) / 64) / (2 + d) = I (w + 64 d) / (64 (2 + d)) for w from 64 to 127
#     LSB = (I(127) - I(0)) / 127 = I (127 + 64 d) / (127 * 64 (2 + d)) = I D / (8128 (2 + d))
#     INL(w) = I(w) / LSB - w = 127 (2 + d) w / (2 D) - w = -w d / (2 D) for w from 0 to 63
#     INL(w) = I(w) / LSB - w = 127 (w + 64 d) / D - w = 64 d (127 - w) / D for w from 64 to 127
#     DNL(w) = (I / 128) / LSB - 1 = 127 (2 + d) / (2 D) - 1 = -d / (2 D) for w from 1 to 63
#     DNL(64) = (I(64) - I(63)) / LSB - 1 = 127 (2 + 65 d) / (2 D) - 1 = 8127 d / (2 D), as I(64) - I(63) = I (2 + 65 d) / (128 (2 + d))
#     DNL(w) = (I / (64 (2 + d))) / LSB - 1 = 127 / D - 1 = -64 d / D for w from 65 to 127
#     worst INL = INL(64) = 64 * 63 d / D = 4032 d / D, because INL(63) = -63 d / (2 D) is smaller
#     worst DNL = DNL(64) = 8127 d / (2 D), because 64 d / D is smaller
#
# For d = 0.02 the worst INL is 0.6286249 LSB and the worst DNL is 0.6335360 LSB, both at word 64.
SEVEN_BIT_WORDS = 128


def paper_currents(mismatch, count=WORDS):
    """Return the paper solution of the SUM currents of a ladder of count words."""
    # Put half the words in place of 32, which gives the six-bit and the seven-bit forms
    half = count // 2
    words = np.arange(count)
    upper = INPUT_CURRENT * (words + half * mismatch) / (half * (2 + mismatch))
    return np.where(words < half, INPUT_CURRENT * words / count, upper)


def paper_inl(mismatch, count=WORDS):
    """Return the paper solution of the INL."""
    half = count // 2
    words = np.arange(count)
    scale = count - 1 + half * mismatch
    upper = half * mismatch * (count - 1 - words) / scale
    return np.where(words < half, -words * mismatch / (2 * scale), upper)


def paper_dnl(mismatch, count=WORDS):
    """Return the paper solution of the DNL of words 1 to the last."""
    # Write the carry term as (2 half + 1) (half - 1), which is 2015 for six bits and 8127 for seven
    half = count // 2
    words = np.arange(1, count)
    scale = count - 1 + half * mismatch
    errors = np.where(words < half, -mismatch / (2 * scale), -half * mismatch / scale)
    errors[words == half] = (2 * half + 1) * (half - 1) * mismatch / (2 * scale)
    return errors


def solved_current(word, mismatch, bits=6):
    """Return the SUM current of one word from a nodal solve of the ladder."""
    # Number each node by its bit, so that the top node is IN and node 0 the termination
    msb = bits - 1
    switch = np.ones(bits)
    if word >> msb & 1:
        switch[msb] = 1 + mismatch
    conductance = np.diag(switch)
    conductance[0, 0] += 1.0

    # Join neighbouring nodes through the series elements
    for bit in range(1, bits):
        conductance[bit, bit] += 2.0
        conductance[bit - 1, bit - 1] += 2.0
        conductance[bit, bit - 1] -= 2.0
        conductance[bit - 1, bit] -= 2.0

    # Feed IN and add the branches that are on
    feed = np.zeros(bits)
    feed[msb] = INPUT_CURRENT
    voltage = np.linalg.solve(conductance, feed)
    return sum(switch[bit] * voltage[bit] for bit in range(bits) if word >> bit & 1)


@pytest.mark.parametrize("bits", [6, 7])
def test_paper_solution_matches_nodal_solve(bits):
    count = 2 ** bits
    currents = paper_currents(MISMATCH, count)
    solved = np.array([solved_current(word, MISMATCH, bits) for word in range(count)])
    print(f"{bits} bits, paper solution of {count} words against the nodal solve")

    assert currents == pytest.approx(solved, rel=1e-12, abs=1e-20)


# Closed forms of each ladder: word count, worst INL and carry DNL numerators, their values at d = 0.02
PAPER_FIGURES = [
    (WORDS, 992, 2015, 0.3117536, 0.3166248),
    (SEVEN_BIT_WORDS, 4032, 8127, 0.6286249, 0.6335360),
]


@pytest.mark.parametrize("count, inl_term, dnl_term, inl_value, dnl_value", PAPER_FIGURES, ids=["6_bits", "7_bits"])
def test_msb_unit_error_matches_paper(count, inl_term, dnl_term, inl_value, dnl_value):
    currents = paper_currents(MISMATCH, count)
    half = count // 2

    # Compare every word, with its sign
    assert inl(currents) == pytest.approx(paper_inl(MISMATCH, count), abs=1e-9)
    assert dnl(currents) == pytest.approx(paper_dnl(MISMATCH, count), abs=1e-9)

    # Compare the figures with the numbers worked on paper
    scale = count - 1 + half * MISMATCH
    figures = worst(inl(currents)), worst(dnl(currents))
    print(f"{count} words, MSB switch {MISMATCH:.0%} stronger reads INL {figures[0]:.7f} and DNL {figures[1]:.7f} LSB")
    assert figures[0] == pytest.approx(inl_term * MISMATCH / scale, abs=1e-9)
    assert figures[0] == pytest.approx(inl_value, abs=1e-7)
    assert figures[1] == pytest.approx(dnl_term * MISMATCH / (2 * scale), abs=1e-9)
    assert figures[1] == pytest.approx(dnl_value, abs=1e-7)
    assert abs(inl(currents)[half]) == pytest.approx(figures[0], abs=1e-12)
    assert dnl(currents)[half - 1] == pytest.approx(figures[1], abs=1e-12)


def test_offset_leaves_errors_alone():
    # Shift every word by leakage that reaches SUM at word 0 too
    currents = paper_currents(MISMATCH) + 3e-9

    assert inl(currents) == pytest.approx(paper_inl(MISMATCH), abs=1e-9)
    assert dnl(currents) == pytest.approx(paper_dnl(MISMATCH), abs=1e-9)


@pytest.mark.parametrize(
    "currents",
    [
        np.zeros(WORDS),
        np.arange(WORDS)[::-1] * UNIT,
        np.append(np.arange(WORDS - 1) * UNIT, np.nan),
        np.array([UNIT]),
    ],
    ids=["flat", "falling", "nonfinite", "one_word"],
)
def test_bad_currents_fail(currents):
    with pytest.raises(LinearityError):
        inl(currents)
    with pytest.raises(LinearityError):
        dnl(currents)
    with pytest.raises(LinearityError):
        lsb(currents)


def test_input_current_checked():
    currents = np.arange(WORDS) * UNIT

    check_input_current(currents, np.full(WORDS, INPUT_CURRENT))
    with pytest.raises(LinearityError, match="zero or negative"):
        check_input_current(currents, np.zeros(WORDS))
    with pytest.raises(LinearityError, match="word 33 exceeds"):
        check_input_current(currents, np.full(WORDS, 32.5 * UNIT))


# Write every case file from this test, because the bench's file format has no
# room for a note. Run python3 tests/test_linearity.py to write them again.
def currents_row(fields):
    """Return one row in the layout that ngspice wrdata writes."""
    return "".join(field if isinstance(field, str) else f"{field: .15e} " for field in fields) + "\n"


def currents_lines(currents):
    """Return the lines of a currents file of SUM currents in word order."""
    lines = ["".join(f" {name:<22}" for name in HEADER) + "\n"]
    lines += [currents_row((word, current, INPUT_CURRENT)) for word, current in enumerate(currents)]
    return lines


def case_texts():
    """Return the text of every case file, by name."""
    ideal = currents_lines(np.arange(WORDS) * UNIT)
    cases = {"ideal.txt": ideal}

    # Break one thing in a copy of the ideal file
    cases["headerless.txt"] = ideal[1:]
    cases["empty.txt"] = []
    cases["short.txt"] = ideal[:-1]
    cases["long.txt"] = ideal + [currents_row((WORDS, WORDS * UNIT, INPUT_CURRENT))]
    cases["gap.txt"] = ideal[:-1] + [currents_row((WORDS, (WORDS - 1) * UNIT, INPUT_CURRENT))]
    cases["fractional.txt"] = ideal[:13] + [currents_row((12.5, 12 * UNIT, INPUT_CURRENT))] + ideal[14:]
    cases["negative.txt"] = ideal[:1] + [currents_row((-1.0, 0.0, INPUT_CURRENT))] + ideal[2:]
    cases["repeated.txt"] = ideal[:42] + [ideal[41]] + ideal[43:]
    garbled = ideal[21].replace("3.125000000000000e-06", "3.125OOOOOOOOOOOOe-06")
    cases["garbled.txt"] = ideal[:21] + [garbled] + ideal[22:]
    cases["truncated.txt"] = ideal[:34] + [ideal[34][:31] + "\n"] + ideal[35:]
    cases["nonfinite.txt"] = ideal[:11] + [currents_row((10.0, " nan ", INPUT_CURRENT))] + ideal[12:]

    # Add the seven-bit ladders
    cases["ideal128.txt"] = currents_lines(np.arange(SEVEN_BIT_WORDS) * INPUT_CURRENT / SEVEN_BIT_WORDS)
    cases["msb128.txt"] = currents_lines(paper_currents(MISMATCH, SEVEN_BIT_WORDS))
    return {name: "".join(lines) for name, lines in cases.items()}


def write_cases():
    """Write every case file into the case folder."""
    for name, text in case_texts().items():
        print(f"write {CASES / name}")
        (CASES / name).write_text(text)


def test_case_files_match_their_writer():
    expected = case_texts()

    # Compare the folder and every file with what this test writes
    assert sorted(path.name for path in CASES.iterdir()) == sorted(expected)
    for name, text in expected.items():
        print(f"compare {name}")
        assert (CASES / name).read_text() == text, f"{name} differs, run python3 tests/test_linearity.py"


@pytest.mark.parametrize("name, count", [("ideal.txt", WORDS), ("ideal128.txt", SEVEN_BIT_WORDS)])
def test_ideal_file_prints_zero(name, count, capsys):
    currents, input_currents = read_currents(CASES / name)
    assert currents == pytest.approx(np.arange(count) * INPUT_CURRENT / count, rel=1e-12, abs=1e-20)
    assert input_currents == pytest.approx(np.full(count, INPUT_CURRENT))

    assert main([str(CASES / name)]) == 0
    assert capsys.readouterr().out.splitlines() == ["inl_lsb = 0.000000", "dnl_lsb = 0.000000"]
    print(f"{name} reads {count} words with no error")


def test_seven_bit_file_matches_paper(capsys):
    currents, _input_currents = read_currents(CASES / "msb128.txt")
    assert currents == pytest.approx(paper_currents(MISMATCH, SEVEN_BIT_WORDS), rel=1e-14, abs=1e-20)

    # Compare the printed figures with the numbers worked on paper
    assert main([str(CASES / "msb128.txt")]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert printed.splitlines() == ["inl_lsb = 0.628625", "dnl_lsb = 0.633536"]
    scale = 127 + 64 * MISMATCH
    assert worst(inl(currents)) == pytest.approx(4032 * MISMATCH / scale, abs=1e-9)
    assert worst(dnl(currents)) == pytest.approx(8127 * MISMATCH / (2 * scale), abs=1e-9)


@pytest.mark.parametrize(
    "count, reads",
    [(0, False), (2, False), (3, False), (4, True), (5, False), (63, False), (64, True), (65, False),
     (127, False), (128, True), (129, False), (256, True)],
)
def test_word_count_limits(count, reads, tmp_path, capsys):
    path = tmp_path / CURRENTS_FILE
    path.write_text("".join(currents_lines(np.arange(count) * INPUT_CURRENT / max(count, 1))))

    # Read a power of two of at least 4 and refuse any other count
    if reads:
        currents, _input_currents = read_currents(path)
        assert currents.size == count
        assert main([str(path)]) == 0
        captured = capsys.readouterr()
        assert captured.out.splitlines() == ["inl_lsb = 0.000000", "dnl_lsb = 0.000000"]
    else:
        reason = f"holds {count} words, not a power of two of at least 4"
        with pytest.raises(LinearityError, match=reason):
            read_currents(path)
        assert main([str(path)]) == 1
        captured = capsys.readouterr()
        assert captured.out == ""
        assert reason in captured.err
    print(f"{count} words {'read' if reads else 'refused'}")


def test_run_folder_is_default(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "ideal.txt", tmp_path / CURRENTS_FILE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert main([]) == 0
    assert capsys.readouterr().out.splitlines() == ["inl_lsb = 0.000000", "dnl_lsb = 0.000000"]


def test_no_file_named_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert main([]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize(
    "name, reason",
    [
        ("missing.txt", "no currents file"),
        ("short.txt", "holds 63 words, not a power of two of at least 4"),
        ("long.txt", "holds 65 words, not a power of two of at least 4"),
        ("gap.txt", "holds 64 words but misses words [63] of 0 to 63"),
        ("fractional.txt", "line 14 names word 12.5, which is not a whole number of at least 0"),
        ("negative.txt", "line 2 names word -1, which is not a whole number of at least 0"),
        ("repeated.txt", "repeats word 40"),
        ("garbled.txt", "line 22 is not three numbers"),
        ("truncated.txt", "line 35 is not three numbers"),
        ("nonfinite.txt", "line 12 holds a value that is not finite"),
        ("headerless.txt", "does not begin with the columns"),
        ("empty.txt", "does not begin with the columns"),
    ],
)
def test_bad_file_fails(name, reason, capsys):
    with pytest.raises(LinearityError, match=re.escape(reason)):
        read_currents(CASES / name)

    # Exit non-zero and print no figure
    assert main([str(CASES / name)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert reason in captured.err
    assert "=" not in captured.err
    print(f"{name} fails with {captured.err.strip()}")


if __name__ == "__main__":
    write_cases()
