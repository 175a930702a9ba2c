"""Logic of a cell from its cells.toml entry: the stable states, and the arcs with their side states."""

from __future__ import annotations

import re
from collections import deque
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|^()]))")


class LogicError(ValueError):
    pass


# Boolean expressions, as cells.toml writes them: ! & ^ | from the tightest

def parse_function(text: str, inputs: tuple[str, ...]):
    """A callable of {pin: 0 or 1} for a function such as "!(A & B) | C"."""
    tokens = []
    position = 0
    while position < len(text.rstrip()):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read the function {text!r} at {text[position:]!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    if not tokens:
        raise LogicError("the function is empty")
    tokens.append(None)
    at = 0

    def peek():
        return tokens[at]

    def take(expected=None):
        nonlocal at
        token = tokens[at]
        if expected is not None and token != expected:
            raise LogicError(f"the function {text!r} needs {expected!r} where it has {token!r}")
        at += 1
        return token

    def either():
        terms = [exclusive()]
        while peek() == "|":
            take()
            terms.append(exclusive())
        return terms[0] if len(terms) == 1 else (lambda levels: int(any(term(levels) for term in terms)))

    def exclusive():
        terms = [both()]
        while peek() == "^":
            take()
            terms.append(both())
        return terms[0] if len(terms) == 1 else (lambda levels: sum(term(levels) for term in terms) % 2)

    def both():
        terms = [single()]
        while peek() == "&":
            take()
            terms.append(single())
        return terms[0] if len(terms) == 1 else (lambda levels: int(all(term(levels) for term in terms)))

    def single():
        token = take()
        if token == "!":
            inner = single()
            return lambda levels: 1 - inner(levels)
        if token == "(":
            inner = either()
            take(")")
            return inner
        if token in inputs:
            return lambda levels: levels[token]
        raise LogicError(f"the function {text!r} names {token!r}, which is not an input of {', '.join(inputs)}")

    function = either()
    if peek() is not None:
        raise LogicError(f"the function {text!r} has {peek()!r} left over")
    return function


# Cells

@dataclass(frozen=True)
class State:
    """Input levels and the output level that they hold."""

    vector: tuple[int, ...]
    output: int


@dataclass(frozen=True)
class Change:
    """One input moves from a stable state and the output switches. path leads to before."""

    before: State
    pin: str
    index: int
    after: State
    path: tuple[tuple[int, ...], ...]

    @property
    def input_rises(self) -> bool:
        return self.after.vector[self.index] == 1

    @property
    def output_rises(self) -> bool:
        return self.after.output == 1


@dataclass(frozen=True)
class Arc:
    """An input pin's effect on the output under one assignment of the other inputs."""

    related: str
    sense: str
    side: tuple[tuple[str, int], ...]
    changes: tuple  # (output edge, Change), one for each output edge this side allows

    @property
    def when(self) -> str:
        return " & ".join(pin if level else f"!{pin}" for pin, level in self.side)


class Logic:
    def __init__(self, entry: dict):
        self.name = entry["name"]
        self.inputs = tuple(entry["inputs"])
        outputs = entry.get("outputs", [])
        if len(outputs) != 1:
            raise LogicError(f"{self.name}: the characteriser takes cells with one output, not {outputs}")
        self.output = outputs[0]
        self.threshold = entry.get("threshold")
        self.weights = dict(entry.get("weights", {}))
        self.text = entry.get("function", "")
        if self.threshold is not None:
            if self.text:
                raise LogicError(f"{self.name}: give a threshold and weights or a function, not both")
            if not isinstance(self.threshold, int) or isinstance(self.threshold, bool) or self.threshold < 1:
                raise LogicError(f"{self.name}: the threshold must be a whole number of 1 or more")
            unknown = set(self.weights) - set(self.inputs)
            if unknown:
                raise LogicError(f"{self.name}: weights name {sorted(unknown)}, which are not inputs")
            for pin, weight in self.weights.items():
                if not isinstance(weight, int) or isinstance(weight, bool) or weight < 1:
                    raise LogicError(f"{self.name}: the weight of {pin} must be a whole number of 1 or more")
            self._function = None
        else:
            if not self.inputs:
                raise LogicError(f"{self.name}: a logic cell needs inputs")
            self._function = parse_function(self.text, self.inputs)

    @property
    def holds(self) -> bool:
        return self._function is None

    def levels(self, vector) -> dict[str, int]:
        return dict(zip(self.inputs, vector))

    def next_output(self, vector, output: int | None) -> int | None:
        """The output that the inputs give, from the output before; None where it is not known."""
        if not self.holds:
            return self._function(self.levels(vector))
        weight = sum(self.weights.get(pin, 1) * level for pin, level in self.levels(vector).items())
        if weight >= self.threshold:
            return 1
        if not any(vector):
            return 0
        return output

    def unique(self, vector) -> bool:
        return self.next_output(vector, 0) == self.next_output(vector, 1)

    def states(self) -> dict[State, tuple[tuple[int, ...], ...]]:
        """Every stable state reached from power-up by moving one input at a time, with the shortest path of
        input vectors to it. A path starts at a vector whose output does not depend on the past."""
        starts = [vector for vector in _vectors(len(self.inputs)) if self.unique(vector)]
        if not starts:
            raise LogicError(f"{self.name}: no input vector sets the output whatever came before")
        paths: dict[State, tuple] = {}
        queue = deque()
        for vector in starts:
            state = State(vector, self.next_output(vector, 0))
            if state not in paths:
                paths[state] = (vector,)
                queue.append(state)
        while queue:
            state = queue.popleft()
            for index in range(len(self.inputs)):
                vector = _flip(state.vector, index)
                after = State(vector, self.next_output(vector, state.output))
                if after not in paths:
                    paths[after] = paths[state] + (vector,)
                    queue.append(after)
        return paths

    def changes(self) -> list[Change]:
        found = []
        for state, path in self.states().items():
            for index, pin in enumerate(self.inputs):
                vector = _flip(state.vector, index)
                output = self.next_output(vector, state.output)
                if output != state.output:
                    found.append(Change(state, pin, index, State(vector, output), path))
        return found

    def arcs(self) -> list[Arc]:
        """One arc for each input pin, sense and assignment of the other inputs."""
        grouped: dict[tuple, dict[str, Change]] = {}
        for change in self.changes():
            sense = "positive_unate" if change.input_rises == change.output_rises else "negative_unate"
            side = tuple((pin, level) for pin, level in zip(self.inputs, change.before.vector) if pin != change.pin)
            edge = "rise" if change.output_rises else "fall"
            entry = grouped.setdefault((change.pin, sense, side), {})
            if edge in entry:
                raise LogicError(f"{self.name}: two states make {self.output} {edge} as {change.pin} moves")
            entry[edge] = change
        arcs = []
        for (pin, sense, side), edges in grouped.items():
            arcs.append(Arc(pin, sense, side, tuple(sorted(edges.items()))))
        senses = {}
        for arc in arcs:
            senses.setdefault(arc.related, set()).add(arc.sense)
        mixed = [pin for pin, found in senses.items() if len(found) > 1]
        if mixed:
            raise LogicError(f"{self.name}: {', '.join(mixed)} are not unate")
        return sorted(arcs, key=lambda arc: (self.inputs.index(arc.related), arc.side))

    def leakage_states(self) -> list[State]:
        return sorted(self.states(), key=lambda state: (state.vector, state.output))

    def state_when(self, state: State) -> str:
        terms = [pin if level else f"!{pin}" for pin, level in zip(self.inputs, state.vector)]
        if self.holds and not self.unique(state.vector):
            terms.append(self.output if state.output else f"!{self.output}")
        return " & ".join(terms)


def _vectors(count: int):
    for number in range(2 ** count):
        yield tuple((number >> (count - 1 - bit)) & 1 for bit in range(count))


def _flip(vector, index: int) -> tuple[int, ...]:
    return tuple(level ^ 1 if at == index else level for at, level in enumerate(vector))
