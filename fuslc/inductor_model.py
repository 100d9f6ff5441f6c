import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .kit import ParameterError

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12
TAN_EIGHTH = math.sqrt(2) - 1          # tan(22.5 degrees), half a flat side over the inner radius

# MODIFIED WHEELER, OCTAGON
WHEELER_K1 = 2.25
WHEELER_K2 = 3.55

# BACK-END STACK
# Layers from the silicon under the shallow trench up to the bottom of TopMetal2, in um:
# TSTI, TILD0, TMET1, TILD1, TMET2, TILD2, TMET3, TILD3, TMET4, TILD4, TMET5, TILDTM1, TTM1, TILTM2
STACK_UM = (0.40, 0.64, 0.42, 0.54, 0.49, 0.54, 0.49, 0.54, 0.49, 0.54, 0.49, 0.85, 2.00, 2.80)
TM2_HEIGHT_UM = sum(STACK_UM)
TM2_THICKNESS_UM = 3.0
TM1_THICKNESS_UM = 2.0
TM2_TM1_GAP_UM = 2.8
TM1_DEPTH_UM = TM2_TM1_GAP_UM + TM1_THICKNESS_UM / 2 + TM2_THICKNESS_UM / 2   # centre to centre
OXIDE_PERMITTIVITY = 4.1
TM2_SHEET_OHM = 0.011
TM1_SHEET_OHM = 0.018
TM2_TEMPCO = 3.8e-3               # per K about 27 C
TM1_TEMPCO = 3.7e-3
NOMINAL_C = 27.0

# TOPVIA2 ARRAYS AT THE UNDERPASSES
VIA_OHM = 1.1
VIA_SIZE_UM = 0.9
VIA_SPACE_UM = 1.06
VIA_ENCLOSURE_UM = 0.5

# SUBSTRATE
SUBSTRATE_OHM_M = 0.5             # 50 Ohm cm
SILICON_PERMITTIVITY = 11.9

# SAKURAI AND TAMARU, LINE OVER A PLANE
AREA_FACTOR = 1.15
FRINGE_FACTOR = 2.80
FRINGE_POWER = 0.222
COUPLING_WIDTH = 0.03
COUPLING_THICKNESS = 0.83
COUPLING_FRINGE = 0.07
COUPLING_POWER = 1.34

SKIN_FREQUENCY = 60e9
GMD_FACTOR = 0.2235               # a rectangle's geometric mean distance over width plus height
LEAD_FLOOR_UM = 1e-3              # inductance length of a lead drawn with no length

# ACCEPTED RANGES (um)
DIAMETER_UM = (10.0, 300.0)
WIDTH_UM = (2.0, 20.0)
SPACE_UM = (2.0, 10.0)
LEAD_LENGTH_UM = (0.0, 500.0)
LEAD_WIDTH_UM = (2.0, 20.0)
TURNS = {"inductor2": (1, 2, 3, 4), "inductor3": (1, 2, 4)}
DRAWN_SLACK_UM = 0.1              # the coil rounds its diagonals up, so its flats run long

# TAP COUPLING FIT
# k between the two halves of inductor3 is the row for its turns times coupling_basis(), the
# terms 1, x, x^2, y, x y and gap with x = (w + s)/d_avg, y = ln((w + s)/(w + TopMetal2
# thickness)) and gap = (s + lead_w)/d_avg. The rows come from fit_tap_coupling().
TAP_COUPLING = {
    1: (-0.016445, -0.200323, 0.239660, 0.003479, 0.073129, -0.092787),
    2: (0.728555, -2.296229, 4.005095, -0.155985, 0.083481, -0.046971),
    4: (0.857844, -2.077949, 2.827108, -0.120605, -0.249513, -0.020436),
}


# ELEMENTARY FORMULAS


def bar_inductance(length, gmd):
    """Partial self inductance of a straight bar, or mutual of two parallel filaments, in H (m)."""
    return MU0 / (2 * math.pi) * (length * math.asinh(length / gmd)
                                  - math.sqrt(length * length + gmd * gmd) + gmd)


def bar_gmd(width, thickness):
    return GMD_FACTOR * (width + thickness)


def resistivity(sheet, thickness, tempco, temperature):
    return sheet * thickness * (1 + tempco * (temperature - NOMINAL_C))


def skin_depth(rho, frequency):
    return math.sqrt(rho / (math.pi * frequency * MU0))


def carrying_area(width, thickness, depth):
    """Cross-section that carries the current, a skin of exponential depth on all four faces."""
    inner_width = width - 2 * depth * (1 - math.exp(-width / (2 * depth)))
    inner_thickness = thickness - 2 * depth * (1 - math.exp(-thickness / (2 * depth)))
    return width * thickness - inner_width * inner_thickness


def wire_resistance(length, width, sheet, thickness, tempco, frequency, temperature):
    rho = resistivity(sheet, thickness, tempco, temperature)
    if frequency <= 0:
        return rho * length / (width * thickness)
    return rho * length / carrying_area(width, thickness, skin_depth(rho, frequency))


def line_capacitance(width, length):
    """TopMetal2 line over the substrate, plate and fringe, in F (m)."""
    height = TM2_HEIGHT_UM * 1e-6
    thickness = TM2_THICKNESS_UM * 1e-6
    per_length = EPSILON0 * OXIDE_PERMITTIVITY * (
        AREA_FACTOR * width / height + FRINGE_FACTOR * (thickness / height) ** FRINGE_POWER)
    return per_length * length


def coupling_capacitance(width, gap, length):
    """Two TopMetal2 lines side by side, gap apart, in F (m)."""
    height = TM2_HEIGHT_UM * 1e-6
    thickness = TM2_THICKNESS_UM * 1e-6
    shape = (COUPLING_WIDTH * width / height + COUPLING_THICKNESS * thickness / height
             - COUPLING_FRINGE * (thickness / height) ** FRINGE_POWER)
    per_length = EPSILON0 * OXIDE_PERMITTIVITY * shape * (gap / height) ** -COUPLING_POWER
    return per_length * length


def vias_per_array(width_um):
    room = width_um - 2 * VIA_ENCLOSURE_UM + VIA_SPACE_UM
    fit = math.floor(room / (VIA_SIZE_UM + VIA_SPACE_UM))
    return max(fit, 1) ** 2


def loop_inductance(perimeter, gmd):
    """Thin circular ring of the given perimeter, in H (m)."""
    radius = perimeter / (2 * math.pi)
    return MU0 * radius * (math.log(8 * radius / gmd) - 2)


def coupling_basis(average_diameter, w, s, lead_w):
    x = (w + s) / average_diameter
    y = math.log((w + s) / (w + TM2_THICKNESS_UM))
    return 1.0, x, x * x, y, x * y, (s + lead_w) / average_diameter


def tap_coupling(turns, average_diameter, w, s, lead_w):
    basis = coupling_basis(average_diameter, w, s, lead_w)
    return sum(c * x for c, x in zip(TAP_COUPLING[turns], basis))


# THE MODEL


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _within(name, value, bounds):
    low, high = bounds
    if not low - 1e-9 <= value <= high + 1e-9:
        raise ParameterError(f"{name} = {value:g} um is outside the model's {low:g} to {high:g} um")


@dataclass(frozen=True)
class Inductor:
    """One inductor2 or inductor3 instance; lengths in um as drawn."""

    device: str
    w: float
    s: float
    d: float
    turns: int
    lead_l: float = 0.0
    lead_w: float = 2.0
    tap_l: float = 0.0
    tap_w: float = 2.0
    pre_layout: int = 1

    def __post_init__(self):
        if self.device not in TURNS:
            raise ParameterError(f"device {self.device!r} is neither inductor2 nor inductor3")
        for name in ("w", "s", "d", "lead_l", "lead_w", "tap_l", "tap_w"):
            object.__setattr__(self, name, _number(name, getattr(self, name)))
        if isinstance(self.turns, bool) or not isinstance(self.turns, int):
            raise ParameterError(f"turns must be a whole number, not {self.turns!r}")
        if self.turns not in TURNS[self.device]:
            allowed = ", ".join(str(n) for n in TURNS[self.device])
            raise ParameterError(f"{self.device} with {self.turns} turns is outside the model "
                                 f"(turns {allowed})")
        if self.pre_layout not in (0, 1) or isinstance(self.pre_layout, bool):
            raise ParameterError(f"pre_layout must be 0 or 1, not {self.pre_layout!r}")
        if self.device == "inductor2" and (self.tap_l, self.tap_w) != (0.0, 2.0):
            raise ParameterError("inductor2 has no tap, so tap_l and tap_w must stay unset")
        _within("w", self.w, WIDTH_UM)
        _within("s", self.s, SPACE_UM)
        _within("d", self.d, DIAMETER_UM)
        _within("lead_l", self.lead_l, LEAD_LENGTH_UM)
        _within("lead_w", self.lead_w, LEAD_WIDTH_UM)
        _within("tap_l", self.tap_l, LEAD_LENGTH_UM)
        _within("tap_w", self.tap_w, LEAD_WIDTH_UM)
        flat = self.outer_diameter * TAN_EIGHTH
        if 2 * self.lead_offset + self.lead_w > flat + DRAWN_SLACK_UM:
            raise ParameterError(f"the end leads need {2 * self.lead_offset + self.lead_w:.2f} um "
                                 f"of the outer turn's bottom side, which is {flat:.2f} um long; "
                                 f"raise d or narrow lead_w")
        if self.device == "inductor3" and self.turns == 1 and self.tap_w > flat + DRAWN_SLACK_UM:
            raise ParameterError(f"tap_w = {self.tap_w:g} um is wider than the turn's top side, "
                                 f"which is {flat:.2f} um long")
        if self.turns > 1:
            crossing = self.pitch + math.sqrt(2) * self.w
            if self.d * TAN_EIGHTH < crossing - DRAWN_SLACK_UM:
                raise ParameterError(f"d = {self.d:g} um leaves {self.d * TAN_EIGHTH:.2f} um of "
                                     f"flat side in the inner turn, less than the {crossing:.2f} "
                                     f"um that a crossing needs")

    # GEOMETRY

    @property
    def pitch(self):
        return self.w + self.s

    @property
    def outer_diameter(self):
        return self.d + 2 * self.turns * self.w + 2 * (self.turns - 1) * self.s

    @property
    def average_diameter(self):
        return (self.d + self.outer_diameter) / 2

    @property
    def fill(self):
        return (self.outer_diameter - self.d) / (self.outer_diameter + self.d)

    @property
    def lead_offset(self):
        """Centre of an end lead from the axis."""
        return (self.s + self.lead_w) / 2

    @property
    def crossings(self):
        return self.turns - 1

    @property
    def mean_perimeter(self):
        return 8 * TAN_EIGHTH * self.average_diameter

    @property
    def winding_length(self):
        """TopMetal2 centre line from end to end, the underpasses left out."""
        turns = self.turns * self.mean_perimeter
        return turns - 2 * self.lead_offset - self.crossings * (2 - math.sqrt(2)) * self.pitch

    @property
    def underpass_length(self):
        return math.sqrt(2) * self.pitch

    # INDUCTANCE (H)

    @property
    def wheeler(self):
        return (WHEELER_K1 * MU0 * self.turns ** 2 * self.average_diameter * 1e-6
                / (1 + WHEELER_K2 * self.fill))

    @property
    def loop(self):
        return loop_inductance(self.mean_perimeter * 1e-6,
                               bar_gmd(self.w, TM2_THICKNESS_UM) * 1e-6)

    @property
    def coil(self):
        """Winding inductance from end to end: the ring for one turn, Wheeler for more."""
        return self.loop if self.turns == 1 else self.wheeler

    @property
    def tap_coupling(self):
        if self.device != "inductor3":
            return 0.0
        return tap_coupling(self.turns, self.average_diameter, self.w, self.s, self.lead_w)

    @property
    def half(self):
        return self.coil / (2 * (1 + self.tap_coupling))

    @property
    def lead_self(self):
        length = max(self.lead_l, LEAD_FLOOR_UM) * 1e-6
        return bar_inductance(length, bar_gmd(self.lead_w, TM2_THICKNESS_UM) * 1e-6)

    @property
    def lead_mutual(self):
        length = max(self.lead_l, LEAD_FLOOR_UM) * 1e-6
        return bar_inductance(length, 2 * self.lead_offset * 1e-6)

    @property
    def tap_self(self):
        length = max(self.tap_l, LEAD_FLOOR_UM) * 1e-6
        return bar_inductance(length, bar_gmd(self.tap_w, TM2_THICKNESS_UM) * 1e-6)

    # RESISTANCE (Ohm)

    def tm2_resistance(self, length, width, frequency, temperature):
        return wire_resistance(length * 1e-6, width * 1e-6, TM2_SHEET_OHM, TM2_THICKNESS_UM * 1e-6,
                               TM2_TEMPCO, frequency, temperature)

    def winding_resistance(self, frequency=SKIN_FREQUENCY, temperature=NOMINAL_C):
        return self.tm2_resistance(self.winding_length, self.w, frequency, temperature)

    def crossing_resistance(self, frequency=SKIN_FREQUENCY, temperature=NOMINAL_C):
        underpass = wire_resistance(self.underpass_length * 1e-6, self.w * 1e-6, TM1_SHEET_OHM,
                                    TM1_THICKNESS_UM * 1e-6, TM1_TEMPCO, frequency, temperature)
        return self.crossings * (underpass + 2 * VIA_OHM / vias_per_array(self.w))

    def lead_resistance(self, frequency=SKIN_FREQUENCY, temperature=NOMINAL_C):
        return self.tm2_resistance(self.lead_l, self.lead_w, frequency, temperature)

    def tap_resistance(self, frequency=SKIN_FREQUENCY, temperature=NOMINAL_C):
        return self.tm2_resistance(max(self.tap_l, LEAD_FLOOR_UM), self.tap_w, frequency,
                                   temperature)

    # CAPACITANCE (F)

    @property
    def winding_capacitance(self):
        ring = self.turns * self.w + (self.turns - 1) * self.s
        return line_capacitance(ring * 1e-6, self.mean_perimeter * 1e-6)

    @property
    def lead_capacitance(self):
        return line_capacitance(self.lead_w * 1e-6, self.lead_l * 1e-6)

    @property
    def junction_capacitance(self):
        """The piece of the turn between the two cuts beside the tap, which joins LC."""
        if self.device != "inductor3":
            return 0.0
        return line_capacitance(self.w * 1e-6, self.tap_w * 1e-6)

    @property
    def tap_capacitance(self):
        return line_capacitance(self.tap_w * 1e-6, self.tap_l * 1e-6) + self.junction_capacitance

    @property
    def end_capacitance(self):
        """Oxide capacitance at LA or at LB: half the winding and one end lead."""
        return (self.winding_capacitance - self.junction_capacitance) / 2 + self.lead_capacitance

    @property
    def underpass_capacitance(self):
        plate = EPSILON0 * OXIDE_PERMITTIVITY / (TM2_TM1_GAP_UM * 1e-6)
        return self.crossings * plate * (self.w * 1e-6) ** 2

    @property
    def lead_coupling(self):
        """Between the two end leads, s apart."""
        return coupling_capacitance(self.lead_w * 1e-6, self.s * 1e-6, self.lead_l * 1e-6)

    @property
    def footprint_diameter(self):
        """Diameter of the disc with the area of the octagon and the lead strips."""
        octagon = 2 * TAN_EIGHTH * self.outer_diameter ** 2
        strip = self.lead_l * (2 * self.lead_offset + self.lead_w)
        if self.device == "inductor3":
            strip += self.tap_l * self.tap_w
        return math.sqrt(4 * (octagon + strip) / math.pi)

    @property
    def substrate_resistance(self):
        """Spreading resistance of the footprint disc into the substrate below it."""
        return SUBSTRATE_OHM_M / (2 * self.footprint_diameter * 1e-6)

    @property
    def substrate_capacitance(self):
        return 2 * EPSILON0 * SILICON_PERMITTIVITY * self.footprint_diameter * 1e-6

    # ELEMENTS

    @property
    def pins(self):
        return ("LA", "LC", "LB", "B") if self.device == "inductor3" else ("LA", "LB", "SUB")

    def elements(self, frequency=SKIN_FREQUENCY, temperature=NOMINAL_C):
        """(name, nodes, value) of the subcircuit, with the coupling k for a K element."""
        sub = self.pins[-1]
        keep = self.pre_layout
        lead = self.lead_resistance(frequency, temperature)
        winding = self.winding_resistance(frequency, temperature)
        crossing = self.crossing_resistance(frequency, temperature)
        coil_side = (winding + crossing) / 2
        parts = [
            ("Llead_a", ("LA", "lead_a"), self.lead_self),
            ("Ra", ("lead_a", "coil_a"), lead + coil_side),
            ("Llead_b", ("LB", "lead_b"), self.lead_self),
            ("Rb", ("lead_b", "coil_b"), lead + coil_side),
            ("Klead", ("Llead_a", "Llead_b"), self.lead_mutual / self.lead_self),
        ]
        shunts = {"LA": self.end_capacitance, "LB": self.end_capacitance}
        if self.device == "inductor3":
            parts += [
                ("Lhalf_a", ("coil_a", "middle"), self.half),
                ("Lhalf_b", ("middle", "coil_b"), self.half),
                ("Khalf", ("Lhalf_a", "Lhalf_b"), self.tap_coupling),
                ("Ltap", ("LC", "lead_c"), self.tap_self),
                ("Rc", ("lead_c", "middle"), self.tap_resistance(frequency, temperature)),
            ]
            shunts["LC"] = self.tap_capacitance
        else:
            parts.append(("Lcoil", ("coil_a", "coil_b"), self.coil))
        parts.append(("Cinter", ("LA", "LB"),
                      keep * (self.lead_coupling + self.underpass_capacitance)))
        total = sum(shunts.values())
        for pin, oxide in shunts.items():
            share = oxide / total
            node = "substrate_" + pin[-1].lower()
            parts += [
                ("Coxide_" + pin[-1].lower(), (pin, node), keep * oxide),
                ("Rsub_" + pin[-1].lower(), (node, sub), self.substrate_resistance / share),
                ("Csub_" + pin[-1].lower(), (node, sub), self.substrate_capacitance * share),
            ]
        return parts

    # PORT IMPEDANCE

    def impedance(self, drive, ground, frequency=SKIN_FREQUENCY, temperature=NOMINAL_C):
        """Impedance into pin drive with the pins in ground tied to ground, the rest open."""
        omega = 2 * math.pi * frequency
        parts = self.elements(frequency, temperature)
        nodes = []
        for name, ends, _ in parts:
            if name[0] != "K":
                nodes += [node for node in ends if node not in nodes and node not in ground]
        inductors = [name for name, _, _ in parts if name[0] == "L"]
        size = len(nodes) + len(inductors)
        matrix = [[0j] * size for _ in range(size)]
        values = {name: value for name, _, value in parts}
        index = {node: i for i, node in enumerate(nodes)}

        def stamp(row, column, value):
            if row is not None and column is not None:
                matrix[row][column] += value

        for name, (first, second), value in parts:
            p, n = index.get(first), index.get(second)
            if name[0] in "RC":
                admittance = 1 / value if name[0] == "R" else 1j * omega * value
                stamp(p, p, admittance)
                stamp(n, n, admittance)
                stamp(p, n, -admittance)
                stamp(n, p, -admittance)
            elif name[0] == "L":
                branch = len(nodes) + inductors.index(name)
                stamp(p, branch, 1)
                stamp(n, branch, -1)
                stamp(branch, p, 1)
                stamp(branch, n, -1)
                stamp(branch, branch, -1j * omega * value)
        for name, (first, second), k in parts:
            if name[0] == "K":
                mutual = k * math.sqrt(values[first] * values[second])
                one = len(nodes) + inductors.index(first)
                two = len(nodes) + inductors.index(second)
                stamp(one, two, -1j * omega * mutual)
                stamp(two, one, -1j * omega * mutual)
        source = [0j] * size
        source[index[drive]] = 1
        voltages = _solve(matrix, source)
        return voltages[index[drive]]

    def figures(self, drive, ground, frequency=SKIN_FREQUENCY, temperature=NOMINAL_C):
        """Series L (H), R (Ohm) and Q seen at drive."""
        z = self.impedance(drive, ground, frequency, temperature)
        omega = 2 * math.pi * frequency
        return z.imag / omega, z.real, z.imag / z.real


def _solve(matrix, source):
    size = len(source)
    rows = [row[:] + [value] for row, value in zip(matrix, source)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) == 0:
            raise ArithmeticError("the inductor network is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        head = rows[column]
        for r in range(column + 1, size):
            factor = rows[r][column] / head[column]
            if factor:
                row = rows[r]
                for c in range(column, size + 1):
                    row[c] -= factor * head[c]
    result = [0j] * size
    for r in range(size - 1, -1, -1):
        total = rows[r][size] - sum(rows[r][c] * result[c] for c in range(r + 1, size))
        result[r] = total / rows[r][r]
    return result


# GREENHOUSE SEGMENT SUM


@dataclass(frozen=True)
class Segment:
    start: tuple          # (x, y, z) in um
    end: tuple
    width: float
    thickness: float
    part: str             # "a", "b" (the halves), "lead_a", "lead_b"

    @property
    def length(self):
        return math.dist(self.start, self.end)

    @property
    def direction(self):
        return tuple((e - s) / self.length for s, e in zip(self.start, self.end))


def _half_turn(radius, side, upward, start_x, end_x, z):
    """Centre line of one half of an octagonal turn, from bottom to top or top to bottom."""
    a = radius * TAN_EIGHTH
    y0, y1 = (-radius, radius) if upward else (radius, -radius)
    sign = -1 if side == "left" else 1
    corners = [(start_x, y0), (sign * a, y0), (sign * radius, y0 * a / radius),
               (sign * radius, y1 * a / radius), (sign * a, y1), (end_x, y1)]
    return [(x, y, z) for x, y in corners]


def spiral_segments(inductor, leads=False):
    """The drawn winding as straight segments along the current, LA to LB."""
    n, w, p = inductor.turns, inductor.w, inductor.pitch
    radius = [(inductor.d + w) / 2 + k * p for k in range(n)]
    top = TM2_HEIGHT_UM + TM2_THICKNESS_UM / 2

    # first half, LA to the midpoint, as (start, end, crossing)
    pieces = []
    x = -inductor.lead_offset
    for i in range(n):
        upward = i % 2 == 0
        end_x = 0.0 if i == n - 1 else (-p / 2 if upward else p / 2)
        points = _half_turn(radius[n - 1 - i], "left" if upward else "right", upward, x, end_x,
                            top)
        pieces += [(start, end, False) for start, end in zip(points, points[1:])]
        if i < n - 1:
            inner = (-end_x, radius[n - 2 - i] * (1 if upward else -1), top)
            pieces.append((points[-1], inner, True))
        x = -end_x

    # second half, the mirror image walked backwards; its crossings go under on TopMetal1
    segments = []
    for start, end, _ in pieces:
        if math.dist(start, end) > 1e-9:
            segments.append(Segment(start, end, w, TM2_THICKNESS_UM, "a"))
    for start, end, crossing in reversed(pieces):
        z = top - TM1_DEPTH_UM if crossing else top
        mirrored = Segment((-end[0], end[1], z), (-start[0], start[1], z), w,
                           TM1_THICKNESS_UM if crossing else TM2_THICKNESS_UM, "b")
        if mirrored.length > 1e-9:
            segments.append(mirrored)

    if leads:
        bottom = -radius[-1]
        pin = bottom - w / 2 - inductor.lead_l
        e = inductor.lead_offset
        segments.insert(0, Segment((-e, pin, top), (-e, bottom, top), inductor.lead_w,
                                   TM2_THICKNESS_UM, "lead_a"))
        segments.append(Segment((e, bottom, top), (e, pin, top), inductor.lead_w,
                                TM2_THICKNESS_UM, "lead_b"))
    return segments


_GAUSS = (
    (-0.9324695142031521, 0.1713244923791704), (-0.6612093864662645, 0.3607615730481386),
    (-0.2386191860831969, 0.4679139345726910), (0.2386191860831969, 0.4679139345726910),
    (0.6612093864662645, 0.3607615730481386), (0.9324695142031521, 0.1713244923791704),
)
_GRADED = (0.0, 0.001, 0.01, 0.05, 0.15, 0.3, 0.5, 0.7, 0.85, 0.95, 0.99, 0.999, 1.0)


def _line_integral(point, segment):
    """Integral of 1/r along segment from point, in um units."""
    u = segment.direction
    offset = [p - s for p, s in zip(point, segment.start)]
    along = sum(o * c for o, c in zip(offset, u))
    across = math.sqrt(max(sum(o * o for o in offset) - along * along, 0.0))
    across = max(across, 1e-9)
    return math.asinh((segment.length - along) / across) + math.asinh(along / across)


def _strip_gmd(distance, width):
    """Geometric mean distance of two equal thin strips side by side (Greenhouse 1974)."""
    ratio = (width / distance) ** 2
    series = ratio / 12 + ratio ** 2 / 60 + ratio ** 3 / 168 + ratio ** 4 / 360 + ratio ** 5 / 660
    return distance * math.exp(-series)


def segment_mutual(first, second):
    """Mutual inductance in H of two straight segments, signed by their directions."""
    u, v = first.direction, second.direction
    cosine = sum(a * b for a, b in zip(u, v))
    if abs(cosine) < 1e-12:
        return 0.0
    if abs(abs(cosine) - 1) < 1e-12:
        offset = [b - a for a, b in zip(first.start, second.start)]
        along = sum(o * c for o, c in zip(offset, u))
        distance = math.sqrt(max(sum(o * o for o in offset) - along * along, 0.0))
        same_plane = abs(first.start[2] - second.start[2]) < 1e-9
        if same_plane and distance >= (first.width + second.width) / 2:
            distance = _strip_gmd(distance, (first.width + second.width) / 2)
        distance = max(distance, 1e-9)
        a0, a1 = 0.0, first.length
        b0 = along
        b1 = along + cosine * second.length
        b0, b1 = min(b0, b1), max(b0, b1)

        def term(x):
            return x * math.asinh(x / distance) - math.sqrt(x * x + distance * distance)

        total = term(b1 - a0) - term(b0 - a0) - term(b1 - a1) + term(b0 - a1)
        return MU0 / (4 * math.pi) * math.copysign(1, cosine) * total * 1e-6
    total = 0.0
    for low, high in zip(_GRADED, _GRADED[1:]):
        half = (high - low) / 2
        for x, weight in _GAUSS:
            t = (low + half * (1 + x)) * first.length
            point = tuple(s + c * t for s, c in zip(first.start, u))
            total += weight * half * first.length * _line_integral(point, second)
    return MU0 / (4 * math.pi) * cosine * total * 1e-6


def segment_self(segment):
    return bar_inductance(segment.length * 1e-6, bar_gmd(segment.width, segment.thickness) * 1e-6)


def greenhouse(segments):
    """Inductance matrix summed by part: {(part, part): H}."""
    sums = {}
    for i, first in enumerate(segments):
        key = (first.part, first.part)
        sums[key] = sums.get(key, 0.0) + segment_self(first)
        for second in segments[i + 1:]:
            mutual = segment_mutual(first, second)
            for key in ((first.part, second.part), (second.part, first.part)):
                sums[key] = sums.get(key, 0.0) + mutual
    return sums


def greenhouse_inductance(inductor, leads=False):
    """Whole inductance LA to LB, tap open, from the segment sum."""
    return sum(greenhouse(spiral_segments(inductor, leads)).values())


def greenhouse_halves(inductor):
    """Half inductance and coupling k of the two halves from the segment sum."""
    sums = greenhouse(spiral_segments(inductor))
    half_a, half_b, mutual = sums[("a", "a")], sums[("b", "b")], sums[("a", "b")]
    return math.sqrt(half_a * half_b), mutual / math.sqrt(half_a * half_b)


# TAP COUPLING FIT

FIT_DIAMETERS_UM = (10, 15, 20, 30, 45, 60, 80, 100, 125, 150, 200, 250, 300)
FIT_WIDTHS_UM = (2, 4, 6, 10, 15, 20)
FIT_SPACES_UM = (2, 3.5, 5, 7.5, 10)
FIT_LEAD_WIDTHS_UM = (None, 20)   # None draws the leads as wide as the winding


def fit_samples(turns):
    """(inductor, k) from the segment sum over every accepted inductor3 of the fit grid."""
    samples = []
    for d in FIT_DIAMETERS_UM:
        for w in FIT_WIDTHS_UM:
            for s in FIT_SPACES_UM:
                for lead_w in FIT_LEAD_WIDTHS_UM:
                    if lead_w == w:
                        continue
                    try:
                        inductor = Inductor("inductor3", w, s, d, turns, lead_w=lead_w or w)
                    except ParameterError:
                        continue
                    samples.append((inductor, greenhouse_halves(inductor)[1]))
    return samples


def fit_coupling(samples):
    """Least-squares row of coupling_basis, the worst error in k and in half L, and the sample
    with the worst error in k."""
    rows = [(coupling_basis(i.average_diameter, i.w, i.s, i.lead_w), k) for i, k in samples]
    size = len(rows[0][0])
    normal = [[sum(x[a] * x[b] for x, _ in rows) for b in range(size)] for a in range(size)]
    right = [sum(x[a] * k for x, k in rows) for a in range(size)]
    coefficients = tuple(value.real for value in _solve(normal, right))
    worst_k = worst_half = 0.0
    worst = None
    for (x, k), (inductor, _) in zip(rows, samples):
        fitted = sum(c * v for c, v in zip(coefficients, x))
        if abs(fitted - k) > worst_k:
            worst_k, worst = abs(fitted - k), inductor
        worst_half = max(worst_half, abs((1 + k) / (1 + fitted) - 1))
    return coefficients, worst_k, worst_half, worst


def fit_tap_coupling():
    """{turns: fit_coupling() of its samples}."""
    return {turns: fit_coupling(fit_samples(turns)) for turns in TURNS["inductor3"]}


# FILAMENT SOLVE OF A BAR'S CROSS-SECTION


def _graded(length, cells, first):
    """Cell sizes across length, growing geometrically from first at both faces."""
    half = cells // 2
    low, high = 1.0, 10.0
    for _ in range(60):
        ratio = (low + high) / 2
        if sum(first * ratio ** i for i in range(half)) > length / 2:
            high = ratio
        else:
            low = ratio
    sizes = [first * ratio ** i for i in range(half)]
    scale = length / 2 / sum(sizes)
    sizes = [size * scale for size in sizes]
    return sizes + sizes[::-1]


def filament_impedance(width, thickness, rho, frequency, cells=None):
    """Impedance per metre of a long isolated bar, from its cross-section cut into filaments
    that share one voltage drop (SI units). Its imaginary part holds an arbitrary constant."""
    if cells is None:
        # A wide bar needs more columns, or the edge currents are blurred and R reads high.
        cells = (max(12, 2 * math.ceil(0.75 * width * 1e6)), 14)
    depth = skin_depth(rho, frequency)
    columns = _graded(width, cells[0], min(depth / 3, width / cells[0]))
    rows = _graded(thickness, cells[1], min(depth / 3, thickness / cells[1]))
    boxes = []
    x = 0.0
    for a in columns:
        y = 0.0
        for b in rows:
            boxes.append((x + a / 2, y + b / 2, a, b))
            y += b
        x += a
    omega = 2 * math.pi * frequency
    scale = MU0 / (2 * math.pi)
    matrix = []
    for i, (xi, yi, ai, bi) in enumerate(boxes):
        row = []
        for j, (xj, yj, _, _) in enumerate(boxes):
            if i == j:
                row.append(rho / (ai * bi) - 1j * omega * scale * math.log(GMD_FACTOR * (ai + bi)))
            else:
                row.append(-1j * omega * scale * math.log(math.hypot(xi - xj, yi - yj)))
        matrix.append(row)
    currents = _solve(matrix, [1 + 0j] * len(boxes))
    return 1 / sum(currents)


def filament_resistance(width, thickness, rho, frequency, cells=None):
    return filament_impedance(width, thickness, rho, frequency, cells).real


def internal_inductance_loss(width, thickness, rho, frequency):
    """Inductance per metre that a bar loses between a uniform current and frequency."""
    low = 1e6
    uniform = filament_impedance(width, thickness, rho, low).imag / (2 * math.pi * low)
    skin = filament_impedance(width, thickness, rho, frequency).imag / (2 * math.pi * frequency)
    return uniform - skin

# SPICE WRITER


def _g(value):
    return f"{value:.10g}"


def spice_functions():
    eps = EPSILON0 * OXIDE_PERMITTIVITY
    height = TM2_HEIGHT_UM * 1e-6
    t2 = TM2_THICKNESS_UM * 1e-6
    ratio = t2 / height
    line = (f"{_g(eps)}*({_g(AREA_FACTOR)}*width/{_g(height)}"
            f" + {_g(FRINGE_FACTOR * ratio ** FRINGE_POWER)})*length")
    coupling = (f"{_g(eps)}*({_g(COUPLING_WIDTH)}*width/{_g(height)}"
                f" + {_g(COUPLING_THICKNESS * ratio - COUPLING_FRINGE * ratio ** FRINGE_POWER)})"
                f"*(gap/{_g(height)})**(-{_g(COUPLING_POWER)})*length")
    rho2 = (f"{_g(TM2_SHEET_OHM * t2)}*(1 + {_g(TM2_TEMPCO)}*(temper - {_g(NOMINAL_C)}))")
    rho1 = (f"{_g(TM1_SHEET_OHM * TM1_THICKNESS_UM * 1e-6)}"
            f"*(1 + {_g(TM1_TEMPCO)}*(temper - {_g(NOMINAL_C)}))")
    return [
        f".func inductor_bar(length, gmd) {{{_g(MU0 / (2 * math.pi))}*(length*ln(length/gmd"
        f" + sqrt(1 + (length/gmd)**2)) - sqrt(length**2 + gmd**2) + gmd)}}",
        f".func inductor_depth(rho, frequency) {{sqrt(rho/({_g(math.pi * MU0)}*frequency))}}",
        ".func inductor_area(width, thickness, depth) {width*thickness"
        " - (width - 2*depth*(1 - exp(-width/(2*depth))))"
        "*(thickness - 2*depth*(1 - exp(-thickness/(2*depth))))}",
        ".func inductor_wire(length, width, rho, thickness, frequency)"
        " {rho*length/inductor_area(width, thickness, inductor_depth(rho, frequency))}",
        f".func inductor_tm2(length, width, frequency)"
        f" {{inductor_wire(length, width, {rho2}, {_g(t2)}, frequency)}}",
        f".func inductor_tm1(length, width, frequency)"
        f" {{inductor_wire(length, width, {rho1}, {_g(TM1_THICKNESS_UM * 1e-6)}, frequency)}}",
        f".func inductor_line(width, length) {{{line}}}",
        f".func inductor_coupling(width, gap, length) {{{coupling}}}",
    ]


def spice_parameters(device):
    t2 = TM2_THICKNESS_UM * 1e-6
    floor = _g(LEAD_FLOOR_UM * 1e-6)
    lines = [
        ("d_out", "d + 2*nr_r*w + 2*(nr_r - 1)*s"),
        ("d_avg", "(d + d_out)/2"),
        ("fill", "(d_out - d)/(d_out + d)"),
        ("pitch", "w + s"),
        ("offset", "(s + lead_w)/2"),
        ("crossings", "nr_r - 1"),
        ("perimeter", f"{_g(8 * TAN_EIGHTH)}*d_avg"),
        ("ring", f"perimeter/{_g(2 * math.pi)}"),
        ("l_loop", f"{_g(MU0)}*ring*(ln(8*ring/({_g(GMD_FACTOR)}*(w + {_g(t2)}))) - 2)"),
        ("l_wheeler", f"{_g(WHEELER_K1 * MU0)}*nr_r**2*d_avg/(1 + {_g(WHEELER_K2)}*fill)"),
        ("l_coil", "nr_r < 1.5 ? l_loop : l_wheeler"),
        ("lead_length", f"max(lead_l, {floor})"),
        ("l_lead", f"inductor_bar(lead_length, {_g(GMD_FACTOR)}*(lead_w + {_g(t2)}))"),
        ("m_lead", "inductor_bar(lead_length, 2*offset)"),
        ("winding", f"nr_r*perimeter - 2*offset - crossings*{_g(2 - math.sqrt(2))}*pitch"),
        ("vias", f"max(floor((w - {_g(2 * VIA_ENCLOSURE_UM * 1e-6)} + {_g(VIA_SPACE_UM * 1e-6)})"
                 f"/{_g((VIA_SIZE_UM + VIA_SPACE_UM) * 1e-6)}), 1)**2"),
        ("c_winding", "inductor_line(nr_r*w + (nr_r - 1)*s, perimeter)"),
        ("c_lead", "inductor_line(lead_w, lead_l)"),
        ("c_underpass", f"crossings*{_g(EPSILON0 * OXIDE_PERMITTIVITY / (TM2_TM1_GAP_UM * 1e-6))}"
                        f"*w**2"),
        ("c_leads", "inductor_coupling(lead_w, s, lead_l)"),
    ]
    strip = "lead_l*(2*offset + lead_w)"
    if device == "inductor3":
        strip += " + tap_l*tap_w"
        terms = ("", "*pitch_ratio", "*pitch_ratio**2", "*width_ratio",
                 "*pitch_ratio*width_ratio", "*gap_ratio")
        rows = []
        for turns in TURNS["inductor3"]:
            first, *rest = TAP_COUPLING[turns]
            row = _g(first) + "".join(f" {'-' if c < 0 else '+'} {_g(abs(c))}{term}"
                                      for c, term in zip(rest, terms[1:]))
            rows.append(f"({row})")
        lines += [
            ("pitch_ratio", "pitch/d_avg"),
            ("width_ratio", f"ln(pitch/(w + {_g(t2)}))"),
            ("gap_ratio", "(s + lead_w)/d_avg"),
            ("k_tap", f"nr_r < 1.5 ? {rows[0]} : (nr_r < 3 ? {rows[1]} : {rows[2]})"),
            ("l_half", "l_coil/(2*(1 + k_tap))"),
            ("tap_length", f"max(tap_l, {floor})"),
            ("l_tap", f"inductor_bar(tap_length, {_g(GMD_FACTOR)}*(tap_w + {_g(t2)}))"),
            ("c_junction", "inductor_line(w, tap_w)"),
            ("c_tap", "inductor_line(tap_w, tap_l) + c_junction"),
            ("c_end", "(c_winding - c_junction)/2 + c_lead"),
            ("c_total", "2*c_end + c_tap"),
        ]
    else:
        lines += [
            ("c_end", "c_winding/2 + c_lead"),
            ("c_total", "2*c_end"),
        ]
    lines += [
        ("diameter", f"sqrt({_g(4 / math.pi)}*({_g(2 * TAN_EIGHTH)}*d_out**2 + {strip}))"),
        ("r_substrate", f"{_g(SUBSTRATE_OHM_M / 2)}/diameter"),
        ("c_substrate", f"{_g(2 * EPSILON0 * SILICON_PERMITTIVITY)}*diameter"),
    ]
    return lines


SPICE_VALUES = {
    "Llead_a": "l_lead",
    "Llead_b": "l_lead",
    "Klead": "m_lead/l_lead",
    "Ra": "inductor_tm2(lead_l, lead_w, frequency) + coil_side",
    "Rb": "inductor_tm2(lead_l, lead_w, frequency) + coil_side",
    "Lcoil": "l_coil",
    "Lhalf_a": "l_half",
    "Lhalf_b": "l_half",
    "Khalf": "k_tap",
    "Ltap": "l_tap",
    "Rc": "inductor_tm2(tap_length, tap_w, frequency)",
    "Cinter": "pre_layout*(c_leads + c_underpass)",
    "Coxide_a": "pre_layout*c_end",
    "Coxide_b": "pre_layout*c_end",
    "Coxide_c": "pre_layout*c_tap",
    "Rsub_a": "r_substrate*c_total/c_end",
    "Rsub_b": "r_substrate*c_total/c_end",
    "Rsub_c": "r_substrate*c_total/c_tap",
    "Csub_a": "c_substrate*c_end/c_total",
    "Csub_b": "c_substrate*c_end/c_total",
    "Csub_c": "c_substrate*c_tap/c_total",
}

COIL_SIDE = ("(inductor_tm2(winding, w, frequency)"
             " + crossings*(inductor_tm1({underpass}*pitch, w, frequency)"
             " + {vias_ohm}/vias))/2")

SUBCIRCUITS = {
    "inductor2": ("LA LB SUB", "w=2u s=2.1u d=15.48u nr_r=1 lead_l=0 lead_w=2u",
                  Inductor("inductor2", 2, 2.1, 15.48, 1)),
    "inductor3": ("LA LC LB B", "w=2u s=2.1u d=25.84u nr_r=2 lead_l=0 lead_w=2u tap_l=0 tap_w=2u",
                  Inductor("inductor3", 2, 2.1, 25.84, 2)),
}


def spice_subcircuit(device):
    pins, geometry, sample = SUBCIRCUITS[device]
    lines = [f".subckt {device} {pins} {geometry} pre_layout=1"
             f" frequency={SKIN_FREQUENCY / 1e9:g}g"]
    for name, expression in spice_parameters(device):
        lines.append(f".param {name} = {{{expression}}}")
    side = COIL_SIDE.format(underpass=_g(math.sqrt(2)), vias_ohm=_g(2 * VIA_OHM))
    for name, nodes, _ in sample.elements():
        value = SPICE_VALUES[name].replace("coil_side", side)
        lines.append(f"{name} {' '.join(nodes)} {{{value}}}")
    lines.append(f".ends {device}")
    return lines


def spice_text():
    lines = [
        "* Generated by fuslc.inductor_model; do not edit. Rewrite it with `make models`.",
        "* Lumped models of the inductor2 and inductor3 spirals on TopMetal2, our own, not",
        "* verified by field simulation. Lengths in metres, frequency in Hz.",
        "",
    ]
    lines += spice_functions()
    for device in SUBCIRCUITS:
        lines.append("")
        lines += spice_subcircuit(device)
    return "\n".join(lines) + "\n"


# FIGURES

# (device, w, s, d, turns, centre spacing of the PCell's end leads, lEstim, rEstim)
KIT_DEFAULTS = (("inductor2", 2, 2.1, 15.48, 1, 4.1, 33.303e-12, 0.5777),
                ("inductor3", 2, 2.1, 25.84, 2, 8.2, 221.5e-12, 1.386))
PCELL_LEAD_UM = 30.0              # end leads that the kit PCell draws from its pins to the coil
ONE_TURN_CASES = (("small", ("inductor2", 2, 2.1, 15.48, 1)),
                  ("qvco", ("inductor2", 5, 2.1, 43.35, 1)))
LARGE_CASE = ("inductor3", 10, 5, 150, 4)
QVCO_COIL = ("inductor3", 5, 2.1, 50, 1, 20, 5, 10, 5)
CORNER_WIDTHS_UM = (2, 20)
CORNER_SPACES_UM = (2, 10)
CORNER_LEAD_UM = 100.0


def pcell_figures(device, w, s, d, turns, spacing):
    """L from LA to LB and DC R of the coil with the PCell's own end leads, by our model."""
    inductor = Inductor(device, w, s, d, turns, lead_l=PCELL_LEAD_UM, lead_w=w)
    mutual = bar_inductance(PCELL_LEAD_UM * 1e-6, spacing * 1e-6)
    inductance = inductor.coil + 2 * (inductor.lead_self - mutual)
    winding = inductor.winding_length + 2 * inductor.lead_offset - spacing
    resistance = (inductor.tm2_resistance(winding, w, 0, NOMINAL_C)
                  + 2 * inductor.lead_resistance(0))
    return inductance, resistance


def _agm(a, b):
    while abs(a - b) > 1e-15 * a:
        a, b = (a + b) / 2, math.sqrt(a * b)
    return a


def ring_mutual(first, second):
    """Mutual inductance of two coplanar concentric circles of these radii (Maxwell), in H (m)."""
    k2 = 4 * first * second / (first + second) ** 2
    k = math.sqrt(k2)
    complete_k = math.pi / (2 * _agm(1, math.sqrt(1 - k2)))
    # E(k) from K(k) by the AGM sum of squared differences
    a, b, total, power = 1.0, math.sqrt(1 - k2), k2 / 2, 0.5
    while abs(a - b) > 1e-15:
        a, b, c = (a + b) / 2, math.sqrt(a * b), (a - b) / 2
        power *= 2
        total += power * c * c
    complete_e = complete_k * (1 - total)
    return MU0 * math.sqrt(first * second) * ((2 / k - k) * complete_k - 2 / k * complete_e)


def concentric_rings(inductor):
    """The turns as closed concentric circles of their mean perimeters, in series."""
    gmd = bar_gmd(inductor.w, TM2_THICKNESS_UM) * 1e-6
    radii = [8 * TAN_EIGHTH * (inductor.d + inductor.w + 2 * i * inductor.pitch) * 1e-6
             / (2 * math.pi) for i in range(inductor.turns)]
    total = sum(loop_inductance(2 * math.pi * radius, gmd) for radius in radii)
    for i, first in enumerate(radii):
        for second in radii[i + 1:]:
            total += 2 * ring_mutual(first, second)
    return total


def smallest_diameter(device, turns, w, s, lead_w, lead_l=0.0):
    """Smallest d in um, to 0.01 um, that the model accepts for the rest of the geometry."""
    def accepted(d):
        try:
            Inductor(device, w, s, d, turns, lead_l=lead_l, lead_w=lead_w)
        except ParameterError:
            return False
        return True

    low, high = DIAMETER_UM
    if accepted(low):
        return low
    if not accepted(high):
        raise ParameterError(f"no d up to {high:g} um takes w = {w:g} um, s = {s:g} um, "
                             f"lead_w = {lead_w:g} um and {turns} turns")
    while high - low > 0.005:
        middle = (low + high) / 2
        low, high = (low, middle) if accepted(middle) else (middle, high)
    return math.ceil(high * 100 - 1e-6) / 100


def corner_geometries(turns):
    """inductor2 at the corners of the accepted w, s, lead_w and d, the leads CORNER_LEAD_UM
    long, with their corner names."""
    corners = []
    for w in CORNER_WIDTHS_UM:
        for s in CORNER_SPACES_UM:
            for lead_w in sorted({w, LEAD_WIDTH_UM[1]}):
                low = smallest_diameter("inductor2", turns, w, s, lead_w, CORNER_LEAD_UM)
                for d in (low, DIAMETER_UM[1]):
                    corners.append(Inductor("inductor2", w, s, d, turns, lead_l=CORNER_LEAD_UM,
                                            lead_w=lead_w))
    return corners


def corner_strays(turns):
    """(inductor, winding stray, stray with the leads) of the coil formula against the segment
    sum at every corner, the strays as ratios less one."""
    found = []
    for inductor in corner_geometries(turns):
        bare = inductor.coil / greenhouse_inductance(inductor) - 1
        whole = inductor.coil + 2 * (inductor.lead_self - inductor.lead_mutual)
        found.append((inductor, bare, whole / greenhouse_inductance(inductor, leads=True) - 1))
    return found


def worst_stray(strays, column):
    return max(strays, key=lambda row: abs(row[column]))


def _geometry(inductor):
    return (f"w {inductor.w:g}, s {inductor.s:g}, d {inductor.d:g}, lead_w {inductor.lead_w:g}")


def report():
    """Every figure that the model's notes quote, as lines of text."""
    lines = []
    for device, w, s, d, turns, spacing, kit_l, kit_r in KIT_DEFAULTS:
        inductance, dc = pcell_figures(device, w, s, d, turns, spacing)
        lines.append(f"kit {device} with 30 um leads {spacing:g} um apart: "
                     f"L {inductance * 1e12:.2f} pH against {kit_l * 1e12:.3f} pH "
                     f"({inductance / kit_l - 1:+.1%}), DC R "
                     f"{dc:.4f} Ohm against {kit_r} Ohm ({dc / kit_r - 1:+.1%})")
    for name, geometry in ONE_TURN_CASES:
        inductor = Inductor(*geometry)
        total = greenhouse_inductance(inductor)
        lines.append(f"one turn {name} {geometry}: segment sum {total * 1e12:.2f} pH, ring "
                     f"{inductor.loop * 1e12:.2f} pH ({inductor.loop / total - 1:+.1%}), Wheeler "
                     f"{inductor.wheeler * 1e12:.2f} pH ({inductor.wheeler / total - 1:+.1%})")
    for geometry in (KIT_DEFAULTS[1][:5], LARGE_CASE):
        inductor = Inductor(*geometry)
        total = greenhouse_inductance(inductor)
        rings = concentric_rings(inductor)
        lines.append(f"{geometry}: segment sum {total * 1e12:.2f} pH, concentric rings "
                     f"{rings * 1e12:.2f} pH ({rings / total - 1:+.1%}), Wheeler "
                     f"{inductor.wheeler * 1e12:.2f} pH ({inductor.wheeler / total - 1:+.1%})")
    for turns in TURNS["inductor2"]:
        strays = corner_strays(turns)
        bare, whole = worst_stray(strays, 1), worst_stray(strays, 2)
        lines.append(f"corners, turns {turns}: winding worst {bare[1]:+.1%} at "
                     f"{_geometry(bare[0])}; with {CORNER_LEAD_UM:g} um leads worst "
                     f"{whole[2]:+.1%} at "
                     f"{_geometry(whole[0])}")
    for turns, (coefficients, worst_k, worst_half, worst) in fit_tap_coupling().items():
        shown = ", ".join(f"{c:.6f}" for c in coefficients)
        lines.append(f"tap coupling fit, turns {turns}: ({shown}), worst k error {worst_k:.4f} at "
                     f"{_geometry(worst)}, worst half L error {worst_half:.2%}")
    for pre_layout in (1, 0):
        inductor = Inductor(*QVCO_COIL, pre_layout=pre_layout)
        for far in ("LB", "LC"):
            l, r, q = inductor.figures("LA", (far, "B"))
            lines.append(f"qvco coil {QVCO_COIL} pre_layout={pre_layout}, LA to {far}: "
                         f"L {l * 1e12:.2f} pH, R {r:.3f} Ohm, Q {q:.2f} at 60 GHz")
    inductor = Inductor(*QVCO_COIL)
    with_leads = greenhouse_inductance(inductor, leads=True)
    model = inductor.coil + 2 * (inductor.lead_self - inductor.lead_mutual)
    loss = internal_inductance_loss(inductor.w * 1e-6, TM2_THICKNESS_UM * 1e-6,
                                    TM2_SHEET_OHM * TM2_THICKNESS_UM * 1e-6, SKIN_FREQUENCY)
    conductor = inductor.winding_length + 2 * inductor.lead_l
    lines.append(f"qvco coil LA to LB: {conductor:.1f} um of {inductor.w:g} um conductor, "
                 f"{loss * conductor * 1e6:.2f} pH of internal inductance gone at 60 GHz")
    lines.append(f"qvco coil LA to LB: model {model * 1e12:.2f} pH, segment sum with the leads "
                 f"drawn {with_leads * 1e12:.2f} pH ({model / with_leads - 1:+.1%}), k "
                 f"{inductor.tap_coupling:.4f} against {greenhouse_halves(inductor)[1]:.4f}")
    rho = TM2_SHEET_OHM * TM2_THICKNESS_UM * 1e-6
    thickness = TM2_THICKNESS_UM * 1e-6
    for width in (2, 5, 10, 20):
        area = carrying_area(width * 1e-6, thickness, skin_depth(rho, SKIN_FREQUENCY))
        solved = filament_resistance(width * 1e-6, thickness, rho, SKIN_FREQUENCY)
        lost = internal_inductance_loss(width * 1e-6, thickness, rho, SKIN_FREQUENCY)
        model = rho / area
        dc = rho / (width * thickness * 1e-6)
        lines.append(f"TopMetal2 {width} um at 60 GHz: {model / dc:.2f} times DC, filament solve "
                     f"{solved / dc:.2f} times DC ({model / solved - 1:+.1%}), internal "
                     f"inductance lost {lost * 1e6:.4f} pH/um")
    line = line_capacitance(2e-6, 1e-6) * 1e18
    coupling = coupling_capacitance(2e-6, 2.1e-6, 1e-6) * 1e18
    lines.append(f"2 um TopMetal2 line {line:.1f} aF/um to the substrate, 2.1 um gap "
                 f"{coupling:.1f} aF/um to its neighbour")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["--report"]:
        print("\n".join(report()))
        return 0
    if len(argv) != 1 or argv[0].startswith("-"):
        print("usage: python -m fuslc.inductor_model OUTPUT.spice | --report", file=sys.stderr)
        return 2
    Path(argv[0]).write_text(spice_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
