import klayout.db as db

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "metal1": (8, 0), "psd": (14, 0), "trans": (26, 0),
    "nwell": (31, 0), "emwind": (33, 0),
}
NAME_PROPERTY = 61
RING_WIDTH = 0.6
NWELL_OVERLAP = 0.3
DEVICE_INNER = (-1.5, -1.5, 6.0, 3.5)   # ring inner edge around Q1 at 0 and M1 at 2.5


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001

    def cell(self, name):
        return self.layout.cell(name) or self.layout.create_cell(name)

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def place(self, parent, child, name, x=0.0, y=0.0):
        instance = parent.insert(db.DCellInstArray(child.cell_index(),
                                                   db.DTrans(db.DVector(x, y))))
        instance.set_property(NAME_PROPERTY, name)
        return instance

    def write(self, path):
        self.layout.write(str(path))
        return path


# DEVICES

def npn(drawing):
    cell = drawing.cell("npn")
    if cell.is_empty():
        drawing.box(cell, "trans", 0, 0, 1, 2)
        drawing.box(cell, "activ", 0.3, 0.3, 0.7, 1.7)
        drawing.box(cell, "emwind", 0.4, 0.5, 0.6, 1.5)
    return cell


def tie_frame(drawing, cell):
    """A closed substrate tie frame around an npn's 1 um by 2 um TRANS at the origin."""
    for side in [(-1.0, -1.0, 2.0, -0.6), (-1.0, 2.6, 2.0, 3.0),
                 (-1.0, -0.6, -0.6, 2.6), (1.6, -0.6, 2.0, 2.6)]:
        drawing.box(cell, "activ", *side)
        drawing.box(cell, "psd", *side)


def tied_npn(drawing):
    """An npn cell placed inside a closed substrate tie frame drawn one level above it."""
    cell = drawing.cell("tied_npn")
    if cell.is_empty():
        drawing.place(cell, npn(drawing), "device", 0, 0)
        tie_frame(drawing, cell)
    return cell


def framed_npn(drawing):
    """An npn whose TRANS shape and closed substrate tie frame share one cell, as in the kit."""
    cell = drawing.cell("framed_npn")
    if cell.is_empty():
        drawing.box(cell, "trans", 0, 0, 1, 2)
        drawing.box(cell, "emwind", 0.4, 0.5, 0.6, 1.5)
        tie_frame(drawing, cell)
    return cell


def nmos(drawing):
    cell = drawing.cell("nmos")
    if cell.is_empty():
        drawing.box(cell, "activ", 0, 0.4, 2, 1.6)
        drawing.box(cell, "gatpoly", 0.9, 0, 1.1, 2)
    return cell


# RINGS

def ring(drawing, inner, kind="substrate", gap=0.0, corner=0.0, psd=None, nwell=None):
    """A tie ring of RING_WIDTH whose inner edge is `inner`.

    `gap` breaks the top side in its middle. `corner` cuts the top right corner so that the top
    and right sides end `corner` short of the inner corner in x and in y (a diagonal break).
    pSD and the NWell frame follow `kind` unless `psd` or `nwell` is given.
    """
    x1, y1, x2, y2 = inner
    w = RING_WIDTH
    psd = kind == "substrate" if psd is None else psd
    nwell = kind == "nwell" if nwell is None else nwell
    cell = drawing.cell(f"ring_{x1}_{y1}_{x2}_{y2}_gap{gap}_corner{corner}"
                        f"_psd{int(psd)}_nwell{int(nwell)}")
    if not cell.is_empty():
        return cell

    middle = (x1 + x2) / 2
    top_end = x2 - corner if corner else x2 + w
    sides = [(x1 - w, y1 - w, x2 + w, y1), (x1 - w, y1, x1, y2), (x2, y1, x2 + w, y2 - corner)]
    if gap:
        sides += [(x1 - w, y2, middle - gap / 2, y2 + w), (middle + gap / 2, y2, top_end, y2 + w)]
    else:
        sides += [(x1 - w, y2, top_end, y2 + w)]
    for side in sides:
        drawing.box(cell, "activ", *side)
        if psd:
            drawing.box(cell, "psd", *side)

    if nwell:
        reach = w + NWELL_OVERLAP
        for side in [(x1 - reach, y1 - reach, x2 + reach, y1 + NWELL_OVERLAP),
                     (x1 - reach, y2 - NWELL_OVERLAP, x2 + reach, y2 + reach),
                     (x1 - reach, y1, x1 + NWELL_OVERLAP, y2),
                     (x2 - NWELL_OVERLAP, y1, x2 + reach, y2)]:
            drawing.box(cell, "nwell", *side)
    return cell


# TOP CELLS

def guarded(drawing, name="ring_clean", **ring_options):
    """Q1 (npn) and M1 (MOS) inside one ring instance named "ring"."""
    top = drawing.cell(name)
    drawing.place(top, npn(drawing), "Q1", 0, 0)
    drawing.place(top, nmos(drawing), "M1", 2.5, 0)
    drawing.place(top, ring(drawing, DEVICE_INNER, **ring_options), "ring")
    return top


def composite(drawing, outer=True):
    """Two guarded cells (left, right), each with its own ring, inside a ring named "outer"."""
    top = drawing.cell("ring_composite")
    child = guarded(drawing)
    drawing.place(top, child, "left", 0, 0)
    drawing.place(top, child, "right", 10, 0)
    if outer:
        drawing.place(top, ring(drawing, (-3.5, -3.5, 18.0, 5.5)), "outer")
    return top


def stray(drawing, inside_first=True):
    """Q1 inside the ring, Q2 (npn) and M2 (MOS) outside every ring."""
    top = drawing.cell("ring_stray")
    inside = [(npn(drawing), "Q1", 0), (ring(drawing, DEVICE_INNER), "ring", 0)]
    outside = [(npn(drawing), "Q2", 8), (nmos(drawing), "M2", 10)]
    for cell, name, x in (inside + outside if inside_first else outside + inside):
        drawing.place(top, cell, name, x, 0)
    return top


def edge(drawing, x):
    """Q1 at `x` beside the left side of the ring, whose inner edge is at x = -1.5."""
    top = drawing.cell("ring_edge")
    drawing.place(top, ring(drawing, DEVICE_INNER), "ring")
    drawing.place(top, npn(drawing), "Q1", x, 0)
    return top


def bare(drawing):
    """A tied npn (Q1) with no guard ring around it."""
    top = drawing.cell("ring_bare")
    drawing.place(top, tied_npn(drawing), "Q1", 0, 0)
    return top


def bare_framed(drawing):
    """A kit-like npn (Q1) with its own tie frame and no guard ring around it."""
    top = drawing.cell("ring_bare_framed")
    drawing.place(top, framed_npn(drawing), "Q1", 0, 0)
    return top


def guarded_framed(drawing):
    """The same npn inside a guard ring listed as "ring"."""
    top = drawing.cell("ring_guarded_framed")
    drawing.place(top, ring(drawing, (-2.0, -2.0, 3.0, 4.0)), "ring")
    drawing.place(top, framed_npn(drawing), "Q1", 0, 0)
    return top


def pair(drawing):
    """Rings "left" and "right" side by side, QL in the left one and QR in the right one."""
    top = drawing.cell("ring_pair")
    small = ring(drawing, (-1.5, -1.5, 2.5, 3.5))
    drawing.place(top, small, "left", 0, 0)
    drawing.place(top, small, "right", 8, 0)
    drawing.place(top, npn(drawing), "QL", 0, 0)
    drawing.place(top, npn(drawing), "QR", 8, 0)
    return top


def plates(drawing):
    """Metal1 plates and no device, like a capacitor array."""
    top = drawing.cell("ring_none")
    drawing.box(top, "metal1", 0, 0, 5, 5)
    drawing.box(top, "metal1", 6, 0, 11, 5)
    return top


def write(path, build, **options):
    drawing = Drawing()
    build(drawing, **options)
    return drawing.write(path)
