from .cells import GuardRing, GuardRingSample, HbtCrossPair, HbtDiffPair, VaractorArray
from .kit import KIT, ParameterError, ToolError

__all__ = ["GuardRing", "GuardRingSample", "HbtCrossPair", "HbtDiffPair",
           "VaractorArray", "KIT", "ParameterError", "ToolError"]
