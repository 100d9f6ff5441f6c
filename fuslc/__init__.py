from .cells import HbtCrossPair, VaractorArray
from .kit import KIT, ParameterError, ToolError

__all__ = ["HbtCrossPair", "VaractorArray", "KIT", "ParameterError", "ToolError"]
