import math
from dataclasses import dataclass
from fractions import Fraction

from ..kit import (CENTRED_GRID_UM, GRID_UM, KIT, LATCHUP_UM, MOS_W_MIN_UM, ROUNDING_UM,
                   ParameterError, ToolError, require_grid, require_int, require_kit, require_range,
                   um_token)
from ..kitcells import (DUMMY_SPACE_UM, GATE_SPACE_UM, ROW_ENDS_UM, make_mos_row,
                        mos_row_tcl)
from ..layout import MagicScript, Rect
from ..schematic import Port, Schematic
from .base import Cell
from .guard_ring import require_ring_box, ring_around


@dataclass(frozen=True)
class MosKind:
    token: str              # in the cell name
    w_min: float            # model range
    l_min: float
    ring: str               # guard ring kind
    latchup_rule: str
    side: float             # generated row beyond its diffusion, left and right
    below: float            # generated row below its diffusion
    margin: float           # generated row height beyond w


# Row margins as the generator draws them, so that a parameter set can be refused before any
# row is drawn. The drawn rows are checked again.
DEVICES = {
    "sg13_lv_nmos": MosKind("lvn", 0.15, 0.13, "substrate", "LU.b", 0.0, 0.18, 0.55),
    "sg13_hv_nmos": MosKind("hvn", 0.30, 0.45, "substrate", "LU.b", 0.27, 0.28, 0.65),
    "sg13_lv_pmos": MosKind("lvp", 0.15, 0.13, "nwell", "LU.a", 0.31, 0.31, 0.68),
    "sg13_hv_pmos": MosKind("hvp", 0.30, 0.40, "nwell", "LU.a", 0.62, 0.62, 1.24),
}
PATTERNS = {"interdigitated": "id", "common_centroid": "cc"}

# PARAMETER RANGES
W_MAX_UM = 10.0           # model range, as for l
L_MAX_UM = 10.0
FINGERS = (2, 16)         # per unit, even so that every unit has its own drain columns
OUTPUTS = (1, 4)
RATIO = (1, 64)
DUMMIES = (0, 4)
PER_ROW = (1, 64)

# GEOMETRY
DUMMY_AREA_UM2 = 0.1      # Gat.e with margin
RING_GAP_UM = 0.6
TRACK_WIDTH_UM = 0.3      # Metal2 under each row, one a net
TRACK_SPACE_UM = 0.25
TRACK_GAP_UM = 0.3        # lowest track to the row
ROW_GAP_UM = 0.4          # gate strap to the next row's tracks
BUS_WIDTH_UM = 0.6        # Metal3, one a net
BUS_SPACE_UM = 0.4
BUS_GAP_UM = 0.5
COLUMN_OVERLAP_UM = 0.1
COLUMN_END_UM = 0.07      # generator's Metal1 column inside its diffusion
GATE_STRAP_UM = 0.075     # generator's gate strap above its diffusion
VIA_INSET_UM = 0.05       # endcap of a single via in a 0.3 um line
STRAP_PAD_UM = 0.05       # the 0.29 um gate strap is too narrow for a Via2
COLUMN_VIA_INSET_UM = 0.03
LABEL_UM = 0.3

# STRAPS
STRAP_METALS = ("metal2", "metal3", "metal4", "metal5")
STRAP_VIAS = ("via2", "via3", "via4")
BAND_MIN_UM = 0.62        # one TopVia1 inside its Metal5 enclosure (TV1.a, TV1.c)
BAND_GAP_UM = 0.4
GATE_PAD_UM = 0.2         # gate strap pad at the IN bus, tall enough for one TopVia1
STRAP_ROW_GAP_UM = 1.0
POWER_BUS_WIDTH_UM = 3.0  # TopMetal1
POWER_BUS_SPACE_UM = 1.64 # TM1.b
TOP_VIA_INSET_UM = 0.32   # TV1.d less the via's own border
TOP_VIA_ENCLOSURE_UM = 0.42


def interleave(counts):
    """Net indices spread in proportion to counts, each placed when it lags its share most."""
    total = sum(counts)
    placed = [0] * len(counts)
    order = []
    for step in range(1, total + 1):
        lag = [Fraction(count * step, total) - done for count, done in zip(counts, placed)]
        net = max(range(len(counts)), key=lambda index: (lag[index], -index))
        placed[net] += 1
        order.append(net)
    return order


@dataclass(frozen=True)
class RowShape:
    """A generated row about its own origin, reduced to what the plan needs."""
    bbox: Rect
    activ: Rect
    pitch: float
    span: tuple             # lowest and highest y of the straps over the row


def bands(nets, weights, low, high):
    """Strap of each net between low and high, its width in proportion to its weight."""
    room = high - low - (len(nets) - 1) * BAND_GAP_UM
    if room < len(nets) * BAND_MIN_UM - ROUNDING_UM:
        raise ParameterError(f"{high - low:.3f} um over a row cannot hold {len(nets)} straps of "
                             f"{BAND_MIN_UM:g} um {BAND_GAP_UM:g} um apart; use a wider w or "
                             f"tracks")
    widths = dict.fromkeys(nets, 0.0)
    free = list(nets)
    while True:
        share = room - sum(widths[net] for net in nets if net not in free)
        total = sum(weights[net] for net in free)
        narrow = [net for net in free if share * weights[net] / total < BAND_MIN_UM]
        if not narrow:
            for net in free:
                widths[net] = share * weights[net] / total
            break
        for net in narrow:
            widths[net] = BAND_MIN_UM
            free.remove(net)
    placed = []
    y = low
    for net in nets:
        width = math.floor(widths[net] / GRID_UM + ROUNDING_UM) * GRID_UM
        placed.append((net, round(y, 4), round(y + width, 4)))
        y += width + BAND_GAP_UM
    return tuple(placed)


@dataclass(frozen=True)
class Plan:
    box: Rect               # ring inner edge
    origins: tuple          # generator origin of each row
    lines: tuple            # per row: ((net, bottom, top), ...), a track or a strap a net
    buses: dict             # net to its bus
    diffusion: Rect         # span of every row's diffusion

    def latchup_reach(self):
        """Largest distance from any diffusion point to the nearest side of the ring."""
        def farthest(low, high, start, end):
            middle = (start + end) / 2
            point = min(max(middle, low), high)
            return min(point - start, end - point)

        across = farthest(self.diffusion.x1, self.diffusion.x2, self.box.x1, self.box.x2)
        upwards = farthest(self.diffusion.y1, self.diffusion.y2, self.box.y1, self.box.y2)
        return min(across, upwards)


@dataclass(frozen=True)
class CurrentMirror(Cell):
    """A diode-connected input unit and outputs of whole numbers of equal units.

    Every unit has `fingers` gates of width w, its drain on the odd columns inside it and its
    sources shared with its neighbours, so a row of units is one generated device.
    """

    device: str = "sg13_lv_nmos"
    w: float = 10.0
    l: float = 1.0
    fingers: int = 2
    ratios: tuple = (1,)
    pattern: str = "interdigitated"
    dummies: int = 1
    per_row: int = 1
    straps: bool = False
    diode: bool = True      # False: the input unit's drain is its own port, REF
    kit: str = KIT

    primitive = "current mirror"

    def __post_init__(self):
        require_kit(self.kit)
        if self.device not in DEVICES:
            raise ParameterError(f"device {self.device!r} is not one of {sorted(DEVICES)}")
        if self.pattern not in PATTERNS:
            raise ParameterError(f"pattern {self.pattern!r} is not one of {sorted(PATTERNS)}")
        self.settle_numbers()
        require_range("finger width w (um)", self.w, (self.kind.w_min, W_MAX_UM))
        if self.w < MOS_W_MIN_UM:
            raise ParameterError(f"finger width w = {self.w} um is under {MOS_W_MIN_UM:g} um, the "
                                 f"source-drain contact with its diffusion enclosure "
                                 f"(Cnt.a, Cnt.c)")
        require_range("finger length l (um)", self.l, (self.kind.l_min, L_MAX_UM))
        centred = ", because the generator draws each finger about its centre"
        require_grid("w", self.w, CENTRED_GRID_UM, centred)
        require_grid("l", self.l, CENTRED_GRID_UM, centred)
        require_int("fingers per unit", self.fingers, *FINGERS)
        if self.fingers % 2:
            raise ParameterError(f"fingers per unit = {self.fingers} is odd; a unit must end on "
                                 f"source columns so that neighbours share only the source")
        if isinstance(self.ratios, list):
            object.__setattr__(self, "ratios", tuple(self.ratios))
        if not isinstance(self.ratios, tuple):
            raise ParameterError(f"ratios must be a tuple of whole numbers, not {self.ratios!r}")
        require_int("number of outputs", len(self.ratios), *OUTPUTS)
        for index, ratio in enumerate(self.ratios, 1):
            require_int(f"ratio of OUT{index}", ratio, *RATIO)
        require_int("dummies", self.dummies, *DUMMIES)
        require_int("units per row", self.per_row, *PER_ROW)
        for flag in ("straps", "diode"):
            if not isinstance(getattr(self, flag), bool):
                raise ParameterError(f"{flag} must be True or False, not "
                                     f"{getattr(self, flag)!r}")
        if self.per_row > self.units:
            raise ParameterError(f"units per row = {self.per_row} is more than the "
                                 f"{self.units} units")
        if self.pattern == "common_centroid":
            self.require_common_centroid()
        plan = self.plan(self.estimated_row)
        require_ring_box(plan.box.width, plan.box.height, "use more or fewer units a row")
        reach = plan.latchup_reach()
        if reach > LATCHUP_UM + ROUNDING_UM:
            raise ParameterError(f"the diffusion reaches {reach:.2f} um from the guard ring, more "
                                 f"than the {LATCHUP_UM:g} um of {self.kind.latchup_rule}; use "
                                 f"fewer units a row or fewer rows")

    def require_common_centroid(self):
        if self.units % self.per_row:
            raise ParameterError(f"a common centroid needs full rows; {self.units} units do not "
                                 f"fill rows of {self.per_row}")
        odd = [net for net, ratio in zip(self.nets[1:], self.ratios) if ratio % 2]
        if odd:
            raise ParameterError(f"a common centroid needs an even ratio on every output around "
                                 f"the input unit in the middle; {', '.join(odd)} are odd")

    @property
    def kind(self):
        return DEVICES[self.device]

    @property
    def name(self):
        ratios = "x".join(str(ratio) for ratio in self.ratios)
        return (f"mirror_{self.kind.token}_w{um_token(self.w)}_l{um_token(self.l)}"
                f"_f{self.fingers}_r{ratios}_{PATTERNS[self.pattern]}_d{self.dummies}"
                f"_p{self.per_row}{'_s' if self.straps else ''}{'' if self.diode else '_o'}")

    @property
    def nets(self):
        outputs = [f"OUT{index}" for index in range(1, len(self.ratios) + 1)]
        return ["IN"] + outputs + ([] if self.diode else ["REF"])

    def drain_net(self, unit):
        return "REF" if unit == "IN" and not self.diode else unit

    def gate_net(self, row_index):
        return "IN"

    @property
    def counts(self):
        return [1] + list(self.ratios)

    @property
    def units(self):
        return sum(self.counts)

    @property
    def pitch(self):
        return self.l + GATE_SPACE_UM

    def placement(self):
        """Net of each unit, row by row from the bottom, left to right.

        The input unit takes the middle place of the array. Interdigitated outputs fill the
        other places row by row, every other row right to left.
        """
        outputs = self.nets[1:]
        rows = -(-self.units // self.per_row)
        if self.pattern == "common_centroid":
            half = [outputs[index] for index in interleave([ratio // 2 for ratio in self.ratios])]
            slots = half + ["IN"] + half[::-1]
            return [slots[start:start + self.per_row] for start in range(0, self.units,
                                                                          self.per_row)]

        lengths = [self.per_row] * (rows - 1) + [self.units - self.per_row * (rows - 1)]
        placed = [[None] * length for length in lengths]
        middle = ((rows - 1) // 2, self.per_row // 2)
        placed[middle[0]][middle[1]] = "IN"
        order = iter(outputs[index] for index in interleave(list(self.ratios)))
        for row, length in enumerate(lengths):
            columns = range(length - 1, -1, -1) if row % 2 else range(length)
            for column in columns:
                if (row, column) != middle:
                    placed[row][column] = next(order)
        return placed

    def ports(self):
        return [Port(net, "inout") for net in self.nets] + [Port("S", "inout"),
                                                            Port("B", "inout")]

    def schematic(self):
        sheet = Schematic(self.ports(), self.note())
        count = {}
        for row in self.placement():
            for net in row:
                count[net] = count.get(net, 0) + 1
                name = "MIN" if net == "IN" else f"M{net}_{count[net]}"
                sheet.add(self.device, name, {"D": self.drain_net(net), "G": "IN", "S": "S",
                                              "B": "B"},
                          {"w": f"{self.fingers * self.w:g}u", "l": f"{self.l:g}u",
                           "ng": self.fingers, "m": 1, "model": self.device,
                           "spiceprefix": "X"})
        return sheet

    # PLAN

    def estimated_row(self, fingers):
        kind = self.kind
        width = fingers * self.pitch + ROW_ENDS_UM
        activ = Rect(kind.side, kind.below, kind.side + width, kind.below + self.w)
        span = (activ.y1 + COLUMN_END_UM,
                activ.y2 + GATE_STRAP_UM - GATE_PAD_UM - BAND_GAP_UM)
        return RowShape(Rect(0, 0, width + 2 * kind.side, self.w + kind.margin), activ,
                        self.pitch, span)

    def dummy_reach(self, pitch):
        if not self.dummies:
            return 0.0
        return DUMMY_SPACE_UM + self.l + (self.dummies - 1) * pitch

    def row_nets(self, row):
        present = {self.drain_net(unit) for unit in row}
        return ["S"] + [net for net in self.nets if net in present]

    def plan(self, row_shape):
        """Where every row, track and bus goes, for rows of the given shape."""
        placement = self.placement()
        shapes = [row_shape(len(row) * self.fingers) for row in placement]
        pitch = shapes[0].pitch
        outside = max(max(shape.activ.x1 - shape.bbox.x1 for shape in shapes),
                      self.dummy_reach(pitch))
        activ_x = RING_GAP_UM + outside

        origins, lines = [], []
        y = RING_GAP_UM
        for row, shape in zip(placement, shapes):
            nets = self.row_nets(row)
            if self.straps:
                origin_y = y - shape.bbox.y1
                drains = [self.drain_net(unit) for unit in row]
                weights = {net: drains.count(net) for net in nets}
                weights["S"] = len(row)
                low, high = shape.span
                row_lines = tuple((net, origin_y + bottom, origin_y + top)
                                  for net, bottom, top in bands(nets, weights, low, high))
                gap = STRAP_ROW_GAP_UM
            else:
                block = len(nets) * (TRACK_WIDTH_UM + TRACK_SPACE_UM) - TRACK_SPACE_UM
                top = y + block
                row_lines = tuple(
                    (net, top - index * (TRACK_WIDTH_UM + TRACK_SPACE_UM) - TRACK_WIDTH_UM,
                     top - index * (TRACK_WIDTH_UM + TRACK_SPACE_UM))
                    for index, net in enumerate(nets))
                origin_y = top + TRACK_GAP_UM - shape.bbox.y1
                gap = ROW_GAP_UM
            origins.append((activ_x - shape.activ.x1, origin_y))
            lines.append(row_lines)
            y = origin_y + shape.bbox.y2 + gap
        height = y - gap + RING_GAP_UM
        bus_low, bus_high = RING_GAP_UM, height - RING_GAP_UM
        if self.straps:
            # The last gate pad reaches above its row, and TopMetal1 must enclose its TopVia1.
            height += GATE_PAD_UM + TOP_VIA_ENCLOSURE_UM
            bus_low, bus_high = 0.0, height

        right = max(origin[0] + shape.activ.x2 + max(shape.bbox.x2 - shape.activ.x2,
                                                     self.dummy_reach(pitch))
                    for origin, shape in zip(origins, shapes))
        bus_width, bus_space = ((POWER_BUS_WIDTH_UM, POWER_BUS_SPACE_UM) if self.straps
                                else (BUS_WIDTH_UM, BUS_SPACE_UM))
        buses = {}
        x = right + BUS_GAP_UM
        for net in ["S"] + self.nets:
            buses[net] = Rect(x, bus_low, x + bus_width, bus_high)
            x += bus_width + bus_space
        width = x - bus_space + RING_GAP_UM

        activs = [shape.activ.moved(*origin) for origin, shape in zip(origins, shapes)]
        diffusion = activs[0]
        for activ in activs[1:]:
            diffusion = diffusion.union(activ)
        return Plan(Rect(0, 0, width, height), tuple(origins), tuple(lines), buses, diffusion)

    def latchup_reach(self):
        return self.plan(self.estimated_row).latchup_reach()

    # LAYOUT

    def layout(self, kit_dir):
        placement = self.placement()
        drawn = {}
        for row in placement:
            fingers = len(row) * self.fingers
            if fingers not in drawn:
                drawn[fingers] = make_mos_row(self.device, self.w, self.l, fingers, kit_dir)

        def drawn_shape(fingers):
            row = drawn[fingers]
            pitch = row.gates[1].x1 - row.gates[0].x1
            span = (max(column.y1 for column in row.columns),
                    min(min(column.y2 for column in row.columns),
                        row.gate_strap.y1 - GATE_PAD_UM - BAND_GAP_UM))
            return RowShape(row.bbox, row.activ, pitch, span)

        plan = self.plan(drawn_shape)
        reach = plan.latchup_reach()
        if reach > LATCHUP_UM + ROUNDING_UM:
            raise ToolError(f"{self.name}: the generated rows put the diffusion {reach:.2f} um "
                            f"from the ring ({self.kind.latchup_rule})")

        script = MagicScript(self.name)
        bus_layer = "metal6" if self.straps else "metal3"
        script.comment("BUSES")
        for bus in plan.buses.values():
            script.paint(bus_layer, bus)

        for index, (row, origin, lines) in enumerate(zip(placement, plan.origins, plan.lines)):
            geometry = drawn[len(row) * self.fingers]
            x, y = origin
            script.comment(f"ROW {index + 1}")
            script.generate(x, y, mos_row_tcl(self.device, f"row{index + 1}", self.w, self.l,
                                              len(row) * self.fingers))
            self.draw_dummies(script, geometry, x, y)

            columns = [column.moved(x, y) for column in geometry.columns]
            owners = ["S" if number % 2 == 0 else self.drain_net(row[number // self.fingers])
                      for number in range(len(columns))]
            for net, bottom, top in lines:
                own = [column for column, owner in zip(columns, owners) if owner == net]
                bus = plan.buses[net]
                line = Rect(own[0].x1, bottom, bus.x2, top)
                for column in own:
                    if not self.straps:
                        script.paint("metal1", Rect(column.x1, line.y1, column.x2,
                                                    column.y1 + COLUMN_OVERLAP_UM))
                    script.paint("via1", Rect(column.x1 + COLUMN_VIA_INSET_UM,
                                              line.y1 + VIA_INSET_UM,
                                              column.x2 - COLUMN_VIA_INSET_UM,
                                              line.y2 - VIA_INSET_UM))
                if self.straps:
                    self.draw_strap(script, line, bus)
                else:
                    script.paint("metal2", line)
                    script.paint("via2", Rect(bus.x1, line.y1, bus.x2,
                                              line.y2).grown(-VIA_INSET_UM))

            # Gate strap to the row's gate bus; on IN it closes the diode connection
            strap = geometry.gate_strap.moved(x, y)
            bus = plan.buses[self.gate_net(index)]
            script.paint("metal2", Rect(strap.x1, strap.y1, bus.x2, strap.y2))
            if self.straps:
                pad = Rect(bus.x1, strap.y1 - GATE_PAD_UM, bus.x2, strap.y2 + GATE_PAD_UM)
                self.draw_strap(script, pad, bus)
            else:
                pad = Rect(bus.x1, strap.y1 - STRAP_PAD_UM, bus.x2, strap.y2 + STRAP_PAD_UM)
                script.paint("metal2", pad)
                script.paint("via2", pad.grown(-VIA_INSET_UM))

        script.comment("GUARD RING")
        ring_around(script, plan.box, "B", kind=self.kind.ring)

        script.comment("LABELS")
        for net, bus in plan.buses.items():
            script.label(net, Rect(bus.x1, bus.y1, bus.x2, bus.y1 + LABEL_UM), bus_layer)
        return script

    def draw_strap(self, script, line, bus):
        """Metal2 to Metal5 with vias all along, and TopVia1 up to the net's own bus."""
        for layer in STRAP_METALS:
            script.paint(layer, line)
        for layer in STRAP_VIAS:
            script.paint(layer, line.grown(-VIA_INSET_UM))
        script.paint("via5", Rect(bus.x1 + TOP_VIA_INSET_UM, line.y1,
                                  bus.x2 - TOP_VIA_INSET_UM, line.y2))

    def draw_dummies(self, script, geometry, x, y):
        if not self.dummies:
            return
        pitch = geometry.gates[1].x1 - geometry.gates[0].x1
        top = max(gate.y2 for gate in geometry.gates)
        bottom = min(gate.y1 for gate in geometry.gates)
        bottom = min(bottom, top - DUMMY_AREA_UM2 / self.l)
        activ = geometry.activ.moved(x, y)
        for step in range(self.dummies):
            left = activ.x1 - DUMMY_SPACE_UM - self.l - step * pitch
            right = activ.x2 + DUMMY_SPACE_UM + step * pitch
            for x1 in (left, right):
                script.paint("poly", Rect(x1, y + bottom, x1 + self.l, y + top))


@dataclass(frozen=True)
class MosPair(CurrentMirror):
    """Two equal devices with a common source, each its own row with its own gate and drain.

    The rows, tracks, straps, buses and ring are the mirror's. Wired in parallel by its parent,
    a pair also serves as one device of twice the width.
    """

    primitive = "MOS pair"

    def __post_init__(self):
        fixed = {"ratios": (1,), "pattern": "interdigitated", "per_row": 1, "diode": True}
        for field, value in fixed.items():
            given = getattr(self, field)
            if (tuple(given) if isinstance(given, list) else given) != value:
                raise ParameterError(f"a MOS pair takes no {field} (given {given!r})")
        super().__post_init__()

    @property
    def name(self):
        return (f"mospair_{self.kind.token}_w{um_token(self.w)}_l{um_token(self.l)}"
                f"_f{self.fingers}_d{self.dummies}{'_s' if self.straps else ''}")

    def parameters(self):
        return {key: value for key, value in super().parameters().items()
                if key not in ("ratios", "pattern", "per_row", "diode")}

    @property
    def nets(self):
        return ["D1", "D2", "G1", "G2"]

    @property
    def counts(self):
        return [1, 1]

    def drain_net(self, unit):
        return unit

    def gate_net(self, row_index):
        return f"G{row_index + 1}"

    def placement(self):
        return [["D1"], ["D2"]]

    def ports(self):
        return [Port(net, "inout") for net in ("D1", "G1", "D2", "G2", "S", "B")]

    def schematic(self):
        sheet = Schematic(self.ports(), self.note())
        for side in ("1", "2"):
            sheet.add(self.device, f"M{side}", {"D": f"D{side}", "G": f"G{side}", "S": "S",
                                                "B": "B"},
                      {"w": f"{self.fingers * self.w:g}u", "l": f"{self.l:g}u",
                       "ng": self.fingers, "m": 1, "model": self.device,
                       "spiceprefix": "X"})
        return sheet
