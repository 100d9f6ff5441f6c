from .guard_ring import GuardRing, GuardRingSample
from .hbt_cross_pair import HbtCrossPair
from .varactor import VaractorArray

__all__ = ["GuardRing", "GuardRingSample", "HbtCrossPair", "VaractorArray"]
