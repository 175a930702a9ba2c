"""Reader for a flat structural Verilog netlist of one module, as written in block/ or by OpenROAD."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from nelvet.cells import NetlistError

CONSTANTS = ("1'b0", "1'b1")
DIRECTIONS = ("input", "output")
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "reg", "tri", "supply0", "supply1",
            "parameter", "localparam", "always", "initial", "begin", "end", "integer", "function", "task", "generate",
            "specify", "defparam"}
PLAIN = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<constant>1'[bB][01](?![\w']))
  | (?P<symbol>[(),;.=])
""", re.S | re.X)


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    pins: dict[str, str | None]  # pin -> net, a constant from CONSTANTS, or None when left open
    line: int


@dataclass
class Netlist:
    path: str
    module: str
    ports: dict[str, str]  # port -> direction, in the order of the module header
    port_nets: dict[str, str]  # port -> its net once every assign is merged
    instances: dict[str, Instance]


def identifier(text: str) -> str:
    """An escaped identifier that would also be a plain one is the same name; others keep their backslash."""
    if text.startswith("\\") and PLAIN.fullmatch(text[1:]):
        return text[1:]
    return text


def tokens(text: str, path: str) -> list[Token]:
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            word = text[position:].split(None, 1)[0]
            raise NetlistError(f"{path}:{line}: cannot read {word!r}")
        if match.lastgroup not in ("space", "comment"):
            found.append(Token(match.lastgroup, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return found


class _Reader:
    def __init__(self, text: str, path: str):
        self.path = path
        self.tokens = tokens(text, path)
        self.at = 0

    def error(self, message: str, token: Token | None = None) -> NetlistError:
        token = token or self.peek()
        if token is None:
            return NetlistError(f"{self.path}: {message} at the end of the file")
        return NetlistError(f"{self.path}:{token.line}: {message}")

    def peek(self) -> Token | None:
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def take(self, expected: str | None = None) -> Token:
        token = self.peek()
        if token is None or (expected is not None and token.text != expected):
            found = "nothing" if token is None else repr(token.text)
            raise self.error(f"expected {expected!r}, found {found}" if expected else "the netlist ends early")
        self.at += 1
        return token

    def taken(self, text: str) -> bool:
        token = self.peek()
        if token is not None and token.text == text:
            self.at += 1
            return True
        return False

    def name(self, what: str) -> str:
        token = self.peek()
        if token is None or token.kind not in ("name", "escaped") or token.text in KEYWORDS:
            found = "nothing" if token is None else repr(token.text)
            raise self.error(f"expected {what}, found {found}")
        self.at += 1
        return identifier(token.text)

    def net(self) -> str:
        token = self.peek()
        if token is not None and token.kind == "constant":
            self.at += 1
            return token.text.lower()
        return self.name("a net or 1'b0 or 1'b1")

    def names(self, what: str) -> list[str]:
        found = [self.name(what)]
        while self.taken(","):
            found.append(self.name(what))
        self.take(";")
        return found


def read_netlist(path: str | Path) -> Netlist:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the netlist {path}: {error.strerror or error}") from None
    return parse_netlist(text, str(path))


def parse_netlist(text: str, path: str) -> Netlist:
    reader = _Reader(text, path)
    reader.take("module")
    module = reader.name("the module name")

    # Header, either a list of names or ANSI declarations
    listed: list[str] = []
    ports: dict[str, str] = {}
    reader.take("(")
    if not reader.taken(")"):
        direction = None
        while True:
            token = reader.peek()
            if token is not None and token.text in DIRECTIONS:
                direction = reader.take().text
                reader.taken("wire")
            port = reader.name("a port name")
            if port in listed:
                raise reader.error(f"port {port} is listed twice", token)
            listed.append(port)
            if direction:
                ports[port] = direction
            if reader.taken(")"):
                break
            reader.take(",")
    reader.take(";")

    # Body
    instances: dict[str, Instance] = {}
    aliases: list[tuple[str, str, int]] = []
    while True:
        token = reader.peek()
        if token is None:
            raise reader.error("no endmodule")
        if token.text == "endmodule":
            reader.take()
            break
        if token.text in DIRECTIONS:
            reader.take()
            reader.taken("wire")
            for port in reader.names("a port name"):
                if port not in listed:
                    raise reader.error(f"{port} is declared as an {token.text} but is not in the port list", token)
                if port in ports:
                    raise reader.error(f"port {port} is declared twice", token)
                ports[port] = token.text
        elif token.text == "wire":
            reader.take()
            reader.names("a wire name")
        elif token.text == "assign":
            reader.take()
            left = reader.name("a net name")
            reader.take("=")
            right = reader.net()
            reader.take(";")
            aliases.append((left, right, token.line))
        elif token.kind in ("name", "escaped") and token.text not in KEYWORDS:
            instance = _instance(reader)
            if instance.name in instances:
                raise reader.error(f"instance {instance.name} appears twice", token)
            instances[instance.name] = instance
        else:
            raise reader.error(f"cannot read {token.text!r} here")
    extra = reader.peek()
    if extra is not None:
        raise reader.error(f"{extra.text!r} follows endmodule; the netlist holds one module", extra)
    undeclared = [port for port in listed if port not in ports]
    if undeclared:
        raise NetlistError(f"{path}: the ports {', '.join(undeclared)} have no direction")
    return _merged(Netlist(path, module, {port: ports[port] for port in listed}, {}, instances), aliases)


def _instance(reader: _Reader) -> Instance:
    line = reader.peek().line
    cell = reader.name("a cell name")
    name = reader.name("an instance name")
    pins: dict[str, str | None] = {}
    reader.take("(")
    if not reader.taken(")"):
        while True:
            if not reader.taken("."):
                raise reader.error(f"{name}: connections must be by name (.PIN(net))")
            pin = reader.name("a pin name")
            if pin in pins:
                raise reader.error(f"{name}: pin {pin} is connected twice")
            reader.take("(")
            pins[pin] = None if reader.taken(")") else reader.net()
            if pins[pin] is not None:
                reader.take(")")
            if reader.taken(")"):
                break
            reader.take(",")
    reader.take(";")
    return Instance(cell, name, pins, line)


def _merged(netlist: Netlist, aliases: list[tuple[str, str, int]]) -> Netlist:
    """The netlist with the two sides of every assign as one net, named after a constant, a port or the
    first name in sort order, in that preference."""
    parent: dict[str, str] = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right, line in aliases:
        if left in CONSTANTS:
            raise NetlistError(f"{netlist.path}:{line}: cannot assign to a constant")
        parent.setdefault(left, left)
        parent.setdefault(right, right)
        parent[root(left)] = root(right)
    groups: dict[str, list[str]] = {}
    for net in parent:
        groups.setdefault(root(net), []).append(net)
    order = {port: index for index, port in enumerate(netlist.ports)}
    name: dict[str, str] = {}
    for members in groups.values():
        constants = sorted(set(members) & set(CONSTANTS))
        if len(constants) > 1:
            raise NetlistError(f"{netlist.path}: assign statements join 1'b0 and 1'b1")
        chosen = min(members, key=lambda net: (net not in constants, order.get(net, len(order)), net))
        name.update((net, chosen) for net in members)

    def renamed(net):
        return None if net is None else name.get(net, net)

    instances = {key: Instance(instance.cell, instance.name, {pin: renamed(net) for pin, net in instance.pins.items()},
                               instance.line) for key, instance in netlist.instances.items()}
    return Netlist(netlist.path, netlist.module, netlist.ports, {port: renamed(port) for port in netlist.ports},
                   instances)
