import math
from dataclasses import dataclass

from ..kit import GRID_UM, KIT, ParameterError, ToolError, require_grid, require_kit, require_range, um_token
from ..kitcells import make_mos_row, mos_row_tcl
from ..layout import MagicScript, Rect, ring_sides
from ..schematic import Port, Schematic
from .base import Cell

# Magic layers of each kind: tie diffusion, its contact, the well under it, and the ring's net
KINDS = {
    "substrate": ("psd", "psc", None, "SUB"),
    "nwell": ("nsd", "nsc", "nwell", "NW"),
}
SAMPLE_DEVICE = {"substrate": "sg13_lv_nmos", "nwell": "sg13_lv_pmos"}
SHORT_KIND = {"substrate": "sub", "nwell": "nw"}
RING_WIDTH_UM = (0.58, 5.0)     # Cnt.a with Cnt.c on both sides, up to a wide isolation ring
BOX_UM = (2.5, 500.0)           # enclosed box, each side; the smallest holds the sample device
METALS = (1, 2)
CONTACT_INSET_UM = 0.14         # diffusion beyond the contact strip on each side
VIA_INSET_UM = 0.06
NWELL_ENCLOSURE_UM = 0.24       # NW.e, n-well around its tie diffusion
LABEL_UM = 0.2
SAMPLE_W_UM = 0.3
SAMPLE_L_UM = 0.13
SAMPLE_PAD_UM = 0.3             # Metal1 added below each source and drain pad
SAMPLE_GAP_UM = 0.4             # sample device to the ring's diffusion, pSD.i and pSD.j with margin


@dataclass(frozen=True)
class GuardRing(Cell):
    """A closed ring of substrate or n-well ties around a box whose lower left corner is (0, 0).

    The n-well kind covers the box with n-well too, because what it encloses sits in that well.
    """

    width: float = 10.0
    height: float = 10.0
    kind: str = "substrate"
    ring_width: float = 0.62
    metal: int = 1
    kit: str = KIT

    primitive = "guard ring"

    def __post_init__(self):
        require_kit(self.kit)
        if self.kind not in KINDS:
            raise ParameterError(f"kind {self.kind!r} is not one of {sorted(KINDS)}")
        self.settle_numbers()
        require_range("box width (um)", self.width, BOX_UM)
        require_range("box height (um)", self.height, BOX_UM)
        require_range("ring width (um)", self.ring_width, RING_WIDTH_UM)
        for name, value in (("box width", self.width), ("box height", self.height),
                            ("ring width", self.ring_width)):
            require_grid(name, value, GRID_UM)
        if isinstance(self.metal, bool) or not isinstance(self.metal, int) or \
                self.metal not in METALS:
            raise ParameterError(f"metal = {self.metal!r} is not one of {METALS}")

    @property
    def name(self):
        return (f"guard_ring_{SHORT_KIND[self.kind]}_{um_token(self.width)}x{um_token(self.height)}"
                f"_w{um_token(self.ring_width)}_m{self.metal}")

    @property
    def net(self):
        return KINDS[self.kind][3]

    @property
    def outer(self):
        """Outer edge of the tie diffusion, about the box's corner."""
        return Rect(0, 0, self.width, self.height).grown(self.ring_width)

    @property
    def extent(self):
        """Everything the ring draws, n-well included."""
        if self.kind == "nwell":
            return self.outer.grown(NWELL_ENCLOSURE_UM)
        return self.outer

    def label_box(self):
        """A spot on the ring's metal, in the middle of its bottom side."""
        middle = self.width / 2
        y = -self.ring_width / 2
        half = LABEL_UM / 2
        return Rect(middle - half, y - half, middle + half, y + half)

    def ports(self):
        return [Port(self.net, "inout")]

    def schematic(self):
        return Schematic(self.ports(), self.note())

    def draw(self, script):
        diffusion, contact, well, _ = KINDS[self.kind]
        outer = self.outer
        if well:
            script.paint(well, self.extent)
        # Metal1 over the whole diffusion, because Magic's own contact metal left the corner
        # contacts of some widths short of their endcap (M1.c1 at ring widths 1.285 and 2.81 um)
        for side in ring_sides(outer, self.ring_width):
            script.paint(diffusion, side)
            script.paint("metal1", side)
        strip = outer.grown(-CONTACT_INSET_UM)
        strip_width = self.ring_width - 2 * CONTACT_INSET_UM
        for side in ring_sides(strip, strip_width):
            script.paint(contact, side)
        # Metal2 and its Via1 take the whole ring width, because the contact strip of the
        # narrowest ring leaves no room for a Via1 with its enclosure
        if self.metal == 2:
            for side in ring_sides(outer, self.ring_width):
                script.paint("metal2", side)
                script.paint("via1", side.grown(-VIA_INSET_UM))

    def layout(self, kit_dir=None):
        script = MagicScript(self.name)
        script.comment("RING")
        self.draw(script)
        script.comment("LABELS")
        script.label(self.net, self.label_box(), "metal1")
        return script

    def place(self, script, x, y, instance="ring", net=None):
        """Place the ring with its box corner at (x, y) in a parent and label its net there.

        The label sits on a Metal1 patch of the parent's own, so that Magic attaches it to paint in
        the parent cell. Returns the ring's outer edge in the parent.
        """
        script.add_child(self.layout())
        script.place(self.name, instance, x, y)
        if net is not None:
            spot = self.label_box().moved(x, y)
            script.paint("metal1", spot)
            script.label(net, spot, "metal1")
        return self.outer.moved(x, y)


def require_ring_box(width, height, advice, rounding=0.0):
    """Refuse a cell whose guard ring box, estimated from its parameters, is over the ring's range.

    A height of None is not checked, for a cell whose rows keep it far inside.
    """
    for side, size in (("width", width), ("height", height)):
        if size is not None and size > BOX_UM[1] + rounding:
            raise ParameterError(f"the guard ring box {side} would be {size:.2f} um, more than "
                                 f"the {BOX_UM[1]:g} um that a guard ring accepts; {advice}")


def ring_around(script, box, net, kind="substrate", instance="ring", **options):
    """Place a guard ring whose inner edge is `box` and label its net; returns the ring and its
    outer edge in the parent.

    A box under the ring's smallest is grown about its middle to that size.
    """
    box = Rect(*(round(value, 4) for value in (box.x1, box.y1, box.x2, box.y2)))
    spare_x = math.ceil(max(0.0, BOX_UM[0] - box.width) / (2 * GRID_UM) - 1e-6) * GRID_UM
    spare_y = math.ceil(max(0.0, BOX_UM[0] - box.height) / (2 * GRID_UM) - 1e-6) * GRID_UM
    box = Rect(*(round(value, 4) for value in (box.x1 - spare_x, box.y1 - spare_y,
                                                box.x2 + spare_x, box.y2 + spare_y)))
    ring = GuardRing(width=round(box.width, 4), height=round(box.height, 4), kind=kind, **options)
    outer = ring.place(script, box.x1, box.y1, instance, net)
    return ring, outer


@dataclass(frozen=True)
class GuardRingSample(GuardRing):
    """A guard ring around one small MOS at its lower left corner, so that LVS has a device.

    The sign-off refuses a schematic without devices, so the ring's parameter edges are held
    by these cells: an nMOS in a substrate ring, a pMOS in an n-well ring.
    """

    primitive = "guard ring sample"

    @property
    def name(self):
        return "sample_" + super().name

    def ports(self):
        return [Port("D", "inout"), Port("G", "inout"), Port("S", "inout"), Port(self.net, "inout")]

    def schematic(self):
        sheet = Schematic(self.ports(), self.note())
        device = SAMPLE_DEVICE[self.kind]
        sheet.add(device, "M1", {"D": "D", "G": "G", "S": "S", "B": self.net},
                  {"w": f"{SAMPLE_W_UM:g}u", "l": f"{SAMPLE_L_UM:g}u", "ng": 1, "m": 1,
                   "model": device, "spiceprefix": "X"})
        return sheet

    def layout(self, kit_dir):
        device = SAMPLE_DEVICE[self.kind]
        row = make_mos_row(device, SAMPLE_W_UM, SAMPLE_L_UM, 1, kit_dir)
        ring = GuardRing(self.width, self.height, self.kind, self.ring_width, self.metal, self.kit)
        if row.bbox.width + 2 * SAMPLE_GAP_UM > self.width or \
                row.bbox.height + 2 * SAMPLE_GAP_UM > self.height:
            raise ToolError(f"{self.name}: the generated sample device does not fit in the ring")

        script = MagicScript(self.name)
        script.comment("DEVICE")
        x = SAMPLE_GAP_UM - row.bbox.x1
        y = SAMPLE_GAP_UM - row.bbox.y1
        script.generate(x, y, mos_row_tcl(device, "M1", SAMPLE_W_UM, SAMPLE_L_UM, 1))
        script.comment("GUARD RING")
        ring.place(script, 0, 0, "ring", self.net)

        script.comment("LABELS")
        # The generator's source and drain pads are under M1.d, so they are lengthened downwards
        source, drain = (Rect(column.x1, column.y1 - SAMPLE_PAD_UM, column.x2, column.y2)
                         .moved(x, y) for column in row.columns)
        for net, shape, layer in (("S", source, "metal1"), ("D", drain, "metal1"),
                                  ("G", row.gate_strap.moved(x, y), "metal2")):
            script.paint(layer, shape)
            script.label(net, shape, layer)
        return script
