import re
import shutil
import subprocess
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .kit import ToolError, xschem_symbol, xschemrc

XSCHEM_HEADER = "v {{xschem version=3.4.7 file_version=1.2\n{note}\n}}\n"
# A pin record whose attribute block may run over several lines, as in the kit's inductor symbols
PIN_RECORD = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", re.M)
PORT_DIRECTIONS = ("in", "out", "inout")
PIN_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}


@dataclass(frozen=True)
class Port:
    name: str
    direction: str = "inout"
    side: str = "left"

    def __post_init__(self):
        if self.direction not in PORT_DIRECTIONS:
            raise ValueError(f"port {self.name}: direction {self.direction!r}")
        if self.side not in ("left", "right"):
            raise ValueError(f"port {self.name}: side {self.side!r}")


@lru_cache(maxsize=None)
def kit_symbol_pins(name):
    """Pin name to pin centre of one of the kit's xschem symbols."""
    path = xschem_symbol(name)
    if not path.is_file():
        raise ToolError(f"no xschem symbol {path}")
    pins = symbol_pins(path.read_text())
    if not pins:
        raise ToolError(f"no pins found in {path}")
    return pins


def symbol_pins(text):
    pins = {}
    for match in PIN_RECORD.finditer(text):
        x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
        attributes = dict(re.findall(r"(\w+)=(\S+)", match.group(5)))
        if "name" not in attributes:
            raise ToolError(f"a pin at ({x1:g}, {y1:g}) has no name")
        pins[attributes["name"]] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def quote(value):
    text = str(value)
    if re.search(r"[\s\"{}\\]", text):
        return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'
    return text


def attributes(values):
    return " ".join(f"{key}={quote(value)}" for key, value in values.items())


def symbol_text(ports, note, cell_type="subcircuit"):
    left = [port for port in ports if port.side == "left"]
    right = [port for port in ports if port.side == "right"]
    rows = max(len(left), len(right), 1)
    half_width = 80
    top = -20 * rows - 10
    bottom = 20 * rows - 10 + 20
    lines = [
        XSCHEM_HEADER.format(note=note).rstrip("\n"),
        "G {}",
        "K {type=" + cell_type,
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"L 4 -{half_width} {top} {half_width} {top} {{}}",
        f"L 4 -{half_width} {bottom} {half_width} {bottom} {{}}",
        f"L 4 -{half_width} {top} -{half_width} {bottom} {{}}",
        f"L 4 {half_width} {top} {half_width} {bottom} {{}}",
        f"T {{@symname}} -{half_width - 10} {top - 30} 0 0 0.3 0.3 {{}}",
        f"T {{@name}} -{half_width - 10} {bottom + 5} 0 0 0.2 0.2 {{}}",
    ]
    for column, sign in ((left, -1), (right, 1)):
        for row, port in enumerate(column):
            y = top + 20 + 20 * row
            x_pin = sign * (half_width + 20)
            x_edge = sign * half_width
            lines.append(f"B 5 {x_pin - 2.5} {y - 2.5} {x_pin + 2.5} {y + 2.5} "
                         f"{{name={port.name} dir={port.direction}}}")
            lines.append(f"L 7 {min(x_pin, x_edge)} {y} {max(x_pin, x_edge)} {y} {{}}")
            x_text = x_edge - sign * 5
            justify = 0 if sign < 0 else 1
            lines.append(f"T {{{port.name}}} {x_text} {y - 6} 0 {justify} 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


@dataclass
class Device:
    symbol: str          # kit symbol name, e.g. npn13G2, or one of our cells
    name: str
    nets: dict           # symbol pin to net
    properties: dict
    reference: str       # symbol path as the schematic names it
    pins: dict           # pin name to pin centre


@dataclass
class Schematic:
    ports: list
    note: str
    devices: list = field(default_factory=list)
    columns: int = 8
    pitch: tuple = (200, 160)   # device spacing, x and y

    def add(self, symbol, name, nets, properties):
        pins = kit_symbol_pins(symbol)
        if set(nets) != set(pins):
            raise ValueError(f"{name}: nets for {sorted(nets)} but {symbol} has {sorted(pins)}")
        self.devices.append(Device(symbol, name, dict(nets), dict(properties),
                                   f"sg13g2_pr/{symbol}.sym", pins))

    def add_cell(self, cell, name, nets):
        """An instance of one of our own cells, by its generated symbol."""
        pins = symbol_pins(cell.symbol())
        if set(nets) != set(pins):
            raise ValueError(f"{name}: nets for {sorted(nets)} but {cell.name} has {sorted(pins)}")
        self.devices.append(Device(cell.name, name, dict(nets), {}, f"{cell.name}.sym", pins))

    def text(self):
        lines = [XSCHEM_HEADER.format(note=self.note).rstrip("\n"),
                 "G {}", "K {}", "V {}", "S {}", "E {}"]
        for row, port in enumerate(self.ports):
            symbol = PIN_SYMBOLS[port.direction]
            lines.append(f"C {{{symbol}}} -200 {row * 40} 0 0 "
                         f"{{name=p{row + 1} lab={port.name}}}")
        label = 0
        for index, device in enumerate(self.devices):
            x = self.pitch[0] * (index % self.columns)
            y = self.pitch[1] * (index // self.columns)
            values = {"name": device.name}
            values.update(device.properties)
            lines.append(f"C {{{device.reference}}} {x} {y} 0 0 {{{attributes(values)}}}")
            pins = device.pins
            for pin, net in device.nets.items():
                label += 1
                px, py = pins[pin]
                lines.append(f"C {{devices/lab_pin.sym}} {x + px:g} {y + py:g} 0 0 "
                             f"{{name=l{label} lab={net}}}")
        return "\n".join(lines) + "\n"


def netlist(schematic, out_dir, xschem="xschem", search_path=()):
    """Netlist one schematic as a .subckt in the kit models' simulation form."""
    schematic = Path(schematic).resolve()
    out_dir = Path(out_dir).resolve()
    cell = schematic.stem
    if shutil.which(xschem) is None:
        raise ToolError(f"{xschem} is not on PATH")
    if not schematic.is_file():
        raise ToolError(f"no schematic {schematic}")
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{cell}.spice"
    target.unlink(missing_ok=True)

    # xschem exits 1 with no netlist when HOME has no .xschem folder.
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    setup = "set top_is_subckt 1; set undo_type memory"
    for folder in search_path:
        setup += f"; append XSCHEM_LIBRARY_PATH :{Path(folder).resolve()}"
    command = [xschem, "--rcfile", str(xschemrc()), "-n", "-s", "-q", "-x",
               "--tcl", setup, "-o", str(out_dir), str(schematic)]
    result = subprocess.run(command, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=300)
    if result.returncode != 0:
        raise ToolError(f"xschem exited {result.returncode} on {schematic} "
                        f"(an unconnected pin gives 10): {result.stdout}{result.stderr}")
    if not target.is_file():
        raise ToolError(f"xschem wrote no {target}")
    text = target.read_text()
    if not re.search(rf"^\.subckt {re.escape(cell)}\b", text, re.M):
        raise ToolError(f"{target} has no .subckt {cell}")
    return target


def subckt_ports(spice_text, cell):
    match = re.search(rf"^\.subckt {re.escape(cell)}((?:[ \t]+\S+)*)", spice_text, re.M)
    if not match:
        raise ValueError(f"no .subckt {cell}")
    return [token for token in match.group(1).split() if "=" not in token]


def symbol_ports(symbol):
    return list(symbol_pins(symbol))


def schematic_ports(schematic):
    return re.findall(r"^C \{devices/[io]*pin\.sym\} .* lab=(\S+)\}$", schematic, re.M)
