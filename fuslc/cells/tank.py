from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..kit import KIT, ParameterError, ToolError, require_kit
from ..layout import MagicScript, Rect, via_stack
from ..schematic import Port, Schematic
from .base import Cell
from .cap_array import CapArray
from .guard_ring import ring_around
from .inductor import SpiralInductor
from .varactor import VaractorArray

WIRE_UM = 2.0             # TopMetal1 wires, above TM1.a with room for a TopVia1
WIRE_GAP_UM = 2.0         # between TopMetal1 wires, above TM1.b
ROW_GAP_UM = 3.0          # coil ring to the P and N bars, and bars to the lower row
PART_GAP_UM = 3.0         # between the parts of the lower row
RING_GAP_UM = 2.0
RING_WIDTH_UM = 2.0       # wide enough for a via stack to TopMetal1
STACK_UM = 2.0            # via stack pads
LABEL_UM = 0.4

def gds_extent(gds, cell):
    if not Path(gds).is_file():
        raise ToolError(f"{gds} is not built")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ToolError(f"{gds} holds no cell {cell}")
    box = top.dbbox()
    return Rect(box.left, box.bottom, box.right, box.top)


@dataclass(frozen=True)
class Placed:
    cell: Cell
    script: MagicScript
    extent: Rect          # in the cell's own coordinates

    def port(self, net):
        """The shape that carries a port label: its layer and the largest paint under it."""
        found = [(rect, layer) for text, rect, layer in self.script.labels if text == net]
        if len(found) != 1:
            raise ToolError(f"{self.cell.name}: {len(found)} labels {net}")
        label, layer = found[0]
        under = [rect for paint, rect in self.script.shapes if paint == layer
                 and rect.x1 <= label.x1 and rect.y1 <= label.y1
                 and rect.x2 >= label.x2 and rect.y2 >= label.y2]
        if not under:
            raise ToolError(f"{self.cell.name}: no {layer} under the label {net}")
        return max(under, key=lambda rect: rect.width * rect.height), layer


@dataclass(frozen=True)
class TankCell(Cell):
    """A test tank: a centre-tapped coil with its leads, a varactor array across the coil, and one
    MIM capacitor from each side to VSS, as C2 sits in the QVCO core."""

    inductor: SpiralInductor
    varactor: VaractorArray
    capacitor: CapArray
    kit: str = KIT

    primitive = "tank test cell"

    def __post_init__(self):
        require_kit(self.kit)
        if not isinstance(self.inductor, SpiralInductor) or not self.inductor.tap:
            raise ParameterError("the tank needs a centre-tapped SpiralInductor")
        if not isinstance(self.varactor, VaractorArray):
            raise ParameterError("the tank needs a VaractorArray")
        if not isinstance(self.capacitor, CapArray):
            raise ParameterError("the tank needs a CapArray")

    @property
    def name(self):
        return f"tank_{self.inductor.name}_{self.varactor.name}_{self.capacitor.name}"

    def parameters(self):
        return {"inductor": self.inductor.name, "varactor": self.varactor.name,
                "capacitor": self.capacitor.name}

    def children(self):
        return (self.inductor, self.varactor, self.capacitor)

    def coil_cuts(self):
        return self.inductor.coil_cuts()

    def ports(self):
        return [Port("P"), Port("N"), Port("C"), Port("VSS")]

    def schematic(self):
        sheet = Schematic(self.ports(), self.note(), columns=2, pitch=(600, 400))
        sheet.add_cell(self.inductor, "xcoil", {"LA": "P", "LB": "N", "LC": "C", "SUB": "VSS"})
        sheet.add_cell(self.varactor, "xvar", {"G": "P", "T": "N", "SUB": "VSS"})
        sheet.add_cell(self.capacitor, "xc2p", {"PLUS": "P", "MINUS": "VSS"})
        sheet.add_cell(self.capacitor, "xc2n", {"PLUS": "N", "MINUS": "VSS"})
        return sheet

    def placed(self, cell, kit_dir):
        gds = cell.built_gds(Path(kit_dir).resolve().parent)
        return Placed(cell, cell.layout(kit_dir), gds_extent(gds, cell.name))

    def layout(self, kit_dir):
        coil = self.placed(self.inductor, kit_dir)
        varactor = self.placed(self.varactor, kit_dir)
        capacitor = self.placed(self.capacitor, kit_dir)
        script = MagicScript(self.name)
        for part in (coil, varactor, capacitor):
            script.read_gds(Path(kit_dir).resolve().parent / "gds" / f"{part.cell.name}.gds")

        # COIL
        script.comment("COIL")
        script.place(self.inductor.name, "xcoil", 0, 0)
        pins = {net: coil.port(net) for net in ("LA", "LB", "LC")}
        for net in ("LA", "LB"):
            if pins[net][1] not in ("metal6", "metal7"):
                raise ToolError(f"{self.inductor.name}: {net} is on {pins[net][1]}, not a top metal")
        bar_top = coil.extent.y1 - ROW_GAP_UM
        row_top = bar_top - WIRE_UM - ROW_GAP_UM

        # LOWER ROW
        # The varactor sits under the coil's pins with one capacitor on each side.
        var_x = -(varactor.extent.x1 + varactor.extent.x2) / 2
        var_y = row_top - varactor.extent.y2
        script.comment("VARACTOR")
        script.place(self.varactor.name, "xvar", var_x, var_y)
        var_box = varactor.extent.moved(var_x, var_y)
        cap_y = row_top - capacitor.extent.y2
        left_x = var_box.x1 - PART_GAP_UM - capacitor.extent.x2
        right_x = var_box.x2 + PART_GAP_UM - capacitor.extent.x1
        script.comment("C2")
        script.place(self.capacitor.name, "xc2p", left_x, cap_y)
        script.place(self.capacitor.name, "xc2n", right_x, cap_y)
        cap_boxes = [capacitor.extent.moved(left_x, cap_y),
                     capacitor.extent.moved(right_x, cap_y)]

        # P AND N
        script.comment("P AND N")
        bars = {}
        for net, side, cap_x in (("P", -1, left_x), ("N", 1, right_x)):
            pin, layer = pins["LA" if net == "P" else "LB"]
            middle = (pin.x1 + pin.x2) / 2
            down = Rect(middle - WIRE_UM / 2, bar_top - WIRE_UM, middle + WIRE_UM / 2, pin.y2)
            if layer == "metal7":
                via_stack(script, Rect(down.x1, pin.y1, down.x2, pin.y2), "metal6", "metal7")
            script.paint("metal6", down)
            plus, _ = capacitor.port("PLUS")
            plus = plus.moved(cap_x, cap_y)
            far = plus.x1 if side < 0 else plus.x2
            bar = Rect(min(far, down.x1), bar_top - WIRE_UM, max(far, down.x2), bar_top)
            script.paint("metal6", bar)
            script.paint("metal6", Rect(plus.x1, plus.y1, plus.x2, bar.y2))
            bars[net] = down

            # Varactor bus up to TopMetal1 at its top end
            bus, bus_layer = varactor.port("G" if net == "P" else "T")
            bus = bus.moved(var_x, var_y)
            middle_x = (bus.x1 + bus.x2) / 2
            pad = Rect(middle_x - STACK_UM / 2, bus.y2 - STACK_UM, middle_x + STACK_UM / 2,
                       bus.y2)
            via_stack(script, Rect(bus.x1, bus.y2 - (bus.x2 - bus.x1), bus.x2, bus.y2),
                      bus_layer, "metal4")
            via_stack(script, pad, "metal4", "metal6")
            script.paint("metal6", Rect(pad.x1, pad.y1, pad.x2, bar.y1 + WIRE_UM))
            if (side < 0 and pad.x1 < bar.x1) or (side > 0 and pad.x2 > bar.x2):
                raise ToolError(f"{self.name}: the {net} bar does not reach the varactor bus")

        # VSS
        script.comment("VSS")
        lowest = min(box.y1 for box in cap_boxes + [var_box])
        vss_top = lowest - WIRE_GAP_UM
        vss_bar = Rect(cap_boxes[0].x1, vss_top - WIRE_UM, cap_boxes[1].x2, vss_top)
        script.paint("metal6", vss_bar)
        for cap_x in (left_x, right_x):
            minus, _ = capacitor.port("MINUS")
            minus = minus.moved(cap_x, cap_y)
            script.paint("metal6", Rect(minus.x1, vss_bar.y1, minus.x2, minus.y2))
        box = Rect(vss_bar.x1, vss_bar.y1, vss_bar.x2, row_top).grown(RING_GAP_UM)
        _, outer = ring_around(script, box, "VSS", ring_width=RING_WIDTH_UM, metal=2)
        bottom_side = Rect(outer.x1, outer.y1, outer.x2, outer.y1 + RING_WIDTH_UM)
        for x in (vss_bar.x1, vss_bar.x2 - STACK_UM):
            tab = Rect(x, bottom_side.y1, x + STACK_UM, vss_bar.y2)
            script.paint("metal6", tab)
            via_stack(script, Rect(x, bottom_side.y1, x + STACK_UM, bottom_side.y2),
                      "metal2", "metal6")

        # LABELS
        script.comment("LABELS")
        for net, wire in bars.items():
            spot = Rect(wire.x1, wire.y1, wire.x2, wire.y1 + LABEL_UM)
            script.label(net, spot, "metal6")
        tap, tap_layer = pins["LC"]
        spot = Rect(tap.x1, tap.y2 - LABEL_UM, tap.x2, tap.y2)
        script.paint(tap_layer, spot)
        script.label("C", spot, tap_layer)
        return script
