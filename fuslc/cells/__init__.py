from .cap_array import CapArray
from .current_mirror import CurrentMirror, MosPair
from .guard_ring import GuardRing, GuardRingSample
from .hbt_cross_pair import HbtCrossPair
from .hbt_diff_pair import HbtDiffPair
from .inductor import SpiralInductor
from .res_array import ResArray
from .tail_servo import TailServo
from .varactor import VaractorArray

__all__ = ["CapArray", "CurrentMirror", "GuardRing", "GuardRingSample", "HbtCrossPair",
           "HbtDiffPair", "MosPair", "ResArray", "SpiralInductor", "TailServo",
           "VaractorArray"]
