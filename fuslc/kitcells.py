import json
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .kit import NPN13G2_NX, ToolError, klayout_path, require_range
from .layout import Rect

# Runs inside KLayout. The PCell is made static and renamed, so two sizes can share one layout.
PCELL_SCRIPT = """
import json
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": int(nx)})
if variant is None:
    raise RuntimeError("SG13_dev has no npn13G2 PCell")
static = layout.convert_cell_to_static(variant.cell_index())
layout.delete_cell(variant.cell_index())
cell = layout.cell(static)
cell.name = name

def boxes(layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    found = []
    for polygon in pya.Region(cell.begin_shapes_rec(index)).merged().each():
        b = polygon.bbox()
        found.append([b.left * 1e-3, b.bottom * 1e-3, b.right * 1e-3, b.top * 1e-3])
    return found

texts = {}
index = layout.find_layer(63, 0)
for shape in cell.shapes(index).each():
    if shape.is_text():
        texts[shape.text.string] = [shape.text.x * 1e-3, shape.text.y * 1e-3]

bbox = cell.bbox()
geometry = {
    "bbox": [bbox.left * 1e-3, bbox.bottom * 1e-3, bbox.right * 1e-3, bbox.top * 1e-3],
    "metal1_pins": boxes(8, 2),
    "metal2": boxes(10, 0),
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
        if shutil.which(klayout) is None:
            raise ToolError(f"{klayout} is not on PATH")
        script = kit_dir / f"{name}.py"
        script.write_text(PCELL_SCRIPT)
        env = dict(os.environ, KLAYOUT_PATH=str(klayout_path()))
        command = [klayout, "-zz", "-rd", f"nx={nx}", "-rd", f"name={name}",
                   "-rd", f"gds={gds}", "-rd", f"geometry_path={geometry_path}",
                   "-r", str(script)]
        result = subprocess.run(command, capture_output=True, text=True, env=env,
                                stdin=subprocess.DEVNULL, timeout=300)
        if result.returncode != 0 or not gds.is_file() or not geometry_path.is_file():
            raise ToolError(f"klayout could not draw {name}: {result.stdout}{result.stderr}")
    return gds, NpnGeometry.from_json(json.loads(geometry_path.read_text()))


# Runs inside KLayout on the GDS of one generated device row, placed with its corner at the origin.
ROW_SCRIPT = """
import json
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()

def boxes(layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    found = []
    for polygon in pya.Region(top.begin_shapes_rec(index)).each():
        b = polygon.bbox()
        found.append([b.left * 1e-3, b.bottom * 1e-3, b.right * 1e-3, b.top * 1e-3])
    return sorted(found)

bbox = top.bbox()
geometry = {
    "bbox": [bbox.left * 1e-3, bbox.bottom * 1e-3, bbox.right * 1e-3, bbox.top * 1e-3],
    "activ": boxes(1, 0),
    "poly": boxes(5, 0),
    "metal2": boxes(10, 0),
}
with open(geometry_path, "w") as handle:
    json.dump(geometry, handle, indent=1)
"""

MOS_ROW_OPTIONS = "conn_gates 1 topc 1 botc 0 guard 0 full_metal 1"


@dataclass(frozen=True)
class MosRowGeometry:
    """One generated sg13_lv_nmos row, in um about its lower left corner."""
    bbox: Rect
    activ: Rect
    gates: tuple        # poly stripes crossing the diffusion, left to right
    gate_strap: Rect    # Metal2 over the gate contacts
    columns: tuple      # Metal2 over each source and drain, left to right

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
        metal2 = [rect(box) for box in data["metal2"]]
        above = [m for m in metal2 if m.y1 > activ.y2 - 0.2]
        columns = tuple(sorted((m for m in metal2 if m.y1 < activ.y2 - 0.2),
                               key=lambda m: m.x1))
        if not gates or not above or len(columns) != len(gates) + 1:
            raise ToolError(f"device row not recognised: {len(gates)} gates, "
                            f"{len(columns)} columns, {len(above)} gate shapes")
        strap = above[0]
        for shape in above[1:]:
            strap = strap.union(shape)
        return cls(rect(data["bbox"]), activ, gates, strap, columns)


def mos_row_tcl(device, instance, w, l, nf):
    return (f"magic::gencell sg13g2::{device} {instance} w {w:g} l {l:g} nf {nf} "
            f"{MOS_ROW_OPTIONS}")


def make_mos_row(device, w, l, nf, kit_dir, klayout="klayout"):
    """Draw one row with Magic's generator and return its geometry."""
    from .layout import run_magic

    kit_dir = Path(kit_dir)
    kit_dir.mkdir(parents=True, exist_ok=True)
    name = f"{device}_row_w{w:g}_l{l:g}_nf{nf}".replace(".", "p")
    gds = kit_dir / f"{name}.gds"
    geometry_path = kit_dir / f"{name}.json"
    if not geometry_path.is_file():
        script = kit_dir / f"{name}.tcl"
        script.write_text(
            f"load {name} -silent\n"
            "box 0 0 0 0\n"
            f"{mos_row_tcl(device, 'row', w, l, nf)}\n"
            "select top cell\n"
            f"gds write {gds.name}\n"
            'puts "fuslc: layout written"\n'
            "quit -noprompt\n")
        run_magic(script.name, kit_dir, [gds.name])
        if shutil.which(klayout) is None:
            raise ToolError(f"{klayout} is not on PATH")
        probe = kit_dir / f"{name}.py"
        probe.write_text(ROW_SCRIPT)
        result = subprocess.run(
            [klayout, "-zz", "-rd", f"gds={gds}", "-rd", f"geometry_path={geometry_path}",
             "-r", str(probe)],
            capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
        if result.returncode != 0 or not geometry_path.is_file():
            raise ToolError(f"klayout could not read {gds}: {result.stdout}{result.stderr}")
    return MosRowGeometry.from_json(json.loads(geometry_path.read_text()))
