"""Loop bench against an explicit loop break"""

from pathlib import Path

import pytest

from pilaster import blocks, build
from pilaster.char.loop import RESPONSE_FILE, loop_figures, read_response
from pilaster.spice.run import run, schematic_deck

BENCHES = Path(__file__).parent.parent / "benches"
PARAMETERS = {"fclk": "20e6", "ifs": "10e-6"}

# Margin and unity-gain frequency agree this closely with the explicit break
MARGIN_DEGREES = 1.5
UNITY_RELATIVE = 0.03


def netlists(folder, broken):
    """Write the cells of the loop bench, the OTA's X input cut where broken is set."""
    cell = blocks.sicell(replica=build.MOCD_UNITS[6]).spice()
    if broken:
        # Feed the OTA's X input through a series AC source, Middlebrook's voltage injection
        assert cell.count("XMP M X T T ") == 1
        cell = cell.replace("XMP M X T T ", "VBREAK XG X DC 0 AC 1\nXMP M XG T T ")
    sicell = folder / "sicell.spice"
    sicell.write_text(cell)
    mocd = folder / "mocd6.spice"
    blocks.mocd(bits=6, unit=build.MOCD_UNITS[6], centroid=True).write_spice(mocd)
    return {"sicell": sicell, "mocd6": mocd}


def explicit_break_deck(deck):
    """Return the loop deck turned to the explicit break.

    The reference DUM loses its AC source, and the deck writes the follower
    response T/(1 + T) of the return ratio T = -v(X)/v(XG), so that the same
    calculation reads both decks.
    """
    assert deck.count("vsense dum 0 dc {vb} ac 1") == 1
    deck = deck.replace("vsense dum 0 dc {vb} ac 1", "vsense dum 0 {vb}")
    for case in ("plus", "minus"):
        ratio = f"(-{{${case}}}.v(xdut.x) / {{${case}}}.v(xdut.xg))"
        for part in ("re", "im"):
            function = "real" if part == "re" else "imag"
            old = f"let {case}_{part} = {function}({{${case}}}.v(xdut.x))"
            assert deck.count(old) == 1
            deck = deck.replace(old, f"let {case}_{part} = {function}({ratio} / (1 + {ratio}))")
    return deck


@pytest.mark.parametrize("corner, temp", [("tt", 27), ("ff", -40)])
def test_reference_drive_matches_explicit_break(corner, temp, tmp_path):
    deck = (BENCHES / "loop.sp").read_text()
    figures = {}

    # Run the committed deck and the explicit break on the schematic
    for name, broken in (("bench", False), ("break", True)):
        folder = tmp_path / name
        folder.mkdir()
        text = explicit_break_deck(deck) if broken else deck
        print(f"run the {name} deck at {corner} {temp} C", flush=True)
        run(schematic_deck(text, netlists(folder, broken), corner=corner, temp=temp, parameters=PARAMETERS), folder)
        frequencies, responses = read_response(folder / RESPONSE_FILE)
        figures[name] = loop_figures(frequencies, responses)
        print(f"{name}: margin {figures[name]['phase_margin_deg']:.2f} degrees at "
              f"{figures[name]['unity_gain_mhz']:.2f} MHz")

    # Compare both cases of both decks
    for case in ("plus", "minus"):
        bench, broken = figures["bench"], figures["break"]
        assert bench[f"phase_margin_{case}_deg"] == pytest.approx(broken[f"phase_margin_{case}_deg"],
                                                                   abs=MARGIN_DEGREES)
        assert bench[f"unity_gain_{case}_mhz"] == pytest.approx(broken[f"unity_gain_{case}_mhz"],
                                                                 rel=UNITY_RELATIVE)


def test_explicit_break_deck_needs_the_bench_lines():
    with pytest.raises(AssertionError):
        explicit_break_deck("* a deck without the reference source\n")
