from dataclasses import dataclass

from ..kit import KIT, NPN13G2_NX, require_grid, require_int, require_kit, um_token, ParameterError
from ..kitcells import NpnGeometry, make_npn13g2, npn13g2_name
from ..layout import MagicScript, Rect
from ..schematic import Port, Schematic
from .base import Cell
from .guard_ring import require_ring_box, ring_around
from .hbt_diff_pair import NPN_WIDTH_UM, tie_dummy

RING_GAP_UM = 1.0       # device pSD to the ring's diffusion
M2_WIDE_SPACE_UM = 0.25  # M2.e with margin
VIA_MIN_UM = 0.19
VIA_INSET_UM = 0.06      # via area inside its metals, for the endcap rules
EMITTER_GAP_UM = 0.25   # between the Metal3 emitter straps, Mn.e for wide lines
PSD_SPACE_UM = 0.31     # pSD.b, as the PCell's pSD is its outline
SPACING_MAX_UM = 5.0    # the largest spacing held by a sign-off cell


def side_pattern(per_side):
    """Device order along the row, ABBA repeated: A is side 1 (upright), B side 2 (turned)."""
    unit = "ABBA"
    return "".join(unit[i % 4] for i in range(2 * per_side))


@dataclass(frozen=True)
class HbtCrossPair(Cell):
    """Two npn13G2 sides, each collector driving the other side's base."""

    nx: int = 2
    per_side: int = 1
    spacing: float = 0.0
    dummies: int = 0
    kit: str = KIT

    primitive = "HBT cross-coupled pair"

    def __post_init__(self):
        require_kit(self.kit)
        self.settle_numbers()
        require_int("Nx", self.nx, *NPN13G2_NX)
        require_int("devices per side", self.per_side, 1, 8)
        require_int("dummies", self.dummies, 0, 2)
        if self.spacing < 0 or self.spacing > SPACING_MAX_UM:
            raise ParameterError(f"spacing = {self.spacing} um is outside 0 to {SPACING_MAX_UM:g}, "
                                 f"the range that the sign-off cells hold")
        if 0 < self.spacing < PSD_SPACE_UM:
            raise ParameterError(f"spacing = {self.spacing} um leaves a pSD gap under the "
                                 f"{PSD_SPACE_UM} um of pSD.b; use 0 (abutted) or at least "
                                 f"{PSD_SPACE_UM}")
        require_grid("spacing", self.spacing)
        device_width = NPN_WIDTH_UM[0] + NPN_WIDTH_UM[1] * (self.nx - 1)
        count = 2 * self.per_side + 2 * self.dummies
        length = count * device_width + (count - 1) * self.spacing + 2 * RING_GAP_UM
        require_ring_box(length, None, "use fewer devices, a smaller Nx or spacing, or fewer "
                         "dummies")

    @property
    def name(self):
        dummies = f"_d{self.dummies}" if self.dummies else ""
        return f"hbt_xpair_nx{self.nx}_n{self.per_side}_s{um_token(self.spacing)}{dummies}"

    def ports(self):
        return [Port("C1", "inout"), Port("C2", "inout"), Port("E1", "inout"),
                Port("E2", "inout"), Port("SUB", "inout")]

    def schematic(self):
        sheet = Schematic(self.ports(), self.note())
        count = {"A": 0, "B": 0}
        for side in side_pattern(self.per_side):
            count[side] += 1
            if side == "A":
                nets = {"C": "C1", "B": "C2", "E": "E1", "S": "SUB"}
                name = f"Q1_{count[side]}"
            else:
                nets = {"C": "C2", "B": "C1", "E": "E2", "S": "SUB"}
                name = f"Q2_{count[side]}"
            sheet.add("npn13G2", name, nets,
                      {"model": "npn13G2", "spiceprefix": "X", "Nx": self.nx})
        for index in range(2 * self.dummies):
            sheet.add("npn13G2", f"QD{index + 1}", dict.fromkeys("CBES", "SUB"),
                      {"model": "npn13G2", "spiceprefix": "X", "Nx": self.nx})
        return sheet

    def layout(self, kit_dir):
        gds, device = make_npn13g2(self.nx, kit_dir)
        child = npn13g2_name(self.nx)
        script = MagicScript(self.name)
        script.read_gds(gds)

        # Side B is turned 180 degrees, so its base bar lies on top beside side A's collector
        # and both cross connections become straight straps.
        script.comment("DEVICES")
        width = device.bbox.width
        placed = []
        count = {"A": 0, "B": 0}
        for index, side in enumerate(side_pattern(self.per_side)):
            count[side] += 1
            left = index * (width + self.spacing)
            if side == "A":
                origin = left - device.bbox.x1
                script.place(child, f"Q1_{count[side]}", origin, 0)
                shapes = device
            else:
                turned = device.bbox.rotated180()
                origin = left - turned.x1
                script.place(child, f"Q2_{count[side]}", origin, 0, 180)
                shapes = NpnGeometry(turned, collector=device.collector.rotated180(),
                                     base=device.base.rotated180(),
                                     emitter=device.emitter.rotated180())
            placed.append((side, shapes.bbox.moved(origin, 0), shapes.collector.moved(origin, 0),
                           shapes.base.moved(origin, 0), shapes.emitter.moved(origin, 0)))

        script.comment("CROSS STRAPS")
        top_bars = [collector if side == "A" else base for side, _, collector, base, _ in placed]
        bottom_bars = [base if side == "A" else collector for side, _, collector, base, _ in placed]
        emitter_top = max(item[4].y2 for item in placed)
        emitter_bottom = min(item[4].y1 for item in placed)
        straps = {}
        for net, bars in (("C1", top_bars), ("C2", bottom_bars)):
            strap = bars[0]
            for bar in bars[1:]:
                strap = strap.union(bar)
            script.paint("metal1", strap)
            straps[net] = strap

            # Metal2 doubles the strap where it clears the emitter Metal2 by M2.e.
            if net == "C1":
                upper = Rect(strap.x1, max(strap.y1, emitter_top + M2_WIDE_SPACE_UM),
                             strap.x2, strap.y2)
            else:
                upper = Rect(strap.x1, strap.y1, strap.x2,
                             min(strap.y2, emitter_bottom - M2_WIDE_SPACE_UM))
            if upper.height >= VIA_MIN_UM + 2 * VIA_INSET_UM:
                script.paint("metal2", upper)
                script.paint("via1", upper.grown(-VIA_INSET_UM))

        script.comment("EMITTER STRAPS")
        emitter_span = placed[0][4]
        for item in placed[1:]:
            emitter_span = emitter_span.union(item[4])
        low = max(item[4].y1 for item in placed)
        high = min(item[4].y2 for item in placed)
        middle = (low + high) / 2
        bands = {"E1": (low, middle - EMITTER_GAP_UM / 2), "E2": (middle + EMITTER_GAP_UM / 2, high)}
        emitter_straps = {}
        for net, side in (("E1", "A"), ("E2", "B")):
            y1, y2 = bands[net]
            members = [item[4] for item in placed if item[0] == side]
            strap = Rect(min(m.x1 for m in members), y1, max(m.x2 for m in members), y2)
            script.paint("metal3", strap)
            for member in members:
                script.paint("via2", Rect(member.x1, y1, member.x2, y2).grown(-VIA_INSET_UM))
            emitter_straps[net] = strap

        # End dummies stand upright, one pitch beyond each end of the row
        pitch = width + self.spacing
        ends = [-(index + 1) for index in range(self.dummies)]
        ends += [2 * self.per_side + index for index in range(self.dummies)]
        dummies = []
        for number, index in enumerate(ends, 1):
            origin = index * pitch - device.bbox.x1
            script.place(child, f"QD{number}", origin, 0)
            dummies.append((index, device.moved(origin, 0)))

        extent = placed[0][1]
        for item in placed[1:]:
            extent = extent.union(item[1])
        for _, shapes in dummies:
            extent = extent.union(shapes.bbox)
        script.comment("GUARD RING")
        box = extent.grown(RING_GAP_UM)
        ring_around(script, box, "SUB")
        for index, shapes in dummies:
            tie_dummy(script, shapes, box.x1 if index < 0 else box.x2, -1 if index < 0 else 1)

        script.comment("LABELS")
        for net, strap in straps.items():
            script.label(net, Rect(strap.x1, strap.y1, strap.x1 + 0.2, strap.y2), "metal1")
        for net, strap in emitter_straps.items():
            script.label(net, Rect(strap.x1, strap.y1, strap.x1 + 0.2, strap.y2), "metal3")
        return script
