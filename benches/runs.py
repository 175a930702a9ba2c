"""Corner, models, netlist and run folder of one bench run, from signoff's variables or the command line."""

from __future__ import annotations

import argparse
import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from char import step_probe
from char.logic import Logic, LogicError
from nelvet.cells import NetlistError, read_cell_table, subckt_ports
from nelvet.config import ROOT, SIGNOFF_CONFIG, ConfigError, read_corners, spice_options
from nelvet.ngspice import SUPPLIES, NgspiceError, Setup, corner_setup, parse_table, run_ngspice

CELL_TABLE = ROOT / "cells" / "cells.toml"
EXTRACTED = ROOT / "build" / "extracted"
SIGNOFF_VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")

# Step response: both input edges at once, on two copies of the cell, in one long run. ngspice
# grows its step after the input edge, so one run covers microsecond and second edges alike.
STEP_START = 10e-9
STEP_EDGE = 1e-9
STEP_STOP = 10.0
STEP_OUTPUT = "step.txt"
STEP_POINTS = 100


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    setup: Setup
    netlist: Path
    folder: Path
    sampled: bool = False


@dataclass(frozen=True)
class BenchCell:
    name: str
    ports: tuple[str, ...]
    logic: Logic

    @property
    def inputs(self) -> tuple[str, ...]:
        return self.logic.inputs

    @property
    def output(self) -> str:
        return self.logic.output


# Set-up

def signoff_run() -> Run:
    missing = [name for name in SIGNOFF_VARIABLES if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; outside signoff give --run-dir and --corner")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    if not header.is_file():
        raise BenchError(f"model header {header} is missing")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as error:
        raise BenchError(f"SIGNOFF_VDD={os.environ['SIGNOFF_VDD']!r} is not a number") from error
    if not 0 < vdd < math.inf:
        raise BenchError(f"SIGNOFF_VDD={os.environ['SIGNOFF_VDD']!r} is no supply")
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    if seed and not seed.isdigit():
        raise BenchError(f"SIGNOFF_SEED={seed!r} is not a sample number")
    setup = Setup(os.environ["SIGNOFF_CORNER"], vdd, (f".include {header}",))
    sampled = bool(seed)
    return Run(setup, Path(os.environ["SIGNOFF_NETLIST"]).resolve(), Path(os.environ["SIGNOFF_DIR"]).resolve(), sampled)


def local_run(cell: str, corner_name: str, run_dir: Path, netlist: Path | None = None, seed: int | None = None,
              config: Path = SIGNOFF_CONFIG) -> Run:
    try:
        corners = read_corners(config)
        if corner_name not in corners:
            raise BenchError(f"unknown corner {corner_name}; {config} has {', '.join(corners)}")
        setup = corner_setup(corners[corner_name], spice_options(config), seed)
    except (ConfigError, NgspiceError) as error:
        raise BenchError(str(error)) from error
    netlist = EXTRACTED / f"{cell}.spice" if netlist is None else netlist
    name = corner_name if seed is None else f"{corner_name}_sample_{seed}"
    return Run(setup, Path(netlist).resolve(), Path(run_dir).resolve() / name, seed is not None)


def add_arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--cell", required=True, help="cell name, e.g. nelvet__inv_1")
    parser.add_argument("--run-dir", type=Path, help="folder for decks and simulator output, outside signoff")
    parser.add_argument("--corner", help="corner name from the [[corner]] tables, with --run-dir")
    parser.add_argument("--seed", type=int, help="mismatch sample, with --run-dir (signoff numbers them from 1)")
    parser.add_argument("--netlist", type=Path, help="cell netlist with --run-dir (default build/extracted/<cell>.spice)")
    parser.add_argument("--config", type=Path, default=SIGNOFF_CONFIG, help="sign-off configuration, with --run-dir")


def run_from(args: argparse.Namespace) -> Run:
    if args.run_dir is None:
        if args.corner or args.netlist or args.seed is not None:
            raise BenchError("--corner, --seed and --netlist go with --run-dir")
        return signoff_run()
    if not args.corner:
        raise BenchError("--run-dir needs --corner")
    return local_run(args.cell, args.corner, args.run_dir, args.netlist, args.seed, args.config)


# Cell

def netlist_ports(netlist: Path, cell: str) -> tuple[str, ...]:
    try:
        return tuple(subckt_ports(Path(netlist).read_text(), cell, str(netlist)))
    except OSError as error:
        raise BenchError(f"cannot read netlist {netlist}: {error}") from error
    except NetlistError as error:
        raise BenchError(str(error)) from error


def read_cell(name: str, netlist: Path, table: Path = CELL_TABLE) -> BenchCell:
    """A logic cell's ports from its netlist and its logic from the cell table; the two must agree."""
    try:
        entry = read_cell_table(table).get(name)
    except NetlistError as error:
        raise BenchError(f"cannot read the cell table {table}: {error}") from error
    if entry is None:
        raise BenchError(f"{table} has no cell {name}")
    if not entry.get("inputs") or len(entry.get("outputs", [])) != 1:
        raise BenchError(f"{name} has inputs {entry.get('inputs')} and outputs {entry.get('outputs')}; "
                         "the bench takes cells with inputs and one output")
    try:
        logic = Logic(entry)
    except (LogicError, TypeError, ValueError) as error:
        raise BenchError(str(error)) from error
    ports = netlist_ports(netlist, name)
    expected = set(SUPPLIES) | set(logic.inputs) | {logic.output}
    if set(ports) != expected or len(ports) != len(expected):
        raise BenchError(f"{netlist}: {name} has the ports {' '.join(ports)}, expected {' '.join(sorted(expected))}")
    return BenchCell(name, ports, logic)


# Deck pieces

def node(port: str) -> str:
    return port.lower()


def supply_lines(vdd: float) -> list[str]:
    return [f"v{node(port)} {node(port)} 0 {share * vdd:g}" for port, share in SUPPLIES.items()]


def instance_line(cell: BenchCell, nodes: dict[str, str] | None = None, name: str = "xdut") -> str:
    nodes = nodes or {}
    return f"{name} {' '.join(nodes.get(port, node(port)) for port in cell.ports)} {cell.name}"


def step_deck(cell: BenchCell, run: Run, load: float, stop: float = STEP_STOP) -> str:
    vdd = run.setup.vdd
    lines = [f"* {cell.name} step response, {run.setup.name}, {load:g} F", *run.setup.header,
             f".include {run.netlist}", *supply_lines(vdd)]
    for edge, (low, high) in (("rise", (0, vdd)), ("fall", (vdd, 0))):
        lines.append(f"vstep_{edge} in_{edge} 0 pwl(0 {low:g} {STEP_START:g} {low:g} {STEP_START + STEP_EDGE:g} {high:g})")
        nodes = {pin: f"in_{edge}" for pin in cell.inputs}
        nodes[cell.output] = f"out_{edge}"
        lines.append(instance_line(cell, nodes, f"x{edge}"))
        lines.append(f"cload_{edge} out_{edge} 0 {load:g}")
    lines += [
        ".control",
        "set wr_singlescale",
        f"tran {stop / STEP_POINTS:g} {stop:g}",
        f"wrdata {STEP_OUTPUT} v(in_rise) v(out_rise) v(in_fall) v(out_fall)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def check_window(table: np.ndarray, stop: float, source: str) -> None:
    if abs(table[0, 0]) > 1e-15 or abs(table[-1, 0] - stop) > 1e-6 * stop:
        raise BenchError(f"{source}: the run covers {table[0, 0]:g} to {table[-1, 0]:g} s, expected 0 to {stop:g} s")


def run_table(text: str, folder: Path, output: str, columns: int, stop: float, ngspice: str = "ngspice") -> np.ndarray:
    """Runs a deck whose wrdata writes one table, and reads the table back; it must cover 0 to stop."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / output
    path.unlink(missing_ok=True)
    deck = folder / "deck.spice"
    deck.write_text(text)
    run_ngspice(deck, folder, ngspice)
    return read_run(path, columns, stop)


def read_run(path: Path, columns: int, stop: float) -> np.ndarray:
    """The table that a transient's wrdata wrote; it must cover 0 to stop."""
    try:
        table = parse_table(Path(path).read_text(), columns, str(path))
    except OSError as error:
        raise BenchError(f"cannot read simulator output {path}: {error}") from error
    except NgspiceError as error:
        raise BenchError(str(error)) from error
    check_window(table, stop, str(path))
    return table


def step_response(cell: BenchCell, run: Run, load: float, ngspice: str = "ngspice",
                  stop: float = STEP_STOP) -> list[step_probe.Figures]:
    """Delay and 10-90 % transition of the output after each input step, all inputs tied."""
    folder = run.folder / "step"
    output = folder / STEP_OUTPUT
    table = run_table(step_deck(cell, run, load, stop), folder, STEP_OUTPUT, 5, stop, ngspice)
    try:
        return [step_probe.edge_figures(table[:, 0], table[:, column], table[:, column + 1], run.setup.vdd)
                for column in (1, 3)]
    except step_probe.ProbeError as error:
        raise BenchError(f"{output}: {error}") from error


def rst_table(headings: tuple[str, ...], rows: list[tuple[str, ...]]) -> list[str]:
    """The lines of a simple RST table, indented to sit under a table directive."""
    widths = [max(len(row[column]) for row in [headings, *rows]) for column in range(len(headings))]
    border = "   " + "  ".join("=" * width for width in widths)

    def line(row):
        return ("   " + "  ".join(text.ljust(width) for text, width in zip(row, widths))).rstrip()

    return [border, line(headings), border, *[line(row) for row in rows], border]


def first_line(error: Exception) -> str:
    lines = str(error).strip().splitlines()
    return lines[0] if lines else type(error).__name__


def format_figures(figures: dict[str, float | None]) -> str:
    """One "name = value" line per figure; a figure without a number gets a line that says so."""
    lines = []
    for name, value in figures.items():
        lines.append(f"{name} = no number" if value is None else f"{name} = {0.0 if value == 0 else value:.6g}")
    return "\n".join(lines)
