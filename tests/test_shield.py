"""Shielded route tests"""

import json
import math

import klayout.db as db
import pytest

from pilaster import prims, tech
from pilaster.checks.geometry import check
from pilaster.prims.shield import ROUTE_METALS, sizes, staircase

from test_cli import run

GRID = 0.005

# Each path the route is drawn along, straight, with one bend and with two
PATHS = {
    "straight": [(0.0, 0.0), (20.0, 0.0)],
    "one_bend": [(0.0, 0.0), (12.0, 0.0), (12.0, 10.0)],
    "two_bends": [(0.0, 0.0), (10.0, 0.0), (10.0, -8.0), (25.0, -8.0)],
}

# Least width and spacing of every metal, as the kit's rules name them
METAL_RULES = {"met1": ("met1.1", "m1.2"), "met2": ("m2.1", "m2.2"), "met3": ("m3.1", "m3.2"),
               "met4": ("m4.1", "m4.2")}


def metal_region(cell, name):
    index = cell.layout.find_layer(*tech.layer(name))
    return db.Region(cell.top.shapes(index)).merged()


def section(region, x, dbu):
    """Return the bottom and top of every piece of a region that a vertical line at x crosses, in um."""
    line = db.Region(db.Box(round(x / dbu), -10**7, round(x / dbu) + 1, 10**7))
    boxes = sorted(polygon.bbox() for polygon in (region & line).merged().each())
    return [(round(box.bottom * dbu, 4), round(box.top * dbu, 4)) for box in boxes]


@pytest.mark.parametrize("metal", ROUTE_METALS)
def test_drawn_widths_and_spaces(metal):
    route = prims.ShieldedRoute("G", metal=metal)
    cell = route.cell("shield", PATHS["straight"])
    least_width, least_space = (tech.rule(name) for name in METAL_RULES[metal])
    plate = sizes(metal).plate
    dbu = cell.layout.dbu

    # Cut across the middle of the run on the metal and on the plate
    tracks = section(metal_region(cell, metal), 10.0, dbu)
    plates = section(metal_region(cell, plate), 10.0, dbu)
    print(f"{metal} tracks {tracks}, {plate} plate {plates}")
    assert len(tracks) == 3 and len(plates) == 1
    (right_low, right_high), (signal_low, signal_high), (left_low, left_high) = tracks
    widths = [right_high - right_low, signal_high - signal_low, left_high - left_low]
    spaces = [round(signal_low - right_high, 4), round(left_low - signal_high, 4)]

    # Compare the widths and spaces with the rules and the route
    assert all(width >= least_width for width in widths)
    assert round(widths[1], 4) == route.width
    assert spaces == [least_space, least_space] == [route.space, route.space]
    assert (signal_low + signal_high) / 2 == 0.0

    # Cover the signal, both spaces and both shields by the plate
    assert plates[0][0] < right_low and plates[0][1] > left_high


@pytest.mark.parametrize("path", PATHS, ids=list(PATHS))
@pytest.mark.parametrize("metal", ROUTE_METALS)
def test_drawn_route_keeps_width_and_spacing(metal, path):
    cell = prims.ShieldedRoute("G", metal=metal).cell("shield", PATHS[path], openings=[PATHS[path][0]])
    dbu = cell.layout.dbu
    plate = sizes(metal).plate
    print(f"{metal} route {path}")

    # Run the kit's width and spacing rules on the metal and the plate
    for name in (metal, plate):
        least_width, least_space = (round(tech.rule(rule) / dbu) for rule in METAL_RULES[name])
        drawn = metal_region(cell, name)
        assert drawn.width_check(least_width).is_empty(), f"{name} narrower than its rule"
        assert drawn.space_check(least_space).is_empty(), f"{name} closer than its rule"

    # Join the two shield tracks and the plate into one net through a via a side
    via = metal_region(cell, sizes(metal).via)
    shields = metal_region(cell, metal).interacting(via)
    assert via.count() == 2 and shields.count() == 2
    print(f"{via.count()} vias tie {shields.count()} shield tracks to the plate")


def test_shield_tracks_join_at_bends():
    cell = prims.ShieldedRoute("G").cell("shield", PATHS["two_bends"])

    # Find the signal and one piece a shield side
    pieces = metal_region(cell, "met4").count()
    print(f"two bends drawn in {pieces} pieces of met4")
    assert pieces == 3


@pytest.mark.parametrize("path", PATHS, ids=list(PATHS))
def test_opening_leaves_room_for_a_via_stack(path):
    points = PATHS[path]
    opening = ((points[0][0] + points[1][0]) / 2, points[0][1])
    cell = prims.ShieldedRoute("G").cell("shield", points, openings=[opening])
    dbu = cell.layout.dbu
    print(f"{path} opening at {opening}")

    # Fit the met3 pad of a via3 and a via2, grown to met3's least area, at met3 spacing
    r = tech.rules()
    pad = max(r["via3.1a"] + 2 * max(r["via3.4"], r["via3.5"]), r["via2.1a"] + 2 * max(r["m3.4"], r["via2.5"]))
    pad = max(pad, math.ceil(round(math.sqrt(r["m3.6"]) / (2 * GRID), 6)) * 2 * GRID)
    clear = pad / 2 + r["m3.2"]
    x, y = opening
    room = db.Region(db.DBox(x - clear, y - clear, x + clear, y + clear).to_itype(dbu))
    plate = metal_region(cell, "met3")
    assert (room & plate).is_empty()

    # Keep the plate whole one grid step further out
    ring = db.Region(db.DBox(x - clear - GRID, y - clear - GRID, x + clear + GRID, y + clear + GRID).to_itype(dbu))
    assert (ring - room - plate).is_empty()


def test_record_and_ports():
    route = prims.ShieldedRoute("G", metal="met3", space=0.4)
    cell = route.cell("g_route", PATHS["one_bend"], openings=[(12.0, 10.0)])
    record = cell.placement["shields"][0]
    print(record)
    assert record == {
        "net": "G", "shield": "VSS", "metal": "met3", "plate": "met2", "width": route.width, "space": 0.4,
        "segments": [[0.0, 0.0, 12.0, 0.0], [12.0, 0.0, 12.0, 10.0]], "openings": [[12.0, 10.0]],
    }

    # Give the cell its two ports and no device
    assert cell.ports == ["G", "VSS"]
    assert cell.devices == []
    assert cell.spice().splitlines()[1] == ".subckt g_route G VSS"
    labels = cell.top.shapes(cell.layout.find_layer(*tech.layer("met3_label")))
    assert sorted(shape.text.string for shape in labels.each()) == ["G", "VSS"]


@pytest.mark.parametrize("path", PATHS, ids=list(PATHS))
@pytest.mark.parametrize("metal", ROUTE_METALS)
def test_cell_passes_geometry_check(metal, path, tmp_path):
    cell = prims.ShieldedRoute("SIG", metal=metal).cell("shield", PATHS[path], openings=[PATHS[path][-1]])
    gds = cell.write_gds(tmp_path / "shield.gds")
    placement = cell.write_placement(tmp_path / "shield.place.json")
    print(f"{metal} route {path} checked")
    assert check(gds, placement) == []


@pytest.mark.parametrize("bends, points", [
    (0, [(0.0, 0.0), (40.0, 0.0)]),
    (1, [(0.0, 0.0), (20.0, 0.0), (20.0, 20.0)]),
    (2, [(0.0, 0.0), (13.33, 0.0), (13.33, 13.33), (26.66, 13.33)]),
])
def test_staircase(bends, points):
    print(f"40 um with {bends} bends")
    assert staircase(40, bends) == points


@pytest.mark.parametrize("points, reason", [
    ([(0.0, 0.0), (3.0, 4.0)], "is diagonal"),
    ([(0.0, 0.0), (10.0, 0.0), (10.005, 5.0)], "is diagonal"),
    ([(0.0, 0.0)], "the path has 1 point, a route needs two or more"),
    ([], "the path has 0 points"),
    ([(0.0, 0.0), (0.0, 0.0)], "repeats the point"),
    ([(0.0, 0.0), (5.0, 0.0), (10.0, 0.0)], "runs straight on through"),
    ([(0.0, 0.0), (10.0, 0.0), (4.0, 0.0)], "turns back"),
    ([(0.0, 0.0), (10.002, 0.0)], "off the 0.005 um grid"),
    ([(0.0, 0.0), ("ten", 0.0)], "not a list of"),
    ([(0.0, 0.0), (10.0, 0.0), (10.0, 1.885), (0.0, 1.885)], "segments 0 and 2 of the path lie closer"),
    ([(0.0, 0.0), (10.0, 0.0), (10.0, 0.465)], "too short for the tracks on its inner side"),
], ids=["diagonal", "diagonal_by_one_step", "one_point", "no_point", "repeated", "straight_on", "turn_back",
        "off_grid", "garbled", "too_close", "too_short"])
def test_bad_path_refused(points, reason):
    print(f"path {points}")
    with pytest.raises(ValueError, match=reason):
        prims.ShieldedRoute("G").cell("shield", points)


@pytest.mark.parametrize("points", [
    [(0.0, 0.0), (10.0, 0.0), (10.0, 1.89), (0.0, 1.89)],
    [(0.0, 0.0), (10.0, 0.0), (10.0, 0.47)],
], ids=["u_turn", "short_end"])
def test_path_at_its_limits_accepted(points):
    # Keep the legs of a turn at met4 spacing with their shields, and the inner shield of a short end one step long
    print(f"path {points}")
    cell = prims.ShieldedRoute("G").cell("shield", points)
    drawn = metal_region(cell, "met4")
    assert drawn.space_check(round(tech.rule("m4.2") / cell.layout.dbu)).is_empty()
    assert drawn.width_check(round(tech.rule("m4.1") / cell.layout.dbu)).is_empty()


@pytest.mark.parametrize("metal", ["met5", "met1", "nokit_met4", 4])
def test_unknown_metal_refused(metal):
    print(f"metal {metal!r}")
    with pytest.raises(ValueError, match="a shielded route runs on met2, met3 or met4"):
        prims.ShieldedRoute("G", metal=metal)


@pytest.mark.parametrize("metal", ROUTE_METALS)
@pytest.mark.parametrize("name", ["width", "space"])
def test_width_and_space_either_side_of_rule(metal, name):
    least = tech.rule(METAL_RULES[metal][0 if name == "width" else 1])

    # Accept the rule itself and refuse one grid step less
    print(f"{metal} {name} {least:g} um and {least - GRID:g} um")
    route = prims.ShieldedRoute("G", metal=metal, **{name: least})
    assert getattr(route, name) == least
    with pytest.raises(ValueError, match=f"the {name} {least - GRID:g} um is below the {least:g} um"):
        prims.ShieldedRoute("G", metal=metal, **{name: round(least - GRID, 4)})


@pytest.mark.parametrize("arguments, reason", [
    ({"width": 0.305}, "half width off the 0.005 um grid"),
    ({"width": 0.402}, "off the 0.005 um grid"),
    ({"space": "wide"}, "must be a number of um"),
    ({"width": float("nan")}, "must be a number of um"),
    ({"shield": "G"}, "the signal and its shield are both G"),
    ({"shield": ""}, "the shield must be a net name"),
])
def test_bad_sizes_refused(arguments, reason):
    print(f"route G with {arguments}")
    with pytest.raises(ValueError, match=reason):
        prims.ShieldedRoute("G", **arguments)


@pytest.mark.parametrize("openings, reason", [
    ([(5.0, 1.0)], r"the opening \(5, 1\) is not on the path"),
    ([(5.0, 0.0), (5.0, 0.0)], "given twice"),
    ([(5.001, 0.0)], "off the 0.005 um grid"),
    ([(0.3, 0.0)], "narrower or closer than its 0.3 um rule"),
], ids=["off_path", "twice", "off_grid", "sliver"])
def test_bad_opening_refused(openings, reason):
    print(f"openings {openings}")
    with pytest.raises(ValueError, match=reason):
        prims.ShieldedRoute("G").cell("shield", PATHS["straight"], openings=openings)


def test_narrow_signal_refuses_an_opening():
    route = prims.ShieldedRoute("G", width=tech.rule("m4.1"))
    route.cell("shield", PATHS["straight"])
    print(f"signal {route.width:g} um wide with an opening")
    with pytest.raises(ValueError, match="a via down from the signal needs a width of 0.33 um, not 0.3 um"):
        route.cell("shield", PATHS["straight"], openings=[(10.0, 0.0)])



@pytest.mark.parametrize("metal, bends", [("met2", 0), ("met3", 1), ("met4", 2)])
def test_command_draws_and_checks(metal, bends, capsys, tmp_path):
    out = tmp_path / "views"
    code, output, error = run(["prim", "shield", "--length", "40", "--metal", metal, "--bends", str(bends),
                               "--out", str(out)], capsys)
    print(f"prim shield on {metal} with {bends} bends exits {code}")
    print(output, end="")
    assert (code, error) == (0, "")
    assert sorted(path.name for path in out.iterdir()) == ["shield.gds", "shield.place.json", "shield.spice"]
    assert output.splitlines()[-1] == "geometry check findings = 0"

    # Record the staircase of the command
    record = json.loads((out / "shield.place.json").read_text())["shields"][0]
    assert (record["metal"], len(record["segments"])) == (metal, bends + 1)


@pytest.mark.parametrize("arguments, fragment", [
    (["--length", "40", "--unit", "nfet_01v8:W=2,L=1"], "--unit belongs to a mirror or pair, not to a shield"),
    (["--length", "40", "--guard", "p"], "--guard belongs to a mirror or pair, not to a shield"),
    ([], "a shield needs --length L"),
    (["--length", "40", "--metal", "met5"], "argument --metal: invalid choice: 'met5'"),
    (["--length", "40", "--bends", "-1"], "bends must be a whole number of at least 0, not -1"),
    (["--length", "0"], "'0' is not a positive number"),
    (["--length", "3", "--bends", "3"], "the segments 0 and 2 of the path lie closer"),
    (["--length", "40", "--ratio", "1:1"], "--ratio belongs to a mirror, not to a shield"),
], ids=["unit", "guard", "no_length", "metal", "negative_bends", "zero_length", "too_short", "ratio"])
def test_command_refuses_bad_input(arguments, fragment, capsys, tmp_path):
    out = tmp_path / "out"
    code, output, error = run(["prim", "shield", *arguments, "--out", str(out)], capsys)
    print(f"prim shield {' '.join(arguments)} exits {code}: {error}", end="")
    assert (code, output) == (2, "")
    assert fragment in error and len(error.splitlines()) == 1
    assert not out.exists()
