"""Distance of a logic cell's output from its rails in every static and hold state, one corner per run."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from benches import runs
from benches.runs import BenchCell, BenchError, Run
from char.logic import State
from nelvet.ngspice import NgspiceError

# Time axis, in multiples of the slower output edge of the step response at the corner
SETTLE_EDGES = 20
MOVE_EDGES = 0.05
STEPS_PER_EDGE = 50
# The output has settled when it moves less than this share of Vdd over the last quarter of a settle
DRIFT_SHARE = 1e-4
OUTPUT = "swing.txt"


@dataclass(frozen=True)
class Visit:
    state: State
    time: float


@dataclass(frozen=True)
class Level:
    state: State
    output: float | None


# Walk through the states

def walk(cell: BenchCell) -> list[tuple[int, ...]]:
    """Input vectors that visit every stable state: each state's path from power-up in turn."""
    vectors = []
    for state, path in sorted(cell.logic.states().items(), key=lambda item: (len(item[1]), item[0].vector,
                                                                              item[0].output)):
        vectors += list(path)
    return vectors


def waveforms(cell: BenchCell, vectors: list[tuple[int, ...]], edge: float, vdd: float):
    """PWL points per input, the state held at the end of each settle, and the stop time."""
    settle, move = SETTLE_EDGES * edge, MOVE_EDGES * edge
    logic = cell.logic
    if not logic.unique(vectors[0]):
        raise BenchError(f"{cell.name}: the walk starts at {vectors[0]}, whose output depends on the past")
    current = list(vectors[0])
    output = logic.next_output(vectors[0], 0)
    points = {pin: [(0.0, current[at] * vdd)] for at, pin in enumerate(logic.inputs)}
    visits = [Visit(State(vectors[0], output), settle)]
    now = settle
    for vector in vectors[1:]:
        for at, pin in enumerate(logic.inputs):
            if vector[at] != current[at]:
                points[pin] += [(now, current[at] * vdd), (now + move, vector[at] * vdd)]
        if logic.unique(vector):
            output = logic.next_output(vector, 0)
        elif sum(a != b for a, b in zip(vector, current)) > 1:
            raise BenchError(f"{cell.name}: the walk moves several inputs at once into {vector}, "
                             "whose output depends on the past")
        else:
            output = logic.next_output(vector, output)
        current = list(vector)
        now += move + settle
        visits.append(Visit(State(tuple(vector), output), now))
    return points, visits, now


def deck(cell: BenchCell, run: Run, vectors: list[tuple[int, ...]], edge: float) -> tuple[str, list[Visit], float]:
    points, visits, stop = waveforms(cell, vectors, edge, run.setup.vdd)
    step = edge / STEPS_PER_EDGE
    lines = [f"* {cell.name} output swing, {run.setup.name}", *run.setup.header, f".include {run.netlist}",
             *runs.supply_lines(run.setup.vdd)]
    for pin in cell.inputs:
        text = " ".join(f"{time:.9g} {level:.6g}" for time, level in points[pin])
        lines.append(f"vin_{runs.node(pin)} {runs.node(pin)} 0 pwl({text})")
    lines += [
        runs.instance_line(cell),
        ".control",
        "set wr_singlescale",
        f"tran {step:.6g} {stop:.9g} 0 {step:.6g}",
        f"wrdata {OUTPUT} v({runs.node(cell.output)})",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), visits, stop


# Levels

def levels(table: np.ndarray, visits: list[Visit], settle: float, vdd: float) -> list[Level]:
    """The output at the end of each settle, or None where it still drifts over the settle's last quarter."""
    time, output = table[:, 0], table[:, 1]
    found = []
    for visit in visits:
        end = float(np.interp(visit.time, time, output))
        quarter = float(np.interp(visit.time - settle / 4, time, output))
        settled = abs(end - quarter) <= DRIFT_SHARE * vdd
        found.append(Level(visit.state, end if settled else None))
    return found


def figures(found: list[Level], vdd: float) -> dict[str, float | None]:
    """The greatest distance from the rail that each state's output should sit on, in % of Vdd."""
    low = [abs(level.output) / vdd * 100 if level.output is not None else None
           for level in found if level.state.output == 0]
    high = [abs(vdd - level.output) / vdd * 100 if level.output is not None else None
            for level in found if level.state.output == 1]

    def greatest(values):
        return None if not values or any(value is None for value in values) else max(values)
    return {"low_pct": greatest(low), "high_pct": greatest(high)}


def measure(cell: BenchCell, run: Run, ngspice: str = "ngspice") -> tuple[dict[str, float | None], list[Level]]:
    run.folder.mkdir(parents=True, exist_ok=True)
    delays = [edge.delay for edge in runs.step_response(cell, run, 0.0, ngspice)]
    if any(delay is None for delay in delays):
        return {"low_pct": None, "high_pct": None}, []
    edge = max(delays)

    text, visits, stop = deck(cell, run, walk(cell), edge)
    table = runs.run_table(text, run.folder / "swing", OUTPUT, 2, stop, ngspice)
    found = levels(table, visits, SETTLE_EDGES * edge, run.setup.vdd)
    return figures(found, run.setup.vdd), found


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        description="Greatest distance of a logic cell's output from its rail over every static and hold state, "
                    "in % of Vdd, at one corner. Under signoff the corner, models, netlist and folder come from the "
                    "SIGNOFF_ variables. An output that never settles prints 'no number'. Exit status 1 when a "
                    "simulation fails or an input is missing.")
    runs.add_arguments(parser)
    args = parser.parse_args(argv)
    try:
        run = runs.run_from(args)
        cell = runs.read_cell(args.cell, run.netlist)
        result, _ = measure(cell, run)
    except (BenchError, NgspiceError) as error:
        print(f"swing: error: {error}", file=sys.stderr)
        return 1
    print(runs.format_figures(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
