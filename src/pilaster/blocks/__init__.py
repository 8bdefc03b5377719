"""Blocks built from the primitives"""

from pilaster.blocks.bias import bias
from pilaster.blocks.clkdelay import clkdelay
from pilaster.blocks.fir4 import fir4
from pilaster.blocks.mocd import mocd
from pilaster.blocks.sicell import sicell

__all__ = ["bias", "clkdelay", "fir4", "mocd", "sicell"]
