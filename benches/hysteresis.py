"""Switching thresholds and hysteresis of a logic cell from slow input ramps, one cell per simulation."""

from __future__ import annotations

import argparse
import math
import sys
from collections import deque
from dataclasses import dataclass

import numpy as np

from benches import runs
from benches.runs import BenchCell, BenchError, Run
from char import step_probe
from char.logic import Change, State
from nelvet.ngspice import NgspiceError

# Time axis, in multiples of the slower output edge of the step response at the corner.
# A ramp of RAMP_EDGES edges moves the input by 0.03 mV per edge time; halving the rate
# moves the thresholds of INV_1 by well under 1 mV (tests/test_hysteresis.py).
RAMP_EDGES = 16000
SETTLE_EDGES = 10
MOVE_EDGES = 0.05
# Largest time step as a share of the ramp: 0.2 mV of input at 0.5 V
STEPS_PER_RAMP = 2500
# A state is settled when the output is this close to its rail, as a share of Vdd
RAIL_SHARE = 0.02
MILLI = 1e3


@dataclass(frozen=True)
class Ramp:
    """One input ramp in a sweep: pins that move, the direction, and the output before and after."""

    pins: tuple[str, ...]
    rising: bool
    side: tuple[tuple[str, int], ...]
    output_before: int
    output_after: int
    start: float = 0.0
    stop: float = 0.0


@dataclass(frozen=True)
class Sweep:
    """Input levels of one simulation: a walk of whole vectors, then ramps, each followed by a settle."""

    name: str
    walk: tuple[tuple[int, ...], ...]
    steps: tuple  # ("ramp", Ramp) or ("move", vector) in order


@dataclass(frozen=True)
class Thresholds:
    v_up: float | None
    v_down: float | None

    @property
    def hysteresis(self) -> float | None:
        if self.v_up is None or self.v_down is None:
            return None
        return self.v_up - self.v_down


# Sweeps from the cell's logic

def tied_sweep(cell: BenchCell) -> Sweep:
    logic = cell.logic
    count = len(logic.inputs)
    low, high = (0,) * count, (1,) * count
    if not logic.unique(low):
        raise BenchError(f"{cell.name}: with every input low the output depends on the past, so the tied sweep "
                         "has no start")
    before = logic.next_output(low, 0)
    after = logic.next_output(high, before)
    back = logic.next_output(low, after)
    if after == before or back != before:
        raise BenchError(f"{cell.name}: tied inputs do not switch the output and back")
    up = Ramp(logic.inputs, True, (), before, after)
    down = Ramp(logic.inputs, False, (), after, back)
    return Sweep("tied", (low,), (("ramp", up), ("ramp", down)))


def _side(logic, change: Change) -> tuple[tuple[str, int], ...]:
    return tuple((pin, level) for pin, level in zip(logic.inputs, change.before.vector) if pin != change.pin)


def _walk(logic, start: State, goal: State, fixed: int) -> tuple[tuple[int, ...], ...] | None:
    """The shortest walk of vectors from start to goal moving one input at a time, never the fixed one."""
    paths = {start: ()}
    queue = deque([start])
    while queue:
        state = queue.popleft()
        if state == goal:
            return paths[state]
        for index in range(len(logic.inputs)):
            if index == fixed:
                continue
            vector = tuple(level ^ 1 if at == index else level for at, level in enumerate(state.vector))
            after = State(vector, logic.next_output(vector, state.output))
            if after not in paths:
                paths[after] = paths[state] + (vector,)
                queue.append(after)
    return None


def input_sweeps(cell: BenchCell) -> list[Sweep]:
    """Each input alone. Every side state that lets it switch the output on its rise is swept, and every one
    that lets it switch the output on its fall, paired in turn so that each sweep holds one rise and one fall."""
    logic = cell.logic
    changes = logic.changes()
    sweeps = []
    for index, pin in enumerate(logic.inputs):
        rises = sorted((c for c in changes if c.pin == pin and c.input_rises), key=lambda c: c.before.vector)
        falls = sorted((c for c in changes if c.pin == pin and not c.input_rises), key=lambda c: c.before.vector)
        if not rises or not falls:
            raise BenchError(f"{cell.name}: {pin} cannot both switch the output on its rise and on its fall")
        for number in range(max(len(rises), len(falls))):
            rise, fall = rises[number % len(rises)], falls[number % len(falls)]
            between = _walk(logic, rise.after, fall.before, index)
            if between is None:
                raise BenchError(f"{cell.name}: no walk with {pin} high leads from {rise.after} to {fall.before}")
            up = Ramp((pin,), True, _side(logic, rise), rise.before.output, rise.after.output)
            down = Ramp((pin,), False, _side(logic, fall), fall.before.output, fall.after.output)
            steps = (("ramp", up),) + tuple(("move", vector) for vector in between) + (("ramp", down),)
            sweeps.append(Sweep(f"{pin.lower()}_{number}", rise.path, steps))
    return sweeps


# Input waveforms

@dataclass(frozen=True)
class Timing:
    ramp: float
    settle: float
    move: float

    @property
    def max_step(self) -> float:
        return self.ramp / STEPS_PER_RAMP


def timing(edge: float, rate_scale: float = 1.0) -> Timing:
    if not edge > 0:
        raise BenchError(f"the step response gives an edge of {edge} s")
    if not 0 < rate_scale < math.inf:
        raise BenchError(f"the ramp rate scale {rate_scale} leaves no ramp")
    return Timing(RAMP_EDGES * edge / rate_scale, SETTLE_EDGES * edge, MOVE_EDGES * edge)


def waveforms(cell: BenchCell, sweep: Sweep, times: Timing, vdd: float) -> tuple[dict[str, list], list[Ramp], float]:
    """PWL points of every input, the ramps with their times, and the stop time."""
    inputs = cell.inputs
    vector = list(sweep.walk[0])
    points = {pin: [(0.0, vector[at] * vdd)] for at, pin in enumerate(inputs)}
    now = times.settle

    def move_to(target):
        nonlocal now
        for at, pin in enumerate(inputs):
            if target[at] != vector[at]:
                points[pin] += [(now, vector[at] * vdd), (now + times.move, target[at] * vdd)]
                vector[at] = target[at]
        now += times.move + times.settle

    for target in sweep.walk[1:]:
        move_to(target)
    ramps = []
    for kind, item in sweep.steps:
        if kind == "move":
            move_to(item)
            continue
        start_level, end_level = (0, 1) if item.rising else (1, 0)
        for pin in item.pins:
            at = inputs.index(pin)
            if vector[at] != start_level:
                raise BenchError(f"{sweep.name}: {pin} is not at {start_level} where its ramp starts")
            points[pin] += [(now, start_level * vdd), (now + times.ramp, end_level * vdd)]
            vector[at] = end_level
        ramps.append(Ramp(item.pins, item.rising, item.side, item.output_before, item.output_after,
                          now, now + times.ramp))
        now += times.ramp + times.settle
    return points, ramps, now


def pwl(points) -> str:
    return " ".join(f"{time:.9g} {level:.6g}" for time, level in points)


def deck(cell: BenchCell, sweep: Sweep, run: Run, times: Timing) -> tuple[str, list[Ramp], float]:
    points, ramps, stop = waveforms(cell, sweep, times, run.setup.vdd)
    lines = [f"* {cell.name} threshold sweep {sweep.name}, {run.setup.name}", *run.setup.header,
             f".include {run.netlist}", *runs.supply_lines(run.setup.vdd)]
    for pin in cell.inputs:
        lines.append(f"vin_{runs.node(pin)} {runs.node(pin)} 0 pwl({pwl(points[pin])})")
    lines.append(runs.instance_line(cell))
    columns = " ".join(f"v({runs.node(pin)})" for pin in cell.inputs) + f" v({runs.node(cell.output)})"
    lines += [
        ".control",
        "set wr_singlescale",
        f"tran {times.max_step:.6g} {stop:.9g} 0 {times.max_step:.6g}",
        f"wrdata {sweep.name}.txt {columns}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), ramps, stop


# Thresholds from the waveform

def threshold(table: np.ndarray, ramp: Ramp, column: int, vdd: float, settle: float) -> float | None:
    """The level of the moving input where the output first crosses mid-rail after the ramp starts, in the
    direction that the logic gives, or None where it does not cross in that direction before the settle ends."""
    time, moving, output = table[:, 0], table[:, column], table[:, -1]
    before = np.nonzero(time <= ramp.start)[0]
    if before.size == 0:
        return None
    start_level = output[before[-1]]
    rail = ramp.output_before * vdd
    if abs(start_level - rail) > RAIL_SHARE * vdd:
        return None
    window = (time >= time[before[-1]]) & (time <= ramp.stop + settle)
    rising_out = ramp.output_after > ramp.output_before
    found = step_probe.crossings(time[window], output[window], vdd / 2, rising_out)
    wrong = step_probe.crossings(time[window], output[window], vdd / 2, not rising_out)
    if found.size == 0 or (wrong.size and wrong[0] < found[0]):
        return None
    return float(np.interp(found[0], time, moving))


def sweep_thresholds(table: np.ndarray, cell: BenchCell, ramps: list[Ramp], vdd: float, settle: float) -> list:
    result = []
    for ramp in ramps:
        column = 1 + cell.inputs.index(ramp.pins[0])
        result.append((ramp, threshold(table, ramp, column, vdd, settle)))
    return result


def run_sweep(cell: BenchCell, sweep: Sweep, run: Run, times: Timing, ngspice: str = "ngspice") -> list:
    text, ramps, stop = deck(cell, sweep, run, times)
    table = runs.run_table(text, run.folder / sweep.name, f"{sweep.name}.txt", 2 + len(cell.inputs), stop, ngspice)
    return sweep_thresholds(table, cell, ramps, run.setup.vdd, times.settle)


# Figures

def pair(found: list) -> Thresholds:
    up = [value for ramp, value in found if ramp.rising]
    down = [value for ramp, value in found if not ramp.rising]
    if len(up) != 1 or len(down) != 1:
        raise BenchError("a sweep needs one rising and one falling ramp")
    return Thresholds(up[0], down[0])


def input_figures(found: list) -> dict[str, float | None]:
    """Over every per-input sweep: the least V_up less the greatest V_down of the same input, and the lowest
    and highest threshold. One missing threshold leaves every figure without a number."""
    values = [value for _, value in found]
    if not found or any(value is None for value in values):
        return {"input_hysteresis_mv": None, "input_threshold_low_mv": None, "input_threshold_high_mv": None}
    least = None
    for pin in sorted({ramp.pins[0] for ramp, _ in found}):
        up = min(value for ramp, value in found if ramp.pins[0] == pin and ramp.rising)
        down = max(value for ramp, value in found if ramp.pins[0] == pin and not ramp.rising)
        least = up - down if least is None else min(least, up - down)
    return {"input_hysteresis_mv": least * MILLI, "input_threshold_low_mv": min(values) * MILLI,
            "input_threshold_high_mv": max(values) * MILLI}


def tied_figures(thresholds: Thresholds) -> dict[str, float | None]:
    def milli(value):
        return None if value is None else value * MILLI
    return {"v_up_mv": milli(thresholds.v_up), "v_down_mv": milli(thresholds.v_down),
            "hysteresis_mv": milli(thresholds.hysteresis)}


def slowest_edge(edges: list[step_probe.Figures]) -> float | None:
    delays = [edge.delay for edge in edges if edge.delay is not None]
    return max(delays) if delays else None


def measure(cell: BenchCell, run: Run, rate_scale: float = 1.0, ngspice: str = "ngspice") -> dict[str, float | None]:
    run.folder.mkdir(parents=True, exist_ok=True)
    edges = runs.step_response(cell, run, 0.0, ngspice)
    per_input = len(cell.inputs) > 1 and not run.sampled
    edge = slowest_edge(edges)
    if edge is None:
        figures = tied_figures(Thresholds(None, None))
        if per_input:
            figures.update(input_figures([]))
        return figures

    times = timing(edge, rate_scale)
    figures = tied_figures(pair(run_sweep(cell, tied_sweep(cell), run, times, ngspice)))
    if per_input:
        found = []
        for sweep in input_sweeps(cell):
            found += run_sweep(cell, sweep, run, times, ngspice)
        figures.update(input_figures(found))
    return figures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        description="V_up, V_down and V_up - V_down of a logic cell at one corner, from input ramps timed by the "
                    "cell's step response there: all inputs tied, and each input alone for a cell with several. "
                    "Under signoff the corner, models, netlist and folder come from the SIGNOFF_ variables. "
                    "A threshold that the output never reaches prints 'no number'. Exit status 1 when a "
                    "simulation fails or an input is missing.")
    runs.add_arguments(parser)
    parser.add_argument("--rate-scale", type=float, default=1.0, help="input ramp rate over the bench's own")
    args = parser.parse_args(argv)
    try:
        timing(1.0, args.rate_scale)
        run = runs.run_from(args)
        cell = runs.read_cell(args.cell, run.netlist)
        figures = measure(cell, run, args.rate_scale)
    except (BenchError, NgspiceError) as error:
        print(f"hysteresis: error: {error}", file=sys.stderr)
        return 1
    print(runs.format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
