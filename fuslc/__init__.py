from .cells import (CapArray, GuardRing, GuardRingSample, HbtCrossPair, HbtDiffPair, ResArray,
                    VaractorArray)
from .kit import KIT, ParameterError, ToolError

__all__ = ["CapArray", "GuardRing", "GuardRingSample", "HbtCrossPair", "HbtDiffPair", "ResArray",
           "VaractorArray", "KIT", "ParameterError", "ToolError"]
