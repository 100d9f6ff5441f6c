from .cap_array import CapArray
from .hbt_cross_pair import HbtCrossPair
from .res_array import ResArray
from .varactor import VaractorArray

__all__ = ["CapArray", "HbtCrossPair", "ResArray", "VaractorArray"]
