from .layout import Rect, ring_sides

RING_WIDTH_UM = 0.62      # substrate tie ring, diffusion width
CONTACT_INSET_UM = 0.14   # diffusion beyond the contact strip on each side


def substrate_ring(script, inner, gap, width=RING_WIDTH_UM):
    """A closed ring of substrate ties around `inner`; returns its outer edge."""
    if width - 2 * CONTACT_INSET_UM < 0.3:
        raise ValueError(f"ring width {width} um leaves no room for contacts")
    outer = inner.grown(gap + width)
    script.comment("SUBSTRATE RING")
    for side in ring_sides(outer, width):
        script.paint("psd", side)
    strip = outer.grown(-CONTACT_INSET_UM)
    for side in ring_sides(strip, width - 2 * CONTACT_INSET_UM):
        script.paint("psc", side)
    return outer


def ring_label_box(outer, width=RING_WIDTH_UM):
    """A spot on the ring's metal for the SUB label (middle of the bottom side)."""
    middle = (outer.x1 + outer.x2) / 2
    return Rect(middle - 0.1, outer.y1 + width / 2 - 0.1, middle + 0.1, outer.y1 + width / 2 + 0.1)
