from .cells import HbtCrossPair, VaractorArray

# SIGN-OFF CELLS
# The QVCO's first cut, with the smallest and largest instance of each primitive.
PRIMITIVES = (
    HbtCrossPair(nx=2, per_side=1),
    HbtCrossPair(nx=1, per_side=1),
    HbtCrossPair(nx=10, per_side=4),
    VaractorArray(w=2.0, l=0.13, fingers=64, dummies=1, per_row=16),
    VaractorArray(w=2.0, l=0.13, fingers=1, dummies=1, per_row=16),
    VaractorArray(w=2.0, l=0.13, fingers=128, dummies=1, per_row=16),
)


def cell_names(cells=PRIMITIVES):
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise ValueError(f"two cells share a name: {names}")
    return names
