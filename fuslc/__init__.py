from .cells import (CapArray, CurrentMirror, GuardRing, GuardRingSample, HbtCrossPair, HbtDiffPair,
                    MosPair, ResArray, SpiralInductor, VaractorArray)
from .kit import KIT, ParameterError, ToolError

__all__ = ["CapArray", "CurrentMirror", "GuardRing", "GuardRingSample", "HbtCrossPair",
           "HbtDiffPair", "MosPair", "ResArray", "SpiralInductor", "VaractorArray", "KIT",
           "ParameterError", "ToolError"]
