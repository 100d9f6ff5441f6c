from .current_mirror import CurrentMirror
from .guard_ring import GuardRing, GuardRingSample
from .hbt_cross_pair import HbtCrossPair
from .varactor import VaractorArray

__all__ = ["CurrentMirror", "GuardRing", "GuardRingSample", "HbtCrossPair", "VaractorArray"]
