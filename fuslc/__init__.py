from .cells import CurrentMirror, GuardRing, GuardRingSample, HbtCrossPair, VaractorArray
from .kit import KIT, ParameterError, ToolError

__all__ = ["CurrentMirror", "GuardRing", "GuardRingSample", "HbtCrossPair", "VaractorArray", "KIT", "ParameterError", "ToolError"]
