"""Four-phase handshake of the block netlist in Icarus, against the written netlist evaluated in Python."""

from __future__ import annotations

import argparse
import ast
import itertools
import math
import re
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from benches import block_netlist
from benches.runs import CELL_TABLE, BenchError
from char.logic import Logic, LogicError
from nelvet.config import ROOT
from nelvet.netlist import CONSTANTS, Netlist

VERILOG = ROOT / "verilog"
FUNCTION = ROOT / "block" / "function.toml"
ACK_IN = "ack_in"
ACK_OUT = "ack_out"
RAILS = ("_t", "_f")
BENCH = "nelvet_handshake_bench"

# A wait step is half again the slowest specify delay of the models in use, so every cell switches
# within one step with room to spare.
STEP_SHARE = 1.5
SPECIFY = re.compile(r"\bspecify\b(.*?)\bendspecify\b", re.S)
PATH_DELAY = re.compile(r"\(\s*\w+\s*[*=]>\s*\w+\s*\)\s*=\s*\(([^)]*)\)\s*;")
PHASE_LINE = re.compile(r"^phase (\d+) (\d+) ([01xz](?: [01xz])*)$")
TIMEOUT_LINE = re.compile(r"^timeout (\d+) (\d+) ([01xz])$")
FINISH_LINE = re.compile(r"^.+: \$finish called at \d+ \(\d+\w+\)$")


@dataclass(frozen=True)
class Phase:
    label: str
    levels: tuple[tuple[str, int], ...]


@dataclass
class PhaseResult:
    phase: Phase
    expected: dict[str, int]
    found: dict[str, str] | None
    line: str

    @property
    def agrees(self) -> bool:
        return self.found is not None and self.found == {port: str(level) for port, level in self.expected.items()}


@dataclass
class Result:
    differences: list[str]
    phases: list[PhaseResult]

    @property
    def passed(self) -> bool:
        return not self.differences and bool(self.phases) and all(phase.agrees for phase in self.phases)


# Plan

def rail_pairs(netlist: Netlist) -> list[str]:
    """The stems of the dual-rail inputs (d0 for d0_t and d0_f); every input but ack_in is one rail."""
    inputs = [port for port, direction in netlist.ports.items() if direction == "input"]
    if ACK_IN not in inputs or netlist.ports.get(ACK_OUT) != "output":
        raise BenchError(f"{netlist.path}: the handshake needs an input {ACK_IN} and an output {ACK_OUT}")
    stems = sorted({port[:-2] for port in inputs if port.endswith(RAILS)})
    rails = {stem + rail for stem in stems for rail in RAILS}
    unpaired = sorted((set(inputs) - {ACK_IN}) ^ rails)
    if unpaired or not stems:
        raise BenchError(f"{netlist.path}: the inputs {', '.join(unpaired) or 'besides ack_in'} are not pairs of "
                         "X_t and X_f rails")
    return stems


def data_values(stems: list[str]) -> list[dict[str, int]]:
    """Every combination of one rail per pair, as the value of each pair."""
    return [dict(zip(stems, bits)) for bits in itertools.product((0, 1), repeat=len(stems))]


def rail_levels(value: dict[str, int]) -> dict[str, int]:
    levels = {}
    for stem, bit in value.items():
        levels.update({f"{stem}_t": bit, f"{stem}_f": 1 - bit})
    return levels


def null(stems: list[str]) -> dict[str, int]:
    return dict.fromkeys((stem + rail for stem in stems for rail in RAILS), 0)


def value_name(value: dict[str, int]) -> str:
    return " ".join(f"{stem}={bit}" for stem, bit in value.items())


def plan(stems: list[str]) -> list[Phase]:
    """The register has no reset, so it is cleared with NULL at its inputs and ack_in high, as a next
    stage that holds DATA would leave it. Every DATA value then goes round the four phases: DATA in
    until ack_out falls, ack_in high, NULL in until ack_out rises, ack_in low. Orderings follow for
    the register's hold and the completion:

    - With every true rail and then every false rail: NULL arrives before ack_in rises, so the outputs
      must hold DATA until it does, and DATA arrives before ack_in falls, so they must hold NULL.
    - For each pair in turn: DATA and then NULL arrive on every other pair first, so ack_out must wait
      for the last pair each time.
    """
    levels = {**null(stems), ACK_IN: 0}
    phases = []

    def apply(label, changes):
        levels.update(changes)
        phases.append(Phase(label, tuple(levels.items())))

    def cycle(value):
        apply(f"data {value_name(value)}", rail_levels(value))
        apply("taken", {ACK_IN: 1})
        apply("null", null(stems))
        apply("request", {ACK_IN: 0})

    values = data_values(stems)
    first, last = values[0], values[-1]
    apply("clear", {**null(stems), ACK_IN: 1})
    apply("request", {ACK_IN: 0})
    for value in values:
        cycle(value)

    # Hold
    for value, other in ((last, first), (first, last)):
        apply(f"data {value_name(value)}", rail_levels(value))
        apply("null before taken", null(stems))
        apply("taken", {ACK_IN: 1})
        apply(f"data {value_name(other)} before request", rail_levels(other))
        apply("request", {ACK_IN: 0})
        apply("taken", {ACK_IN: 1})
        apply("null", null(stems))
        apply("request", {ACK_IN: 0})

    # Completion waits for every pair
    for late in stems:
        early = [stem for stem in stems if stem != late]
        value = {stem: last[stem] if index % 2 else first[stem] for index, stem in enumerate(stems)}
        apply(f"data {value_name({stem: value[stem] for stem in early})}",
              rail_levels({stem: value[stem] for stem in early}))
        apply(f"data {late}={value[late]}", rail_levels({late: value[late]}))
        apply("taken", {ACK_IN: 1})
        apply(f"null {' '.join(early)}", null(early))
        apply(f"null {late}", null([late]))
        apply("request", {ACK_IN: 0})
    return phases


# Reference: the written netlist as a network of gates

def next_level(logic: Logic, vector: tuple[int | None, ...], output: int | None) -> int | None:
    """The cell's next output, or None when it depends on an unknown input or an unknown held state."""
    unknown = [index for index, level in enumerate(vector) if level is None]
    found = set()
    for fill in itertools.product((0, 1), repeat=len(unknown)):
        levels = list(vector)
        for index, level in zip(unknown, fill):
            levels[index] = level
        for before in (0, 1) if output is None else (output,):
            found.add(logic.next_output(tuple(levels), before))
    return found.pop() if len(found) == 1 else None


class Network:
    """Every net starts unknown, as the models' regs do. In one NCL phase each gate output moves at most
    once, so a network that settles needs at most one round of changes per cell and one more to see
    nothing change."""

    def __init__(self, netlist: Netlist, table: dict, limit: int | None = None):
        found = block_netlist.problems(netlist, table)
        if found:
            raise BenchError("cannot evaluate the netlist: " + "; ".join(found))
        self.netlist = netlist
        try:
            self.cells = [(instance, Logic(table[instance.cell]))
                          for instance in block_netlist.logic_instances(netlist, table).values()]
        except LogicError as error:
            raise BenchError(f"{netlist.path}: {error}") from error
        self.levels: dict[str, int | None] = {constant: int(constant[-1]) for constant in CONSTANTS}
        self.limit = len(self.cells) + 1 if limit is None else limit

    def settle(self, inputs: dict[str, int]) -> dict[str, int | None]:
        for port, level in inputs.items():
            self.levels[self.netlist.port_nets[port]] = level
        for _ in range(self.limit):
            changed = {}
            for instance, logic in self.cells:
                net = instance.pins.get(logic.output)
                if net is None:
                    continue
                vector = tuple(self.levels.get(instance.pins[pin]) for pin in logic.inputs)
                level = next_level(logic, vector, self.levels.get(net))
                if level != self.levels.get(net):
                    changed[net] = level
            if not changed:
                return {port: self.levels.get(net) for port, net in self.netlist.port_nets.items()
                        if self.netlist.ports[port] == "output"}
            self.levels.update(changed)
        raise BenchError(f"{self.netlist.path}: the gates reach no fixed point within {self.limit} rounds")


def expectations(netlist: Netlist, table: dict, phases: list[Phase]) -> list[dict[str, int]]:
    network = Network(netlist, table)
    found = []
    for index, phase in enumerate(phases):
        outputs = network.settle(dict(phase.levels))
        unknown = [port for port, level in outputs.items() if level is None]
        if unknown:
            raise BenchError(f"{netlist.path}: {', '.join(unknown)} unknown after phase {index} ({phase.label})")
        found.append(outputs)
    return found


# The block's function and the stage's handshake

OPERATORS = (ast.Expression, ast.BoolOp, ast.And, ast.Or, ast.UnaryOp, ast.Not, ast.BinOp, ast.BitXor,
             ast.Name, ast.Load, ast.Constant)


def read_function(path: Path, stems: list[str], outputs: list[str]) -> dict[str, object]:
    """Each output pair's expression, compiled, from a function file such as block/function.toml."""
    pairs = sorted({port[:-2] for port in outputs if port.endswith(RAILS)})
    partner = {"_t": "_f", "_f": "_t"}
    unpaired = sorted(port for port in outputs if port.endswith(RAILS) and port[:-2] + partner[port[-2:]] not in outputs)
    if unpaired:
        raise BenchError(f"the netlist's outputs {', '.join(unpaired)} have no partner rail")
    try:
        text = Path(path).read_text()
        table = tomllib.loads(text)["outputs"]
    except OSError as error:
        raise BenchError(f"cannot read the block function {path}: {error.strerror or error}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: no [outputs] table of expressions ({error})") from None

    if sorted(table) != pairs:
        raise BenchError(f"{path}: gives {', '.join(sorted(table)) or 'nothing'}, the netlist's output pairs are "
                         f"{', '.join(pairs) or 'none'}")
    compiled = {}
    for stem, expression in table.items():
        try:
            tree = ast.parse(str(expression), mode="eval")
        except SyntaxError as error:
            raise BenchError(f"{path}: {stem} = {expression!r} is not an expression ({error.msg})") from None
        for node in ast.walk(tree):
            if not isinstance(node, OPERATORS) or (isinstance(node, ast.Name) and node.id not in stems) or \
                    (isinstance(node, ast.Constant) and node.value not in (0, 1)):
                raise BenchError(f"{path}: {stem} = {expression!r} uses {ast.unparse(node)!r}, which is not an "
                                 "input pair, 0, 1 or one of not, and, or and ^")
        compiled[stem] = compile(tree, str(path), "eval")
    return compiled


def pair_value(levels: dict, stem: str) -> int | str | None:
    """1 or 0 for DATA, None for NULL, 'both' for an illegal pair."""
    true, false = levels[f"{stem}_t"], levels[f"{stem}_f"]
    if true and false:
        return "both"
    return 1 if true else 0 if false else None


def contract(phases: list[Phase], outputs_after: list[dict[str, int]], function: dict[str, object]) -> list[str]:
    """What the stage must do whatever its netlist: every output pair that holds DATA gives the function of
    the input pairs' latest DATA values; an output pair goes to DATA only while ack_in asks for DATA (low)
    and to NULL only while it asks for NULL (high); ack_out falls once every output pair holds DATA and
    rises once every one is NULL, and at no other time."""
    problems = []
    latest: dict[str, int] = {}
    before: dict[str, object] = {}
    acknowledge = None
    for index, (phase, outputs) in enumerate(zip(phases, outputs_after)):
        levels = dict(phase.levels)
        where = f"phase {index} ({phase.label})"
        for stem in {port[:-2] for port in levels if port.endswith(RAILS)}:
            value = pair_value(levels, stem)
            if value in (0, 1):
                latest[stem] = value
        values = {stem: pair_value(outputs, stem) for stem in function}
        for stem, value in values.items():
            if value == "both":
                problems.append(f"{where}: {stem}_t and {stem}_f are both high")
                continue
            if value is not None:
                try:
                    want = int(bool(eval(function[stem], {"__builtins__": {}}, dict(latest))))
                except NameError as error:
                    raise BenchError(f"{where}: {stem} holds DATA before its inputs have had any ({error})") from None
                if value != want:
                    problems.append(f"{where}: {stem} holds {value}, the block's function gives {want}")
            if stem in before and before[stem] != value:
                moved_to_data = value is not None
                if moved_to_data and levels[ACK_IN] != 0:
                    problems.append(f"{where}: {stem} took DATA while {ACK_IN} asked for NULL")
                if not moved_to_data and levels[ACK_IN] != 1:
                    problems.append(f"{where}: {stem} went NULL while {ACK_IN} asked for DATA")
        before = values
        ack = outputs[ACK_OUT]
        if all(value in (0, 1) for value in values.values()):
            want_ack = 0
        elif all(value is None for value in values.values()):
            want_ack = 1
        else:
            want_ack = acknowledge
        if want_ack is not None and ack != want_ack:
            problems.append(f"{where}: {ACK_OUT} is {ack} with the outputs {_bits(outputs, sorted(outputs))}")
        acknowledge = ack
    return problems


# Icarus

def step_ns(models: list[Path]) -> int:
    """Half again the slowest specify delay in the model files, in whole ns."""
    slowest = 0.0
    for path in models:
        try:
            blocks = SPECIFY.findall(Path(path).read_text())
        except OSError as error:
            raise BenchError(f"cannot read the model {path}: {error.strerror or error}") from None
        lines = [line.strip() for block in blocks for line in block.splitlines() if line.strip()]
        if not lines:
            raise BenchError(f"{path}: no specify delays")
        for line in lines:
            match = PATH_DELAY.fullmatch(line)
            if not match:
                raise BenchError(f"{path}: cannot read the specify line {line!r}")
            for word in match.group(1).split(","):
                try:
                    delay = float(word)
                except ValueError:
                    raise BenchError(f"{path}: cannot read the delay {word.strip()!r}") from None
                if not 0 <= delay < math.inf:
                    raise BenchError(f"{path}: the delay {word.strip()} is no delay")
                slowest = max(slowest, delay)
    if slowest == 0:
        raise BenchError("the models' delays are all zero")
    return math.ceil(STEP_SHARE * slowest)


def model_files(netlist: Netlist, table: dict, models: Path) -> tuple[list[Path], str]:
    """The model of every logic cell in use, and empty modules for the physical-only ones."""
    cells = sorted({instance.cell for instance in netlist.instances.values()})
    unknown = [cell for cell in cells if cell not in table]
    if unknown:
        raise BenchError(f"{netlist.path}: {', '.join(unknown)} not in the cell table")
    stubs = [f"module {cell}; endmodule\n" for cell in cells if block_netlist.physical_only(table[cell])]
    files = [Path(models) / f"{cell}.v" for cell in cells if not block_netlist.physical_only(table[cell])]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError(f"no model {', '.join(missing)}")
    return files, "".join(stubs)


def verilog_name(port: str) -> str:
    return f"{port} " if port.startswith("\\") else port


def testbench(module: str, inputs: list[str], outputs: list[str], phases: list[Phase], expected: list[dict],
              step: int, bound: int) -> str:
    watched = [verilog_name(port) for port in outputs]
    connections = ", ".join(f".{verilog_name(port)}({verilog_name(port)})" for port in inputs + outputs)
    lines = [
        "`timescale 1ns / 1ps",
        f"module {BENCH};",
        f"    reg {', '.join(verilog_name(port) for port in inputs)};",
        f"    wire {', '.join(watched)};",
        "    integer steps;",
        "",
        f"    {verilog_name(module)} dut ({connections});",
        "",
        "    task phase(input integer number, input want);",
        "        begin",
        "            steps = 0;",
        f"            while (ack_out !== want && steps < {bound}) begin",
        f"                #{step} steps = steps + 1;",
        "            end",
        "            if (ack_out !== want) begin",
        '                $display("timeout %0d %0d %b", number, steps, ack_out);',
        "                $finish;",
        "            end",
        f"            repeat ({bound}) #{step};",
        f'            $display("phase %0d %0d{" %b" * len(watched)}", number, steps, {", ".join(watched)});',
        "        end",
        "    endtask",
        "",
        "    initial begin",
    ]
    for number, (phase, outputs_after) in enumerate(zip(phases, expected)):
        levels = dict(phase.levels)
        bits = "".join(str(levels[port]) for port in inputs)
        lines += [f"        // {phase.label}",
                  f"        {{{', '.join(verilog_name(port) for port in inputs)}}} = {len(inputs)}'b{bits};",
                  f"        phase({number}, 1'b{outputs_after[ACK_OUT]});"]
    lines += ['        $display("done");', "        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def run_icarus(sources: list[Path], folder: Path) -> str:
    compiled = folder / "handshake.vvp"
    # Without -gspecify Icarus drops the models' specify delays and every cell switches at once
    for command in (["iverilog", "-g2005", "-gspecify", "-o", str(compiled), *map(str, sources)],
                    ["vvp", "-n", str(compiled)]):
        try:
            done = subprocess.run(command, capture_output=True, text=True)
        except OSError as error:
            raise BenchError(f"{command[0]} could not run: {error}") from error
        if done.returncode != 0:
            raise BenchError(f"{command[0]} failed: {(done.stderr or done.stdout).strip()}")
        # Icarus warns and carries on for a port width or a dangling connection, which the bench must not
        if command[0] == "iverilog" and done.stderr.strip():
            raise BenchError(f"iverilog warned: {done.stderr.strip()}")
    return done.stdout


def simulate(netlist: Netlist, written: Netlist, table: dict, phases: list[Phase], expected: list[dict],
             folder: Path, models: Path = VERILOG, bound: int | None = None) -> list[PhaseResult]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files, stubs = model_files(netlist, table, models)
    step = step_ns(files)
    bound = len(block_netlist.logic_instances(netlist, table)) if bound is None else bound
    if bound < 1:
        raise BenchError(f"a bound of {bound} steps leaves no time for the acknowledge")
    inputs = [port for port, direction in written.ports.items() if direction == "input"]
    outputs = [port for port, direction in written.ports.items() if direction == "output"]
    outputs = [port for port in outputs if port != ACK_OUT] + [ACK_OUT]
    bench = folder / "handshake_bench.v"
    bench.write_text(testbench(netlist.module, inputs, outputs, phases, expected, step, bound))
    stub_file = folder / "physical_cells.v"
    stub_file.write_text(stubs)
    text = run_icarus([bench, *files, stub_file, Path(netlist.path)], folder)
    return read_run(text, phases, expected, outputs, bound)


def read_run(text: str, phases: list[Phase], expected: list[dict], outputs: list[str],
             bound: int) -> list[PhaseResult]:
    found: dict[int, tuple[int, list[str]]] = {}
    stopped = None
    finished = False
    for line in text.splitlines():
        line = line.strip()
        phase, timeout = PHASE_LINE.match(line), TIMEOUT_LINE.match(line)
        if phase and len(phase.group(3).split()) == len(outputs):
            found[int(phase.group(1))] = (int(phase.group(2)), phase.group(3).split())
        elif timeout:
            stopped = (int(timeout.group(1)), timeout.group(3))
        elif line == "done":
            finished = True
        elif not FINISH_LINE.match(line):
            raise BenchError(f"cannot read the simulator's line {line!r}")

    results = []
    previous = None
    for index, (phase, want) in enumerate(zip(phases, expected)):
        label = f"{index:2d} {phase.label}"
        edge = "rise" if want[ACK_OUT] else "fall"
        if index in found:
            steps, levels = found[index]
            seen = dict(zip(outputs, levels))
            moved = (f"{ACK_OUT} {'rose' if want[ACK_OUT] else 'fell'} in {steps} step{'s' * (steps != 1)}"
                     if want[ACK_OUT] != previous else f"no {ACK_OUT} edge expected")
            shown = _bits(seen, outputs)
            result = PhaseResult(phase, want, seen, "")
            verdict = "agrees" if result.agrees else f"DISAGREES, expected {_bits(want, outputs)}"
            result.line = f"{label}: {moved}, outputs {shown}, {verdict}"
        elif stopped is not None and stopped[0] == index:
            result = PhaseResult(phase, want, None, f"{label}: FAILS, {ACK_OUT} did not {edge} within {bound} steps "
                                                    f"({ACK_OUT} is {stopped[1]})")
        elif stopped is not None and stopped[0] < index:
            result = PhaseResult(phase, want, None, f"{label}: not reached")
        else:
            raise BenchError(f"the simulation stopped before phase {index} ({phase.label})")
        results.append(result)
        previous = want[ACK_OUT]
    if stopped is None and not finished:
        raise BenchError("the simulation did not finish")
    return results


def _bits(levels: dict, outputs: list[str]) -> str:
    return " ".join(f"{port}={levels[port]}" for port in outputs)


# Whole check

def check(netlist: Path, written: Path, folder: Path, table_path: Path = CELL_TABLE, models: Path = VERILOG,
          bound: int | None = None, compare: bool = True, function_path: Path = FUNCTION) -> Result:
    """The netlist comparison, the written netlist against the block's function, then the handshake in
    Icarus; without compare, the last two alone."""
    table = block_netlist.load_table(table_path)
    ours, theirs = block_netlist.load(written), block_netlist.load(netlist)
    if compare:
        found = (block_netlist.problems(ours, table) + block_netlist.problems(theirs, table)
                 + block_netlist.differences(ours, theirs, table))
        if found:
            return Result(found, [])
    stems = rail_pairs(ours)
    phases = plan(stems)
    expected = expectations(ours, table, phases)
    outputs = [port for port, direction in ours.ports.items() if direction == "output"]
    found = contract(phases, expected, read_function(function_path, stems, outputs))
    if found:
        return Result(found, [])
    return Result([], simulate(theirs, ours, table, phases, expected, folder, models, bound))


def report(result: Result) -> list[str]:
    lines = list(result.differences)
    lines += [phase.line for phase in result.phases]
    failing = [phase for phase in result.phases if not phase.agrees]
    if result.differences:
        lines.append(f"handshake: FAIL, the netlist comparison or the block's function found "
                     f"{len(result.differences)} differences or problems, so the handshake was not simulated")
    elif failing:
        first = failing[0]
        lines.append(f"handshake: FAIL, {len(failing)} of {len(result.phases)} phases do not agree, the first is "
                     f"{result.phases.index(first)} ({first.phase.label})")
    else:
        lines.append(f"handshake: PASS, all {len(result.phases)} phases agree")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        description="Runs the block netlist in Icarus with the cells' Verilog models through every DATA value "
                    "under the four-phase handshake, with orderings that test the register's hold, and compares "
                    "the outputs and ack_out after each phase with the written netlist evaluated gate by gate. "
                    "The netlist comparison of benches.block_netlist runs first. Exit status 1 unless every "
                    "phase agrees.")
    parser.add_argument("--netlist", type=Path, required=True, help="the netlist to simulate (build/block/6_final.v)")
    parser.add_argument("--written", type=Path, required=True, help="the written netlist (block/nelvet_block.v)")
    parser.add_argument("--cells", type=Path, default=CELL_TABLE, help="cell table (default cells/cells.toml)")
    parser.add_argument("--function", type=Path, default=FUNCTION,
                        help="the block's function (default block/function.toml)")
    parser.add_argument("--work", type=Path, help="folder for the testbench and Icarus files (default a "
                                                  "temporary folder)")
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory(prefix="handshake_") as scratch:
            result = check(args.netlist, args.written, args.work or Path(scratch), args.cells,
                           function_path=args.function)
    except BenchError as error:
        print(f"handshake: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
