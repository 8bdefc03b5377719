"""Technology data tests"""

import pytest

from pilaster import tech


def test_every_rule_found():
    # Read every rule from the kit
    values = tech.rules()
    print(f"read {len(values)} rules")
    assert set(values) == set(tech.RULES)
    assert all(value > 0 for value in values.values())


def test_known_values():
    # Compare a few rules with the kit's published values
    assert tech.rule("diff/tap.3") == pytest.approx(0.27)
    assert tech.rule("poly.8") == pytest.approx(0.13)
    assert tech.rule("licon.11") == pytest.approx(0.055)
    assert tech.rule("via.5a") == pytest.approx(0.085)
    assert tech.rule("npc.grow") == pytest.approx(0.1)


def test_minimum_transistor_size():
    # Read the minimum W and L of nfet_01v8 from the kit
    width, length = tech.rule("diff/tap.2"), tech.rule("poly.1a")
    print(f"minimum W {width} um, minimum L {length} um")
    assert width == pytest.approx(0.42)
    assert length == pytest.approx(0.15)


def test_wrong_kit_fails():
    with pytest.raises(tech.KitError):
        tech.rules("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError):
        tech.kit_root()


def test_garbled_magic_rules_fail():
    with pytest.raises(tech.KitError):
        tech._magic_rules("tech\n  format 35\nend\n")


def test_magic_rule_parse():
    # Parse a continued rule line
    text = 'drc\n spacing pc alldiff 190 touching_illegal \\\n\t"poly contact spacing to diffusion < %d (licon.14)"\nend\n'
    assert tech._magic_rules(text) == [("poly contact spacing to diffusion < %d (licon.14)", 0.19)]


@pytest.mark.parametrize("distance, corner", [(420, 0), (125, 300), (300, 125)])
def test_magic_edge_rule_parse(distance, corner):
    # Take the distance of an edge rule, not its corner distance
    text = (f'drc\n edge4way *poly allfetsstd {distance} allfets 0 {corner} \\\n'
            f'\t"Transistor width < %d (diff/tap.2)"\nend\n')
    found = tech._magic_rules(text)
    print(f"distance {distance} corner {corner} reads {found[0][1]}")
    assert found == [("Transistor width < %d (diff/tap.2)", distance / 1000.0)]


def test_every_layer_found():
    values = tech.layers()
    print(f"read {len(values)} layers")
    assert values["diff"] == (65, 20)
    assert values["met2_label"] == (69, 5)


def test_garbled_layer_properties_fail(monkeypatch, tmp_path):
    # Point the kit at a layer file without the drawings
    garbled = tmp_path / "sky130A.lyp"
    garbled.write_text("<layer-properties><properties><name>diff.drawing 65-20</name></properties></layer-properties>\n")
    monkeypatch.setattr(tech, "layer_properties", lambda kit=tech.KIT: garbled)
    tech.layers.cache_clear()
    try:
        with pytest.raises(tech.KitError):
            tech.layers()
    finally:
        tech.layers.cache_clear()
