"""Sample-and-hold cell at the supply crossing"""

from pathlib import Path

import pytest

from pilaster import tech
from pilaster.char.acquisition import write_netlists
from pilaster.char.clocking import HELD_FILE, figures, read_frames
from pilaster.char.loop import RESPONSE_FILE, LoopError, loop_figures, read_response
from pilaster.spice.run import run, schematic_deck

from test_loop_bench import explicit_break_deck, netlists

BENCHES = Path(__file__).parent.parent / "benches"
PARAMETERS = {"fclk": "20e6", "ifs": "10e-6"}

# The crossing of the specification's ranges at which the OTA tail leaves saturation
CORNER = "ss"
TEMP = -40
VDD = 1.62

# Rows of the cell in signoff/fir4.toml
MARGIN_DEG = 55
HELD_GAIN_PCT = 0.5
SETTLING_PCT = 0.5
OFFSET_NA = 200

# Margin of the bench agrees this closely with the explicit break, as in tests/test_loop_bench.py
MARGIN_DEGREES = 1.5

pytestmark = pytest.mark.crossing


def models():
    """Return the model lines of the specification's ss corner, high resistance and capacitance."""
    return tech.corner_models(CORNER, "high", "high")


@pytest.fixture(scope="module")
def loop_runs(tmp_path_factory):
    """Return the response files of the committed loop deck and of the explicit break."""
    deck = (BENCHES / "loop.sp").read_text()
    paths = {}
    for name, broken in (("bench", False), ("break", True)):
        folder = tmp_path_factory.mktemp(name)
        text = explicit_break_deck(deck) if broken else deck
        print(f"\nrun the {name} loop deck at {CORNER} {TEMP} C {VDD} V in {folder}", flush=True)
        run(schematic_deck(text, netlists(folder, broken), vdd=VDD, temp=TEMP, parameters=PARAMETERS,
                           models=models()), folder)
        paths[name] = folder / RESPONSE_FILE
    return paths


def test_explicit_break_holds_margin(loop_runs):
    frequencies, responses = read_response(loop_runs["break"])
    result = loop_figures(frequencies, responses)

    # Require the margin row at both ends of the range
    for case in ("plus", "minus"):
        margin = result[f"phase_margin_{case}_deg"]
        print(f"explicit break, {case}: margin {margin:.2f} degrees at {result[f'unity_gain_{case}_mhz']:.2f} MHz")
        assert margin >= MARGIN_DEG


def test_loop_bench_judges_the_crossing(loop_runs):
    frequencies, responses = read_response(loop_runs["break"])
    broken = loop_figures(frequencies, responses)

    # Judge the committed deck, which the OTA's common-mode gain defeats here
    frequencies, responses = read_response(loop_runs["bench"])
    try:
        bench = loop_figures(frequencies, responses)
    except LoopError as error:
        pytest.fail(f"the loop bench cannot judge {CORNER} {TEMP} C {VDD} V, {error}")

    # Compare both cases with the explicit break
    for case in ("plus", "minus"):
        print(f"{case}: bench {bench[f'phase_margin_{case}_deg']:.2f}, "
              f"break {broken[f'phase_margin_{case}_deg']:.2f} degrees")
        assert bench[f"phase_margin_{case}_deg"] == pytest.approx(broken[f"phase_margin_{case}_deg"],
                                                                   abs=MARGIN_DEGREES)


def test_clocking_rows_hold(tmp_path):
    deck = (BENCHES / "clocking.sp").read_text()

    # Run the committed deck from the bench's own start
    print(f"run the clocking deck at {CORNER} {TEMP} C {VDD} V in {tmp_path}", flush=True)
    run(schematic_deck(deck, write_netlists(tmp_path / "netlists"), vdd=VDD, temp=TEMP, parameters=PARAMETERS,
                       models=models()), tmp_path, "clocking")
    result = figures(read_frames(tmp_path / HELD_FILE))
    print(" ".join(f"{name} {value:.4g}" for name, value in result.items()))

    # Hold every row of the cell
    assert result["held_gain_pct"] <= HELD_GAIN_PCT
    assert result["settling_pct"] <= SETTLING_PCT
    assert abs(result["offset_delayed_na"]) <= OFFSET_NA
    assert abs(result["offset_conventional_na"]) <= OFFSET_NA
