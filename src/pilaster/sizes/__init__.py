"""Committed device sizes"""

import tomllib
from importlib import resources
from pathlib import Path

from pilaster.device import Mos


def read(name, path=None):
    """Return the committed sizes of a cell, or those of a file given."""
    if path is None:
        text = resources.files("pilaster.sizes").joinpath(f"{name}.toml").read_text()
    else:
        text = Path(path).read_text()
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path or name + '.toml'} is not valid TOML, {error}") from None


def device(table, key, kind):
    """Return the MOS device of one size entry."""
    entry = table[key]

    # Require a table of numbers, because a bare KeyError or TypeError would not name the entry
    if not isinstance(entry, dict):
        raise ValueError(f"the size {key} is not a table of w, l and fingers")
    for name in ("w", "l"):
        if isinstance(entry.get(name), bool) or not isinstance(entry.get(name), (int, float)):
            raise ValueError(f"the size {key} needs a number {name}, not {entry.get(name)!r}")
    fingers = entry.get("fingers", 1)
    if isinstance(fingers, bool) or not isinstance(fingers, int):
        raise ValueError(f"the size {key} needs a whole number of fingers, not {fingers!r}")
    return Mos(kind, entry["w"], entry["l"], fingers)
