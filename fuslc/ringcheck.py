import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# SG13G2 GDS LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
TRANS = (26, 0)
NWELL = (31, 0)

NAME_PROPERTY = 61      # Magic writes an instance's name here on its SREF or AREF
KINDS = ("substrate", "nwell")
GDS_HEADER = bytes([0, 6, 0, 2])
BEVEL_MODE = 1          # KLayout size mode: 90 degree corners grow as an octagon


class RingCheckError(ValueError):
    pass


@dataclass(frozen=True)
class Ring:
    name: str
    kind: str
    encloses: tuple


@dataclass(frozen=True)
class RingList:
    max_gap_um: float
    cells: dict             # top cell name -> tuple of Ring


# RING LIST

def require_keys(table, where, required, optional=()):
    if not isinstance(table, dict):
        raise RingCheckError(f"{where} is not a table")
    missing = [key for key in required if key not in table]
    if missing:
        raise RingCheckError(f"{where} has no {', '.join(missing)}")
    unknown = sorted(set(table) - set(required) - set(optional))
    if unknown:
        raise RingCheckError(f"{where} has unknown key {', '.join(unknown)}")


def require_path(value, where):
    if not isinstance(value, str) or not value:
        raise RingCheckError(f"{where} must be a non-empty string, not {value!r}")
    if any(not part for part in value.split("/")):
        raise RingCheckError(f"{where} {value!r} has an empty level")
    return value


def require_tables(value, where):
    if not isinstance(value, list) or not all(isinstance(item, dict) for item in value):
        raise RingCheckError(f"{where} must be an array of tables ([[{where}]])")
    return value


def parse_ring(table, where):
    require_keys(table, where, ("name", "kind", "encloses"))
    name = require_path(table["name"], f"{where} name")
    kind = table["kind"]
    if kind not in KINDS:
        raise RingCheckError(f"{where} ({name}) has kind {kind!r}; use {' or '.join(KINDS)}")
    encloses = table["encloses"]
    if not isinstance(encloses, list) or not encloses:
        raise RingCheckError(f"{where} ({name}) encloses must be a non-empty list of "
                             f"instance paths")
    devices = tuple(require_path(device, f"{where} ({name}) device") for device in encloses)
    return Ring(name, kind, devices)


def parse_list(text):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RingCheckError(f"ring list is not TOML: {error}") from None
    require_keys(data, "ring list", ("max_gap_um", "cell"))

    gap = data["max_gap_um"]
    if isinstance(gap, bool) or not isinstance(gap, (int, float)) or not math.isfinite(gap):
        raise RingCheckError(f"max_gap_um must be a number, not {gap!r}")
    if gap < 0:
        raise RingCheckError(f"max_gap_um = {gap} is negative")

    cells = {}
    for index, entry in enumerate(require_tables(data["cell"], "cell"), 1):
        where = f"cell {index}"
        require_keys(entry, where, ("name",), ("ring",))
        name = require_path(entry["name"], f"{where} name")
        if "/" in name:
            raise RingCheckError(f"{where} name {name!r} is a path, not a top cell")
        if name in cells:
            raise RingCheckError(f"cell {name} is listed twice")
        tables = require_tables(entry.get("ring", []), "cell.ring")
        rings = tuple(parse_ring(table, f"{name} ring {number}")
                      for number, table in enumerate(tables, 1))
        names = [ring.name for ring in rings]
        if len(set(names)) != len(names):
            raise RingCheckError(f"cell {name} lists a ring twice: {names}")
        cells[name] = rings
    if not cells:
        raise RingCheckError("ring list names no cell")
    return RingList(float(gap), cells)


def read_list(path):
    path = Path(path)
    if not path.is_file():
        raise RingCheckError(f"ring list {path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RingCheckError(f"ring list {path} cannot be read: {error}") from None
    return parse_list(text)


# GDS

def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise RingCheckError(f"GDS {path} does not exist")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RingCheckError(f"{path} is not a GDS file (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise RingCheckError(f"{path} cannot be read: {reason}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise RingCheckError(f"{path} has {len(tops)} top cells, exactly one is checked")
    return layout, tops[0]


def instance_name(instance):
    name = instance.property(NAME_PROPERTY)
    return None if name is None else str(name)


def placements(layout, top, path):
    """Every (cell index, transformation to the top cell) that an instance path reaches."""
    reached = [(top.cell_index(), db.ICplxTrans())]
    for name in path.split("/"):
        found = []
        for cell_index, outer in reached:
            for instance in layout.cell(cell_index).each_inst():
                if instance_name(instance) != name:
                    continue
                for inner in instance.cell_inst.each_cplx_trans():
                    found.append((instance.cell_index, outer * inner))
        reached = found
    return reached


def layer_region(layout, cell_index, layer, trans=None):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(layout.begin_shapes(cell_index, index))
    return region.transformed(trans) if trans is not None else region


def tie_diffusion(activ, psd, nwell, kind):
    if kind == "substrate":
        return (activ & psd) - nwell
    return (activ & nwell) - psd


def grow_dbu(layout, max_gap_um):
    grow = max_gap_um / 2 / layout.dbu
    if abs(grow - round(grow)) > 1e-6:
        raise RingCheckError(f"max_gap_um / 2 = {max_gap_um / 2} um is not a whole number of "
                             f"database units ({layout.dbu} um)")
    return round(grow)


def enclosed_area(tie, grow):
    """Inside of every closed ring: holes of the grown diffusion, grown back to its inner edge."""
    # Bevelled corners close a break across a corner at about the same width as a straight
    # one. Square corners would close a diagonal break of max_gap_um in x and in y, 41 % wider.
    merged = tie.sized(grow, grow, BEVEL_MODE).merged()
    holes = db.Region()
    for polygon in merged.each():
        for number in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(number))))
    return holes.sized(grow).merged()


def inside(shape, area):
    return (db.Region(shape) - area).is_empty()


def um_box(layout, box):
    dbox = box.to_dtype(layout.dbu)
    return f"({dbox.left:g}, {dbox.bottom:g}; {dbox.right:g}, {dbox.top:g})"


# CHECKS

def listed_ring_faults(layout, top, ring, grow, psd, nwell):
    found = placements(layout, top, ring.name)
    if not found:
        return [f"ring {ring.name} is missing: no instance at that path"], None
    if len(found) > 1:
        return [f"ring {ring.name} is placed {len(found)} times at that path, "
                f"once is expected"], None
    cell_index, trans = found[0]
    activ = layer_region(layout, cell_index, ACTIV, trans)
    tie = tie_diffusion(activ, psd, nwell, ring.kind)
    if tie.is_empty():
        return [f"ring {ring.name} is missing: no {ring.kind} tie diffusion in it"], None
    area = enclosed_area(tie, grow)
    if area.is_empty():
        return [f"ring {ring.name} is open: its {ring.kind} tie diffusion grown by "
                f"{grow * layout.dbu:g} um has no hole"], None
    return [], area


def enclosure_faults(layout, top, ring, area):
    faults = []
    for device in ring.encloses:
        found = placements(layout, top, device)
        if not found:
            faults.append(f"ring {ring.name} does not enclose {device}: no instance at that path")
            continue
        for cell_index, trans in found:
            box = layout.cell(cell_index).bbox().transformed(trans)
            if box.empty():
                faults.append(f"ring {ring.name} does not enclose {device}: it has nothing drawn")
            elif area is not None and not inside(box, area):
                faults.append(f"ring {ring.name} does not enclose {device}: its box "
                              f"{um_box(layout, box)} leaves the ring's hole")
    return faults


def shape_path(iterator):
    names = []
    for element in iterator.path():
        name = instance_name(element.inst())
        names.append(name if name is not None else element.inst().cell.name)
    return "/".join(names) or "top"


def devices(layout, top):
    """(kind, instance path, polygon) of every npn13G2 and MOS gate.

    An npn13G2 stands for the whole outline of the cell that holds its TRANS shape. The kit's
    cell carries its own closed frame of substrate ties around TRANS, so the TRANS shape alone
    would always count as enclosed.
    """
    found = []
    index = layout.find_layer(*TRANS)
    if index is not None:
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            if iterator.shape().polygon is not None:
                outline = db.Polygon(iterator.cell().bbox())
                found.append(("npn13G2", shape_path(iterator),
                              outline.transformed(iterator.trans())))
            iterator.next()

    gates = (layer_region(layout, top.cell_index(), GATPOLY)
             & layer_region(layout, top.cell_index(), ACTIV)).merged()
    index = layout.find_layer(*GATPOLY)
    for gate in gates.each():
        iterator = top.begin_shapes_rec_overlapping(index, gate.bbox())
        found.append(("MOS gate", shape_path(iterator) if not iterator.at_end() else "top", gate))
    return found


def unenclosed_faults(layout, top, grow, psd, nwell):
    activ = layer_region(layout, top.cell_index(), ACTIV)
    area = db.Region()
    for kind in KINDS:
        area += enclosed_area(tie_diffusion(activ, psd, nwell, kind), grow)
    area.merge()
    faults = []
    for kind, path, polygon in devices(layout, top):
        if not inside(polygon, area):
            faults.append(f"{kind} {path} at {um_box(layout, polygon.bbox())} is not enclosed "
                          f"by any closed ring")
    return faults


def check_layout(ring_list, layout, top):
    if top.name not in ring_list.cells:
        raise RingCheckError(f"the ring list has no entry for top cell {top.name}")
    grow = grow_dbu(layout, ring_list.max_gap_um)
    psd = layer_region(layout, top.cell_index(), PSD)
    nwell = layer_region(layout, top.cell_index(), NWELL)

    faults = []
    for ring in ring_list.cells[top.name]:
        ring_faults, area = listed_ring_faults(layout, top, ring, grow, psd, nwell)
        faults += ring_faults
        faults += enclosure_faults(layout, top, ring, area)
    faults += unenclosed_faults(layout, top, grow, psd, nwell)
    return [f"{top.name}: {fault}" for fault in faults]


def check_gds(ring_list, path):
    layout, top = read_gds(path)
    return check_layout(ring_list, layout, top)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python -m fuslc.ringcheck LIST GDS [GDS ...]", file=sys.stderr)
        return 2

    # An exception of any kind ends the check as a failure, never as a pass.
    try:
        ring_list = read_list(argv[0])
        faults = []
        for path in argv[1:]:
            faults += check_gds(ring_list, path)
    except Exception as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        print(f"ringcheck: ERROR {reason}", file=sys.stderr)
        return 2

    for fault in faults:
        print(fault)
    files = len(argv) - 1
    if faults:
        print(f"ringcheck: FAIL, {len(faults)} fault{'s' * (len(faults) > 1)} in {files} GDS")
        return 1
    print(f"ringcheck: PASS, {files} GDS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
