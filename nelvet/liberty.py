"""Reader for Liberty (.lib) text: groups, simple and complex attributes, lookup tables."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from nelvet.cells import NUMBER

TOKEN = re.compile(r"""
      (?P<space>\s+)
    | (?P<continuation>\\[ \t\r]*\n)
    | (?P<block_comment>/\*.*?\*/)
    | (?P<open_comment>/\*)
    | (?P<line_comment>//[^\n]*)
    | (?P<string>"[^"\\\n]*(?:(?:\\[ \t\r]*\n|\\.)[^"\\\n]*)*")
    | (?P<open_string>")
    | (?P<punctuation>[{}():;,])
    | (?P<word>(?:[^\s{}():;,"\\/]|/(?![/*]))+)
    | (?P<stray>.)
""", re.VERBOSE | re.DOTALL)
STRING_CONTINUATION = re.compile(r"\\[ \t\r]*\n")
TIME_UNIT = re.compile(r"^(1|10|100)(ms|us|ns|ps)$")
TIME_SCALE = {"ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12}


class LibertyError(ValueError):
    pass


@dataclass(eq=False)
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    parent: Group | None = field(default=None, repr=False)
    path: str = ""
    line: int = 0
    attribute_lines: dict = field(default_factory=dict, repr=False)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def where(self, key=None):
        return f"{self.path}:{self.attribute_lines.get(key, self.line)}"

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or name in group.names)]

    def find_one(self, kind, name):
        """The single child group of this kind and name, or None when there is none."""
        found = self.find(kind, name)
        if len(found) > 1:
            raise LibertyError(f"{found[1].where()}: {kind} {name} is given more than once")
        return found[0] if found else None

    def occurrences(self, key):
        """Every occurrence of a complex attribute, as one argument list each."""
        value = self.attributes.get(key)
        if value is None:
            return []
        if isinstance(value, str):
            raise LibertyError(f"{self.where(key)}: {key} is a simple attribute")
        if value and isinstance(value[0], list):
            return value
        return [value]

    def numbers(self, key):
        if key not in self.attributes:
            raise LibertyError(f"{self.where()}: {self.kind} {self.name} has no {key}")
        return numbers(self.attributes[key], self.where(key))

    @property
    def library(self):
        group = self
        while group.parent is not None:
            group = group.parent
        return group


def numbers(value, where=""):
    """Floats of a quoted list, either one string "1, 2, 3" or several such strings."""
    if isinstance(value, str):
        value = [value]
    result = []
    for text in value:
        if isinstance(text, list):
            raise LibertyError(f"{where}: a repeated attribute is not a numeric list")
        for word in re.split(r"[,\s]+", text.strip()):
            if not word:
                continue
            if not NUMBER.match(word):
                raise LibertyError(f"{where}: {word!r} is not a number")
            result.append(float(word))
    return result


def time_unit(library):
    """The library's time_unit in seconds."""
    unit = library.attributes.get("time_unit")
    if not isinstance(unit, str):
        raise LibertyError(f"{library.where()}: library {library.name} has no time_unit")
    match = TIME_UNIT.match(unit.strip())
    if not match:
        raise LibertyError(f"{library.where('time_unit')}: cannot read the time_unit {unit!r}")
    return int(match.group(1)) * TIME_SCALE[match.group(2)]


@dataclass
class Table:
    indices: list
    values: list

    def entry(self, positions):
        """The value at one index position per axis."""
        flat = 0
        for axis, position in zip(self.indices, positions):
            flat = flat * len(axis) + position
        return self.values[flat]

    def middle(self):
        """The entry at index len // 2 of every axis."""
        return self.entry([len(axis) // 2 for axis in self.indices])


def table(group):
    """A lookup table (cell_rise, rise_transition, ...) with the indices of its template filled in."""
    template = None
    if group.name and group.name != "scalar":
        library = group.library
        for kind in ("lu_table_template", "power_lut_template"):
            template = library.find_one(kind, group.name)
            if template is not None:
                break
        if template is None:
            raise LibertyError(f"{group.where()}: {group.kind} uses the template {group.name}, "
                               f"which the library does not define")

    indices = []
    for axis in (1, 2, 3):
        key = f"index_{axis}"
        if key in group.attributes:
            indices.append(group.numbers(key))
        elif template is not None and key in template.attributes:
            indices.append(template.numbers(key))
        else:
            break
    if any(not axis for axis in indices):
        raise LibertyError(f"{group.where()}: {group.kind} has an empty index")

    if "values" not in group.attributes:
        raise LibertyError(f"{group.where()}: {group.kind} has no values")
    values = group.numbers("values")
    size = 1
    for axis in indices:
        size *= len(axis)
    if not values or len(values) != size:
        shape = " x ".join(str(len(axis)) for axis in indices) or "1"
        raise LibertyError(f"{group.where('values')}: {group.kind} holds {len(values)} values "
                           f"for a {shape} table")
    return Table(indices, values)


def _tokens(text, path):
    tokens = []
    line = 1
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        token = match.group()
        if kind == "continuation":
            line += 1
        elif kind == "space" or kind == "block_comment":
            line += token.count("\n")
        elif kind == "string":
            tokens.append(("value", STRING_CONTINUATION.sub("", token[1:-1]).replace('\\"', '"'), line))
            line += token.count("\n")
        elif kind == "word":
            tokens.append(("value", token, line))
        elif kind == "punctuation":
            tokens.append((token, token, line))
        elif kind == "open_comment":
            raise LibertyError(f"{path}:{line}: comment is never closed")
        elif kind == "open_string":
            raise LibertyError(f"{path}:{line}: string is never closed")
        elif kind == "stray":
            raise LibertyError(f"{path}:{line}: cannot read {token!r}")
    return tokens


class _Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = _tokens(text, path)
        self.position = 0

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def fail(self, token, message):
        line = token[2] if token else (self.tokens[-1][2] if self.tokens else 1)
        raise LibertyError(f"{self.path}:{line}: {message}")

    def arguments(self, key):
        arguments = []
        token = self.take()
        if token and token[0] == ")":
            return arguments
        while True:
            if token is None:
                self.fail(token, f"the ( after {key} is never closed")
            if token[0] != "value":
                self.fail(token, f"expected a value in the arguments of {key}, found {token[1]!r}")
            arguments.append(token[1])
            token = self.take()
            if token and token[0] == ")":
                return arguments
            if token is None:
                self.fail(token, f"the ( after {key} is never closed")
            if token[0] != ",":
                self.fail(token, f"expected ',' or ')' in the arguments of {key}, found {token[1]!r}")
            token = self.take()

    def end_of_statement(self, key, line):
        token = self.take()
        if token is None or token[0] != ";":
            raise LibertyError(f"{self.path}:{line}: missing ';' after {key}")

    def body(self, group):
        while True:
            token = self.take()
            if token is None:
                if group.parent is None and group.kind == "":
                    return
                raise LibertyError(f"{self.path}:{group.line}: {group.kind} {group.name} is never closed")
            if token[0] == "}":
                if group.parent is None and group.kind == "":
                    self.fail(token, "'}' closes no group")
                return
            if token[0] != "value":
                self.fail(token, f"unexpected {token[1]!r}")
            key, line = token[1], token[2]
            token = self.take()
            if token and token[0] == ":":
                value = self.take()
                if value is None or value[0] != "value":
                    self.fail(value, f"{key} has no value")
                self.outside(group, key, line)
                self.end_of_statement(key, value[2])
                self.simple(group, key, value[1], line)
            elif token and token[0] == "(":
                arguments = self.arguments(key)
                token = self.peek()
                if token and token[0] == "{":
                    self.take()
                    child = Group(key, arguments, parent=group, path=self.path, line=line)
                    self.body(child)
                    group.groups.append(child)
                else:
                    self.outside(group, key, line)
                    self.end_of_statement(key, line)
                    self.complex(group, key, arguments, line)
            else:
                self.fail(token or ("", "", line), f"expected ':' or '(' after {key}")

    def outside(self, group, key, line):
        if group.kind == "":
            raise LibertyError(f"{self.path}:{line}: attribute {key} outside a group")

    def simple(self, group, key, value, line):
        if key in group.attributes:
            raise LibertyError(f"{self.path}:{line}: {key} is given twice in {group.kind} {group.name}")
        group.attributes[key] = value
        group.attribute_lines[key] = line

    def complex(self, group, key, arguments, line):
        # A repeated complex attribute (voltage_map, define) turns into a list of argument lists.
        earlier = group.attributes.get(key)
        if earlier is None:
            group.attributes[key] = arguments
            group.attribute_lines[key] = line
        elif isinstance(earlier, str):
            raise LibertyError(f"{self.path}:{line}: {key} is both a simple and a complex attribute")
        elif earlier and isinstance(earlier[0], list):
            earlier.append(arguments)
        else:
            group.attributes[key] = [earlier, arguments]


def parse_liberty(text, path="<text>"):
    """The library group of Liberty text."""
    parser = _Parser(text, str(path))
    top = Group("", [], path=str(path), line=1)
    parser.body(top)
    if not top.groups:
        raise LibertyError(f"{path}:1: no library group")
    if len(top.groups) > 1:
        raise LibertyError(f"{top.groups[1].where()}: more than one group at the top level")
    library = top.groups[0]
    library.parent = None
    return library


def read_liberty(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}:1: cannot read the file ({error.strerror})") from None
    return parse_liberty(text, path)
