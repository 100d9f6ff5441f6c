from dataclasses import dataclass
from pathlib import Path

from ..kit import KIT, ParameterError, ToolError, require_kit
from ..layout import MagicScript, Rect, via_stack
from ..schematic import Port, Schematic
from .base import Cell
from .cap_array import CapArray
from .current_mirror import CurrentMirror, MosPair
from .hbt_diff_pair import HbtDiffPair
from .res_array import ResArray
from .tank import Placed, gds_extent

# SERVO PARTS
# Sized for the 100 uA of IBIAS; the array is the cell's parameter.
PAIR = MosPair("sg13_lv_pmos", w=5.0, l=0.5, fingers=2)
LOAD = CurrentMirror("sg13_lv_nmos", w=1.0, l=1.0, fingers=2, ratios=(1,))
CASCODE = MosPair("sg13_lv_nmos", w=5.0, l=0.5, fingers=2)
FOLLOWER = HbtDiffPair(nx=1, per_side=1, pattern="side", dummies=0)
COLLECTOR = ResArray(w=2.0, l=11.3, segments=1, dummies=1)
ZERO = ResArray(w=2.0, l=10.6, segments=1, dummies=1)
BIAS = ResArray(w=1.0, l=29.0, segments=3, dummies=1)
SENSE = ResArray(w=2.0, l=7.5, segments=1, dummies=1)
ZERO_CAP = CapArray(w=22.2, l=22.2, columns=2)
FEED_CAP = CapArray(w=14.0, l=14.0)

PULL_DOWN_UNITS = 4       # the follower's current, IBIAS times this

# Each part's ports to the servo's nets; the follower's second side is held off, its base on
# its emitter, so that the base node carries one device.
WIRING = (
    ("xarray", None, {"IN": "g", "OUT1": "OUT1", "OUT2": "OUT2", "OUT3": "g", "REF": "d",
                      "S": "VSS", "B": "VSS"}),
    ("xfollower", FOLLOWER, {"B1": "IBIAS", "B2": "g", "C1": "col", "C2": "col", "E": "g",
                             "SUB": "VSS"}),
    ("xcascode", CASCODE, {"D1": "IBIAS", "G1": "vc", "D2": "IBIAS", "G2": "vc", "S": "d",
                           "B": "VSS"}),
    ("xzero", ZERO, {"PLUS": "IBIAS", "MINUS": "z", "SUB": "VSS"}),
    ("xzerocap", ZERO_CAP, {"PLUS": "z", "MINUS": "VSS"}),
    ("xpair", PAIR, {"D1": "a", "G1": "tf", "D2": "vc", "G2": "d", "S": "sp", "B": "VCC"}),
    ("xload", LOAD, {"IN": "a", "OUT1": "vc", "S": "VSS", "B": "VSS"}),
    ("xfeed", FEED_CAP, {"PLUS": "tf", "MINUS": "vc"}),
    ("xsense1", SENSE, {"PLUS": "OUT1", "MINUS": "tf", "SUB": "VSS"}),
    ("xsense2", SENSE, {"PLUS": "OUT2", "MINUS": "tf", "SUB": "VSS"}),
    ("xbias", BIAS, {"PLUS": "VCC", "MINUS": "sp", "SUB": "VSS"}),
    ("xcollector", COLLECTOR, {"PLUS": "VCC", "MINUS": "col", "SUB": "VSS"}),
)

# LAYOUT
PART_GAP_UM = 4.0         # between parts, n-well to the next ring with margin
CHANNEL_GAP_UM = 3.0      # parts to the nearest track
TRACK_UM = 2.0            # Metal5, wide enough for a TopVia1 with Magic's border round it
TRACK_PITCH_UM = 3.0
RISER_UM = 0.8            # Metal4
RISER_GAP_UM = 0.3
WIDE_RISER_UM = 3.0       # TopMetal1
RING_PAD_UM = 0.4         # via stack on a ring's lower side
NWELL_MARGIN_UM = 0.24    # n-well beyond an n-well ring
JUMPER_PITCH_UM = 2.0     # Metal4, joining a net's upper and lower tracks
LABEL_UM = 0.4
PINS = ("IBIAS", "VCC")   # labelled at the right end of their tracks; the others on the array


@dataclass(frozen=True)
class TailServo(Cell):
    """The QVCO's tail mirror with its reference drain held at the tails' mean.

    A pMOS pair compares the reference drain with the tails' mean, sensed through two rppd, and
    drives the gate of a cascode that feeds IBIAS to the reference. IBIAS also drives an npn
    follower whose emitter is the gate bus, with the array's last output as its pull-down.
    """

    array: CurrentMirror = CurrentMirror("sg13_lv_nmos", w=10.0, l=0.5, fingers=2,
                                         ratios=(60, 60, 4), per_row=42, straps=True,
                                         diode=False)
    kit: str = KIT

    primitive = "tail servo mirror"

    def __post_init__(self):
        require_kit(self.kit)
        array = self.array
        if not isinstance(array, CurrentMirror) or isinstance(array, MosPair):
            raise ParameterError("the servo needs a CurrentMirror array")
        if array.device != "sg13_lv_nmos":
            raise ParameterError(f"the servo's array must be sg13_lv_nmos, not {array.device}, "
                                 f"because the pair compares it with the tails at 0.25 V to "
                                 f"0.40 V")
        if array.diode:
            raise ParameterError("the servo's array needs its reference drain open (diode=False)")
        if len(array.ratios) != 3:
            raise ParameterError(f"the servo's array needs two outputs and the follower's "
                                 f"pull-down, not {len(array.ratios)} outputs")
        if array.ratios[2] != PULL_DOWN_UNITS:
            raise ParameterError(f"the servo's array needs {PULL_DOWN_UNITS} pull-down units on "
                                 f"OUT3, not {array.ratios[2]}, because the follower's collector "
                                 f"resistor is sized for their current")
        if not array.straps:
            raise ParameterError("the servo's array needs straps, which put its buses on "
                                 "TopMetal1 where the servo reaches them")

    @property
    def name(self):
        return f"servo_{self.array.name}"

    def parameters(self):
        return {"array": self.array.name}

    def parts(self):
        return [(name, cell or self.array, nets) for name, cell, nets in WIRING]

    def children(self):
        found = []
        for _, cell, _ in self.parts():
            if cell not in found:
                found.append(cell)
        return tuple(found)

    def ports(self):
        return [Port("IBIAS", "in"), Port("OUT1"), Port("OUT2"), Port("VCC"), Port("VSS")]

    def schematic(self):
        sheet = Schematic(self.ports(), self.note(), columns=4, pitch=(600, 400))
        for name, cell, nets in self.parts():
            sheet.add_cell(cell, name, nets)
        return sheet

    # LAYOUT

    def layout(self, kit_dir):
        build = Path(kit_dir).resolve().parent
        script = MagicScript(self.name)
        placed = {}
        for cell in self.children():
            gds = cell.built_gds(build)
            placed[cell.name] = Placed(cell, cell.layout(kit_dir), gds_extent(gds, cell.name))
            script.read_gds(gds)

        # PARTS
        # One row, lower edges on y = 0
        script.comment("PARTS")
        x = 0.0
        where = {}
        for name, cell, _ in self.parts():
            part = placed[cell.name]
            origin = (x - part.extent.x1, -part.extent.y1)
            script.place(cell.name, name, *origin)
            where[name] = (part, origin)
            x += part.extent.width + PART_GAP_UM
        right = x - PART_GAP_UM
        height = max(part.extent.height for part, _ in where.values())

        # RISERS
        # (net, side, layer, x1, x2, y): a vertical run from y to the net's track above or below
        risers = []
        for name, cell, nets in self.parts():
            part, (ox, oy) = where[name]
            risers += self.part_risers(script, name, part, ox, oy, nets)

        # TRACKS
        upper_nets = sorted({net for net, side, *_ in risers if side > 0})
        lower_nets = sorted({net for net, side, *_ in risers if side < 0})
        upper_y = height + CHANNEL_GAP_UM
        lower_y = -CHANNEL_GAP_UM
        track = {}
        for index, net in enumerate(upper_nets):
            low = upper_y + index * TRACK_PITCH_UM
            track[(net, 1)] = Rect(0.0, low, 0.0, low + TRACK_UM)
        for index, net in enumerate(lower_nets):
            high = lower_y - index * TRACK_PITCH_UM
            track[(net, -1)] = Rect(0.0, high - TRACK_UM, 0.0, high)

        # Each track spans its own risers, its jumper and its pin
        both = [net for net in upper_nets if net in lower_nets]
        jumper_x = {net: right + PART_GAP_UM + index * JUMPER_PITCH_UM
                    for index, net in enumerate(both)}
        end = right + PART_GAP_UM + len(both) * JUMPER_PITCH_UM
        script.comment("TRACKS")
        for (net, side), rect in list(track.items()):
            spans = [(x1, x2) for riser_net, riser_side, _, x1, x2, _ in risers
                     if riser_net == net and riser_side == side]
            if net in jumper_x:
                spans.append((jumper_x[net], jumper_x[net] + RISER_UM))
            if net in PINS:
                spans.append((end - LABEL_UM, end))
            track[(net, side)] = Rect(min(x1 for x1, _ in spans), rect.y1,
                                      max(x2 for _, x2 in spans), rect.y2)
            script.paint("metal5", track[(net, side)])

        script.comment("RISERS")
        for net, side, layer, x1, x2, y in risers:
            rect = track[(net, side)]
            run = Rect(x1, min(y, rect.y1), x2, max(y, rect.y2))
            script.paint(layer, run)
            self.land(script, layer, Rect(x1, rect.y1, x2, rect.y2))

        script.comment("JUMPERS")
        for net, x1 in jumper_x.items():
            upper, lower = track[(net, 1)], track[(net, -1)]
            script.paint("metal4", Rect(x1, lower.y1, x1 + RISER_UM, upper.y2))
            for rect in (upper, lower):
                via_stack(script, Rect(x1, rect.y1, x1 + RISER_UM, rect.y2), "metal4", "metal5")

        # PINS
        script.comment("PINS")
        for net in PINS:
            side = 1 if (net, 1) in track else -1
            rect = track[(net, side)]
            script.label(net, Rect(rect.x2 - LABEL_UM, rect.y1, rect.x2, rect.y2), "metal5")
        array_part, (ox, oy) = where["xarray"]
        for port, net in (("OUT1", "OUT1"), ("OUT2", "OUT2"), ("S", "VSS")):
            bus, _ = array_part.port(port)
            bus = bus.moved(ox, oy)
            top = track[(net, 1)].y2
            script.label(net, Rect(bus.x1, top - LABEL_UM, bus.x2, top), "metal6")
        return script

    def land(self, script, layer, rect):
        """Vias from a riser up to the Metal5 track it meets."""
        if layer == "metal6":
            via_stack(script, rect, "metal5", "metal6")
        else:
            via_stack(script, rect, layer, "metal5")

    def part_risers(self, script, name, part, ox, oy, nets):
        cell = part.cell
        found = []

        def port(net):
            rect, layer = part.port(net)
            return rect.moved(ox, oy), layer

        def ring_tie(net):
            # Via stack on the ring's lower side near its right end, clear of the risers
            extent = part.extent.moved(ox, oy)
            well = isinstance(cell, CurrentMirror) and cell.kind.ring == "nwell"
            low = extent.y1 + (NWELL_MARGIN_UM if well else 0.0)
            pad = Rect(extent.x2 - 1.6, low + 0.11, extent.x2 - 0.8, low + 0.11 + RING_PAD_UM)
            via_stack(script, pad, "metal1", "metal4")
            found.append((net, -1, "metal4", pad.x1, pad.x2, pad.y1))

        if isinstance(cell, CurrentMirror):
            for pin, net in nets.items():
                if pin == "B":
                    ring_tie(net)
                    continue
                bus, layer = port(pin)
                if layer == "metal6":
                    middle = (bus.x1 + bus.x2) / 2
                    found.append((net, 1, "metal6", middle - WIDE_RISER_UM / 2,
                                  middle + WIDE_RISER_UM / 2, bus.y2))
                else:
                    found.append((net, 1, layer, bus.x1, bus.x2, bus.y2))
        elif isinstance(cell, HbtDiffPair):
            # Metal4 strips over the pair's Metal3 bars, each joined only to its own bars
            bars = {pin: port(pin)[0] for pin in ("C1", "C2", "B1", "B2", "E")}
            left = bars["C1"].x1
            strips = {"col": (left + 0.45, 1, ("C1", "C2")),
                      "IBIAS": (left + 2.45, 1, ("B1",)),
                      "g": (left + 4.45, 1, ("B2", "E"))}
            for net, (x1, side, pins) in strips.items():
                if nets[pins[0]] != net:
                    raise ToolError(f"{self.name}: the follower's wiring changed")
                for pin in pins:
                    bar = bars[pin]
                    via_stack(script, Rect(x1, bar.y1, x1 + RISER_UM, bar.y2), "metal3",
                              "metal4")
                ends = [bars[pin] for pin in pins]
                y = max(bar.y2 for bar in ends) if side > 0 else min(bar.y1 for bar in ends)
                span = Rect(x1, min(bar.y1 for bar in ends), x1 + RISER_UM,
                            max(bar.y2 for bar in ends))
                script.paint("metal4", span)
                found.append((net, side, "metal4", x1, x1 + RISER_UM, y))
            ring_tie(nets["SUB"])
        elif isinstance(cell, ResArray):
            # Both ends go up where the head holds two risers side by side; a supply goes down
            for pin in ("PLUS", "MINUS"):
                head, _ = port(pin)
                if pin == "MINUS" or (nets[pin] not in ("VCC", "VSS") and
                                      head.width >= 2 * RISER_UM + RISER_GAP_UM):
                    side = 1
                    x1 = head.x2 - RISER_UM if pin == "MINUS" else head.x1
                else:
                    side = -1
                    x1 = (head.x1 + head.x2 - RISER_UM) / 2
                pad = Rect(x1, head.y1, x1 + RISER_UM, head.y2)
                via_stack(script, pad, "metal1", "metal4")
                found.append((nets[pin], side, "metal4", pad.x1, pad.x2,
                              pad.y2 if side > 0 else pad.y1))
            ring_tie(nets["SUB"])
        elif isinstance(cell, CapArray):
            for pin, side in (("PLUS", 1), ("MINUS", -1)):
                bar, _ = port(pin)
                middle = (bar.x1 + bar.x2) / 2
                found.append((nets[pin], side, "metal6", middle - WIDE_RISER_UM / 2,
                              middle + WIDE_RISER_UM / 2, bar.y2 if side > 0 else bar.y1))
        else:
            raise ToolError(f"{self.name}: no wiring for {cell.name}")
        return found
