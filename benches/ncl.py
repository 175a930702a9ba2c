"""NCL truth and hold of a threshold gate over every DATA/NULL sequence, against its Verilog model."""

from __future__ import annotations

import argparse
import itertools
import os
import subprocess
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

from benches import runs
from benches.runs import BenchCell, BenchError, Run
from nelvet.config import ROOT
from nelvet.ngshared import Session, SharedNgspiceError
from nelvet.ngspice import NgspiceError, start_up

VERILOG = ROOT / "verilog"
LOAD = 2e-15
# The core's own nodes, as the schematics name them; the stack nodes between series devices are left
# out, because a floating one drifts on leakage for far longer than any edge.
CORE_NODES = ("yb", "g", "vmp", "vmn")
DONE_NODE = "ncl_done"

# Time axis, in multiples of the tied step response's slowest delay at the corner. A step ends once
# every probed node has settled over QUIET_EDGES, or at BOUND_EDGES of delay and transition. A node
# has settled when it moved by less than QUIET_VOLTS, or when it lies within RAIL_SHARE of a rail and
# moved towards it. Steps that reach the bound are counted as unsettled and printed, not judged: g, vmp
# and vmn of a set or reset core come to rest through a device in weak inversion, at a level that can
# sit well off the rail (g near 0.37 V with every input of TH23W2_1 high at sf_n40), and take longer than
# the bound to get there while Y stays at its rail.
RAMP_EDGES = 0.05
QUIET_EDGES = 0.5
QUIET_VOLTS = 1e-3
BOUND_EDGES = 10
POINTS_PER_QUIET = 4
# Y agrees with the model within this share of Vdd of its rail, as in signoff's logic check
RAIL_SHARE = 0.1
ICARUS_STEP_NS = 10


@dataclass(frozen=True)
class Sequence:
    raised: tuple[str, ...]
    lowered: tuple[str, ...]

    def vectors(self, inputs: tuple[str, ...]) -> list[tuple[int, ...]]:
        levels = dict.fromkeys(inputs, 0)
        found = []
        for pin, level in [(pin, 1) for pin in self.raised] + [(pin, 0) for pin in self.lowered]:
            levels[pin] = level
            found.append(tuple(levels[name] for name in inputs))
        return found

    @property
    def label(self) -> str:
        return f"raise {' '.join(self.raised)}, lower {' '.join(self.lowered)}" if self.raised else "NULL"


@dataclass(frozen=True)
class Step:
    sequence: int
    vector: tuple[int, ...]


@dataclass(frozen=True)
class Timing:
    ramp: float
    quiet: float
    bound: float


@dataclass
class Outcome:
    output: float
    settled: bool
    start: float
    end: float


# Sequences

def sequences(inputs: tuple[str, ...]) -> list[Sequence]:
    """From NULL, every set of inputs raised in every order and lowered in every order, one at a time.
    The empty set is the NULL state at power-up."""
    found = [Sequence((), ())]
    for size in range(1, len(inputs) + 1):
        for chosen in itertools.combinations(inputs, size):
            for raised in itertools.permutations(chosen):
                for lowered in itertools.permutations(chosen):
                    found.append(Sequence(raised, lowered))
    return found


def steps(inputs: tuple[str, ...], chosen: list[Sequence]) -> list[Step]:
    """The NULL state first, then every sequence's steps in turn; each sequence ends at NULL."""
    found = [Step(0, (0,) * len(inputs))]
    for number, sequence in enumerate(chosen):
        found += [Step(number, vector) for vector in sequence.vectors(inputs)]
    return found


# Verilog model in Icarus

def testbench(cell: BenchCell, vectors: list[tuple[int, ...]]) -> str:
    inputs = cell.inputs
    pins = ", ".join(inputs)
    lines = [
        "`timescale 1ns / 1ps",
        "module ncl_bench;",
        f"    reg {pins};",
        f"    wire {cell.output};",
        f"    {cell.name} dut ({', '.join(f'.{pin}({pin})' for pin in (*inputs, cell.output))});",
        "    initial begin",
    ]
    for vector in vectors:
        bits = "".join(str(level) for level in vector)
        lines += [f"        #{ICARUS_STEP_NS} {{{pins}}} = {len(inputs)}'b{bits};",
                  f'        #{ICARUS_STEP_NS} $display("ncl %b", {cell.output});']
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def model_outputs(cell: BenchCell, vectors: list[tuple[int, ...]], verilog: Path, folder: Path) -> list[int]:
    """Y of the Verilog model after each vector, from NULL; the model must give 0 or 1 at every step."""
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "ncl_bench.v"
    bench.write_text(testbench(cell, vectors))
    compiled = folder / "ncl_bench.vvp"
    for command in (["iverilog", "-g2005", "-o", str(compiled), str(verilog), str(bench)], ["vvp", "-n", str(compiled)]):
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"{command[0]} could not run: {error}") from error
        if done.returncode != 0:
            raise BenchError(f"{' '.join(command[:1])} failed on {verilog}: {(done.stderr or done.stdout).strip()}")
    values = [line.split()[1] for line in done.stdout.splitlines() if line.startswith("ncl ")]
    if len(values) != len(vectors):
        raise BenchError(f"the model gave {len(values)} outputs for {len(vectors)} steps")
    unknown = [index for index, value in enumerate(values) if value not in ("0", "1")]
    if unknown:
        raise BenchError(f"the model's output is {values[unknown[0]]} after step {unknown[0]}")
    return [int(value) for value in values]


# The transistors, stepped as they settle

def timing(delay: float) -> Timing:
    if not delay > 0:
        raise BenchError(f"the step response gives a delay of {delay} s")
    return Timing(RAMP_EDGES * delay, QUIET_EDGES * delay, BOUND_EDGES * delay)


@dataclass
class Stepper:
    """Drives the inputs through the steps. Each step's ramp starts where the one before has settled or
    run out of time, so the time axis is only known as the circuit runs."""

    inputs: tuple[str, ...]
    vectors: list[tuple[int, ...]]
    times: Timing
    vdd: float
    session: Session | None = None
    index: int = 0
    start: float = 0.0
    previous: tuple[int, ...] = ()
    reference: tuple[float, list[float]] | None = None
    outcomes: list[Outcome] = field(default_factory=list)
    done: bool = False

    def __post_init__(self):
        self.previous = self.vectors[0]
        self.pins = {f"vin_{runs.node(pin)}".encode(): index for index, pin in enumerate(self.inputs)}

    def level(self, pin: int, time: float) -> float:
        if self.done:
            return self.vectors[-1][pin] * self.vdd
        old, new = self.previous[pin], self.vectors[self.index][pin]
        share = min(1.0, max(0.0, (time - self.start) / self.times.ramp))
        return (old + (new - old) * share) * self.vdd

    def source(self, name: bytes, time: float) -> float:
        pin = self.pins.get(name)
        if pin is None:
            return self.vdd if self.done else 0.0
        return self.level(pin, time)

    def point(self, time: float, values: list[float]) -> None:
        """values: Y, then the core's nodes."""
        if self.done or time < self.start + self.times.ramp:
            return
        if self.reference is None:
            self.reference = (time, values)
            return
        then, before = self.reference
        bounded = time - self.start >= self.times.bound
        if time - then < self.times.quiet and not bounded:
            return
        quiet = all(settled(now, old, self.vdd) for now, old in zip(values, before))
        if not quiet and not bounded:
            self.reference = (time, values)
            return
        self.outcomes.append(Outcome(values[0], quiet, self.start, time))
        self.previous = self.vectors[self.index]
        self.index += 1
        self.reference = None
        if self.index == len(self.vectors):
            self.done = True
            self._breakpoint(time * (1 + 1e-9))
            return
        self.start = time
        self._breakpoint(self.start + self.times.ramp)

    def _breakpoint(self, time: float) -> None:
        if self.session is not None:
            self.session.breakpoint(time)


def settled(now: float, before: float, vdd: float) -> bool:
    if abs(now - before) < QUIET_VOLTS:
        return True
    if now <= RAIL_SHARE * vdd:
        return now < before
    if now >= (1 - RAIL_SHARE) * vdd:
        return now > before
    return False


def circuit(cell: BenchCell, run: Run, load: float) -> list[str]:
    vdd = run.setup.vdd
    lines = [f"* {cell.name} ncl bench, {run.setup.name}", *run.setup.header, f".include {run.netlist}",
             *runs.supply_lines(vdd)]
    lines += [f"vin_{runs.node(pin)} {runs.node(pin)} 0 dc 0 external" for pin in cell.inputs]
    lines += [f"v{DONE_NODE} {DONE_NODE} 0 dc 0 external", runs.instance_line(cell),
              f"cload {runs.node(cell.output)} 0 {load:g}", ".end"]
    return lines


def simulate(cell: BenchCell, run: Run, vectors: list[tuple[int, ...]], times: Timing,
             load: float = LOAD) -> list[Outcome]:
    stepper = Stepper(cell.inputs, vectors, times, run.setup.vdd)
    try:
        session = Session.shared()
    except SharedNgspiceError as error:
        raise BenchError(str(error)) from error
    stepper.session = session
    session.source = stepper.source
    session.point = stepper.point
    session.probes = (runs.node(cell.output), *(f"xdut.{node}" for node in CORE_NODES), DONE_NODE)
    stop = len(vectors) * (times.bound + times.ramp) * 2
    # Each accepted point is checked, so no step is larger than a share of the quiet window
    largest = times.quiet / POINTS_PER_QUIET
    try:
        # The kit's settings, one thread and [spice] init, as every run's start-up file gives them
        for line in start_up():
            session.command(line)
        session.circuit(circuit(cell, run, load))
        session.command(f"stop when v({DONE_NODE}) > {run.setup.vdd / 2:g}")
        session.command(f"tran {largest:.6g} {stop:.6g} 0 {largest:.6g}")
    except (SharedNgspiceError, NgspiceError) as error:
        raise BenchError(f"{cell.name} at {run.setup.name}: {error}") from error
    finally:
        (run.folder / "ngspice.log").write_text("\n".join(session.output) + "\n")
    if session.failure is not None:
        raise BenchError(f"{cell.name} at {run.setup.name}: {session.failure}")
    if len(stepper.outcomes) != len(vectors):
        raise BenchError(f"{cell.name} at {run.setup.name}: the run ended after {len(stepper.outcomes)} of "
                         f"{len(vectors)} steps: {session.tail(5)}")
    return stepper.outcomes


# Figures

@dataclass(frozen=True)
class Result:
    sequences: int
    steps: int
    disagreements: int
    unsettled: int
    first: str | None
    cpu_per_step: float


def compare(cell: BenchCell, chosen: list[Sequence], plan: list[Step], expected: list[int],
            outcomes: list[Outcome], vdd: float) -> tuple[int, int, str | None]:
    disagreements = unsettled = 0
    first = None
    for number, (step, want, outcome) in enumerate(zip(plan, expected, outcomes)):
        unsettled += not outcome.settled
        if abs(outcome.output - want * vdd) <= RAIL_SHARE * vdd:
            continue
        disagreements += 1
        if first is None:
            levels = " ".join(f"{pin}={level}" for pin, level in zip(cell.inputs, step.vector))
            first = (f"step {number} ({chosen[step.sequence].label}): {levels}, {cell.output} at "
                     f"{outcome.output * 1e3:.1f} mV, the model gives {want}")
    return disagreements, unsettled, first


def measure(cell: BenchCell, run: Run, verilog: Path) -> Result | None:
    run.folder.mkdir(parents=True, exist_ok=True)
    chosen = sequences(cell.inputs)
    plan = steps(cell.inputs, chosen)
    vectors = [step.vector for step in plan]
    expected = model_outputs(cell, vectors, verilog, run.folder / "icarus")
    edges = runs.step_response(cell, run, LOAD)
    known = [edge.delay + edge.transition for edge in edges if edge.delay is not None and edge.transition is not None]
    if len(known) != len(edges):
        return None
    started = clock.process_time()
    outcomes = simulate(cell, run, vectors, timing(max(known)))
    cpu = clock.process_time() - started
    disagreements, unsettled, first = compare(cell, chosen, plan, expected, outcomes, run.setup.vdd)
    return Result(len(chosen), len(plan), disagreements, unsettled, first, cpu / len(plan))


def report(result: Result | None) -> str:
    if result is None:
        return runs.format_figures({"disagreements": None, "unsettled": None, "steps": None, "sequences": None})
    lines = [runs.format_figures({"disagreements": result.disagreements, "unsettled": result.unsettled,
                                  "steps": result.steps, "sequences": result.sequences})]
    lines.append(f"first disagreement: {result.first or 'none'}")
    lines.append(f"cpu per step: {result.cpu_per_step * 1e3:.1f} ms")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        description="Every DATA/NULL sequence of a threshold gate, raised and lowered in every order, on its "
                    "netlist in ngspice and on its Verilog model in Icarus, compared after each step. A step ends "
                    "when the output and the core's nodes have settled, or at ten times the tied step response. "
                    "Without a step response the figures print 'no number'. Exit status 1 when a simulation fails.")
    runs.add_arguments(parser)
    parser.add_argument("--verilog", type=Path, help="the cell's Verilog model (default verilog/<cell>.v)")
    args = parser.parse_args(argv)
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    try:
        run = runs.run_from(args)
        cell = runs.read_cell(args.cell, run.netlist)
        if not cell.logic.holds:
            raise BenchError(f"{cell.name} holds no state; the ncl bench takes threshold gates")
        verilog = args.verilog or VERILOG / f"{cell.name}.v"
        result = measure(cell, run, verilog)
    except (BenchError, NgspiceError) as error:
        print(f"ncl: error: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
