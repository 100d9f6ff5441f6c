import klayout.db as db

LAYERS = {
    "activ": (1, 0), "cont": (6, 0), "metal1": (8, 0), "metal1_text": (8, 25), "psd": (14, 0),
    "ind": (27, 0), "topmetal2": (134, 0), "topmetal2_text": (134, 25),
}
# Fill blockage that the kit's coil keeps under its marker: Activ, GatPoly, Metal1 to TopMetal2
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]

# Square TopMetal2 loop 30 um across and 3 um wide, open at the middle of its bottom side
LOOP = [(0, 0, 13.5, 3), (16.5, 0, 30, 3), (0, 27, 30, 30), (0, 0, 3, 30), (27, 0, 30, 30)]
LEADS = {"LA": (10.5, -15, 13.5, 0), "LB": (16.5, -15, 19.5, 0)}
TAP = (13.5, 30, 16.5, 45)

# Cut boxes in the coil cell's coordinates: one at the top middle, or one each side of the tap
CUT = [(14, 26, 16, 31)]
TAP_CUTS = [(10, 26, 12, 31), (18, 26, 20, 31)]

# Substrate tie under the SUB label
TIE = {"activ": (40, 0, 42, 2), "psd": (39.7, -0.3, 42.3, 2.3), "cont": (40.92, 0.92, 41.08, 1.08),
       "metal1": (40.5, 0.5, 41.5, 1.5)}


def write(path, top, tap=False, labels=None, nofill=False):
    """A coil cell holding the loop, placed in TOP with its pins labelled in TOP."""
    layout = db.Layout()
    layout.dbu = 0.001

    def box(cell, layer, rect):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*rect))

    coil = layout.create_cell("coil_tap" if tap else "coil_loop")
    for rect in LOOP + list(LEADS.values()) + ([TAP] if tap else []):
        box(coil, "topmetal2", rect)
    box(coil, "ind", (-5, -15, 35, 50))
    if nofill:
        for layer in NOFILL:
            coil.shapes(layout.layer(*layer)).insert(db.DBox(-5, -15, 35, 50))

    cell = layout.create_cell(top)
    cell.insert(db.DCellInstArray(coil.cell_index(), db.DTrans()))
    for layer, rect in TIE.items():
        box(cell, layer, rect)

    if labels is None:
        labels = ["LA", "LB", "SUB"] + (["x1_C"] if tap else [])
    places = {"LA": ("topmetal2_text", 12, -14), "LB": ("topmetal2_text", 18, -14),
              "x1_C": ("topmetal2_text", 15, 44), "SUB": ("metal1_text", 41, 1)}
    for name in labels:
        layer, x, y = places[name]
        text = db.DText(name, db.DTrans(db.DVector(x, y)))
        cell.shapes(layout.layer(*LAYERS[layer])).insert(text)
    layout.write(str(path))
    return path
