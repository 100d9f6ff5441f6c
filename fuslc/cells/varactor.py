import math
from dataclasses import dataclass

from ..kit import (KIT, LV_NMOS_L_UM, LV_NMOS_W_UM, ParameterError, require_grid, require_int,
                   require_kit, require_range, um_token)
from ..kitcells import make_mos_row, mos_row_tcl
from ..layout import MagicScript, Rect
from ..rings import ring_label_box, substrate_ring
from ..schematic import Port, Schematic
from .base import Cell

DEVICE = "sg13_lv_nmos"
ROW_GAP_UM = 0.4          # between generated rows
GATE_SPACE_UM = 0.38      # between the generator's gates, for the pitch of a one-gate row
DUMMY_SPACE_UM = 0.07     # dummy poly to the row's diffusion (Gat.d)
BUS_WIDTH_UM = 0.6        # Metal3 gate and tuning buses
BUS_GAP_UM = 0.5          # row to bus
RING_GAP_UM = 0.6
M2_WIDE_SPACE_UM = 0.25   # M2.e with margin
VIA_INSET_UM = 0.06       # via area inside its metals, for the endcap rules


@dataclass(frozen=True)
class VaractorArray(Cell):
    """sg13_lv_nmos accumulation-mode varactor fingers, one device per finger.

    Gates are joined to G, sources and drains to T. The dummies are poly stripes at the gate
    pitch beyond each row's diffusion, so they add no device to the netlist.
    """

    w: float = 2.0
    l: float = 0.13
    fingers: int = 64
    dummies: int = 1
    per_row: int = 16
    kit: str = KIT

    primitive = "MOS varactor array"

    def __post_init__(self):
        require_kit(self.kit)
        require_range("finger width w (um)", self.w, LV_NMOS_W_UM)
        require_range("finger length l (um)", self.l, LV_NMOS_L_UM)
        require_grid("w", self.w)
        require_grid("l", self.l)
        require_int("fingers", self.fingers, 1, 512)
        require_int("dummies", self.dummies, 0, 4)
        require_int("fingers per row", self.per_row, 1, 64)
        if self.fingers > self.per_row and self.fingers % self.per_row:
            raise ParameterError(f"{self.fingers} fingers do not fill rows of {self.per_row}")

    @property
    def name(self):
        return (f"varactor_w{um_token(self.w)}_l{um_token(self.l)}_f{self.fingers}"
                f"_d{self.dummies}_r{self.per_row}")

    @property
    def rows(self):
        return max(1, math.ceil(self.fingers / self.per_row))

    @property
    def row_fingers(self):
        return min(self.fingers, self.per_row)

    def ports(self):
        return [Port("G", "inout"), Port("T", "inout"), Port("SUB", "inout")]

    def schematic(self):
        sheet = Schematic(self.ports(), self.note())
        # One instance a finger, as Magic extracts it; rfmode = 1 brings in the gate resistance.
        fmt = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"
        for index in range(self.fingers):
            sheet.add(DEVICE, f"M{index + 1}", {"D": "T", "G": "G", "S": "T", "B": "SUB"},
                      {"l": f"{self.l:g}u", "w": f"{self.w:g}u", "ng": 1, "m": 1,
                       "model": DEVICE, "spiceprefix": "X", "format": fmt})
        return sheet

    def layout(self, kit_dir):
        row = make_mos_row(DEVICE, self.w, self.l, self.row_fingers, kit_dir)
        script = MagicScript(self.name)
        pitch = row.gates[1].x1 - row.gates[0].x1 if len(row.gates) > 1 else self.l + GATE_SPACE_UM
        dummy_span = self.dummies * pitch
        row_left = dummy_span + BUS_WIDTH_UM + BUS_GAP_UM
        row_pitch = row.bbox.height + ROW_GAP_UM

        gate_bus_x = 0.0
        tune_bus_x = row_left + row.bbox.width + dummy_span + BUS_GAP_UM
        height = self.rows * row_pitch - ROW_GAP_UM
        gate_bus = Rect(gate_bus_x, 0, gate_bus_x + BUS_WIDTH_UM, height)
        tune_bus = Rect(tune_bus_x, 0, tune_bus_x + BUS_WIDTH_UM, height)

        script.comment("BUSES")
        script.paint("metal3", gate_bus)
        script.paint("metal3", tune_bus)

        for index in range(self.rows):
            y = index * row_pitch
            script.comment(f"ROW {index + 1}")
            script.generate(row_left, y, mos_row_tcl(DEVICE, f"row{index + 1}", self.w, self.l,
                                                     self.row_fingers))
            activ = row.activ.moved(row_left, y)
            first = row.gates[0].moved(row_left, y)
            last = row.gates[-1].moved(row_left, y)
            for step in range(self.dummies):
                left_x = activ.x1 - DUMMY_SPACE_UM - self.l - step * pitch
                right_x = activ.x2 + DUMMY_SPACE_UM + step * pitch
                script.paint("poly", Rect(left_x, first.y1, left_x + self.l, first.y2))
                script.paint("poly", Rect(right_x, last.y1, right_x + self.l, last.y2))

            strap = row.gate_strap.moved(row_left, y)
            script.paint("metal2", Rect(gate_bus.x1, strap.y1, strap.x2, strap.y2))
            pad = Rect(gate_bus.x1, strap.y1 - 0.2, gate_bus.x2, strap.y2 + 0.2)
            script.paint("metal2", pad)
            script.paint("via2", pad.grown(-VIA_INSET_UM))

            columns = [column.moved(row_left, y) for column in row.columns]
            # The plate stops short of the column tops to keep M2.e from the gate strap.
            plate = Rect(columns[0].x1, columns[0].y1, tune_bus.x2,
                         strap.y1 - M2_WIDE_SPACE_UM)
            script.paint("metal2", plate)
            script.paint("via2", Rect(tune_bus.x1, plate.y1, tune_bus.x2, plate.y2).grown(-VIA_INSET_UM))

        outer = substrate_ring(script, gate_bus.union(tune_bus), RING_GAP_UM)

        script.comment("LABELS")
        script.label("G", Rect(gate_bus.x1, 0, gate_bus.x2, 0.3), "metal3")
        script.label("T", Rect(tune_bus.x1, 0, tune_bus.x2, 0.3), "metal3")
        script.label("SUB", ring_label_box(outer), "metal1")
        return script
