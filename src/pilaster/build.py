"""Build every cell"""

import argparse
from collections.abc import Mapping
from pathlib import Path

from pilaster import blocks, prims


class Units(Mapping):
    """Unit devices by bit count, each made when it is looked up.

    Making a unit checks its sizes against the kit's rules, so the units
    wait for their first use, and importing the package needs no kit.
    """

    def __init__(self, sizes):
        self.sizes = sizes

    def __getitem__(self, bits):
        width, length = self.sizes[bits]
        return prims.Unit("nfet_01v8", w=width, l=length)

    def __iter__(self):
        return iter(self.sizes)

    def __len__(self):
        return len(self.sizes)


# Unit W and L of each MOCD the build draws, by bit count
MOCD_UNITS = Units({6: (2, 2), 7: (4, 4)})

# Signed-off primitive cells, each drawn from the user's arguments to pilaster prim
PRIMITIVES = {
    "mirror": "mirror --unit nfet_01v8:W=2,L=1 --ratio 1:1 --dummies --guard p",
    "pair": "pair --unit pfet_01v8:W=4,L=1 --fingers 4 --rows 2 --dummies --guard n",
}


def build(out):
    """Write the schematic, layout and placement record of every cell."""
    # Import the command line here, because it imports this module
    from pilaster.cli import primitive

    out = Path(out)
    cells = [blocks.mocd(bits=bits, unit=unit, centroid=True) for bits, unit in MOCD_UNITS.items()]
    cells += [primitive(arguments.split()) for arguments in PRIMITIVES.values()]
    cells += [blocks.sicell(replica=MOCD_UNITS[6], draw=True), blocks.clkdelay(draw=True)]
    for cell in cells:
        print(f"build {cell.name}", flush=True)
        cell.write_spice(out / "spice" / f"{cell.name}.spice")
        cell.write_gds(out / "gds" / f"{cell.name}.gds")
        cell.write_placement(out / "gds" / f"{cell.name}.place.json")

    # Write the bank's schematic alone, because its layout is not drawn yet
    bank = blocks.fir4()
    print(f"build {bank.name} schematic", flush=True)
    bank.write_spice(out / "spice" / f"{bank.name}.spice")
    return cells + [bank]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build every layout and netlist")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    build(args.out)


if __name__ == "__main__":
    main()
