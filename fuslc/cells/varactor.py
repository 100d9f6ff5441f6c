import math
from dataclasses import dataclass

from ..kit import (CENTRED_GRID_UM, KIT, LATCHUP_UM, LV_NMOS_L_UM, LV_NMOS_W_UM, MOS_W_MIN_UM,
                   ROUNDING_UM, ParameterError, ToolError, require_grid, require_int, require_kit,
                   require_range, um_token)
from ..kitcells import (DUMMY_SPACE_UM, GATE_SPACE_UM, ROW_ENDS_UM, make_mos_row,
                        mos_row_tcl)
from ..layout import MagicScript, Rect
from ..schematic import Port, Schematic
from .base import Cell
from .guard_ring import require_ring_box, ring_around

DEVICE = "sg13_lv_nmos"
ROW_GAP_UM = 0.6          # between generated rows, with the source-drain bar in it
ROW_MARGIN_UM = 0.55      # generated row height beyond w
BUS_WIDTH_UM = 0.6        # Metal3 gate and tuning buses
BUS_GAP_UM = 0.5          # row to bus
RING_GAP_UM = 0.6
BAR_WIDTH_UM = 0.3        # Metal1 bar below each row that joins its sources and drains
BAR_PAD_UM = 0.1          # tuning bus pad beyond the bar
GATE_PAD_UM = 0.2         # gate bus pad beyond the gate strap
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
        self.settle_numbers()
        require_range("finger width w (um)", self.w, LV_NMOS_W_UM)
        require_range("finger length l (um)", self.l, LV_NMOS_L_UM)
        if self.w < MOS_W_MIN_UM:
            raise ParameterError(f"finger width w = {self.w} um is under {MOS_W_MIN_UM:g} um, the "
                                 f"source-drain contact with its diffusion enclosure "
                                 f"(Cnt.a, Cnt.c)")
        centred = ", because the generator draws each finger about its centre"
        require_grid("w", self.w, CENTRED_GRID_UM, centred)
        require_grid("l", self.l, CENTRED_GRID_UM, centred)
        require_int("fingers", self.fingers, 1, 512)
        require_int("dummies", self.dummies, 0, 4)
        require_int("fingers per row", self.per_row, 1, 64)
        if self.fingers > self.per_row and self.fingers % self.per_row:
            raise ParameterError(f"{self.fingers} fingers do not fill rows of {self.per_row}")
        require_ring_box(*self.ring_box(), "use fewer fingers a row", ROUNDING_UM)
        reach = self.latchup_reach()
        if reach > LATCHUP_UM + ROUNDING_UM:
            raise ParameterError(f"the middle of the array lies {reach:.2f} um from its substrate "
                                 f"ring, more than the {LATCHUP_UM:g} um of LU.b; use fewer "
                                 f"fingers a row or fewer rows")

    def ring_box(self):
        """Width and height of the box inside the guard ring, estimated from the parameters."""
        pitch = self.l + GATE_SPACE_UM
        activ_width = self.row_fingers * pitch + ROW_ENDS_UM
        across = BUS_WIDTH_UM + BUS_GAP_UM + self.dummies * pitch + activ_width / 2
        height = (BAR_PAD_UM + BAR_WIDTH_UM + self.rows * (self.w + ROW_MARGIN_UM + ROW_GAP_UM)
                  - ROW_GAP_UM + GATE_PAD_UM)
        return 2 * (across + RING_GAP_UM), height + 2 * RING_GAP_UM

    def latchup_reach(self, pitch=None, activ_width=None, row_height=None):
        """Distance from the middle of the array to the nearest side of its substrate ring.

        Without arguments the row is estimated from w, l and the generator's spacings, so that a
        set of parameters can be refused before any file is written.
        """
        pitch = self.l + GATE_SPACE_UM if pitch is None else pitch
        if activ_width is None:
            activ_width = self.row_fingers * pitch + ROW_ENDS_UM
        if row_height is None:
            row_height = self.w + ROW_MARGIN_UM
        across = BUS_WIDTH_UM + BUS_GAP_UM + self.dummies * pitch + activ_width / 2
        height = (BAR_PAD_UM + BAR_WIDTH_UM + self.rows * (row_height + ROW_GAP_UM) - ROW_GAP_UM
                  + GATE_PAD_UM)
        return RING_GAP_UM + min(across, height / 2)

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
        pitch = row.gates[1].x1 - row.gates[0].x1 if len(row.gates) > 1 else self.l + GATE_SPACE_UM
        reach = self.latchup_reach(pitch, row.activ.width, row.bbox.height)
        if reach > LATCHUP_UM + ROUNDING_UM:
            raise ToolError(f"{self.name}: the generated row puts the middle of the array "
                            f"{reach:.2f} um from the ring (LU.b)")

        script = MagicScript(self.name)
        dummy_span = self.dummies * pitch
        row_left = BUS_WIDTH_UM + BUS_GAP_UM + dummy_span - row.activ.x1
        row_bottom = BAR_PAD_UM + BAR_WIDTH_UM - row.bbox.y1
        row_pitch = row.bbox.height + ROW_GAP_UM
        last = row_bottom + (self.rows - 1) * row_pitch
        top = last + max(row.bbox.y2, row.gate_strap.y2 + GATE_PAD_UM)

        gate_bus = Rect(0, 0, BUS_WIDTH_UM, top)
        tune_x = row_left + row.activ.x2 + dummy_span + BUS_GAP_UM
        tune_bus = Rect(tune_x, 0, tune_x + BUS_WIDTH_UM, top)
        script.comment("BUSES")
        script.paint("metal3", gate_bus)
        script.paint("metal3", tune_bus)

        for index in range(self.rows):
            y = row_bottom + index * row_pitch
            script.comment(f"ROW {index + 1}")
            script.generate(row_left, y, mos_row_tcl(DEVICE, f"row{index + 1}", self.w, self.l,
                                                     self.row_fingers))
            activ = row.activ.moved(row_left, y)
            # Dummies run the full row height to keep Gat.e at w = 0.3 um and l = 0.13 um.
            for step in range(self.dummies):
                left_x = activ.x1 - DUMMY_SPACE_UM - self.l - step * pitch
                right_x = activ.x2 + DUMMY_SPACE_UM + step * pitch
                for x in (left_x, right_x):
                    script.paint("poly", Rect(x, y + row.bbox.y1, x + self.l, y + row.bbox.y2))

            # Gate strap to the G bus
            strap = row.gate_strap.moved(row_left, y)
            script.paint("metal2", Rect(gate_bus.x1, strap.y1, strap.x2, strap.y2))
            pad = Rect(gate_bus.x1, strap.y1 - GATE_PAD_UM, gate_bus.x2, strap.y2 + GATE_PAD_UM)
            script.paint("metal2", pad)
            script.paint("via2", pad.grown(-VIA_INSET_UM))

            # Source-drain comb to the T bus
            columns = [column.moved(row_left, y) for column in row.columns]
            bar_top = y + row.bbox.y1
            bar = Rect(columns[0].x1, bar_top - BAR_WIDTH_UM, tune_bus.x2, bar_top)
            script.paint("metal1", bar)
            for column in columns:
                script.paint("metal1", Rect(column.x1, bar.y1, column.x2, column.y1 + BAR_PAD_UM))
            pad = Rect(tune_bus.x1, bar.y1 - BAR_PAD_UM, tune_bus.x2, bar.y2 + BAR_PAD_UM)
            script.paint("metal1", pad)
            script.paint("via1", pad.grown(-VIA_INSET_UM))
            script.paint("metal2", pad)
            script.paint("via2", pad.grown(-VIA_INSET_UM))

        script.comment("GUARD RING")
        ring_around(script, gate_bus.union(tune_bus).grown(RING_GAP_UM), "SUB")

        script.comment("LABELS")
        script.label("G", Rect(gate_bus.x1, 0, gate_bus.x2, 0.3), "metal3")
        script.label("T", Rect(tune_bus.x1, 0, tune_bus.x2, 0.3), "metal3")
        return script
