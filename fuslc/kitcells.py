import json
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .kit import NPN13G2_NX, ToolError, klayout_path, require_range
from .layout import Rect, run_magic

# Shape reader shared by the KLayout scripts below; coordinates in um.
SHAPES = """
import json
import pya

def boxes(layout, cell, layer, datatype, merged=False):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    region = pya.Region(cell.begin_shapes_rec(index))
    if merged:
        region = region.merged()
    found = []
    for polygon in region.each():
        b = polygon.bbox()
        found.append([b.left * 1e-3, b.bottom * 1e-3, b.right * 1e-3, b.top * 1e-3])
    return sorted(found)

def outline(cell):
    b = cell.bbox()
    return [b.left * 1e-3, b.bottom * 1e-3, b.right * 1e-3, b.top * 1e-3]
"""

# The PCell is made static and renamed, so two sizes can share one layout.
PCELL_SCRIPT = SHAPES + """
layout = pya.Layout()
layout.technology_name = "sg13g2"
variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": int(nx)})
if variant is None:
    raise RuntimeError("SG13_dev has no npn13G2 PCell")
static = layout.convert_cell_to_static(variant.cell_index())
layout.delete_cell(variant.cell_index())
cell = layout.cell(static)
cell.name = name

texts = {}
index = layout.find_layer(63, 0)
for shape in cell.shapes(index).each():
    if shape.is_text():
        texts[shape.text.string] = [shape.text.x * 1e-3, shape.text.y * 1e-3]

geometry = {
    "bbox": outline(cell),
    "metal1_pins": boxes(layout, cell, 8, 2, merged=True),
    "metal2": boxes(layout, cell, 10, 0, merged=True),
    "texts": texts,
}
layout.write(gds)
with open(geometry_path, "w") as handle:
    json.dump(geometry, handle, indent=1)
"""


@dataclass(frozen=True)
class NpnGeometry:
    """Pin shapes of one kit npn13G2, in um about its own origin."""
    bbox: Rect
    collector: Rect     # Metal1 bar at the top
    base: Rect          # Metal1 bar at the bottom
    emitter: Rect       # Metal2 that joins the emitters

    @classmethod
    def from_json(cls, data):
        def rect(box):
            return Rect(*(round(value, 4) for value in box))

        pins = [rect(box) for box in data["metal1_pins"]]
        texts = data["texts"]
        if len(pins) != 2 or "C" not in texts or "B" not in texts:
            raise ToolError(f"npn13G2 PCell pins not recognised: {data}")
        top, bottom = sorted(pins, key=lambda rect: -rect.y1)
        if not (texts["C"][1] > texts["B"][1]):
            raise ToolError("npn13G2 PCell has its collector below its base")
        metal2 = [rect(box) for box in data["metal2"]]
        if len(metal2) != 1:
            raise ToolError(f"npn13G2 PCell emitter Metal2 not recognised: {data['metal2']}")
        return cls(rect(data["bbox"]), top, bottom, metal2[0])

    def moved(self, dx, dy):
        return NpnGeometry(self.bbox.moved(dx, dy), self.collector.moved(dx, dy),
                           self.base.moved(dx, dy), self.emitter.moved(dx, dy))


def run_klayout(text, script, variables, outputs, klayout="klayout"):
    """Run a KLayout Python script in batch mode and raise unless it wrote every output."""
    if shutil.which(klayout) is None:
        raise ToolError(f"{klayout} is not on PATH")
    script = Path(script)
    script.write_text(text)
    command = [klayout, "-zz"]
    for key, value in variables.items():
        command += ["-rd", f"{key}={value}"]
    command += ["-r", str(script)]
    env = dict(os.environ, KLAYOUT_PATH=str(klayout_path()))
    result = subprocess.run(command, capture_output=True, text=True, env=env,
                            stdin=subprocess.DEVNULL, timeout=300)
    missing = [str(path) for path in outputs if not Path(path).is_file()]
    if result.returncode != 0 or missing:
        raise ToolError(f"klayout on {script} (missing {missing}): {result.stdout}{result.stderr}")


def npn13g2_name(nx):
    return f"npn13g2_nx{nx}"


def make_npn13g2(nx, kit_dir, klayout="klayout"):
    """Write the kit's npn13G2 PCell for this Nx as GDS and return its pin geometry."""
    require_range("Nx", nx, NPN13G2_NX)
    kit_dir = Path(kit_dir)
    kit_dir.mkdir(parents=True, exist_ok=True)
    name = npn13g2_name(nx)
    gds = kit_dir / f"{name}.gds"
    geometry_path = kit_dir / f"{name}.json"
    if not (gds.is_file() and geometry_path.is_file()):
        run_klayout(PCELL_SCRIPT, kit_dir / f"{name}.py",
                    {"nx": nx, "name": name, "gds": gds, "geometry_path": geometry_path},
                    [gds, geometry_path], klayout)
    return gds, NpnGeometry.from_json(json.loads(geometry_path.read_text()))


# Reads the GDS of one generated device row, placed with its corner at the origin.
ROW_SCRIPT = SHAPES + """
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
geometry = {
    "bbox": outline(top),
    "activ": boxes(layout, top, 1, 0),
    "poly": boxes(layout, top, 5, 0),
    "metal1": boxes(layout, top, 8, 0),
    "metal2": boxes(layout, top, 10, 0),
    "command": command,
}
with open(geometry_path, "w") as handle:
    json.dump(geometry, handle, indent=1)
"""

# Sources and drains stay on Metal1. The generator's own Via1 columns come within 0.15 um of its
# Metal2 gate strap for l of 0.42 um or more and for w under 0.58 um (M2.b), so the cell joins the
# Metal1 columns itself.
MOS_ROW_OPTIONS = "conn_gates 1 topc 1 botc 0 guard 0 full_metal 1 viasrc 0 viadrn 0"
GATE_SPACE_UM = 0.38            # between the generator's gates
ROW_ENDS_UM = 0.30              # row diffusion beyond nf gate pitches
DUMMY_SPACE_UM = 0.07           # dummy poly to a row's diffusion (Gat.d)


@dataclass(frozen=True)
class MosRowGeometry:
    """One generated MOS row, in um about its lower left corner."""
    bbox: Rect
    activ: Rect
    gates: tuple        # poly stripes crossing the diffusion, left to right
    gate_strap: Rect    # Metal2 over the gate contacts, tabs included
    columns: tuple      # Metal1 over each source and drain, left to right

    @classmethod
    def from_json(cls, data):
        def rect(box):
            return Rect(*(round(value, 4) for value in box))

        activ = [rect(box) for box in data["activ"]]
        if len(activ) != 1:
            raise ToolError(f"device row has {len(activ)} diffusions")
        activ = activ[0]
        poly = [rect(box) for box in data["poly"]]
        gates = tuple(sorted((p for p in poly if p.y1 < activ.y1 and p.y2 > activ.y2),
                             key=lambda p: p.x1))
        metal1 = [rect(box) for box in data["metal1"]]
        columns = tuple(sorted((m for m in metal1 if m.y1 < activ.y2), key=lambda m: m.x1))
        metal2 = [rect(box) for box in data["metal2"]]
        if any(m.y1 < activ.y2 for m in metal2):
            raise ToolError("device row has Metal2 over its diffusion")
        if not gates or not metal2 or len(columns) != len(gates) + 1:
            raise ToolError(f"device row not recognised: {len(gates)} gates, "
                            f"{len(columns)} columns, {len(metal2)} gate shapes")
        strap = metal2[0]
        for shape in metal2[1:]:
            strap = strap.union(shape)
        return cls(rect(data["bbox"]), activ, gates, strap, columns)


def mos_row_tcl(device, instance, w, l, nf):
    return (f"magic::gencell sg13g2::{device} {instance} w {w:g} l {l:g} nf {nf} "
            f"{MOS_ROW_OPTIONS}")


def generate_gds(command, name, folder):
    """GDS of one Magic generator call placed at the origin of a cell of its own."""
    folder = Path(folder)
    script = folder / f"{name}.tcl"
    script.write_text(
        f"load {name} -silent\n"
        "box 0 0 0 0\n"
        f"{command}\n"
        "select top cell\n"
        f"gds write {name}.gds\n"
        'puts "fuslc: layout written"\n'
        "quit -noprompt\n")
    run_magic(script.name, folder, [f"{name}.gds"])
    return folder / f"{name}.gds"


def make_mos_row(device, w, l, nf, kit_dir, klayout="klayout"):
    """Draw one row with Magic's generator and return its geometry."""
    kit_dir = Path(kit_dir)
    kit_dir.mkdir(parents=True, exist_ok=True)
    name = f"{device}_row_w{w:g}_l{l:g}_nf{nf}".replace(".", "p")
    geometry_path = kit_dir / f"{name}.json"
    command = mos_row_tcl(device, "row", w, l, nf)

    # A row read with other generator options is drawn again.
    if geometry_path.is_file():
        data = json.loads(geometry_path.read_text())
        if data.get("command") == command:
            return MosRowGeometry.from_json(data)

    geometry_path.unlink(missing_ok=True)
    gds = generate_gds(command, name, kit_dir)
    run_klayout(ROW_SCRIPT, kit_dir / f"{name}.py",
                {"gds": gds, "geometry_path": geometry_path, "command": command},
                [geometry_path], klayout)
    return MosRowGeometry.from_json(json.loads(geometry_path.read_text()))
