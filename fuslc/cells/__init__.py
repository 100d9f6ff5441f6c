from .hbt_cross_pair import HbtCrossPair
from .varactor import VaractorArray

__all__ = ["HbtCrossPair", "VaractorArray"]
