"""Blocks built from the primitives"""

from pilaster.blocks.clkdelay import clkdelay
from pilaster.blocks.mocd import mocd
from pilaster.blocks.sicell import sicell

__all__ = ["clkdelay", "mocd", "sicell"]
