"""Matched layout primitives"""

from pilaster.device import Mos as Unit
from pilaster.prims.dummies import EndDummies
from pilaster.prims.guard_ring import GuardRing
from pilaster.prims.ladder import LadderRow

__all__ = ["Unit", "LadderRow", "EndDummies", "GuardRing"]
