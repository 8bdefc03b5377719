"""Coefficient rotation tests"""

import re
from pathlib import Path

import pytest

from pilaster.rotation import TAPS, coefficient, held_word, sampling_tap, schedule

TABLE = Path(__file__).parent / "fixtures" / "rotation_table_i.md"
CYCLES = 7

# Words 3F, 15, 0B and 06 as h1 to h4
WORDS = [0x3F, 0x15, 0x0B, 0x06]


def cells(line, number):
    """Return the stripped cells of one table line, or raise if it is not a table line."""
    if not (line.startswith("|") and line.endswith("|")):
        raise ValueError(f"table line {number} does not begin and end with |")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    """Return the cycle and the coefficient index of every MOCD of each row of Table I.

    A MOCD whose cell has not sampled yet reads None, as its stars.
    """
    lines = Path(path).read_text(encoding="utf-8").splitlines()

    # Check the caption and drop blank lines
    if not lines or not lines[0].startswith("Table I- "):
        raise ValueError(f"{path} does not begin with the caption of Table I")
    table = [(number, line) for number, line in enumerate(lines[1:], start=2) if line.strip()]
    if len(table) < 3:
        raise ValueError(f"{path} holds no header, separator and rows")

    # Find the cycle column and the MOCD columns
    number, line = table[0]
    header = [cell.replace(" ", "") for cell in cells(line, number)]
    if header[0] != "Clockcycles":
        raise ValueError(f"line {number} does not begin with the column Clock cycles")
    columns = {}
    for index, name in enumerate(header):
        match = re.fullmatch(r"MOCD(\d+)", name)
        if match:
            columns[int(match.group(1))] = index
    if sorted(columns) != list(range(1, TAPS + 1)):
        raise ValueError(f"line {number} names the MOCDs {sorted(columns)}, not 1 to {TAPS}")

    # Check the separator
    number, line = table[1]
    if not all(re.fullmatch(r"-+", cell) for cell in cells(line, number)):
        raise ValueError(f"line {number} is not the separator under the header")

    # Parse one row a cycle
    rows = []
    for number, line in table[2:]:
        fields = cells(line, number)
        if len(fields) != len(header):
            raise ValueError(f"line {number} has {len(fields)} cells against {len(header)} columns")
        if not re.fullmatch(r"\d+", fields[0]):
            raise ValueError(f"line {number} cycle {fields[0]!r} is not a whole number")
        entries = []
        for mocd in range(1, TAPS + 1):
            field = fields[columns[mocd]]
            held = re.fullmatch(r"a([1-9])", field)
            if held and int(held.group(1)) <= TAPS:
                entries.append(int(held.group(1)))
            elif re.fullmatch(r"\*+", field):
                entries.append(None)
            else:
                raise ValueError(f"line {number} MOCD{mocd} holds {field!r}, not a1 to a{TAPS} or stars")
        rows.append((int(fields[0]), entries))

    # Check that the cycles run from 1 without a gap
    cycles = [cycle for cycle, _entries in rows]
    if cycles != list(range(1, len(rows) + 1)):
        raise ValueError(f"{path} cycles {cycles} do not run from 1 without a gap")
    return rows


def test_table_i_matches_schedule():
    rows = read_table(TABLE)
    print(f"read {len(rows)} cycles of Table I from {TABLE.name}")

    assert [cycle for cycle, _entries in rows] == list(range(1, CYCLES + 1))
    assert [entries for _cycle, entries in rows] == schedule(CYCLES)


def test_changed_cell_is_caught(tmp_path):
    # Swap a3 and a4 in cycle 6, which still parses
    text = TABLE.read_text(encoding="utf-8")
    changed = text.replace("| a2 | a1 | a4 | a3 |", "| a2 | a1 | a3 | a4 |")
    assert changed != text
    path = tmp_path / "rotation_table_i.md"
    path.write_text(changed, encoding="utf-8")
    rows = [entries for _cycle, entries in read_table(path)]
    print(f"cycle 6 reads {rows[5]}, the schedule {schedule(CYCLES)[5]}")

    assert rows != schedule(CYCLES)


def drop_caption(text):
    return text.split("\n", 1)[1]


def drop_separator(text):
    return "\n".join(line for line in text.split("\n") if not line.startswith("|---")) + "\n"


def cut_last_row(text):
    return text[: text.rindex("| a4 |")] + "\n"


def only_header(text):
    return "\n".join(text.split("\n")[:4]) + "\n"


GARBLES = {
    "empty": lambda text: "",
    "no caption": drop_caption,
    "no separator": drop_separator,
    "no rows": only_header,
    "last row cut short": cut_last_row,
    "MOCD renamed": lambda text: text.replace("| MOCD3 |", "| MOCD5 |"),
    "coefficient a5": lambda text: text.replace("| a3 | a2 | a1 | a4 |", "| a3 | a2 | a5 | a4 |"),
    "coefficient b2": lambda text: text.replace("| a4 | a3 | a2 | a1 |", "| a4 | a3 | b2 | a1 |"),
    "empty cell": lambda text: text.replace("| a1 | ***** | ***** |", "| a1 |  | ***** |"),
    "cycle skipped": lambda text: text.replace("| 5 | ", "| 8 | "),
    "cycle not a number": lambda text: text.replace("| 3 | ", "| three | "),
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_table_is_refused(garble, tmp_path):
    text = TABLE.read_text(encoding="utf-8")
    garbled = GARBLES[garble](text)
    assert garbled != text
    path = tmp_path / "rotation_table_i.md"
    path.write_text(garbled, encoding="utf-8")
    print(f"wrote the table with {garble} to {path}")

    with pytest.raises(ValueError):
        read_table(path)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "rotation_table_i.md")


def test_sampling_cell_holds_a1():
    # Check the first three rotations
    for cycle in range(1, 3 * TAPS + 1):
        tap = sampling_tap(cycle)
        print(f"cycle {cycle} samples into cell {tap}")
        assert tap == (cycle - 1) % TAPS + 1
        assert coefficient(cycle, tap) == 1


def test_bank_sum_is_the_fir():
    # Feed distinct samples so that a wrong weight shows
    samples = [float(2**cycle) for cycle in range(13)]
    held = {}
    for cycle in range(1, len(samples)):
        held[sampling_tap(cycle)] = samples[cycle]

        # Weigh every cell that has sampled by the word its MOCD holds
        total = sum(held_word(WORDS, cycle, mocd) * sample for mocd, sample in held.items())
        direct = sum(WORDS[index] * samples[cycle - index] for index in range(min(TAPS, cycle)))
        print(f"cycle {cycle} SUM {total:g} direct {direct:g}")
        assert total == direct


def test_held_word_follows_coefficient():
    for cycle in range(1, 3 * TAPS + 1):
        for mocd in range(1, min(cycle, TAPS) + 1):
            assert held_word(WORDS, cycle, mocd) == WORDS[coefficient(cycle, mocd) - 1]


def test_held_word_wraps_before_first_sample():
    # MOCD k in cycle 1 holds the word it holds again in cycle 1 + TAPS, h(TAPS + 2 - k)
    words = [held_word(WORDS, 1, mocd) for mocd in range(1, TAPS + 1)]
    print(f"cycle 1 words {words}")

    assert [coefficient(1, mocd) for mocd in range(1, TAPS + 1)] == [1, None, None, None]
    assert words == [0x3F, 0x06, 0x0B, 0x15]
    for cycle in range(1, TAPS):
        for mocd in range(cycle + 1, TAPS + 1):
            assert held_word(WORDS, cycle, mocd) == held_word(WORDS, cycle + TAPS, mocd)


@pytest.mark.parametrize("taps", [1, 2, 3])
def test_other_tap_counts(taps):
    rows = schedule(2 * taps, taps)
    print(f"{taps} taps {rows}")

    assert len(rows) == 2 * taps
    for cycle, entries in enumerate(rows, start=1):
        assert entries[sampling_tap(cycle, taps) - 1] == 1
        if cycle >= taps:
            assert sorted(entries) == list(range(1, taps + 1))


def test_limits_just_inside():
    assert coefficient(1, 1) == 1
    assert coefficient(TAPS, TAPS) == 1
    assert coefficient(1, 1, taps=1) == 1
    assert schedule(1) == [[1, None, None, None]]
    assert sampling_tap(1) == 1
    assert held_word(WORDS, 1, TAPS) == WORDS[1]


REFUSED = {
    "cycle 0": lambda: coefficient(0, 1),
    "cycle -1": lambda: coefficient(-1, 1),
    "cycle 1.5": lambda: coefficient(1.5, 1),
    "MOCD 0": lambda: coefficient(1, 0),
    "MOCD 5": lambda: coefficient(5, TAPS + 1),
    "taps 0": lambda: coefficient(1, 1, taps=0),
    "schedule of 0 cycles": lambda: schedule(0),
    "schedule of taps 0": lambda: schedule(1, taps=0),
    "sampling cycle 0": lambda: sampling_tap(0),
    "sampling taps 0": lambda: sampling_tap(1, taps=0),
    "held word cycle 0": lambda: held_word(WORDS, 0, 1),
    "held word MOCD 0": lambda: held_word(WORDS, 1, 0),
    "held word MOCD 5": lambda: held_word(WORDS, 1, TAPS + 1),
    "held word no words": lambda: held_word([], 1, 1),
    "held word 1.5": lambda: held_word([1.5, 2, 3, 4], 1, 1),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refused(case):
    print(f"calling with {case}")
    with pytest.raises(ValueError):
        REFUSED[case]()
