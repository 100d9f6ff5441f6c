from .guard_ring import GuardRing, GuardRingSample
from .hbt_diff_pair import HbtDiffPair
from .hbt_cross_pair import HbtCrossPair
from .varactor import VaractorArray

__all__ = ["GuardRing", "GuardRingSample", "HbtCrossPair", "HbtDiffPair", "VaractorArray"]
