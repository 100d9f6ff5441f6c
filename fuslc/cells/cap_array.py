from dataclasses import dataclass

from ..kit import (CENTRED_GRID_UM, KIT, ParameterError, require_grid, require_int, require_kit,
                   um_token)
from ..layout import MagicScript, Rect
from ..schematic import Port, Schematic
from .base import Cell

DEVICE = "cap_cmim"
SIDE_UM = (2.0, 30.0)     # the generator's wmin to wmax; it clamps anything else silently
PLATE_MARGIN_UM = 0.6     # generator's Metal5 beyond the MIM (MIM.c)
TOP_INSET_UM = 0.2        # generator's TopMetal1 inside the MIM
TOP_WIDTH_UM = 1.64       # TM1.a
UNIT_GAP_UM = 1.3         # between MIMs, so that neighbouring top plates keep TM1.b
BAR_GAP_UM = 1.5          # MIM edge to a TopMetal1 bar
BAR_WIDTH_UM = 2.1        # holds a TopVia1 row at any grid phase
VIA_INSET_UM = 0.32       # TopVia1 area inside the bar, for TV1.d with the 0.1 um via border
MAX_UNITS = 8             # rows and columns of the largest sign-off cell
MAX_DUMMIES = 2
HELD = " (the upper edge is the largest that a sign-off cell holds)"


@dataclass(frozen=True)
class CapArray(Cell):
    """cap_cmim units in rows and columns, with dummy units at each end of each row."""

    w: float = 7.0
    l: float = 7.0
    rows: int = 1
    columns: int = 1
    dummies: int = 0
    kit: str = KIT

    primitive = "MIM capacitor array"

    def __post_init__(self):
        require_kit(self.kit)
        self.settle_numbers()
        low, high = SIDE_UM
        for name, value in (("w", self.w), ("l", self.l)):
            if not low <= value <= high:
                raise ParameterError(f"unit {name} = {value} um is outside {low:g} to {high:g} um, "
                                     f"the range of the kit's cap_cmim generator, which clamps "
                                     f"other sizes without a word")
        centred = ", because the generator draws each unit about its centre"
        require_grid("w", self.w, CENTRED_GRID_UM, centred)
        require_grid("l", self.l, CENTRED_GRID_UM, centred)
        require_int("rows", self.rows, 1, MAX_UNITS, HELD)
        require_int("columns", self.columns, 1, MAX_UNITS, HELD)
        require_int("dummies", self.dummies, 0, MAX_DUMMIES, HELD)

    @property
    def name(self):
        return (f"cmim_w{um_token(self.w)}_l{um_token(self.l)}_r{self.rows}_c{self.columns}"
                f"_d{self.dummies}")

    def ports(self):
        return [Port("PLUS", "inout"), Port("MINUS", "inout")]

    @property
    def units(self):
        return self.rows * self.columns

    def schematic(self):
        sheet = Schematic(self.ports(), self.note())
        values = {"model": DEVICE, "w": f"{self.w:g}u", "l": f"{self.l:g}u", "m": 1,
                  "spiceprefix": "X"}
        for index in range(self.units):
            sheet.add(DEVICE, f"C{index + 1}", {"c0": "PLUS", "c1": "MINUS"}, values)
        for index in range(2 * self.dummies * self.rows):
            sheet.add(DEVICE, f"CD{index + 1}", {"c0": "MINUS", "c1": "MINUS"}, values)
        return sheet

    def top_plate(self, mim):
        """TopMetal1 over one unit, as the generator draws it."""
        width = max(self.w - 2 * TOP_INSET_UM, TOP_WIDTH_UM)
        height = max(self.l - 2 * TOP_INSET_UM, TOP_WIDTH_UM)
        x = (mim.x1 + mim.x2 - width) / 2
        y = (mim.y1 + mim.y2 - height) / 2
        return Rect(x, y, x + width, y + height)

    def layout(self, kit_dir):
        script = MagicScript(self.name)
        pitch_x = self.w + UNIT_GAP_UM
        pitch_y = self.l + UNIT_GAP_UM
        count = self.columns + 2 * self.dummies
        command = f"w {self.w:g} l {self.l:g} nx 1 ny 1 doports 0"

        mims = {}
        for row in range(self.rows):
            script.comment(f"ROW {row + 1}")
            for column in range(count):
                x, y = column * pitch_x, row * pitch_y
                mims[row, column] = Rect(x, y, x + self.w, y + self.l)
                script.generate(x - PLATE_MARGIN_UM, y - PLATE_MARGIN_UM,
                                f"magic::gencell sg13g2::{DEVICE} u{row + 1}_{column + 1} "
                                f"{command}")

        top = mims[self.rows - 1, 0].y2
        right = mims[0, count - 1].x2
        minus_bar = Rect(self.top_plate(mims[0, 0]).x1, -BAR_GAP_UM - BAR_WIDTH_UM,
                         self.top_plate(mims[0, count - 1]).x2, -BAR_GAP_UM)
        active = range(self.dummies, self.dummies + self.columns)
        plus_bar = Rect(self.top_plate(mims[0, active[0]]).x1, top + BAR_GAP_UM,
                        self.top_plate(mims[0, active[-1]]).x2, top + BAR_GAP_UM + BAR_WIDTH_UM)

        script.comment("BOTTOM PLATE")
        plate = Rect(-PLATE_MARGIN_UM, minus_bar.y1, right + PLATE_MARGIN_UM,
                     top + PLATE_MARGIN_UM)
        script.paint("metal5", plate)
        script.paint("metal6", minus_bar)
        script.paint("via5", minus_bar.grown(-VIA_INSET_UM))

        # Active columns run up to the PLUS bar, dummy columns down to the MINUS bar.
        script.comment("COLUMN STRAPS")
        for column in range(count):
            lowest = self.top_plate(mims[0, column])
            highest = self.top_plate(mims[self.rows - 1, column])
            if column in active:
                script.paint("metal6", Rect(lowest.x1, lowest.y1, lowest.x2, plus_bar.y2))
            else:
                script.paint("metal6", Rect(lowest.x1, minus_bar.y1, lowest.x2, highest.y2))
        script.paint("metal6", plus_bar)

        script.comment("LABELS")
        script.label("PLUS", self.label_box(plus_bar), "metal6")
        script.label("MINUS", self.label_box(minus_bar), "metal6")
        return script

    @staticmethod
    def label_box(bar):
        middle_x = (bar.x1 + bar.x2) / 2
        middle_y = (bar.y1 + bar.y2) / 2
        return Rect(middle_x - 0.2, middle_y - 0.2, middle_x + 0.2, middle_y + 0.2)
