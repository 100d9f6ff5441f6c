from itertools import combinations

# Metals that each painted Magic type puts down.
METALS = {
    "metal1": ("metal1",), "metal2": ("metal2",), "metal3": ("metal3",),
    "via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "psc": ("metal1",),
    "metal4": ("metal4",), "via3": ("metal3", "metal4"), "via4": ("metal4", "metal5"),
    "metal5": ("metal5",), "metal6": ("metal6",), "via5": ("metal5", "metal6"),
}

# SG13G2 Layout Rules, Mn.e (Metal2 to Metal5)
RULE_METALS = ("metal2", "metal3", "metal4", "metal5")
WIDE_UM = 0.39
RUN_UM = 1.0
SPACE_UM = 0.24


class SpacingInputError(ValueError):
    pass


def metal_shapes(shapes):
    found = {}
    for layer, rect in shapes:
        for metal in METALS.get(layer, ()):
            found.setdefault(metal, []).append(rect)
    return found


def gap_and_run(first, second):
    """Edge gap and parallel run of two rectangles that do not touch, or None if they do."""
    gap_x = max(first.x1 - second.x2, second.x1 - first.x2)
    gap_y = max(first.y1 - second.y2, second.y1 - first.y2)
    if gap_x <= 0 and gap_y <= 0:
        return None
    if gap_x > 0 and gap_y > 0:
        return max(gap_x, gap_y), 0.0
    if gap_y > 0:
        return gap_y, min(first.x2, second.x2) - max(first.x1, second.x1)
    return gap_x, min(first.y2, second.y2) - max(first.y1, second.y1)


def wide_spacing_faults(shapes, tolerance=1e-6):
    """Pairs of painted metal closer than Mn.e where both are wide and run side by side.

    The kit's KLayout deck reports Mn.e between a wide and a narrow line but gave no marker
    between two wide Metal3 straps, so our own drawings are held to the rule here.
    """
    by_metal = metal_shapes(shapes)
    if not by_metal:
        raise SpacingInputError("no metal shapes to check")
    faults = []
    for metal, rects in sorted(by_metal.items()):
        if metal not in RULE_METALS:
            continue
        for first, second in combinations(rects, 2):
            if min(first.width, first.height) <= WIDE_UM or min(second.width, second.height) <= WIDE_UM:
                continue
            measured = gap_and_run(first, second)
            if measured is None:
                continue
            gap, run = measured
            if run > RUN_UM + tolerance and gap < SPACE_UM - tolerance:
                faults.append(f"{metal}: {first} and {second} are {gap:.3f} um apart "
                              f"over {run:.3f} um")
    return faults
