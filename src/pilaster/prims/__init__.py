"""Matched layout primitives"""

from pilaster.device import Mos as Unit
from pilaster.prims.capacitor import Capacitor
from pilaster.prims.dummies import EndDummies
from pilaster.prims.guard_ring import GuardRing
from pilaster.prims.ladder import LadderRow
from pilaster.prims.mirror import Mirror
from pilaster.prims.pair import Pair
from pilaster.prims.shield import ShieldedRoute

__all__ = ["Unit", "LadderRow", "EndDummies", "GuardRing", "Mirror", "Pair", "Capacitor", "ShieldedRoute"]
