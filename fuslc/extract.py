import argparse
import re
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .kit import ParameterError, ToolError
from .layout import MAGIC_FAULTS, run_magic, snap

MOS_MODELS = {"sg13_lv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos"}
NPN_MODEL = "npn13g2"
INDUCTOR_MODELS = {"inductor2", "inductor3"}
TERMINALS = {**{model: 4 for model in MOS_MODELS}, NPN_MODEL: 4, "cap_cmim": 2, "rppd": 3}

EMITTER = (33, 0)               # EmWind, which Magic reads as the npn13g2 emitter (gec)
BOUNDARY_LAYER = 189            # prBoundary, any datatype
NOFILL_DATATYPE = 23            # Activ, GatPoly and metal nofill, the fill blockage
TOP_METAL2 = "metal7"
FLAT_CELL = "fuslc_flat"
GEC_LABEL = "fuslc_gec_"
EMITTER_LABEL = "fuslc_emitter_"
FLOAT_OHMS = "1e15"
OWN_FOLDER = "build/own/"
DONE_MARK = "fuslc: extraction written"

# Magic reads the 0.07 um by 0.9 um emitter window of npn13g2 with its sides exchanged.
MAGIC_NPN_SIZE = {"le": 70e-9, "we": 0.9e-6}

EXTRACT_FAULTS = MAGIC_FAULTS + (
    re.compile(r"^Error"),
    re.compile(r"^fuslc: extraction failed"),
    re.compile(r"^Extract: .*fatal", re.I),
)

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


@dataclass
class Device:
    name: str
    nets: list
    model: str          # lower case
    params: dict        # lower-case key to the value as written

    def number(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise ToolError(f"{self.name}: no {key}")
            return default
        try:
            return spice_number(self.params[key])
        except ValueError:
            raise ToolError(f"{self.name}: {key}={self.params[key]} is not a number") from None

    def size(self):
        """Model and size of one extracted unit: a MOS finger, an npn13G2, a capacitor."""
        if self.model in MOS_MODELS:
            fingers = self.number("ng", 1)
            return (self.model, nm(self.number("w") / fingers), nm(self.number("l")))
        if self.model == NPN_MODEL:
            return (self.model, int(self.number("nx", 1)))
        return (self.model, *(nm(self.number(key)) for key in ("w", "l") if key in self.params))

    def units(self):
        count = self.number("m", 1)
        if self.model in MOS_MODELS:
            count *= self.number("ng", 1)
        if count != int(count) or count < 1:
            raise ToolError(f"{self.name}: {count} units")
        return int(count)

    def line(self):
        values = " ".join(f"{key}={value}" for key, value in self.params.items())
        return " ".join([self.name, *self.nets, self.model, values]).rstrip()


def nm(value):
    return round(value * 1e9, 2)


# SPICE TEXT

def spice_lines(text):
    """Logical lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ToolError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def instance(line):
    """Name, nets, model and parameters of an X line."""
    tokens = line.split()
    split = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    if split < 3 or any("=" not in token for token in tokens[split:]):
        raise ToolError(f"unparsed line: {line!r}")
    params = {}
    for token in tokens[split:]:
        key, value = token.split("=", 1)
        params[key.lower()] = value
    return Device(tokens[0], tokens[1:split - 1], tokens[split - 1].lower(), params)


def read_subckts(text):
    subckts = {}
    current = None
    for line in spice_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            tokens = line.split()
            if current is not None or len(tokens) < 2:
                raise ToolError(f"unparsed line: {line!r}")
            current = tokens[1].lower()
            ports = [token for token in tokens[2:] if "=" not in token]
            subckts[current] = (ports, [])
        elif word == ".ends":
            if current is None:
                raise ToolError(f".ends with no .subckt: {line!r}")
            current = None
        elif current is None:
            continue
        elif word.startswith("x"):
            subckts[current][1].append(instance(line))
        else:
            raise ToolError(f"{current}: not a subcircuit call: {line!r}")
    if current is not None:
        raise ToolError(f".subckt {current} has no .ends")
    return subckts


def flat_schematic(text, cell):
    """Ports and leaf devices of CELL, flattened with x1/n written as x1_n."""
    subckts = read_subckts(text)
    if cell.lower() not in subckts:
        raise ToolError(f"the schematic netlist has no .subckt {cell}")
    ports, _ = subckts[cell.lower()]
    devices = []

    def walk(name, nets, prefix, depth):
        if depth > 20:
            raise ToolError(f"{name}: the schematic nests deeper than 20 levels")
        formal, body = subckts[name]
        if len(formal) != len(nets):
            raise ToolError(f"{prefix or cell}: {len(nets)} nets for the {len(formal)} ports "
                            f"of {name}")
        mapping = dict(zip((port.lower() for port in formal), nets))

        def net(local):
            if local.lower() in mapping:
                return mapping[local.lower()]
            if local == "0" or local.endswith("!"):
                return local
            return f"{prefix}_{local}" if prefix else local

        for device in body:
            path = f"{prefix}_{device.name}" if prefix else device.name
            nets_here = [net(local) for local in device.nets]
            if device.model in subckts:
                walk(device.model, nets_here, path, depth + 1)
            else:
                devices.append(Device(path, nets_here, device.model, dict(device.params)))

    walk(cell.lower(), list(ports), "", 0)
    for device in devices:
        known = TERMINALS.get(device.model)
        if device.model in INDUCTOR_MODELS:
            continue
        if known is None:
            raise ToolError(f"schematic device {device.name}: unknown model {device.model}")
        if len(device.nets) != known:
            raise ToolError(f"schematic device {device.name}: {len(device.nets)} nets, "
                            f"{device.model} has {known}")
    return ports, devices


def read_magic_netlist(text):
    devices, capacitors = [], []
    for line in spice_lines(text):
        head = line[0].lower()
        if line.lower().startswith((".subckt", ".ends", ".end")):
            continue
        if head == "x":
            device = instance(line)
            terminals = TERMINALS.get(device.model)
            if terminals is None:
                raise ToolError(f"Magic wrote a device of unknown model {device.model}: {line!r}")
            if len(device.nets) != terminals:
                raise ToolError(f"unparsed device line ({len(device.nets)} nets): {line!r}")
            devices.append(device)
        elif head == "c":
            tokens = line.split()
            if len(tokens) != 4:
                raise ToolError(f"unparsed capacitor line: {line!r}")
            try:
                spice_number(tokens[3])
            except ValueError:
                raise ToolError(f"unparsed capacitor line: {line!r}") from None
            capacitors.append(tokens)
        else:
            raise ToolError(f"unparsed line in Magic's netlist: {line!r}")
    return devices, capacitors


# MAGIC NODES

class Nodes:
    def __init__(self, groups, substrate):
        self.groups = groups            # sets of names that Magic joined into one node
        self.substrate = substrate
        self.exact = {name: index for index, group in enumerate(groups) for name in group}
        self.folded = {}
        for index, group in enumerate(groups):
            for name in group:
                self.folded.setdefault(name.lower(), set()).add(index)

    def group_of(self, name, fold=False):
        if fold:
            return sorted(self.folded.get(name.lower(), ()))
        return [self.exact[name]] if name in self.exact else []


def read_ext(text):
    """Node names of a flat .ext file, joined by its equiv records."""
    parent = {}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    substrate = None
    for line in text.splitlines():
        fields = re.findall(r'"([^"]*)"|(\S+)', line)
        words = [quoted or bare for quoted, bare in fields]
        if not words:
            continue
        if words[0] in ("node", "substrate"):
            name = words[1].rstrip("!")
            if name in parent:
                raise ToolError(f"two unconnected pieces of the layout are both named {name}")
            parent[name] = name
            if words[0] == "substrate":
                substrate = name
        elif words[0] == "equiv":
            pair = [name.rstrip("!") for name in words[1:3]]
            for name in pair:
                parent.setdefault(name, name)
            parent[root(pair[0])] = root(pair[1])
    if not parent:
        raise ToolError("the .ext file holds no node")
    groups = {}
    for name in parent:
        groups.setdefault(root(name), set()).add(name)
    return Nodes(list(groups.values()), substrate)


# LAYOUT INPUTS

def read_gds(gds):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ToolError(f"{gds} could not be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ToolError(f"{gds} has {len(tops)} top cells")
    return layout, tops[0]


def npn_emitters(layout, top):
    """Centres of the emitter windows of each npn13G2 cell placed in the layout, in um."""
    index = layout.find_layer(*EMITTER)
    if index is None:
        return []
    devices = {}
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        if not shapes.path():
            raise ToolError("an emitter window drawn in the top cell; the extraction reads "
                            "npn13G2 only as placed cells")
        box = shapes.shape().bbox().transformed(shapes.trans()).to_dtype(layout.dbu)
        key = (shapes.cell().name, str(shapes.trans()))
        devices.setdefault(key, []).append((box.center().x, box.center().y))
        shapes.next()
    return [sorted(centres) for _, centres in sorted(devices.items())]


def flat_layout(gds, coils, out):
    """The layout flat but for its coil cells, with the labels of the top cell only.

    Magic forms some devices from layers in two cells (the rppd body and the EXTBlock that is
    added over it), so it reads a layout that KLayout has flattened. Labels of lower cells are
    dropped so that they cannot name a net.
    """
    layout, top = read_gds(gds)
    for coil in coils:
        if layout.cell(coil) is None:
            raise ToolError(f"{gds} has no coil cell {coil}")
    emitters = npn_emitters(layout, top)

    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for layer in layout.layer_indexes():
            shapes = cell.shapes(layer)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)

    # Magic reports a cell with two prBoundary shapes as a read error, and the layer means
    # nothing to the extraction.
    # Magic reads the nofill layers of a coil's keep-out as obstructions that shield the winding
    # from the substrate, and its capacitance to SUB then falls to a quarter or less. They only
    # keep fill away, so they are dropped.
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer == BOUNDARY_LAYER or info.datatype == NOFILL_DATATYPE:
            layout.clear_layer(index)

    while True:
        placed = [inst for inst in top.each_inst()
                  if layout.cell(inst.cell_index).name not in coils]
        if not placed:
            break
        for inst in placed:
            inst.flatten(1)
    layout.write(str(out))
    return emitters


def magic_script(gds, top, cuts, emitters, netlist):
    lines = ["crashbackups stop", "drc off", "if {[catch {", f"gds read {gds}"]
    for cell in [top] + [coil for coil, _ in cuts]:
        lines.append(f'if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} '
                     f'{{error "no cell {cell} in the layout"}}')

    # The cut is made in the coil cell itself, so every placement of that coil is cut.
    # Nothing here is saved, so the cut never reaches a file that another step reads.
    for coil, boxes in cuts:
        lines.append(f"load {coil} -silent")
        for rect in boxes:
            lines += [f"box {rect.tcl()}", f"erase {TOP_METAL2}"]

    lines += [f"load {top} -silent", f"flatten {FLAT_CELL}", f"load {FLAT_CELL} -silent"]

    # Magic leaves the npn13g2 emitter (gec) apart from the Metal1 over it, so each window
    # gets one label on gec and one on Metal1 for the mend after ext2spice.
    number = 0
    for device in emitters:
        for x, y in device:
            lines.append(f"box {snap(x):g}um {snap(y):g}um {snap(x):g}um {snap(y):g}um")
            lines.append(f"label {GEC_LABEL}{number} c gec")
            lines.append(f"label {EMITTER_LABEL}{number} c metal1")
            number += 1

    lines += [
        "extract no resistance",
        "extract do capacitance",
        "extract do coupling",
        "extract do aliases",
        "extract do local",
        "extract all",
        "ext2spice format ngspice",
        "ext2spice hierarchy off",
        "ext2spice subcircuit top on",
        "ext2spice merge none",
        "ext2spice cthresh 0",
        f"ext2spice -o {netlist}",
        "} message]} {",
        '    puts "fuslc: extraction failed: $message"',
        "    quit -noprompt",
        "}",
        f'puts "{DONE_MARK}"',
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


# MENDS

def mend_npn(devices, emitters, nodes, output_names):
    """Join each npn13g2 to the Metal1 over its emitters and give it its Nx."""
    windows, start = [], 0
    for device in emitters:
        windows.append(range(start, start + len(device)))
        start += len(device)
    owner = {f"{GEC_LABEL}{number}": index
             for index, numbers in enumerate(windows) for number in numbers}

    for device in devices:
        if device.model != NPN_MODEL:
            continue
        for key, expected in MAGIC_NPN_SIZE.items():
            if abs(device.number(key) - expected) > 1e-12:
                raise ToolError(f"{device.name}: Magic gave {key}={device.params[key]}; only "
                                f"the npn13G2 emitter window is known to this extraction")
        gec = device.nets[2]
        if gec not in owner:
            raise ToolError(f"{device.name}: its emitter {gec} is no emitter window of an "
                            f"npn13G2 cell")
        nets = set()
        for number in windows[owner[gec]]:
            groups = nodes.group_of(f"{EMITTER_LABEL}{number}")
            names = [name for name in nodes.groups[groups[0]] if name in output_names] \
                if groups else []
            if len(names) != 1:
                raise ToolError(f"{device.name}: no Metal1 net over emitter window {number}")
            nets.add(names[0])
        if len(nets) != 1:
            raise ToolError(f"{device.name}: its emitters lie on separate nets {sorted(nets)}")
        device.nets[2] = nets.pop()

        # The kit's model reads Nx only, and the schematic leaves le and we at their defaults.
        device.params = {"nx": str(len(windows[owner[gec]]))}
    return devices


def mend_mos(devices, schematic):
    """pre_layout=0 on every sg13 MOS, and rfmode=1 where its schematic group carries it."""
    rfmode = {}
    for device in schematic:
        if device.model in MOS_MODELS:
            rfmode.setdefault(device.size(), set()).add(device.params.get("rfmode", "0"))
    for device in devices:
        if device.model not in MOS_MODELS:
            continue
        values = rfmode.get(device.size(), set())
        if len(values) > 1:
            raise ToolError(f"the schematic gives {device.size()} fingers both rfmode values, "
                            f"so {device.name} cannot take one")
        device.params.pop("rfmode", None)
        device.params["pre_layout"] = "0"
        if values and spice_number(next(iter(values))) == 1:
            device.params["rfmode"] = "1"
    return devices


def compare_counts(devices, schematic):
    drawn = Counter()
    for device in devices:
        drawn[device.size()] += 1
    wanted = Counter()
    for device in schematic:
        if device.model not in INDUCTOR_MODELS:
            wanted[device.size()] += device.units()
    if drawn != wanted:
        lines = [f"{key}: {drawn[key]} extracted, {wanted[key]} in the schematic"
                 for key in sorted(set(drawn) | set(wanted), key=str) if drawn[key] != wanted[key]]
        raise ToolError("device counts differ from the schematic: " + "; ".join(lines))


def inductor_lines(schematic):
    lines = []
    for device in schematic:
        if device.model not in INDUCTOR_MODELS:
            continue
        if "m" in device.params:
            raise ToolError(f"{device.name}: an inductor takes no m=")
        device.params.pop("pre_layout", None)
        device.params["pre_layout"] = "0"
        lines.append(device)
    return lines


# NAMES

def net_names(nodes, output_names, required):
    """Output name of every Magic node, with the schematic's name where one is required."""
    chosen = {}
    for name in required:
        groups = nodes.group_of(name, fold=True)
        if not groups:
            raise ToolError(f"net {name} has no label in the top cell of the layout")
        if len(groups) > 1:
            raise ToolError(f"net {name} is labelled on {len(groups)} unconnected pieces")
        other = chosen.get(groups[0])
        if other is not None and other.lower() != name.lower():
            raise ToolError(f"nets {other} and {name} are one net in the layout")
        chosen[groups[0]] = name

    names = {}
    taken = {name.lower(): index for index, name in chosen.items()}
    substrate = nodes.group_of(nodes.substrate)[0] if nodes.substrate else None
    for index, group in enumerate(nodes.groups):
        written = [name for name in group if name in output_names]
        if not written:
            continue
        if len(written) > 1:
            raise ToolError(f"Magic wrote one node under the names {sorted(written)}")
        if index in chosen:
            final = chosen[index]
        elif index == substrate:
            final = "0"
        else:
            final = re.sub(r"[./]", "_", written[0])
            if taken.get(final.lower(), index) != index:
                raise ToolError(f"Magic's net {written[0]} takes the name of another net")
        names[written[0]] = final
    missing = output_names - set(names)
    if missing:
        raise ToolError(f"nets of Magic's netlist missing from its .ext file: {sorted(missing)}")
    return names


def device_names(devices, schematic):
    """The schematic's name for a device that matches exactly one of it, else Magic's."""
    def key(device):
        nets = [net.lower() for net in device.nets]
        if device.model in MOS_MODELS:
            nets = [nets[1], nets[3], *sorted((nets[0], nets[2]))]
        return (device.size(), tuple(nets))

    drawn = Counter(key(device) for device in devices)
    wanted = {}
    for device in schematic:
        if device.model not in INDUCTOR_MODELS and device.units() == 1:
            wanted.setdefault(key(device), []).append(device.name)
    for device in devices:
        names = wanted.get(key(device), [])
        if drawn[key(device)] == 1 and len(names) == 1:
            device.name = names[0]
    seen = Counter(device.name.lower() for device in devices)
    for device in devices:
        if seen[device.name.lower()] > 1:
            raise ToolError(f"two devices are named {device.name}")


# EXTRACTION

def extract(name, gds, schematic, out, work=None, cuts=(), magic="magic"):
    """Write out as one flat .subckt NAME of Magic's extraction, mended for simulation."""
    gds, schematic, out = Path(gds).resolve(), Path(schematic).resolve(), Path(out).resolve()
    work = Path(work).resolve() if work else out.parent / "work" / name
    for path, what in ((gds, "layout"), (schematic, "schematic netlist")):
        if not path.is_file():
            raise ToolError(f"{name}: no {what} {path}")
    ports, devices = flat_schematic(schematic.read_text(), name)

    work.mkdir(parents=True, exist_ok=True)
    for stale in work.glob("*"):
        stale.unlink()
    out.unlink(missing_ok=True)
    cuts = list(cuts)
    emitters = flat_layout(gds, {coil for coil, _ in cuts}, work / "layout.gds")
    script = work / "extract.tcl"
    script.write_text(magic_script("layout.gds", name, cuts, emitters, "magic.spice"))
    run_magic(script.name, work, ["magic.spice", f"{FLAT_CELL}.ext"],
              log_path=work / "magic.log", magic=magic, done=DONE_MARK,
              patterns=EXTRACT_FAULTS)

    drawn, capacitors = read_magic_netlist((work / "magic.spice").read_text())
    nodes = read_ext((work / f"{FLAT_CELL}.ext").read_text())
    output_names = {net for device in drawn for net in device.nets}
    output_names |= {net for tokens in capacitors for net in tokens[1:3]}

    mend_npn(drawn, emitters, nodes, output_names)
    mend_mos(drawn, devices)
    compare_counts(drawn, devices)
    inductors = inductor_lines(devices)

    required = list(dict.fromkeys(ports + [net for device in inductors for net in device.nets]))
    names = net_names(nodes, output_names, required)
    for device in drawn:
        device.nets = [names[net] for net in device.nets]
    device_names(drawn, devices)

    joined = {net.lower() for device in drawn + inductors for net in device.nets}
    joined |= {port.lower() for port in ports} | {"0"}
    floating = []
    lines = [f"* {name}: Magic extraction with device mends, written by fuslc.extract",
             f".subckt {name} {' '.join(ports)}"]
    lines += [device.line() for device in drawn + inductors]
    for tokens in capacitors:
        a, b = names[tokens[1]], names[tokens[2]]
        lines.append(f"{tokens[0]} {a} {b} {tokens[3]}")
        floating += [net for net in (a, b) if net.lower() not in joined]
    for index, net in enumerate(dict.fromkeys(floating)):
        lines.append(f"Rfloat{index} {net} 0 {FLOAT_OHMS}")
    lines.append(f".ends {name}")

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


# BENCH PROBES

PROBE = re.compile(r"\b([vi])\(([^()]*)\)", re.I)


def netlist_names(text, cell):
    """Nets and element names of one .subckt, in lower case."""
    nets, elements = set(), set()
    inside = False
    for line in spice_lines(text):
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt":
            inside = tokens[1].lower() == cell.lower()
            if inside:
                nets |= {token.lower() for token in tokens[2:] if "=" not in token}
        elif word.startswith(".end"):
            inside = False
        elif inside:
            elements.add(word)
            positional = [token for token in tokens[1:] if "=" not in token]
            terminals = positional[:-1] if word.startswith("x") else positional[:2]
            nets |= {net.lower() for net in terminals}
    if not elements:
        raise ToolError(f"no element of .subckt {cell} in the netlist")
    return nets, elements


def missing_probes(deck, netlists):
    """Probes v(x.a.b) and i(x.a.b) of a deck into a cell of ours that its netlist lacks.

    netlists maps a cell name to its netlist text. The sign-off rewrites v(xdut.x1.n) to
    v(xdut.x1_n), so the name after the instance is looked up with its dots made underscores.
    """
    text = "\n".join(line for line in deck.splitlines() if not line.lstrip().startswith("*"))
    instances = {}
    for line in spice_lines(text):
        if line[0] in "xX":
            positional = [token for token in line.split() if "=" not in token]
            instances[positional[0].lower()] = positional[-1].lower()
    known = {cell.lower(): netlist_names(netlist, cell) for cell, netlist in netlists.items()}

    missing = []
    for kind, inside in PROBE.findall(text):
        for argument in inside.split(","):
            parts = argument.strip().lower().split(".")
            cell = instances.get(parts[0])
            if len(parts) < 2 or cell not in known:
                continue
            nets, elements = known[cell]
            if "_".join(parts[1:]) not in (nets if kind.lower() == "v" else elements):
                missing.append(f"{kind}({argument.strip()})")
    return missing


def extract_cell(cell, build="build", out=None):
    build = Path(build)
    out = Path(out) if out else build / "own" / f"{cell.name}.spice"
    return extract(cell.name, build / "gds" / f"{cell.name}.gds",
                   build / "spice" / f"{cell.name}.spice", out, cuts=cell.coil_cuts())


def own_extractions(config):
    """Cell name to the path of every [[cell]] whose extracted netlist is ours."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ToolError(f"{config}: {error}") from None
    chosen = {}
    for entry in data.get("cell", []):
        # The sign-off expands {cell} in a path to the cell's name, and so must we.
        path = entry.get("extracted", "").replace("{cell}", entry["name"])
        if path.startswith(OWN_FOLDER):
            chosen[entry["name"]] = path
    return chosen


def main(argv=None):
    from .library import sign_off_cells

    parser = argparse.ArgumentParser(prog="fuslc.extract")
    parser.add_argument("--out", default="build/own")
    parser.add_argument("--build", default="build")
    parser.add_argument("--config", help="extract every cell whose extracted netlist is ours")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    try:
        targets = {name: Path(args.out) / f"{name}.spice" for name in args.cells}
        if args.config:
            targets.update(own_extractions(args.config))
        for cell in sign_off_cells(targets):
            print(f"extracted {extract_cell(cell, args.build, targets[cell.name])}")
    except (ParameterError, ToolError) as error:
        print(f"fuslc.extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
