from .cells import GuardRing, GuardRingSample, HbtCrossPair, VaractorArray
from .kit import KIT, ParameterError, ToolError

__all__ = ["GuardRing", "GuardRingSample", "HbtCrossPair", "VaractorArray", "KIT", "ParameterError", "ToolError"]
