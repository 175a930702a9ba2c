"""Readers for the cell table (cells/cells.toml) and the cell schematics (cells/<cell>.spice)."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

CELL_KEYS = {"name": str, "function": str, "inputs": list, "drive": int}
# Cells with no logic, by their class in cells.toml, with their LEF class
LEF_CLASSES = {"welltap": "CORE WELLTAP", "filler": "CORE SPACER"}
PHYSICAL_CLASSES = frozenset(LEF_CLASSES)
DEVICE_MODELS = {
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8": "p",
}
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float
    fingers: int = 1

    @property
    def kind(self):
        return DEVICE_MODELS[self.model]

    @property
    def total_width(self):
        return self.width * self.fingers


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: dict


def read_cell_table(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such cell table") from None
    except tomllib.TOMLDecodeError as error:
        raise NetlistError(f"{path}: {error}") from None
    cells = data.get("cell")
    if not isinstance(cells, list) or not cells:
        raise NetlistError(f"{path}: no [[cell]] entries")
    table = {}
    for entry in cells:
        if not isinstance(entry, dict):
            raise NetlistError(f"{path}: every cell entry must be a table, not {entry!r}")
        for key, kind in CELL_KEYS.items():
            value = entry.get(key)
            if not isinstance(value, kind) or isinstance(value, bool):
                raise NetlistError(f"{path}: cell {entry.get('name', '?')} needs {key} as {kind.__name__}")
        for key in ("inputs", "outputs"):
            pins = entry.get(key, [])
            if not isinstance(pins, list) or not all(isinstance(pin, str) for pin in pins):
                raise NetlistError(f"{path}: cell {entry['name']} needs {key} as a list of pin names")
        unknown = set(entry) - set(CELL_KEYS) - {"outputs", "class", "sites", "threshold", "weights"}
        if unknown:
            raise NetlistError(f"{path}: cell {entry['name']} has unknown keys {sorted(unknown)}")
        if "class" in entry and entry["class"] not in PHYSICAL_CLASSES:
            raise NetlistError(f"{path}: cell {entry['name']} has the class {entry['class']!r}, "
                               f"not one of {sorted(PHYSICAL_CLASSES)}")
        if entry["name"] in table:
            raise NetlistError(f"{path}: cell {entry['name']} is listed twice")
        table[entry["name"]] = entry
    return table


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(text, cell, source):
    """The ports of '.subckt CELL' in a netlist's text; the name matches in any case."""
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return tuple(words[2:])
    raise NetlistError(f"{source}: no '.subckt {cell}' line")


def _value(text, where):
    if not text:
        raise NetlistError(f"{where}: a parameter has no value")
    scale = {"u": 1.0, "n": 1e-3}
    suffix = text[-1].lower()
    number = text[:-1] if suffix in scale else text
    if not NUMBER.match(number):
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    return float(number) * scale.get(suffix, 1.0)


def read_schematic(path, cell=None):
    """The one subcircuit of a schematic, with its transistors; sizes in um."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such schematic") from None
    return parse_schematic(text, path, cell)


def parse_schematic(text, path, cell=None):
    first = text.splitlines()[0] if text else ""
    if not first.startswith("*"):
        raise NetlistError(f"{path}: the first line must be a title comment")
    circuit = None
    ended = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if ended:
            raise NetlistError(f"{path}: the schematic holds one subcircuit, but {line!r} follows its .ends")
        if keyword == ".subckt":
            if circuit is not None:
                raise NetlistError(f"{path}: more than one .subckt")
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            circuit = Subcircuit(words[1], words[2:], {})
        elif keyword == ".ends":
            if circuit is None:
                raise NetlistError(f"{path}: .ends before .subckt")
            ended = True
        elif keyword.startswith("x"):
            if circuit is None:
                raise NetlistError(f"{path}: device {words[0]} outside .subckt")
            if words[0] in circuit.devices:
                raise NetlistError(f"{path}: device {words[0]} appears twice")
            circuit.devices[words[0]] = _device(words, f"{path}: {words[0]}")
        else:
            raise NetlistError(f"{path}: cannot read the line {line!r}")
    if not ended:
        raise NetlistError(f"{path}: no complete .subckt ... .ends")
    if cell is not None and circuit.name != cell:
        raise NetlistError(f"{path}: holds {circuit.name}, not {cell}")
    return circuit


def _device(words, where):
    params = {}
    nets = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = _value(value, where)
        else:
            nets.append(word)
    if len(nets) != 5:
        raise NetlistError(f"{where}: expected drain, gate, source, bulk and model")
    model = nets[4]
    if model not in DEVICE_MODELS:
        raise NetlistError(f"{where}: model {model} is not one the library uses")
    if "w" not in params or "l" not in params:
        raise NetlistError(f"{where}: needs w and l")
    unknown = set(params) - {"w", "l", "m"}
    if unknown:
        raise NetlistError(f"{where}: unknown parameters {sorted(unknown)}")
    fingers = params.get("m", 1.0)
    if fingers != int(fingers) or fingers < 1:
        raise NetlistError(f"{where}: m={fingers:g} is not a whole number of fingers")
    return Device(words[0], nets[0], nets[1], nets[2], nets[3], model, params["w"], params["l"], int(fingers))
