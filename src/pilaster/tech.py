"""SKY130 technology data"""

import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "sky130A"

# Kit layer of each drawing the package uses, looked up in libs.tech/klayout/tech/sky130A.lyp
LAYERS = {
    "diff": "diff.drawing",
    "tap": "tap.drawing",
    "poly": "poly.drawing",
    "licon": "licon1.drawing",
    "npc": "npc.drawing",
    "nsdm": "nsdm.drawing",
    "psdm": "psdm.drawing",
    "li": "li1.drawing",
    "li_label": "li1.label",
    "mcon": "mcon.drawing",
    "met1": "met1.drawing",
    "met1_label": "met1.label",
    "met1_pin": "met1.pin",
    "via1": "via.drawing",
    "met2": "met2.drawing",
    "met2_label": "met2.label",
    "met2_pin": "met2.pin",
    "via2": "via2.drawing",
    "met3": "met3.drawing",
    "met3_label": "met3.label",
    "met3_pin": "met3.pin",
    "via3": "via3.drawing",
    "met4": "met4.drawing",
    "met4_label": "met4.label",
    "met4_pin": "met4.pin",
    "capm": "capm.drawing",
    "nwell": "nwell.drawing",
}

# Rule values the drawing needs, each found by its rule name and the
# message text of the kit's Magic tech file or KLayout deck
RULES = {
    "diff/tap.1": ("magic", "Diffusion width <"),
    "diff/tap.2": ("magic", "Transistor width <"),
    "poly.1a": ("magic", "poly width <"),
    "diff/tap.3": ("magic", "Diffusion spacing <"),
    "poly.2": ("magic", "poly spacing <"),
    "poly.4": ("magic", "poly spacing to Diffusion"),
    "poly.7": ("magic", "N-Diffusion overhang of nFET"),
    "poly.8": ("magic", "poly overhang of transistor <"),
    "licon.1": ("magic", "poly contact width"),
    "licon.2": ("magic", "Poly1 contact spacing"),
    "licon.5a": ("magic", "N-diffusion overlap of N-diffusion contact < %d (licon.5a)"),
    "licon.5c": ("magic", "N-diffusion overlap of N-diffusion contact < %d in one direction"),
    "licon.7": ("magic", "P-tap overlap of P-tap contact"),
    "licon.8": ("magic", "poly overlap of poly contact < %d (licon.8)"),
    "licon.8a": ("magic", "poly overlap of poly contact < %d in one direction"),
    "licon.11": ("magic", "Diffusion contact to gate <"),
    "licon.14": ("magic", "poly contact spacing to diffusion"),
    "licon.9 + psdm.5a": ("magic", "poly contact spacing to P-diffusion"),
    "li.1": ("magic", "Local interconnect width"),
    "li.3": ("magic", "Local interconnect spacing"),
    "li.5": ("magic", "Local interconnect overlap of diffusion contact"),
    "mcon.1": ("magic", "mcon.width"),
    "mcon.2": ("magic", "mcon.spacing"),
    "met1.1": ("magic", "Metal1 width"),
    "met1.4": ("magic", "Metal1 overlap of local interconnect contact < %d (met1.4)"),
    "met1.5": ("magic", "Metal1 overlap of local interconnect contact < %d in one direction"),
    "psd.5a": ("magic", "N-Diffusion to P-tap spacing < %d across butted junction (psd.5a)"),
    "nsd.5a": ("magic", "P-Diffusion to N-tap spacing < %d across butted junction (nsd.5a)"),
    "diff/tap.8": ("magic", "N-well overlap of P-Diffusion"),
    "diff/tap.9": ("magic", "N-Diffusion spacing to N-well"),
    "diff/tap.10": ("magic", "N-well overlap of N-tap"),
    "diff/tap.11": ("magic", "P-tap spacing to N-well"),
    "nwell.1": ("klayout", "nwell.1"),
    "nwell.2a": ("klayout", "nwell.2a"),
    "m1.2": ("klayout", "m1.2"),
    "via.1a": ("klayout", "via.1a_a"),
    "via.2": ("klayout", "via.2"),
    "via.4a": ("klayout", "via.4a"),
    "via.5a": ("klayout", "via.5a"),
    "m2.1": ("klayout", "m2.1"),
    "m2.2": ("klayout", "m2.2"),
    "m2.4": ("klayout", "m2.4"),
    "m2.5": ("klayout", "m2.5"),
    "m2.6": ("klayout", "m2.6"),
    "m1.6": ("klayout", "m1.6"),
    "via2.1a": ("klayout", "via2.1a_a"),
    "via2.2": ("klayout", "via2.2"),
    "via2.4": ("klayout", "via2.4"),
    "via2.5": ("klayout", "via2.5"),
    "m3.1": ("klayout", "m3.1"),
    "m3.2": ("klayout", "m3.2"),
    "m3.4": ("klayout", "m3.4"),
    "m3.6": ("klayout", "m3.6"),
    "via3.1a": ("klayout", "via3.1_a"),
    "via3.2": ("klayout", "via3.2"),
    "via3.4": ("klayout", "via3.4"),
    "via3.5": ("klayout", "via3.5"),
    "m4.1": ("klayout", "m4.1"),
    "m4.2": ("klayout", "m4.2"),
    "m4.3": ("klayout", "m4.3"),
    "m4.4a": ("klayout", "m4.4a"),
    "capm.1": ("klayout", "capm.1"),
    "capm.2a": ("klayout", "capm.2a"),
    "capm.2b": ("klayout", "capm.2b"),
    "capm.3": ("klayout", "capm.3"),
    "capm.4": ("klayout", "capm.4"),
    "capm.5": ("klayout", "capm.5"),
    "capm.11": ("klayout", "capm.11"),
    "capm.8 - via2.4": ("magic", "MiM cap spacing to via2"),
    "npc.1": ("klayout", "npc.1"),
    "licon.4": ("klayout", "licon.4"),
    "npc.grow": ("cif", "NPC"),
    "nsdm.2": ("klayout", "nsdm.2"),
    "psdm.2": ("klayout", "psdm.2"),
}


class KitError(RuntimeError):
    """The kit or one of its facts is missing."""


def kit_root(kit=KIT):
    """Return the kit folder under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"no kit {kit} under {root}")
    return path


def magic_tech(kit=KIT):
    return kit_root(kit) / "libs.tech" / "magic" / f"{kit}.tech"


def klayout_deck(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout" / "drc" / f"{kit}_mr.drc"


def layer_properties(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout" / "tech" / f"{kit}.lyp"


def model_library(kit=KIT):
    return kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"


def model_sections(kit=KIT):
    """Return the text of each section of the model library, by section name."""
    path = model_library(kit)
    if not path.is_file():
        raise KitError(f"no model library at {path}")
    sections = re.findall(r"^\.lib\s+(\w+)\s*$(.*?)^\.endl\b", path.read_text(), re.M | re.S)
    if not sections:
        raise KitError(f"{path} has no .lib sections")
    return dict(sections)


def corner_models(corner, resistor="nom", capacitor="nom", kit=KIT):
    """Return the model lines of a process corner with resistors and capacitors at nom, low or high.

    The lines are the kit's section of that corner, with its includes made
    absolute and its nominal resistor and capacitor files swapped for those
    of the levels asked for, as the specification's ss and ff corners ask
    for high and low.
    """
    sections = model_sections(kit)
    if corner not in sections:
        raise KitError(f"the kit has no corner {corner}, only {', '.join(sections)}")
    for label, level in (("resistor", resistor), ("capacitor", capacitor)):
        if level not in ("nom", "low", "high"):
            raise KitError(f"the {label} level must be nom, low or high, not {level}")

    # Swap the nominal resistor and capacitor files
    text = sections[corner]
    if (resistor, capacitor) != ("nom", "nom"):
        for nominal in ("continuous/parameters_res_nom.spice", "continuous/parameters_cap_nom.spice",
                        "rescap/res_typical__cap_typical"):
            if nominal not in text:
                raise KitError(f"the section {corner} does not include {nominal}")
        text = text.replace("parameters_res_nom", f"parameters_res_{resistor}")
        text = text.replace("parameters_cap_nom", f"parameters_cap_{capacitor}")
        rescap = f"res_{'typical' if resistor == 'nom' else resistor}__cap_{'typical' if capacitor == 'nom' else capacitor}"
        text = text.replace("res_typical__cap_typical", rescap)

    # Make every include absolute and check that it exists
    folder = model_library(kit).parent
    lines = []
    for line in text.strip().splitlines():
        match = re.match(r"\.include\s+(\S+)", line)
        if match:
            path = folder / match.group(1)
            if not path.is_file():
                raise KitError(f"the corner {corner} needs {path}, which does not exist")
            line = f".include {path}"
        lines.append(line)
    return lines


def _magic_rules(text):
    """Map each message of the drc section to its value in um."""
    # Join continued lines
    text = re.sub(r"\\\n", " ", text)
    section = re.search(r"^drc\s*$(.*?)^end\s*$", text, re.S | re.M)
    if not section:
        raise KitError("the Magic tech file has no drc section")

    # Take the last number before the message
    found = []
    for line in section.group(1).splitlines():
        match = re.search(r"\s(\d+)\s+(?:[a-z_]+\s+)*\"([^\"]*)\"", line)
        if match:
            # Take an edge rule's number after its two type lists instead, because its last number is the corner distance
            edge = re.match(r"\s*edge4way\s+\S+\s+\S+\s+(\d+)\s", line)
            value = edge.group(1) if edge else match.group(1)
            found.append((match.group(2), int(value) / 1000.0))
    return found


def _klayout_rules(text):
    """Map each rule name of the deck to its value in um."""
    found = []
    for match in re.finditer(r'"([A-Za-z0-9_.]+)\s*:[^"]*?:\s*([0-9.]+)\s*um', text):
        found.append((match.group(1), float(match.group(2))))
    return found


def _cif_grow(text, layer):
    """Return the growth of a GDS layer around poly contacts in Magic's output style."""
    match = re.search(rf"^\s*layer {layer} pc\s*\n\s*squares-grid[^\n]*\n\s*grow (\d+)", text, re.M)
    return [int(match.group(1)) / 1000.0] if match else []


def _kit_layers(text):
    """Map each kit layer name of the layer properties to its GDS layer and datatype."""
    return {match.group(1): (int(match.group(2)), int(match.group(3)))
            for match in re.finditer(r"<name>\s*([\w.]+)\s*-\s*(\d+)/(\d+)\s*</name>", text)}


@lru_cache(maxsize=None)
def layers(kit=KIT):
    """Return the GDS layer and datatype of every drawing the package uses."""
    found = _kit_layers(layer_properties(kit).read_text())
    missing = [kit_name for kit_name in LAYERS.values() if kit_name not in found]
    if missing:
        raise KitError(f"layers {', '.join(missing)} not found in the kit's layer properties")
    return {name: found[kit_name] for name, kit_name in LAYERS.items()}


def layer(name, kit=KIT):
    """Return the GDS layer and datatype of one drawing."""
    return layers(kit)[name]


@lru_cache(maxsize=None)
def rules(kit=KIT):
    """Return every rule value the drawing needs, in um."""
    text_of_magic = magic_tech(kit).read_text()
    magic = _magic_rules(text_of_magic)
    klayout = _klayout_rules(klayout_deck(kit).read_text())
    values = {}
    for name, (source, key) in RULES.items():
        if source == "magic":
            hits = [value for message, value in magic
                    if message.startswith(key) and f"({name})" in message]
        elif source == "cif":
            hits = _cif_grow(text_of_magic, key)
        else:
            hits = [value for rule, value in klayout if rule == key]
        if not hits:
            raise KitError(f"rule {name} not found in the kit's {source} rules")
        values[name] = hits[0]
    return values


def rule(name, kit=KIT):
    """Return one rule value in um."""
    return rules(kit)[name]
