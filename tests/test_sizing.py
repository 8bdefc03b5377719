"""Sizing search, objective and sizes file"""

import math
import re
import tomllib
from pathlib import Path

import pytest

from pilaster import blocks, sizing
from pilaster.blocks.sicell import parameter_name, sizes
from pilaster.device import Mos

CASES = Path(__file__).parent / "cases" / "sizing"
ROOT = Path(__file__).parent.parent
IFS = 10e-6

# A point whose figures all meet their limits with room to spare
GOOD = {"settling_pct": 0.1, "held_gain_pct": 0.2, "offset_na": -30.0, "phase_margin_deg": 60.0, "supply_ua": 79.0}


def test_committed_space_reads_and_holds_the_committed_sizes():
    space = sizing.read_space()
    print(f"{len(space)} sizes searched")
    sizing.check_space(space, sizes())

    assert "bias_current_ua" in space and "memory.w" in space
    assert sizing.start_values(space, sizes()) is not None


@pytest.mark.parametrize("case, message", [
    ("garbled", "cannot be read"),
    ("no_step", "must give low, high and step"),
    ("not_reached", "does not reach"),
    ("reversed", "0 < low < high"),
    ("text_value", "must hold numbers"),
    ("empty", "is empty"),
    ("missing", "cannot be read"),
])
def test_bad_space_file_fails(case, message):
    print(f"read {case}.toml")
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_space(CASES / f"{case}.toml")


@pytest.mark.parametrize("case, message", [
    ("unknown_size", "have no number mirror.w"),
    ("off_grid", "not a valid size"),
    ("below_minimum", "not a valid size"),
])
def test_space_the_cell_cannot_take_fails(case, message):
    print(f"check {case}.toml")
    space = sizing.read_space(CASES / f"{case}.toml")
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check_space(space, sizes())


def test_space_off_the_committed_sizes_has_no_start():
    space = sizing.read_space(CASES / "small.toml")
    assert sizing.start_values(space, sizes()) is None


def test_apply_changes_only_the_searched_sizes():
    base = sizes()
    table = sizing.apply(base, {"memory.w": 20, "bias_current_ua": 30.5})
    print(f"memory {table['memory']}, bias {table['bias_current_ua']}")

    assert table["memory"]["w"] == 20 and table["bias_current_ua"] == 30.5
    assert base["memory"]["w"] == 24
    for key in base:
        if key not in ("memory", "bias_current_ua"):
            assert table[key] == base[key]
    assert {name: value for name, value in table["memory"].items() if name != "w"} == \
        {name: value for name, value in base["memory"].items() if name != "w"}


def test_apply_refuses_an_unknown_size():
    with pytest.raises(sizing.SizingError, match="no number memory.x"):
        sizing.apply(sizes(), {"memory.x": 2})


def test_objective_adds_the_three_errors_in_percent_of_full_scale():
    figures, objective, constraints = sizing.worst({("tt", -40): GOOD}, IFS)
    print(f"objective {objective}")

    # Settling 0.1 %, gain 0.2 % and 30 nA of 10 uA, which is 0.3 %
    assert objective == pytest.approx(0.6)
    assert all(value < 0 for value in constraints)


@pytest.mark.parametrize("name, first, second, expected", [
    ("settling_pct", 0.1, 0.3, 0.3),
    ("held_gain_pct", 0.2, 0.4, 0.4),
    ("offset_na", -30.0, 20.0, -30.0),
    ("offset_na", 30.0, -20.0, 30.0),
    ("phase_margin_deg", 60.0, 57.0, 57.0),
    ("supply_ua", 79.0, 79.5, 79.5),
])
def test_worst_picks_the_worse_point_in_both_orders(name, first, second, expected):
    for order in ((first, second), (second, first)):
        points = {("tt", -40): dict(GOOD, **{name: order[0]}), ("ss", 125): dict(GOOD, **{name: order[1]})}
        figures, _objective, _constraints = sizing.worst(points, IFS)
        print(f"{name} {order} gives {figures[name]}")
        assert figures[name] == expected


@pytest.mark.parametrize("name, met, missed, constraint", [
    ("supply_ua", 80.0, 80.01, 0),
    ("phase_margin_deg", 55.0, 54.99, 1),
    ("settling_pct", 0.5, 0.501, 2),
    ("held_gain_pct", 0.5, 0.501, 3),
])
def test_constraint_holds_at_its_limit_and_fails_just_past_it(name, met, missed, constraint):
    _figures, _objective, at_limit = sizing.worst({("tt", -40): dict(GOOD, **{name: met})}, IFS)
    _figures, _objective, past = sizing.worst({("tt", -40): dict(GOOD, **{name: missed})}, IFS)
    print(f"{name} {met} gives {at_limit[constraint]:.4g}, {missed} gives {past[constraint]:.4g}")

    assert at_limit[constraint] <= 0 < past[constraint]


def test_worst_of_no_point_fails():
    with pytest.raises(sizing.SizingError, match="no corner"):
        sizing.worst({}, IFS)


def test_supply_is_the_total_less_the_bias():
    supply = sizing.read_supply(CASES / "supply_good.txt", 32)
    print(f"supply {supply:.3f} uA")
    assert supply == pytest.approx(111.608 - 32)


@pytest.mark.parametrize("case, message", [
    ("supply_nan", "not finite"),
    ("supply_garbled", "does not read"),
    ("supply_empty", "does not read"),
    ("supply_missing", "no supply file"),
])
def test_bad_supply_file_fails(case, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_supply(CASES / f"{case}.txt", 32)


def analytic(tables, fail=()):
    """Return results of a bowl whose least lies at memory.w 20, s3.w 12 and capacitor.w 10."""
    results = []
    for table in tables:
        result = sizing.Result()
        if (table["memory"]["w"], table["s3"]["w"]) in fail:
            result.failure = "planted failure"
        else:
            result.points["tt", 27] = {
                "settling_pct": abs(table["memory"]["w"] - 20) / 100,
                "held_gain_pct": abs(table["s3"]["w"] - 12) / 100,
                "offset_na": table["capacitor"]["w"] - 10,
                "phase_margin_deg": 60.0,
                "supply_ua": 2.5 * table["bias_current_ua"],
            }
        results.append(result)
    return results


def quiet(*_arguments, **_keywords):
    pass


def test_same_seed_gives_the_same_trials():
    space = sizing.read_space()
    first = sizing.search(space, sizes(), 24, 7, analytic, IFS, progress=quiet)
    second = sizing.search(space, sizes(), 24, 7, analytic, IFS, progress=quiet)
    other = sizing.search(space, sizes(), 24, 8, analytic, IFS, progress=quiet)
    print(f"best {sizing.best_trial(first).values}")

    assert [record.values for record in first] == [record.values for record in second]
    assert sizing.best_trial(first).values == sizing.best_trial(second).values
    assert [record.values for record in first] != [record.values for record in other]


def test_first_trial_repeats_the_committed_sizes():
    space = sizing.read_space()
    told = sizing.search(space, sizes(), 3, 7, analytic, IFS, batch=3, progress=quiet)
    assert told[0].values == sizing.start_values(space, sizes())


def test_search_reports_each_batch(capsys):
    sizing.search(sizing.read_space(), sizes(), 10, 7, analytic, IFS, batch=4)
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))

    assert len(lines) == 3
    assert re.fullmatch(r"batch 3 of 3: 10 trials done, 0 failed, best \d+\.\d{4} % at trial \d+", lines[-1])


def test_failed_trial_is_told_as_failed_and_never_best():
    space = sizing.read_space(CASES / "small.toml")

    # Fail the trial that sits at the bowl's least
    planted = {(20, 10)}
    told = sizing.search(space, sizes(), 30, 7, lambda tables: analytic(tables, planted), IFS, progress=quiet)
    failed = [record for record in told if record.failure]
    best = sizing.best_trial(told)
    print(f"{len(failed)} failed, best {best.values} at {best.objective}")

    assert failed and all(math.isnan(record.objective) and not record.feasible for record in failed)
    assert (best.values["memory.w"], sizes()["s3"]["w"]) not in planted


def test_point_asked_twice_is_simulated_once():
    space = sizing.read_space(CASES / "small.toml")
    simulated = []

    def counting(tables):
        simulated.extend((table["memory"]["w"], table["capacitor"]["w"]) for table in tables)
        return analytic(tables)

    told = sizing.search(space, sizes(), 60, 7, counting, IFS, progress=quiet)
    asked = [(record.values["memory.w"], record.values["capacitor.w"]) for record in told]
    print(f"{len(asked)} trials asked for {len(set(asked))} points, {len(simulated)} simulated")

    assert len(set(asked)) < len(asked)
    assert sorted(simulated) == sorted(set(asked))
    for record in told:
        twin = next(other for other in told if other.values == record.values)
        assert record.objective == twin.objective


def test_search_refuses_a_short_evaluation():
    with pytest.raises(sizing.SizingError, match="gave 1 results for 2 trials"):
        sizing.search(sizing.read_space(), sizes(), 2, 7, lambda tables: analytic(tables[:1]), IFS, batch=2,
                      progress=quiet)


def test_best_prefers_the_lower_objective_in_both_orders_and_the_earlier_on_a_tie():
    low = sizing.Trial(1, {}, objective=0.4, constraints=[-1])
    high = sizing.Trial(2, {}, objective=0.5, constraints=[-1])
    tie = sizing.Trial(3, {}, objective=0.4, constraints=[-1])
    infeasible = sizing.Trial(4, {}, objective=0.1, constraints=[0.01])
    failed = sizing.Trial(5, {}, failure="planted failure")

    assert sizing.best_trial([low, high]) is low
    assert sizing.best_trial([high, low]) is low
    assert sizing.best_trial([tie, low]) is low
    assert sizing.best_trial([infeasible, failed]) is None
    assert sizing.best_trial([infeasible, high, failed]) is high


def test_sizes_file_reads_back_and_names_its_command():
    table = sizing.apply(sizes(), {"memory.w": 20, "nulling.w": 0.62, "bias_current_ua": 30.5})
    text = sizing.sizes_text(table, "pilaster size sicell --trials 3")
    print(text.splitlines()[1])

    assert text.splitlines()[1] == "# Generated by pilaster size sicell --trials 3"
    assert tomllib.loads(text) == table
    blocks.sicell(tomllib.loads(text))


def test_parametric_netlist_equals_the_numeric_one():
    """Evaluate every expression of the parametric netlist and compare it with the numeric netlist."""
    table = sizing.apply(sizes(), {"memory.w": 20, "memory.l": 1.25, "nulling.w": 0.62, "capacitor.w": 12.5})
    names = list(sizing.read_space())
    values = {parameter_name(name): sizing.size_of(table, name) for name in names}
    parametric = blocks.sicell(sizes(), parameters=names).spice().splitlines()
    numeric = blocks.sicell(table).spice().splitlines()
    assert len(parametric) == len(numeric)

    # Compare each instance value, evaluating the braces
    compared = 0
    for searched, plain in zip(parametric, numeric):
        for left, right in zip(searched.split(), plain.split()):
            if left.startswith(("w=", "l=", "ad=", "as=", "pd=", "ps=", "nrd=", "nrs=")) and "{" in left:
                key, expression = left.split("=", 1)
                value = eval(expression.strip("{}"), {}, values)
                assert right.startswith(f"{key}=")
                assert value == pytest.approx(float(right.split("=", 1)[1]), rel=1e-5), f"{left} against {right}"
                compared += 1
            else:
                assert left == right
    print(f"{compared} expressions compared")
    assert compared > 50


def test_parametric_line_refuses_another_size():
    with pytest.raises(ValueError, match="only w and l"):
        Mos("nfet_01v8", 2, 1).netlist_line("M", "d", "g", "s", "b", {"nf": "fingers"})


def test_cell_refuses_an_unknown_parameter():
    with pytest.raises(ValueError, match="no size mirror.w"):
        blocks.sicell(parameters=["mirror.w"])


def test_limits_agree_with_the_cells_rows():
    """Compare the sizing's temperatures, corners and limits with the sign-off files."""
    configuration = tomllib.loads((ROOT / "signoff" / "fir4.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "fir4.limits.toml").read_text())
    rows = {row["name"]: row for row in configuration["spec"]}

    assert rows["loop_margin"]["min"] == sizing.MARGIN_MIN_DEG
    assert rows["held_gain"]["max"] == sizing.HELD_GAIN_MAX_PCT
    assert rows["cell_settling"]["max"] == sizing.SETTLING_MAX_PCT
    for name in ("loop_margin", "held_gain", "cell_settling"):
        assert tuple(rows[name]["at"]["temp"]) == sizing.TEMPERATURES
    levels = {corner["name"]: (corner.get("res", "nom"), corner.get("cap", "nom")) for corner in limits["corner"]}
    assert {name: tuple(level) for name, level in sizing.CORNER_LEVELS.items()} == levels
    assert set(sizing.DEFAULT_CORNERS) == set(levels)
