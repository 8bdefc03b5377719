"""Sample-and-hold budget table tests"""

import csv
import math
import re

import pytest

from pilaster import tech
from pilaster.blocks.sicell import device, sizes
from pilaster.char import budget
from pilaster.char.budget import (
    CORNERS,
    GATE_TERMS,
    HEADER,
    NOMINAL,
    UNITS,
    BudgetError,
    budget_rows,
    deck,
    format_table,
    gate_capacitance,
    label,
    main,
    point_figures,
    point_rows,
    read_values,
    worst,
    write_csv,
)
from pilaster.spice.run import run

# Plausible range of each figure at tt 27 C, in the units of the table
RANGES = {
    "supply_current_zero": (50, 150),
    "gm_mm_minus_ifs": (100, 1000),
    "gm_mm_zero": (100, 1000),
    "c_g_minus_ifs": (0.1, 2),
    "settling_minus_ifs": (1, 100),
    "g_plus_ifs": (0.3, 1.2),
    "s2_ron_plus_ifs": (0.1, 100),
    "ota_gain_zero": (30, math.inf),
    "d_headroom_plus_ifs": (0, 0.4),
    "y_headroom_plus_ifs": (0, 0.4),
    "tail_headroom_zero": (0, 1.8),
    "tail_vdsat_zero": (0.02, 0.6),
}


@pytest.fixture(scope="module")
def nominal_run(tmp_path_factory):
    """Return the sizes and the ngspice log of the budget deck at tt 27 C."""
    table = sizes()
    print("run the budget deck at tt 27 C")
    text = run(deck(NOMINAL, table), tmp_path_factory.mktemp("budget"), name="budget")
    print("ngspice finished")
    return table, text


def printed_table(text):
    """Return the printed rows by name as corner, value and unit, checking the column names."""
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    assert lines[0].split() == list(HEADER)
    rows = {}
    for line in lines[1:]:
        match = re.fullmatch(r"(\w+)\s+(\S+ -?\d+ C)\s+(\S+) (\S+)", line)
        assert match, f"row {line!r} is not name, corner, value and unit"
        rows[match.group(1)] = (match.group(2), float(match.group(3)), match.group(4))
    return rows


def test_nominal_figures_are_plausible(nominal_run):
    table, text = nominal_run
    figures = point_figures(read_values(text, NOMINAL, table))
    assert list(figures) == list(UNITS)

    # Check each figure against its range
    for name, value in figures.items():
        low, high = RANGES[name]
        print(f"{name} = {value:.5g} {UNITS[name]}, range {low:g} to {high:g}")
        assert math.isfinite(value)
        assert low < value < high, f"{name} {value:g} {UNITS[name]} lies outside {low:g} to {high:g}"


def test_printed_settling_matches_hand_formula(nominal_run):
    table, text = nominal_run
    figures = point_figures(read_values(text, NOMINAL, table))
    rows = printed_table(format_table(point_rows(NOMINAL, figures), table))

    # Work 2 ln(400) C_G / gm from the printed pF and uS
    corner, capacitance, capacitance_unit = rows["c_g_minus_ifs"]
    _corner, transconductance, transconductance_unit = rows["gm_mm_minus_ifs"]
    assert (corner, capacitance_unit, transconductance_unit) == ("tt 27 C", "pF", "uS")
    hand = 2 * math.log(400) * capacitance * 1e-12 / (transconductance * 1e-6) * 1e9
    printed = rows["settling_minus_ifs"][1]
    print(f"settling {printed} ns printed, {hand:.5g} ns by hand from {capacitance} pF and {transconductance} uS")
    assert rows["settling_minus_ifs"][2] == "ns"
    assert printed == pytest.approx(hand, rel=2e-4)


def test_gate_capacitance_matches_ac_measurement(nominal_run, tmp_path):
    table, text = nominal_run
    values = read_values(text, NOMINAL, table)
    memory = device(table, "memory", "nfet_01v8")
    switch = device(table, "s2", "nfet_01v8")
    dummy = device(table, "s2_dummy", "nfet_01v8")

    # Hold copies of Mm, Mo, S2 and S2D at the cell's voltages at -ifs and drive G alone
    voltage = lambda node: repr(values[f"minus_v_{node}"])
    lines = [
        "* C_G of the devices at G by AC",
        f".lib {tech.model_library()} tt",
        ".temp 27",
        f"vg g 0 dc {voltage('g')} ac 1",
        f"vd d 0 {voltage('d')}",
        f"vy y 0 {voltage('y')}",
        f"vo o 0 {voltage('o')}",
        "vphi phi 0 1.8",
        memory.netlist_line("MM", "d", "g", "0", "0"),
        memory.netlist_line("MO", "y", "g", "0", "0"),
        switch.netlist_line("S2", "g", "phi", "o", "0"),
        dummy.netlist_line("S2D", "g", "0", "g", "0"),
    ]
    lines += [
        ".control",
        "set numdgt=12",
        "ac lin 1 1meg 1meg",
        "let measured = -imag(i(vg)) / (2 * pi * 1e6)",
        "print measured",
        ".endc",
        ".end",
    ]
    print("run the devices at G in AC at tt 27 C")
    log = run("\n".join(lines) + "\n", tmp_path, name="gate")
    match = re.search(r"^measured = (\S+)$", log, re.M)
    assert match, "the AC log lacks the measured capacitance"

    # Compare the measured capacitance with the sum of the table
    measured = float(match.group(1))
    summed = gate_capacitance(values, "minus")
    print(f"C_G {summed * 1e15:.2f} fF summed, {measured * 1e15:.2f} fF by AC")
    assert summed == pytest.approx(measured, rel=0.02)

    # Check the copies stand for every device summed
    assert sorted(GATE_TERMS) == ["mm", "mo", "s2", "s2d"]


def garbled(text, key, value):
    """Return the log with the printed value of one reading replaced, or its line dropped if value is None."""
    line = re.search(rf"^{key} = \S+\n", text, re.M)
    assert line, f"the log lacks {key}"
    replacement = "" if value is None else f"{key} = {value}\n"
    return text[:line.start()] + replacement + text[line.end():]


@pytest.mark.parametrize(
    "key, value, reason",
    [
        ("minus_mm_gm", None, "tt 27 C: the ngspice log lacks minus_mm_gm"),
        ("plus_v_d", "", "tt 27 C: the ngspice log lacks plus_v_d"),
        ("zero_s2d_capbs", "5.05O9e-16", "tt 27 C: zero_s2d_capbs reads 5.05O9e-16, which is not a number"),
        ("plus_mo_vdsat", "nan", "tt 27 C: plus_mo_vdsat reads nan, which is not finite"),
        ("zero_mp_gm", "-inf", "tt 27 C: zero_mp_gm reads -inf, which is not finite"),
    ],
)
def test_garbled_log_fails(nominal_run, key, value, reason):
    table, text = nominal_run

    with pytest.raises(BudgetError, match=re.escape(reason)):
        read_values(garbled(text, key, value), NOMINAL, table)
    print(f"{key} garbled fails with {reason}")


def test_truncated_log_fails(nominal_run):
    table, text = nominal_run

    # Cut the log where the -ifs state begins
    with pytest.raises(BudgetError, match="lacks minus_supply"):
        read_values(text[:text.index("minus_supply = ")], NOMINAL, table)
    print("log cut before -ifs fails")


@pytest.mark.parametrize(
    "key, value, reads",
    [
        ("zero_mk_gds", "0", False),
        ("zero_mk_gds", "-1e-12", False),
        ("zero_mk_gds", "1e-15", True),
        ("minus_mm_gm", "0", False),
        ("minus_mm_gm", "1e-15", True),
        ("plus_s2_gds", "-1e-15", False),
        ("plus_s2_gds", "1e-15", True),
    ],
)
def test_divisors_must_be_positive(nominal_run, key, value, reads):
    table, text = nominal_run
    text = garbled(text, key, value)

    # Read a value just above zero and refuse zero and below
    if reads:
        assert read_values(text, NOMINAL, table)[key] == float(value)
    else:
        with pytest.raises(BudgetError, match=re.escape(f"{key} reads {value}, which is not positive")):
            read_values(text, NOMINAL, table)
    print(f"{key} = {value} {'reads' if reads else 'fails'}")


def test_main_fails_on_garbled_output(nominal_run, tmp_path, monkeypatch, capsys):
    # Give every point the tt 27 C log with one value missing
    text = garbled(nominal_run[1], "minus_mm_gm", None)
    monkeypatch.setattr(budget, "run", lambda deck, folder, name: text)

    assert main(["--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.err == "budget: tt 27 C: the ngspice log lacks minus_mm_gm\n"
    assert "name" not in captured.out
    assert not (tmp_path / "budget.csv").exists()
    print(f"main fails with {captured.err.strip()}")


def test_main_fails_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    # Ask the kit's model library for a corner that it lacks
    monkeypatch.setattr(budget, "POINTS", [("nokit", 27)])

    assert main(["--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("budget: ")
    assert "section definition nokit not found" in captured.err
    assert "name" not in captured.out
    assert not (tmp_path / "budget.csv").exists()
    print(f"main fails with {captured.err.strip()}")


def test_main_fails_without_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    assert main([]) == 1
    captured = capsys.readouterr()
    assert captured.err == f"budget: no kit sky130A under {tmp_path}\n"
    print(f"main fails with {captured.err.strip()}")


def spread_figures(first, second):
    """Return figures of every point, each figure 1 except at ss -40 C and ff 125 C."""
    figures = {point: dict.fromkeys(UNITS, 1.0) for point in [NOMINAL] + CORNERS}
    for name in UNITS:
        figures[("ss", -40)][name] = first
        figures[("ff", 125)][name] = second
    return figures


@pytest.mark.parametrize(
    "first, second, pick, corner, value",
    [
        (2.0, 3.0, max, ("ff", 125), 3.0),
        (3.0, 2.0, max, ("ss", -40), 3.0),
        (0.5, 0.25, min, ("ff", 125), 0.25),
        (0.25, 0.5, min, ("ss", -40), 0.25),
    ],
)
def test_worst_corner_is_picked(first, second, pick, corner, value):
    figures = spread_figures(first, second)

    assert worst(figures, "settling_minus_ifs", pick) == (corner, value)
    print(f"{first} at ss -40 C and {second} at ff 125 C, {pick.__name__} picks {value} at {label(corner)}")


def test_rows_take_their_corners():
    # Give each point its own value of every figure
    points = [NOMINAL] + CORNERS
    figures = {point: dict.fromkeys(UNITS, float(number)) for number, point in enumerate(points, start=1)}
    rows = {name: (corner, value) for name, corner, value, _unit in budget_rows(figures)}

    assert rows["supply_current_zero"] == ("tt 27 C", 1.0)
    assert rows["supply_current_zero_largest"] == ("ff 125 C", 7.0)
    assert rows["gm_mm_minus_ifs_smallest"] == ("tt -40 C", 2.0)
    assert rows["s2_ron_plus_ifs"] == ("ss -40 C", 4.0)
    assert rows["d_headroom_plus_ifs"] == ("ss 125 C", 5.0)
    assert rows["tail_vdsat_zero"] == ("ss -40 C", 4.0)
    print(f"{len(rows)} rows take their corners")


def test_csv_holds_the_printed_rows(tmp_path):
    figures = {point: dict.fromkeys(UNITS, 0.123456789) for point in [NOMINAL] + CORNERS}
    rows = budget_rows(figures)
    path = tmp_path / "out" / "budget.csv"

    write_csv(rows, path)
    with open(path, newline="") as handle:
        written = list(csv.reader(handle))
    assert written[0] == list(HEADER)
    assert written[1:] == [[name, corner, "0.12346", unit] for name, corner, _value, unit in rows]
    printed = printed_table(format_table(rows))
    assert [row[0] for row in written[1:]] == list(printed)
    print(f"{len(rows)} rows written to {path.name}")
