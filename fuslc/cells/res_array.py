from dataclasses import dataclass

from ..kit import (CENTRED_GRID_UM, KIT, ParameterError, require_grid, require_int, require_kit,
                   require_range, um_token)
from ..kitcells import run_klayout
from ..layout import MagicScript, Rect
from ..schematic import Port, Schematic
from .base import Cell
from .guard_ring import ring_around

DEVICE = "rppd"
W_MIN_UM = 0.5            # Rppd.a, the kit's smallest rppd width
L_MIN_UM = 0.5            # Rppd.e, the SalBlock length
W_MAX_UM = 10.0           # the kit allows 1 mm; these are the largest sign-off cells
L_MAX_UM = 100.0
MAX_SEGMENTS = 32
MAX_DUMMIES = 2
CONNECTIONS = ("series", "parallel")
HELD = " (the upper edge is the largest that a sign-off cell holds)"

# GENERATOR GEOMETRY
# The generator puts the poly's lower left corner at the placement point.
HEAD_UM = 0.43            # poly beyond each end of the body
STRIP_LOW_UM = 0.07       # contact strip from the poly end
STRIP_HIGH_UM = 0.23
STRIP_INSET_UM = 0.02     # Metal1 strip inside the poly's sides

SEGMENT_GAP_UM = 0.48     # poly to poly, the generator's own res_spacing for rppd
LINK_REACH_UM = 0.3       # Metal1 links and pads beyond the poly ends
EXTBLOCK_MARGIN_UM = 0.18  # Rppd.d
RING_GAP_UM = 0.6
EXTBLOCK = (111, 0)

ADD_BOXES = """
import json
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
target = layout.layer(int(layer), int(datatype))
for x1, y1, x2, y2 in json.loads(boxes):
    top.shapes(target).insert(pya.DBox(x1, y1, x2, y2))
layout.write(output)
"""


@dataclass(frozen=True)
class ResArray(Cell):
    """rppd segments side by side, joined in series or in parallel, with dummy segments at each
    end tied to the substrate ring.
    """

    w: float = 1.0
    l: float = 30.0
    segments: int = 13
    connection: str = "series"
    dummies: int = 1
    kit: str = KIT

    primitive = "rppd resistor array"

    def __post_init__(self):
        require_kit(self.kit)
        self.settle_numbers()
        if self.w < W_MIN_UM:
            raise ParameterError(f"w = {self.w} um is under {W_MIN_UM:g} um, the narrowest rppd "
                                 f"(Rppd.a)")
        if self.l < L_MIN_UM:
            raise ParameterError(f"l = {self.l} um is under {L_MIN_UM:g} um, the shortest "
                                 f"SalBlock over rppd (Rppd.e)")
        require_range("w", self.w, (W_MIN_UM, W_MAX_UM), HELD)
        require_range("l", self.l, (L_MIN_UM, L_MAX_UM), HELD)
        require_int("segments", self.segments, 1, MAX_SEGMENTS, HELD)
        require_int("dummies", self.dummies, 0, MAX_DUMMIES, HELD)
        centred = ", because the generator draws each segment about its centre"
        require_grid("w", self.w, CENTRED_GRID_UM, centred)
        require_grid("l", self.l, CENTRED_GRID_UM, centred)
        if self.connection not in CONNECTIONS:
            raise ParameterError(f"connection must be series or parallel, not {self.connection!r}")
        # One segment is drawn the same either way, so it gets one name.
        if self.segments == 1:
            object.__setattr__(self, "connection", "series")

    @property
    def name(self):
        kind = "s" if self.connection == "series" else "p"
        return (f"rppd_w{um_token(self.w)}_l{um_token(self.l)}_{kind}{self.segments}"
                f"_d{self.dummies}")

    def ports(self):
        return [Port("PLUS", "inout"), Port("MINUS", "inout"), Port("SUB", "inout")]

    def segment_nets(self):
        """(top end, bottom end) of each active segment, left to right."""
        if self.connection == "parallel":
            return [("PLUS", "MINUS")] * self.segments
        nets = []
        for index in range(self.segments):
            low = "PLUS" if index == 0 else f"n{index}"
            high = "MINUS" if index == self.segments - 1 else f"n{index + 1}"
            nets.append((high, low) if index % 2 == 0 else (low, high))
        return nets

    def schematic(self):
        sheet = Schematic(self.ports(), self.note())
        values = {"model": DEVICE, "w": f"{self.w:g}e-6", "l": f"{self.l:g}e-6", "m": 1, "b": 0,
                  "body": "SUB", "spiceprefix": "X"}
        for index, (top, bottom) in enumerate(self.segment_nets()):
            sheet.add(DEVICE, f"R{index + 1}", {"P": top, "M": bottom}, values)
        for index in range(2 * self.dummies):
            sheet.add(DEVICE, f"RD{index + 1}", {"P": "SUB", "M": "SUB"}, values)
        return sheet

    # LAYOUT

    @property
    def poly_top(self):
        return self.l + 2 * HEAD_UM

    def poly(self, index):
        x = index * (self.w + SEGMENT_GAP_UM)
        return Rect(x, 0, x + self.w, self.poly_top)

    def strips(self, index):
        """Metal1 over the bottom and top contacts of a segment."""
        poly = self.poly(index)
        x1, x2 = poly.x1 + STRIP_INSET_UM, poly.x2 - STRIP_INSET_UM
        return (Rect(x1, STRIP_LOW_UM, x2, STRIP_HIGH_UM),
                Rect(x1, self.poly_top - STRIP_HIGH_UM, x2, self.poly_top - STRIP_LOW_UM))

    @property
    def count(self):
        return self.segments + 2 * self.dummies

    def extblock(self):
        first, last = self.poly(0), self.poly(self.count - 1)
        return first.union(last).grown(EXTBLOCK_MARGIN_UM)

    def layout(self, kit_dir):
        script = MagicScript(self.name)
        command = (f"w {self.w:g} l {self.l:g} m 1 nx 1 guard 0 bar 0 snake 0 vias 0 "
                   f"doports 0")
        script.comment("SEGMENTS")
        for index in range(self.count):
            poly = self.poly(index)
            script.generate(poly.x1, poly.y1,
                            f"magic::gencell sg13g2::{DEVICE} r{index + 1} {command}")

        low_y, high_y = -LINK_REACH_UM, self.poly_top + LINK_REACH_UM
        active = range(self.dummies, self.dummies + self.segments)

        script.comment("LINKS")
        ends = {}
        for index, (top, bottom) in zip(active, self.segment_nets()):
            low, high = self.strips(index)
            ends.setdefault(bottom, []).append(Rect(low.x1, low_y, low.x2, low.y2))
            ends.setdefault(top, []).append(Rect(high.x1, high.y1, high.x2, high_y))
        pads = {}
        for net, pieces in ends.items():
            pad = pieces[0]
            for piece in pieces[1:]:
                pad = pad.union(piece)
            script.paint("metal1", pad)
            pads[net] = pad

        inner = self.extblock().union(Rect(self.poly(0).x1, low_y,
                                           self.poly(self.count - 1).x2, high_y))
        script.comment("GUARD RING")
        ring, outer = ring_around(script, inner.grown(RING_GAP_UM), "SUB")

        # Dummies run to the middle of the ring's contact strip at both ends.
        script.comment("DUMMY TIES")
        ring_low = outer.y1 + ring.ring_width / 2
        ring_high = outer.y2 - ring.ring_width / 2
        for index in [*range(self.dummies), *range(self.count - self.dummies, self.count)]:
            low, high = self.strips(index)
            script.paint("metal1", Rect(low.x1, ring_low, low.x2, low.y2))
            script.paint("metal1", Rect(high.x1, high.y1, high.x2, ring_high))

        script.comment("LABELS")
        for net in ("PLUS", "MINUS"):
            pad = pads[net]
            middle = (pad.x1 + pad.x2) / 2
            script.label(net, Rect(middle - 0.05, pad.y1, middle + 0.05, pad.y2), "metal1")
        return script

    def finish_gds(self, gds, build_dir):
        """Add EXTBlock over the segments, which Magic does not write for rppd."""
        box = self.extblock()
        output = gds.with_suffix(".extblock.gds")
        output.unlink(missing_ok=True)
        boxes = f"[[{box.x1}, {box.y1}, {box.x2}, {box.y2}]]"
        run_klayout(ADD_BOXES, build_dir / "log" / f"{self.name}.extblock.py",
                    {"gds": gds, "output": output, "boxes": boxes,
                     "layer": EXTBLOCK[0], "datatype": EXTBLOCK[1]}, [output])
        output.replace(gds)
