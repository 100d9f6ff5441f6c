from .cells import CapArray, HbtCrossPair, ResArray, VaractorArray
from .kit import KIT, ParameterError, ToolError

__all__ = ["CapArray", "HbtCrossPair", "ResArray", "VaractorArray", "KIT", "ParameterError", "ToolError"]
