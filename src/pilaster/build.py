"""Build every cell"""

import argparse
from pathlib import Path

from pilaster import blocks, prims

# Unit of each MOCD the build draws, by bit count
MOCD_UNITS = {
    6: prims.Unit("nfet_01v8", w=2, l=2),
    7: prims.Unit("nfet_01v8", w=4, l=4),
}


def build(out):
    """Write the schematic, layout and placement record of every cell.

    The sample-and-hold cell and the clock delay have no layout yet, so only
    their schematics are written.
    """
    out = Path(out)
    cells = [blocks.mocd(bits=bits, unit=unit, centroid=True) for bits, unit in MOCD_UNITS.items()]
    for cell in cells:
        print(f"build {cell.name}", flush=True)
        cell.write_spice(out / "spice" / f"{cell.name}.spice")
        cell.write_gds(out / "gds" / f"{cell.name}.gds")
        cell.write_placement(out / "gds" / f"{cell.name}.place.json")

    # Write the schematics of the cells without layout
    schematics = [blocks.sicell(replica=MOCD_UNITS[6]), blocks.clkdelay()]
    for cell in schematics:
        print(f"build {cell.name} schematic", flush=True)
        cell.write_spice(out / "spice" / f"{cell.name}.spice")
    return cells + schematics


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build every layout and netlist")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    build(args.out)


if __name__ == "__main__":
    main()
