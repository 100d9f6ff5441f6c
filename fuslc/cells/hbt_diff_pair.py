from dataclasses import dataclass

from ..kit import KIT, NPN13G2_NX, ParameterError, ToolError, require_int, require_kit
from ..kitcells import make_npn13g2, npn13g2_name
from ..layout import MagicScript, Rect
from ..schematic import Port, Schematic
from .base import Cell
from .guard_ring import BOX_UM, require_ring_box, ring_around

RING_GAP_UM = 1.0           # device outline to the ring's diffusion
TRACK_WIDTH_UM = 0.6        # Metal3 collector and base tracks
TRACK_GAP_UM = 0.5          # first track to the device outline
TRACK_SPACE_UM = 1.5        # between the two tracks of a kind, to keep B1-B2 and C1-C2 small
STUB_WIDTH_UM = 0.6         # Metal1 from a bar to its track
VIA_INSET_UM = 0.06
NPN_WIDTH_UM = (6.7, 1.85)  # kit PCell outline: Nx = 1, and each further emitter
PATTERNS = {"side": "side by side", "cc": "common centroid"}
TIE_DUMMIES_UM = 0.31       # dummy straps into the ring's Metal1
TIE_PAD_UM = 0.6           # dummy emitter via pad, from inside the ring's Metal1


def pair_order(per_side, pattern):
    """Sides along the row: A is side 1, B side 2."""
    if pattern == "side":
        return "A" * per_side + "B" * per_side
    return "".join("ABBA"[index % 4] for index in range(2 * per_side))


def tie_dummy(script, device, ring_edge, outward):
    """Join a dummy's collector, base and emitter to the substrate ring beside it.

    `device` is the dummy's pin geometry in the parent, `ring_edge` the x of the ring's inner
    edge on the dummy's side and `outward` -1 for the left end, +1 for the right.
    """
    reach = ring_edge + outward * TIE_DUMMIES_UM
    for bar in (device.collector, device.base):
        x1, x2 = sorted((bar.x1 if outward > 0 else bar.x2, reach))
        script.paint("metal1", Rect(x1, bar.y1, x2, bar.y2))

    # The emitter is on Metal2, so it comes down to the ring's Metal1 through a via pad
    emitter = device.emitter
    x1, x2 = sorted((emitter.x1 if outward > 0 else emitter.x2, reach))
    script.paint("metal2", Rect(x1, emitter.y1, x2, emitter.y2))
    x1, x2 = sorted((reach, reach - outward * TIE_PAD_UM))
    pad = Rect(x1, emitter.y1, x2, emitter.y2)
    script.paint("metal1", pad)
    script.paint("metal2", pad)
    script.paint("via1", pad.grown(-VIA_INSET_UM))


@dataclass(frozen=True)
class HbtDiffPair(Cell):
    """Two npn13G2 sides with their emitters joined, in one row inside a substrate ring.

    Dummies are whole devices at each row end with every terminal on SUB, so LVS drops them.
    """

    nx: int = 2
    per_side: int = 1
    pattern: str = "side"
    dummies: int = 0
    kit: str = KIT

    primitive = "HBT differential pair"

    def __post_init__(self):
        require_kit(self.kit)
        require_int("Nx", self.nx, *NPN13G2_NX)
        require_int("devices per side", self.per_side, 1, 32)
        require_int("dummies", self.dummies, 0, 2)
        if self.pattern not in PATTERNS:
            raise ParameterError(f"pattern {self.pattern!r} is not one of {sorted(PATTERNS)}")
        if self.pattern == "cc" and self.per_side % 2:
            raise ParameterError(f"a common-centroid row needs an even number of devices a side, "
                                 f"not {self.per_side}")
        require_ring_box(self.row_length() + 2 * RING_GAP_UM, None,
                         "use fewer devices, a smaller Nx or fewer dummies")

    def row_length(self, device_width=None):
        if device_width is None:
            device_width = NPN_WIDTH_UM[0] + NPN_WIDTH_UM[1] * (self.nx - 1)
        return device_width * (2 * self.per_side + 2 * self.dummies)

    @property
    def name(self):
        return f"hbt_dpair_nx{self.nx}_n{self.per_side}_{self.pattern}_d{self.dummies}"

    def ports(self):
        return [Port("B1", "in"), Port("B2", "in"), Port("C1", "inout"), Port("C2", "inout"),
                Port("E", "inout"), Port("SUB", "inout")]

    def devices(self):
        """(instance, side, nets) along the row, dummies included."""
        found = [(f"QD{index + 1}", "D") for index in range(self.dummies)]
        count = {"A": 0, "B": 0}
        for side in pair_order(self.per_side, self.pattern):
            count[side] += 1
            found.append((f"Q{1 if side == 'A' else 2}_{count[side]}", side))
        found += [(f"QD{self.dummies + index + 1}", "D") for index in range(self.dummies)]
        nets = {
            "A": {"C": "C1", "B": "B1", "E": "E", "S": "SUB"},
            "B": {"C": "C2", "B": "B2", "E": "E", "S": "SUB"},
            "D": {"C": "SUB", "B": "SUB", "E": "SUB", "S": "SUB"},
        }
        return [(name, side, nets[side]) for name, side in found]

    def schematic(self):
        sheet = Schematic(self.ports(), self.note())
        for name, _, nets in self.devices():
            sheet.add("npn13G2", name, nets,
                      {"model": "npn13G2", "spiceprefix": "X", "Nx": self.nx})
        return sheet

    def layout(self, kit_dir):
        gds, device = make_npn13g2(self.nx, kit_dir)
        if self.row_length(device.bbox.width) + 2 * RING_GAP_UM > BOX_UM[1]:
            raise ToolError(f"{self.name}: the kit's npn13G2 outline makes the row too long")
        script = MagicScript(self.name)
        script.read_gds(gds)

        script.comment("DEVICES")
        width = device.bbox.width
        placed = []
        for index, (name, side, _) in enumerate(self.devices()):
            origin = index * width - device.bbox.x1
            script.place(npn13g2_name(self.nx), name, origin, 0)
            placed.append((side, device.moved(origin, 0)))
        extent = placed[0][1].bbox.union(placed[-1][1].bbox)

        # Collector tracks above the row, base tracks below; side 1 takes the inner track.
        # Each track runs only between the outermost stubs of the active devices.
        active = [shapes for side, shapes in placed if side != "D"]
        left = (active[0].collector.x1 + active[0].collector.x2 - STUB_WIDTH_UM) / 2
        right = (active[-1].collector.x1 + active[-1].collector.x2 + STUB_WIDTH_UM) / 2
        step = TRACK_WIDTH_UM + TRACK_SPACE_UM
        tracks = {}
        for index, net in enumerate(("C1", "C2")):
            y1 = extent.y2 + TRACK_GAP_UM + index * step
            tracks[net] = Rect(left, y1, right, y1 + TRACK_WIDTH_UM)
        for index, net in enumerate(("B1", "B2")):
            y2 = extent.y1 - TRACK_GAP_UM - index * step
            tracks[net] = Rect(left, y2 - TRACK_WIDTH_UM, right, y2)
        script.comment("TRACKS")
        for track in tracks.values():
            script.paint("metal3", track)

        script.comment("STUBS")
        for side, shapes in placed:
            if side == "D":
                continue
            number = "1" if side == "A" else "2"
            for bar, net in ((shapes.collector, "C" + number), (shapes.base, "B" + number)):
                track = tracks[net]
                middle = (bar.x1 + bar.x2) / 2
                x1, x2 = middle - STUB_WIDTH_UM / 2, middle + STUB_WIDTH_UM / 2
                script.paint("metal1", Rect(x1, min(bar.y1, track.y1), x2, max(bar.y2, track.y2)))
                pad = Rect(x1, track.y1, x2, track.y2)
                script.paint("via1", pad.grown(-VIA_INSET_UM))
                script.paint("metal2", pad)
                script.paint("via2", pad.grown(-VIA_INSET_UM))

        script.comment("EMITTER STRAP")
        low = max(shapes.emitter.y1 for shapes in active)
        high = min(shapes.emitter.y2 for shapes in active)
        strap = Rect(active[0].emitter.x1, low, active[-1].emitter.x2, high)
        script.paint("metal3", strap)
        for shapes in active:
            script.paint("via2", Rect(shapes.emitter.x1, low, shapes.emitter.x2, high)
                         .grown(-VIA_INSET_UM))

        script.comment("GUARD RING")
        box = extent.union(tracks["C2"]).union(tracks["B2"]).grown(RING_GAP_UM)
        ring_around(script, box, "SUB")

        if self.dummies:
            script.comment("DUMMIES TO THE RING")
        for side, shapes in placed[:self.dummies]:
            tie_dummy(script, shapes, box.x1, -1)
        for side, shapes in placed[len(placed) - self.dummies:]:
            tie_dummy(script, shapes, box.x2, 1)

        script.comment("LABELS")
        for net, track in tracks.items():
            script.label(net, Rect(track.x1, track.y1, track.x1 + 0.3, track.y2), "metal3")
        script.label("E", Rect(strap.x1, strap.y1, strap.x1 + 0.3, strap.y2), "metal3")
        return script
