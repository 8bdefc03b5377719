"""Batched ngspice runs"""

import pytest

from pilaster import blocks, build, sizing, tech
from pilaster.blocks.sicell import sizes
from pilaster.char.clocking import HELD_FILE, read_frames
from pilaster.char.clocking import figures as clocking_figures
from pilaster.char.loop import RESPONSE_FILE, loop_figures, read_response
from pilaster.spice import benches
from pilaster.spice.batch import Run, batch_deck, control_body, run_batch, split_log
from pilaster.spice.run import SimulationError, run, schematic_deck

DECK = "* title\nv1 a 0 1\n.control\nop\nwrdata out.txt v(a)\n.endc\n.end\n"


def log(*passes, before=""):
    """Return a log of passes, each a list of lines between its markers, None for no end."""
    lines = [before] if before else []
    for index, body in enumerate(passes):
        lines.append(f"pilaster run {index} begin")
        if body is not None:
            lines += body + [f"pilaster run {index} end"]
    return "\n".join(lines)


def test_split_log_passes_clean_runs():
    assert split_log(log(["fine"], ["fine"]), 2) == [None, None]


def test_split_log_fails_the_run_with_the_error():
    reasons = split_log(log(["fine"], ["Error: no such vector"], ["fine"]), 3)
    print(reasons)
    assert reasons == [None, "Error: no such vector", None]


def test_split_log_fails_an_unfinished_run_and_those_not_reached():
    reasons = split_log(log(["fine"], None), 4)
    print(reasons)
    assert reasons == [None, "did not finish", "not reached", "not reached"]


def test_split_log_fails_every_run_on_an_error_while_loading():
    reasons = split_log(log(["fine"], ["fine"], before="Error on line 12"), 2)
    assert reasons == ["loading failed, Error on line 12"] * 2


def test_split_log_of_an_empty_log_reaches_nothing():
    assert split_log("", 2) == ["not reached", "not reached"]


def test_batch_deck_sets_parameters_then_temperature(tmp_path):
    deck = batch_deck(DECK, [Run(tmp_path / "a", -40, {"size_w": 2}), Run(tmp_path / "b", 125, {"size_w": 3})])
    lines = deck.splitlines()
    print(deck)

    assert lines.count(".control") == 1 and lines.count(".endc") == 1
    first = lines.index("alterparam size_w=2")
    assert lines[first + 1:first + 4] == ["reset", "option temp=-40", f"cd {(tmp_path / 'a').resolve()}"]
    assert lines.count("wrdata out.txt v(a)") == 2


def test_batch_deck_refuses_a_folder_with_a_space(tmp_path):
    with pytest.raises(SimulationError, match="holds a space"):
        batch_deck(DECK, [Run(tmp_path / "a b", 27)])


@pytest.mark.parametrize("deck", ["* title\nv1 a 0 1\n.end\n", "* t\n.control\nop\n.endc\n.control\nop\n.endc\n"])
def test_deck_without_one_control_section_fails(deck):
    with pytest.raises(SimulationError, match="exactly one"):
        control_body(deck)


def loop_setup(folder):
    """Return the loop deck at tt with memory.w as a parameter."""
    names = ["memory.w"]
    table = sizes()
    netlists = {"sicell": folder / "sicell.spice", "mocd6": folder / "mocd6.spice"}
    blocks.sicell(table, replica=build.MOCD_UNITS[6], parameters=names).write_spice(netlists["sicell"])
    blocks.mocd(bits=6, unit=build.MOCD_UNITS[6], centroid=True).write_spice(netlists["mocd6"])
    deck = schematic_deck(benches.loop_deck(table, parameters=names), netlists, "tt", 27,
                          parameters={"fclk": 20e6, "ifs": 10e-6, "memory_w": 24}, models=tech.corner_models("tt"))
    return table, deck


def test_failed_run_fails_alone_and_the_next_runs_fresh(tmp_path):
    """Plant a width of 0, which ngspice refuses, between two good runs."""
    _table, deck = loop_setup(tmp_path)
    runs = [Run(tmp_path / name, 27, {"memory_w": width}) for name, width in (("a", 24), ("b", 0), ("c", 20))]
    reasons = run_batch(deck, runs, tmp_path / "process")
    print(reasons)

    assert reasons[0] is None and reasons[1] and reasons[2] is None
    assert len(list((tmp_path / "process").glob("batch_*.sp"))) == 2

    # Compare the run after the failure with the same run alone
    alone = run_batch(deck, [Run(tmp_path / "alone", 27, {"memory_w": 20})], tmp_path / "alone_process")
    assert alone == [None]
    after = loop_figures(*read_response(tmp_path / "c" / RESPONSE_FILE))
    single = loop_figures(*read_response(tmp_path / "alone" / RESPONSE_FILE))
    print(f"margin {after['phase_margin_deg']:.4f} after the failure, {single['phase_margin_deg']:.4f} alone")
    assert after == single


def numeric_figures(table, folder, corner, levels, temperature):
    """Return the figures of one point from the benches and numeric netlists of these sizes, as sign-off runs them."""
    folder.mkdir(parents=True)
    netlists = {"sicell": folder / "sicell.spice", "clkdelay": folder / "clkdelay.spice",
                "mocd6": folder / "mocd6.spice"}
    blocks.sicell(table, replica=build.MOCD_UNITS[6]).write_spice(netlists["sicell"])
    blocks.clkdelay().write_spice(netlists["clkdelay"])
    blocks.mocd(bits=6, unit=build.MOCD_UNITS[6], centroid=True).write_spice(netlists["mocd6"])
    decks = {"loop": benches.loop_deck(table), "clocking": benches.clocking_deck(table)}
    for bench in sizing.BENCHES:
        deck = schematic_deck(decks[bench], netlists, corner, temperature,
                              parameters={"fclk": 20e6, "ifs": 10e-6}, models=tech.corner_models(corner, *levels))
        run(deck, folder / bench)
    clocking = clocking_figures(read_frames(folder / "clocking" / HELD_FILE))
    loop = loop_figures(*read_response(folder / "loop" / RESPONSE_FILE))
    return {"settling_pct": clocking["settling_pct"], "held_gain_pct": clocking["held_gain_pct"],
            "offset_na": clocking["offset_delayed_na"], "phase_margin_deg": loop["phase_margin_deg"]}


def test_sizing_runner_equals_the_committed_benches(tmp_path):
    """Size two trials at ss in one batch and run the second alone on its own benches at 125 C.

    The batched decks carry .temp -40, so the pass at 125 C also shows
    that the temperature set after reset takes effect.
    """
    names = list(sizing.read_space())
    changed = sizing.apply(sizes(), {"memory.w": 20, "nulling.l": 0.3, "capacitor.w": 12.5, "bias_current_ua": 30})
    simulator = sizing.Simulator(sizes(), names, tmp_path / "sizing", 20e6, 10e-6, ["ss"], jobs=2)
    results = simulator([sizes(), changed])
    assert [result.failure for result in results] == ["", ""]

    # Compare the changed trial with its own benches
    alone = numeric_figures(changed, tmp_path / "alone", "ss", sizing.CORNER_LEVELS["ss"], 125)
    batched = results[1].points["ss", 125]
    for name, value in alone.items():
        print(f"{name}: {batched[name]:.6g} batched, {value:.6g} alone")
        assert batched[name] == pytest.approx(value, rel=1e-5, abs=1e-4), name
    assert results[0].points["ss", 125] != batched

    # Compare the supply with J into D and Y and the tail's share of J
    for result, table in zip(results, (sizes(), changed)):
        share = table["tail"]["w"] / table["source"]["w"]
        expected = (2 + share) * table["bias_current_ua"]
        for point, figures in result.points.items():
            print(f"{point}: supply {figures['supply_ua']:.2f} uA against {expected:.2f} uA")
            assert figures["supply_ua"] == pytest.approx(expected, rel=0.02)


def test_corner_models_swap_resistors_and_capacitors():
    lines = tech.corner_models("ss", "high", "high")
    text = "\n".join(lines)
    print(text)

    assert "parameters_fet_ss.spice" in text and "parameters_cap_high.spice" in text
    assert "rescap/res_high__cap_high__lin.spice" in text and "_nom" not in text and "typical" not in text
    assert "parameters_cap_nom.spice" in "\n".join(tech.corner_models("ss"))


def test_corner_models_of_an_unknown_corner_fail():
    with pytest.raises(tech.KitError, match="no corner nokit"):
        tech.corner_models("nokit")


def test_corner_models_of_an_unknown_level_fail():
    with pytest.raises(tech.KitError, match="nom, low or high"):
        tech.corner_models("ss", "highest", "high")
