"""Ladder INL and DNL tests"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from pilaster.char.linearity import (
    CURRENTS_FILE,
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


def paper_currents(mismatch):
    """Return the paper solution of the SUM currents."""
    words = np.arange(WORDS)
    upper = INPUT_CURRENT * (words + 32 * mismatch) / (32 * (2 + mismatch))
    return np.where(words < 32, INPUT_CURRENT * words / 64, upper)


def paper_inl(mismatch):
    """Return the paper solution of the INL."""
    words = np.arange(WORDS)
    scale = 63 + 32 * mismatch
    upper = 32 * mismatch * (63 - words) / scale
    return np.where(words < 32, -words * mismatch / (2 * scale), upper)


def paper_dnl(mismatch):
    """Return the paper solution of the DNL of words 1 to 63."""
    words = np.arange(1, WORDS)
    scale = 63 + 32 * mismatch
    errors = np.where(words < 32, -mismatch / (2 * scale), -32 * mismatch / scale)
    errors[words == 32] = 2015 * mismatch / (2 * scale)
    return errors


def solved_current(word, mismatch):
    """Return the SUM current of one word from a nodal solve of the ladder."""
    # Number each node by its bit, so that node 5 is IN and node 0 the termination
    switch = np.ones(6)
    if word >> 5 & 1:
        switch[5] = 1 + mismatch
    conductance = np.diag(switch)
    conductance[0, 0] += 1.0

    # Join neighbouring nodes through the series elements
    for bit in range(1, 6):
        conductance[bit, bit] += 2.0
        conductance[bit - 1, bit - 1] += 2.0
        conductance[bit, bit - 1] -= 2.0
        conductance[bit - 1, bit] -= 2.0

    # Feed IN and add the branches that are on
    feed = np.zeros(6)
    feed[5] = INPUT_CURRENT
    voltage = np.linalg.solve(conductance, feed)
    return sum(switch[bit] * voltage[bit] for bit in range(6) if word >> bit & 1)


def test_paper_solution_matches_nodal_solve():
    currents = paper_currents(MISMATCH)
    solved = np.array([solved_current(word, MISMATCH) for word in range(WORDS)])

    assert currents == pytest.approx(solved, rel=1e-12, abs=1e-20)


def test_msb_unit_error_matches_paper():
    currents = paper_currents(MISMATCH)

    # Compare every word, with its sign
    assert inl(currents) == pytest.approx(paper_inl(MISMATCH), abs=1e-9)
    assert dnl(currents) == pytest.approx(paper_dnl(MISMATCH), abs=1e-9)

    # Compare the figures with the numbers worked on paper
    scale = 63 + 32 * MISMATCH
    figures = worst(inl(currents)), worst(dnl(currents))
    print(f"MSB switch {MISMATCH:.0%} stronger reads INL {figures[0]:.7f} and DNL {figures[1]:.7f} LSB")
    assert figures[0] == pytest.approx(992 * MISMATCH / scale, abs=1e-9)
    assert figures[0] == pytest.approx(0.3117536, abs=1e-7)
    assert figures[1] == pytest.approx(2015 * MISMATCH / (2 * scale), abs=1e-9)
    assert figures[1] == pytest.approx(0.3166248, abs=1e-7)
    assert dnl(currents)[31] == pytest.approx(figures[1], abs=1e-12)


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


def test_ideal_file_prints_zero(capsys):
    currents, input_currents = read_currents(CASES / "ideal.txt")
    assert currents == pytest.approx(np.arange(WORDS) * UNIT, rel=1e-12, abs=1e-20)
    assert input_currents == pytest.approx(np.full(WORDS, INPUT_CURRENT))

    assert main([str(CASES / "ideal.txt")]) == 0
    assert capsys.readouterr().out.splitlines() == ["inl_lsb = 0.000000", "dnl_lsb = 0.000000"]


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
        ("short.txt", "holds 63 words"),
        ("long.txt", "line 66 names no word"),
        ("fractional.txt", "line 14 names no word"),
        ("repeated.txt", "repeats word 40"),
        ("garbled.txt", "line 22 is not three numbers"),
        ("truncated.txt", "line 35 is not three numbers"),
        ("nonfinite.txt", "line 12 holds a value that is not finite"),
        ("headerless.txt", "does not begin with the columns"),
    ],
)
def test_bad_file_fails(name, reason, capsys):
    with pytest.raises(LinearityError, match=reason):
        read_currents(CASES / name)

    # Exit non-zero and print no figure
    assert main([str(CASES / name)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert reason in captured.err
    assert "=" not in captured.err
