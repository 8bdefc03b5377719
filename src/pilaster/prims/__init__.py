"""Matched layout primitives"""

from pilaster.device import Mos as Unit
from pilaster.prims.dummies import EndDummies
from pilaster.prims.guard_ring import GuardRing
from pilaster.prims.ladder import LadderRow
from pilaster.prims.mirror import Mirror
from pilaster.prims.pair import Pair

__all__ = ["Unit", "LadderRow", "EndDummies", "GuardRing", "Mirror", "Pair"]
