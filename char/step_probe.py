#!/usr/bin/env python3
"""Step response of one nelvet cell at each corner, simulated on its extracted netlist, with its inputs tied."""

from __future__ import annotations

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nelvet import cells as schematic_reader
from nelvet.config import ROOT, SIGNOFF_CONFIG, ConfigError, Corner, read_corners as _read_corners, spice_options
from nelvet.ngspice import NgspiceError, Setup, corner_setup, parse_table, run_ngspice

# Set-up
CELL_TABLE = ROOT / "cells" / "cells.toml"
EXTRACTED = ROOT / "build" / "extracted"
SUPPLY_PORTS = {"VPWR": True, "VPB": True, "VGND": False, "VNB": False}
MAX_PROCESSES = 4

# Input step and time axis
STEP_START = 10e-9
STEP_EDGE = 1e-9
FIRST_STOP = 1e-6
STOP_FACTOR = 10
MAX_TRIES = 8
MAX_STOP = 10.0
POINTS = 2000

# An edge is complete once the output has passed the far 10 % or 90 % level and ends within
# this fraction of Vdd of its rail, the same margin the swing specification allows.
SETTLE_FRACTION = 0.02

NO_NUMBER = "no number"
EDGES = ("rise", "fall")


class ProbeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    netlist: Path
    ports: tuple[str, ...]
    input: str
    output: str
    inputs: tuple[str, ...] = ()


@dataclass(frozen=True)
class Figures:
    direction: str | None
    delay: float | None
    transition: float | None
    settled: bool


@dataclass(frozen=True)
class Edge:
    corner: str
    input_edge: str
    figures: Figures
    stop: float
    tries: int
    load: float = 0.0


# Configuration

def read_corners(config: Path = SIGNOFF_CONFIG) -> dict[str, Corner]:
    try:
        return _read_corners(config)
    except ConfigError as error:
        raise ProbeError(str(error)) from error


def read_options(config: Path = SIGNOFF_CONFIG) -> str:
    try:
        return spice_options(Path(config))
    except ConfigError as error:
        raise ProbeError(str(error)) from error


def parse_capacitance(text: str) -> float:
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([fpnu]?)F?", text.strip(), flags=re.IGNORECASE)
    if not match:
        raise ProbeError(f"cannot read the load {text!r}, expected a capacitance such as 2f or 0.5p")
    return float(match.group(1)) * scale[match.group(2).lower()]


# Cell

def subckt_ports(text: str, cell: str, source: str) -> tuple[str, ...]:
    try:
        return schematic_reader.subckt_ports(text, cell, source)
    except schematic_reader.NetlistError as error:
        raise ProbeError(str(error)) from error


def cell_pins(cell: str, table: Path = CELL_TABLE) -> tuple[tuple[str, ...], str]:
    try:
        entry = schematic_reader.read_cell_table(table).get(cell)
    except schematic_reader.NetlistError as error:
        raise ProbeError(f"cannot read the cell table {table}: {error}") from error
    if entry is None:
        raise ProbeError(f"{table} has no cell {cell}")
    inputs, outputs = entry["inputs"], entry.get("outputs", [])
    if not inputs or len(outputs) != 1:
        raise ProbeError(f"{cell} has inputs {inputs} and outputs {outputs}; "
                         "the probe drives cells with inputs and one output")
    return tuple(inputs), outputs[0]


def read_cell(name: str, netlist: Path | None = None, table: Path = CELL_TABLE) -> Cell:
    netlist = Path(netlist) if netlist is not None else EXTRACTED / f"{name}.spice"
    try:
        text = netlist.read_text()
    except OSError as error:
        raise ProbeError(f"cannot read the extracted netlist {netlist} ('make extract' writes it): {error}") from error
    ports = subckt_ports(text, name, str(netlist))
    pins_in, pin_out = cell_pins(name, table)
    expected = set(SUPPLY_PORTS) | set(pins_in) | {pin_out}
    if set(ports) != expected or len(ports) != len(expected):
        raise ProbeError(f"{netlist}: ports {' '.join(ports)} are not {' '.join(sorted(expected))}")
    return Cell(name, netlist.resolve(), ports, pins_in[0], pin_out, pins_in)


# Waveform figures

def crossings(time, values, level: float, rising: bool) -> np.ndarray:
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("crossings need two equal 1-D arrays of at least two points")
    if rising:
        hits = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        hits = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    fraction = (level - values[hits]) / (values[hits + 1] - values[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def edge_figures(time, signal_in, signal_out, vdd: float) -> Figures:
    """Delay from the input's 50 % point and the 10-90 % transition of the output that follows."""
    time = np.asarray(time, dtype=float)
    signal_in = np.asarray(signal_in, dtype=float)
    signal_out = np.asarray(signal_out, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise ProbeError("the time column does not increase")
    input_rising = signal_in[-1] > signal_in[0]
    input_half = crossings(time, signal_in, vdd / 2, input_rising)
    if input_half.size != 1:
        raise ProbeError(f"the input crosses mid-rail {input_half.size} times, expected once")
    start = input_half[0]

    # direction from the settled starting level
    settle = SETTLE_FRACTION * vdd
    if abs(signal_out[0] - vdd) <= settle:
        rising = False
    elif abs(signal_out[0]) <= settle:
        rising = True
    else:
        raise ProbeError(f"the output starts at {signal_out[0]:.4g} V, not at a rail")
    direction = "rise" if rising else "fall"
    near, far = (0.1 * vdd, 0.9 * vdd) if rising else (0.9 * vdd, 0.1 * vdd)

    half = crossings(time, signal_out, vdd / 2, rising)
    half = half[half > start]
    if half.size == 0:
        return Figures(direction, None, None, False)
    middle = half[0]
    delay = middle - start

    # Take the last near-level crossing before mid-rail, so that coupling from the input
    # step, which can briefly push the output past its rail and back, is not counted.
    leaving = crossings(time, signal_out, near, rising)
    leaving = leaving[leaving <= middle]
    arriving = crossings(time, signal_out, far, rising)
    arriving = arriving[arriving >= middle]
    if leaving.size == 0 or arriving.size == 0:
        return Figures(direction, delay, None, False)
    transition = arriving[0] - leaving[-1]

    target = vdd if rising else 0.0
    settled = abs(signal_out[-1] - target) <= settle
    return Figures(direction, delay, transition, settled)


def complete(figures: Figures) -> bool:
    return figures.delay is not None and figures.transition is not None and figures.settled


def problems(edge: Edge) -> list[str]:
    found = []
    if edge.figures.delay is None:
        found.append(f"the output never crosses mid-rail within {edge.stop:g} s, delay {NO_NUMBER}")
    elif edge.figures.transition is None:
        found.append(f"the output does not reach its far 10/90 level within {edge.stop:g} s, transition {NO_NUMBER}")
    elif not edge.figures.settled:
        found.append(f"the output is not within {SETTLE_FRACTION:.0%} of Vdd of its rail at {edge.stop:g} s")
    return found


def slowest(edges: list[Edge]) -> Edge | None:
    """The edge with the longest delay, or None when any delay is missing."""
    if not edges or any(edge.figures.delay is None for edge in edges):
        return None
    return max(edges, key=lambda edge: edge.figures.delay)


def next_stop(stop: float) -> float | None:
    grown = stop * STOP_FACTOR
    return None if grown > MAX_STOP * (1 + 1e-9) else grown


# ngspice output

def parse_waveform(text: str, source: str) -> np.ndarray:
    try:
        return parse_table(text, 3, source)
    except NgspiceError as error:
        raise ProbeError(str(error)) from error


def read_waveform(path: Path) -> np.ndarray:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ProbeError(f"cannot read simulator output {path}: {error}") from error
    return parse_waveform(text, str(path))


def check_window(table: np.ndarray, stop: float, source: str) -> None:
    if abs(table[0, 0]) > 1e-15 or abs(table[-1, 0] - stop) > 1e-6 * stop:
        raise ProbeError(f"{source}: the run covers {table[0, 0]:g} to {table[-1, 0]:g} s, expected 0 to {stop:g} s")


# Deck

def _node(port: str) -> str:
    return port.lower()


def step_deck(cell: Cell, setup: Setup, stops: dict[tuple[str, int], float], loads: tuple[float, ...],
              points: int = POINTS) -> str:
    """Both input edges at every load in one deck; stops holds the stop time of each (edge, load index)."""
    vdd = setup.vdd
    pin_in, pin_out = _node(cell.input), _node(cell.output)
    label = ", ".join(f"{load:g}" for load in loads)
    lines = [
        f"* {cell.name} step response, {setup.name}, {label} F on {cell.output}",
        *setup.header,
        f".include {cell.netlist}",
        f".param a_from=0 a_to={vdd:g}",
    ]
    for port, high in SUPPLY_PORTS.items():
        lines.append(f"V{_node(port)} {_node(port)} 0 {vdd if high else 0:g}")
    lines += [
        f"Vin {pin_in} 0 PWL(0 {{a_from}} {STEP_START:g} {{a_from}} {STEP_START + STEP_EDGE:g} {{a_to}})",
        f"Xdut {' '.join(_node(cell.input) if port in cell.inputs else _node(port) for port in cell.ports)} {cell.name}",
        f"Cload {pin_out} 0 {loads[0]:g}",
    ]

    # The edges run in turn, so each gets its own stop time. TSTEP also caps the internal
    # step, because a very small TSTEP under a long stop time makes ngspice crawl.
    lines += [".control", "set wr_singlescale"]
    for edge in EDGES:
        if edge == "fall":
            lines += [f"alterparam a_from={vdd:g}", "alterparam a_to=0", "reset"]
        for index, load in enumerate(loads):
            step = stops[edge, index] / points
            lines += [
                f"alter cload = {load:g}",
                f"tran {step:.6g} {stops[edge, index]:.6g} 0 {step:.6g}",
                f"wrdata {edge}_{index}.txt v({pin_in}) v({pin_out})",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Runner

def simulate(cell: Cell, setup: Setup, stops: dict[tuple[str, int], float], folder: Path,
             loads: tuple[float, ...], points: int = POINTS) -> dict[tuple[str, int], Figures]:
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    deck = folder / "deck.spice"
    deck.write_text(step_deck(cell, setup, stops, loads, points))
    try:
        run_ngspice(deck, folder)
    except NgspiceError as error:
        raise ProbeError(f"{setup.name}: {error}") from error

    figures = {}
    for key in stops:
        path = folder / f"{key[0]}_{key[1]}.txt"
        table = read_waveform(path)
        check_window(table, stops[key], str(path))
        try:
            figures[key] = edge_figures(table[:, 0], table[:, 1], table[:, 2], setup.vdd)
        except ProbeError as error:
            raise ProbeError(f"{path}: {error}") from error
    return figures


def probe_corner(cell: Cell, setup: Setup, folder: Path, loads: tuple[float, ...]) -> list[Edge]:
    """Grows each edge's stop time tenfold until the edge is complete, all loads in one deck per try."""
    keys = [(edge, index) for edge in EDGES for index in range(len(loads))]
    stops = {key: FIRST_STOP for key in keys}
    tries = {key: 0 for key in keys}
    for _ in range(MAX_TRIES):
        figures = simulate(cell, setup, stops, folder, loads)
        for key in keys:
            tries[key] += 1
        pending = [key for key in keys if not complete(figures[key])]
        grown = {key: next_stop(stops[key]) for key in pending}
        if not pending or any(stop is None for stop in grown.values()):
            break
        stops.update(grown)
    return [Edge(setup.name, edge, figures[edge, index], stops[edge, index], tries[edge, index], loads[index])
            for edge, index in keys]


def probe(cell: Cell, setups: list[Setup], run_dir: Path, loads: tuple[float, ...],
          processes: int = MAX_PROCESSES) -> list[Edge]:
    run_dir = Path(run_dir)
    workers = max(1, min(processes, len(setups)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(probe_corner, cell, setup, run_dir / setup.name, loads) for setup in setups]
        results = [future.result() for future in futures]
    return [edge for group in results for edge in group]


# Report

def format_time(seconds: float | None) -> str:
    if seconds is None:
        return NO_NUMBER
    for scale, unit in ((1.0, "s"), (1e-3, "ms"), (1e-6, "us"), (1e-9, "ns")):
        if abs(seconds) >= scale:
            return f"{seconds / scale:.3g} {unit}"
    return f"{seconds / 1e-12:.3g} ps"


def format_table(cell: Cell, edges: list[Edge]) -> str:
    header = ("corner", "load", "edge", "delay", "transition", "stop", "result")
    rows = [header]
    for edge in edges:
        direction = edge.figures.direction or "?"
        found = problems(edge)
        rows.append((edge.corner, f"{edge.load * 1e15:g} fF", f"{cell.output} {direction}", format_time(edge.figures.delay),
                     format_time(edge.figures.transition), f"{edge.stop:g} s", "; ".join(found) or "ok"))
    widths = [max(len(row[i]) for row in rows) for i in range(len(header))]
    lines = [f"{cell.name}, delay from the input's 50 % point, transition 10-90 %"]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]

    worst = slowest(edges)
    if worst is None:
        lines.append(f"slowest edge over these corners: {NO_NUMBER}")
    else:
        lines.append(f"slowest edge over these corners: {cell.output} {worst.figures.direction} at {worst.corner}, "
                     f"{worst.load * 1e15:g} fF, "
                     f"{format_time(worst.figures.delay)} (step_ns at ten times that: {worst.figures.delay * 1e10:.3g})")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        description="Step response of a cell's output edges at each corner, on the extracted netlist. "
                    "Exit status 0 when every edge has its figures, 1 when an edge has none, 2 on an error.")
    parser.add_argument("cell", help="cell name, e.g. nelvet__inv_1")
    parser.add_argument("--corners", nargs="+", default=["tt"], help="corner names from the [[corner]] tables")
    parser.add_argument("--run-dir", type=Path, required=True, help="folder for decks and simulator output")
    parser.add_argument("--load", nargs="+", default=["0"], help="capacitances on the output, e.g. 2f 50f (default 0)")
    parser.add_argument("--netlist", type=Path, help="extracted netlist (default build/extracted/<cell>.spice)")
    parser.add_argument("--config", type=Path, default=SIGNOFF_CONFIG, help="sign-off configuration")
    args = parser.parse_args(argv)

    try:
        loads = tuple(parse_capacitance(text) for text in args.load)
        known = read_corners(args.config)
        unknown = [name for name in args.corners if name not in known]
        if unknown:
            raise ProbeError(f"unknown corner {', '.join(unknown)}; {args.config} has {', '.join(known)}")
        cell = read_cell(args.cell, args.netlist)
        options = read_options(args.config)
        setups = [corner_setup(known[name], options) for name in args.corners]
        edges = probe(cell, setups, args.run_dir, loads)
    except (ProbeError, NgspiceError) as error:
        print(f"step_probe: error: {error}", file=sys.stderr)
        return 2

    print(format_table(cell, edges))
    return 0 if not any(problems(edge) for edge in edges) else 1


if __name__ == "__main__":
    sys.exit(main())
