import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .kit import GRID_UM, ToolError, magicrc

DONE_MARK = "fuslc: layout written"

# Magic keeps going after most faults, so its log is read as well as its exit code.
MAGIC_FAULTS = (
    re.compile(r"^Error parsing"),
    re.compile(r"invalid command name"),
    re.compile(r"^Unrecognized layer"),
    re.compile(r"^fuslc: layout failed"),
    re.compile(r"couldn't open file"),
    re.compile(r"^No cell .* found"),
    re.compile(r"^Cell .* not found"),
    re.compile(r"^Cell .* couldn't be read"),
    re.compile(r"^Moving label .* to space"),
)


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 6)


@dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"inverted rectangle {self}")

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, margin):
        return Rect(self.x1 - margin, self.y1 - margin, self.x2 + margin, self.y2 + margin)

    def rotated180(self):
        return Rect(-self.x2, -self.y2, -self.x1, -self.y1)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1),
                    max(self.x2, other.x2), max(self.y2, other.y2))

    def tcl(self):
        return " ".join(f"{snap(v):g}um" for v in (self.x1, self.y1, self.x2, self.y2))


def ring_sides(outer, width):
    """Four rectangles of a closed ring whose outer edge is `outer`."""
    return [
        Rect(outer.x1, outer.y1, outer.x2, outer.y1 + width),
        Rect(outer.x1, outer.y2 - width, outer.x2, outer.y2),
        Rect(outer.x1, outer.y1, outer.x1 + width, outer.y2),
        Rect(outer.x2 - width, outer.y1, outer.x2, outer.y2),
    ]


# Magic's via areas keep their own border round the cuts, so each inset is the enclosure asked
# of the upper and lower metal less that border.
VIAS = {
    "metal1": ("via1", 0.05),
    "metal2": ("via2", 0.05),
    "metal3": ("via3", 0.05),
    "metal4": ("via4", 0.05),
    "metal5": ("via5", 0.32),
    "metal6": ("via6", 0.0),
}
STACK_METALS = ("metal1", "metal2", "metal3", "metal4", "metal5", "metal6", "metal7")


def via_stack(script, pad, lower, upper):
    """Metal pads from `lower` to `upper` on one rectangle, joined by every via between."""
    levels = STACK_METALS[STACK_METALS.index(lower):STACK_METALS.index(upper) + 1]
    for layer in levels:
        script.paint(layer, pad)
    for layer in levels[:-1]:
        via, inset = VIAS[layer]
        script.paint(via, pad.grown(-inset))



class MagicScript:
    """Tcl for one cell, written in the order Magic must run it."""

    def __init__(self, cell):
        self.cell = cell
        self.lines = []
        self.gds_inputs = []
        self.shapes = []        # (layer, Rect) in paint order
        self.labels = []        # (text, Rect, layer)
        self.children = {}      # cell name to the script that draws it

    def comment(self, text):
        self.lines.append("")
        self.lines.append(f"# {text}")

    def read_gds(self, path):
        self.gds_inputs.append(str(path))

    def add_child(self, child):
        """A cell of our own drawn in the same Magic run, before this one, for `place`."""
        known = self.children.get(child.cell)
        if known is not None and known.lines != child.lines:
            raise ValueError(f"two different drawings of {child.cell}")
        self.children[child.cell] = child

    def paint(self, layer, rect):
        self.shapes.append((layer, rect))
        self.lines.append(f"box {rect.tcl()}")
        self.lines.append(f"paint {layer}")

    def polygon(self, layer, points):
        """A polygon given as (x, y) vertices in um, for the 45 degree edges that boxes lack."""
        corners = " ".join(f"{snap(x):g}um {snap(y):g}um" for x, y in points)
        self.lines.append(f"polygon {layer} {corners}")

    def point(self, x, y):
        self.lines.append(f"box {snap(x):g}um {snap(y):g}um {snap(x):g}um {snap(y):g}um")

    def place(self, child, name, x, y, orientation=0):
        turn = "" if orientation == 0 else f" {orientation}"
        self.point(x, y)
        self.lines.append(f"getcell {child}{turn} child 0 0 parent {snap(x):g}um {snap(y):g}um")
        self.lines.append(f"identify {name}")

    def generate(self, x, y, command):
        """A Magic device generator call, placed with its lower left corner at (x, y)."""
        self.point(x, y)
        self.lines.append(command)

    def label(self, text, rect, layer):
        self.labels.append((text, rect, layer))
        self.lines.append(f"box {rect.tcl()}")
        self.lines.append(f"label {text} c {layer}")

    def text(self, mag_dir, gds_path, save=True):
        head = []
        if self.gds_inputs:
            head.append("gds readonly true")
            for path in self.gds_inputs:
                head.append(f"gds read {path}")
        for child in self.children.values():
            head.append(f"load {child.cell} -silent")
            head += child.lines
        head.append(f"load {self.cell} -silent")
        tail = [
            "",
            "# PORTS AND OUTPUT",
            "select top cell",
            "port makeall",
            f"gds write {gds_path}",
        ]
        if save:
            tail.append(f"save {mag_dir}/{self.cell}")
        # A save to a path renames the cell in Magic, so children are saved after everything
        # that places them.
        for child in self.children.values():
            tail += [f"load {child.cell} -silent", f"save {mag_dir}/{child.cell}"]
        body = head + self.lines + tail
        inner = "\n".join("    " + line if line else "" for line in body)
        return (
            "if {[catch {\n"
            f"{inner}\n"
            "} message]} {\n"
            '    puts "fuslc: layout failed: $message"\n'
            "    quit -noprompt\n"
            "}\n"
            f'puts "{DONE_MARK}"\n'
            "quit -noprompt\n"
        )


def magic_faults(log, patterns=MAGIC_FAULTS):
    found = []
    for line in log.splitlines():
        if any(pattern.search(line) for pattern in patterns):
            found.append(line.strip())
    return found


def run_magic(script, workdir, outputs, log_path=None, magic="magic", done=DONE_MARK,
              patterns=MAGIC_FAULTS):
    """Run Magic on a Tcl file and raise unless it ran to the end and wrote every output."""
    if shutil.which(magic) is None:
        raise ToolError(f"{magic} is not on PATH")
    workdir = Path(workdir)
    for output in outputs:
        Path(workdir, output).unlink(missing_ok=True)
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)]
    result = subprocess.run(command, cwd=workdir, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=600,
                            env=dict(os.environ))
    log = result.stdout + result.stderr
    if log_path is not None:
        Path(log_path).write_text(log)
    faults = magic_faults(log, patterns)
    if result.returncode != 0:
        faults.append(f"magic exited {result.returncode}")
    if done not in log:
        faults.append("the script did not run to its end")
    for output in outputs:
        if not Path(workdir, output).is_file():
            faults.append(f"{output} was not written")
    if faults:
        raise ToolError(f"magic on {script}: " + "; ".join(faults))
    return log
