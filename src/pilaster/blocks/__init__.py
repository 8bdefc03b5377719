"""Blocks built from the primitives"""

from pilaster.blocks.mocd import mocd

__all__ = ["mocd"]
