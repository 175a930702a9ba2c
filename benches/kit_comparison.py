"""A library cell against the kit's cell of the nearest function and a plain static cell of its devices, by corner."""

from __future__ import annotations

import argparse
import itertools
import shlex
import sys
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.runs import BenchError, first_line, read_run, rst_table
from char.logic import Change, Logic, LogicError, State, parse_function
from char.step_probe import crossings, format_time
from nelvet.cells import NetlistError, read_cell_table, read_schematic, subckt_ports
from nelvet.liberty import LibertyError, read_liberty, table as liberty_table
from nelvet.config import ROOT, SIGNOFF_CONFIG, ConfigError, Corner, read_corners, spice_options
from nelvet.ngspice import (PDK_LIBRARY, SUPPLIES, NgspiceError, balance, corner_setup, power, printed_values,
                            run_ngspice, supply_volts)

# Cells
CELL = "nelvet__inv_1"
PREFIX = "nelvet__"
FUNCTION = "!A"
KIT_CELL = "sky130_fd_sc_hd__inv_1"
PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
PLAIN_DEVICES = {"XM1": "p", "XM2": "n"}
CELL_TABLE = ROOT / "cells" / "cells.toml"
SCHEMATICS = ROOT / "cells"
EXTRACTED = ROOT / "build" / "extracted"
SITE_LEF = ROOT / "lef" / "nelvet__site.lef"
SITE = "nelvet7t"
KIT_LIBRARY = PDK_LIBRARY.parents[2] / "libs.ref" / "sky130_fd_sc_hd"
KIT_SPICE = KIT_LIBRARY / "spice" / "sky130_fd_sc_hd.spice"
KIT_LEF = KIT_LIBRARY / "lef" / "sky130_fd_sc_hd.lef"

# Stimulus and time axis
LOADS = (2e-15, 1e-12)
INPUT_START = 10e-9
INPUT_EDGE = 1e-9
FIRST_WINDOW = 10e-9
GROWTH = 10
MAX_TRIES = 12

# ngspice's alter refuses a PWL of about 500 points or more ("alter: too many args" in the log)
# and keeps A where it was, so the marks per window stay well below 250.
MARKS = 100

# An edge is complete once Y has crossed mid-rail and sits within this share of Vdd of its
# operating point before A moves again. The share bounds the charge left out of the cycle.
SETTLE_FRACTION = 0.005
RAIL_FRACTION = 0.02
STATES = ("low", "high")
# Each cell's supplies by port, on sources of its own, so that its leakage can take VPB's current from KCL
# (nelvet.ngspice.balance)
SUPPLY_SOURCES = {port: port.lower() for port in SUPPLIES}
DECK = "deck.spice"
# ngspice's notes on stderr can land inside a line of its buffered stdout, so a gate's operating
# points are printed to a file of their own
STATIC_VALUES = "static.txt"
PICO = 1e12
FEMTO = 1e15


@dataclass(frozen=True)
class Cell:
    key: str
    label: str
    subckt: str
    ports: tuple[str, ...]
    netlist: Path
    area: float | None
    wiring: tuple[tuple[str, str], ...] = ()


@dataclass(frozen=True)
class Static:
    """Operating point with A held at each rail: the power of every source (W), the level of Y (V) and the
    current that VPWR gives (A)."""

    power: dict[str, float]
    output: dict[str, float]
    vpwr: dict[str, float]


@dataclass(frozen=True)
class Edge:
    delay: float | None
    complete: bool


@dataclass(frozen=True)
class Figures:
    fall_delay: float
    rise_delay: float
    charge: float
    windows: tuple[float, float]


@dataclass
class CornerResult:
    corner: Corner
    static: dict[str, Static]
    figures: dict[tuple[str, int], Figures]
    cycle: Cycle | None = None


# Cells and their netlists

def short_name(cell: str) -> str:
    return cell.removeprefix(PREFIX)


def plain_name(cell: str) -> str:
    return f"plain_{short_name(cell)}"


def table_entry(cell: str, table: Path = CELL_TABLE) -> dict:
    try:
        entry = read_cell_table(table).get(cell)
    except NetlistError as error:
        raise BenchError(str(error)) from error
    if entry is None:
        raise BenchError(f"{table} has no cell {cell}")
    return entry


def check_inverter(cell: str, table: Path = CELL_TABLE) -> None:
    """The cell must be in the table as a one-input inverter from A to Y."""
    entry = table_entry(cell, table)
    function = "".join(entry["function"].split())
    if function != FUNCTION or entry["inputs"] != ["A"] or entry.get("outputs") != ["Y"]:
        raise BenchError(f"{cell} has the function {entry['function']!r} from {entry['inputs']} to "
                         f"{entry.get('outputs')}; the bench takes one-input inverters, Y = {FUNCTION}")


def check_ports(ports, cell: str, source, expected: tuple[str, ...] = PORTS) -> tuple[str, ...]:
    ports = tuple(ports)
    if sorted(port.upper() for port in ports) != sorted(expected) or len(ports) != len(expected):
        raise BenchError(f"{source}: {cell} has the ports {' '.join(ports)}, expected {' '.join(expected)}")
    return ports


def netlist_ports(netlist: Path, cell: str, expected: tuple[str, ...] = PORTS) -> tuple[str, ...]:
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist {netlist}: {error}") from error
    try:
        ports = subckt_ports(text, cell, str(netlist))
    except NetlistError as error:
        raise BenchError(str(error)) from error
    return check_ports(ports, cell, netlist, expected)


def read_kit_subckt(path: Path, cell: str, expected: tuple[str, ...] = PORTS) -> tuple[tuple[str, ...], list[str]]:
    """The lines of one .subckt of the kit's netlist, from its .subckt line to its .ends."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the kit netlist {path}: {error}") from error
    found: list[str] | None = None
    ports: tuple[str, ...] = ()
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if found is None:
            if keyword == ".subckt" and len(words) >= 2 and words[1].lower() == cell.lower():
                found, ports = [line], tuple(words[2:])
            continue
        if keyword == ".subckt" or keyword == ".ends" and len(words) > 1 and words[1].lower() != cell.lower():
            raise BenchError(f"{path}:{number}: {cell} has no .ends before {line.strip()!r}")
        found.append(line)
        if keyword == ".ends":
            break
    else:
        if found is None:
            raise BenchError(f"{path} has no .subckt {cell}")
        raise BenchError(f"{path}: {cell} has no .ends")
    devices = [line for line in found[1:-1] if line.strip()[:1].lower() in ("x", "m")]
    if not devices:
        raise BenchError(f"{path}: {cell} holds no transistors")
    return check_ports(ports, cell, path, expected), found


def write_kit_subckt(source: Path, folder: Path, area: float | None, cell: str = KIT_CELL,
                     expected: tuple[str, ...] = PORTS, label: str | None = None,
                     wiring: tuple[tuple[str, str], ...] = ()) -> Cell:
    ports, lines = read_kit_subckt(source, cell, expected)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    netlist.write_text("\n".join([f"* {cell}, taken from {source}", *lines, ""]))
    return Cell("kit", label or cell, cell, ports, netlist.resolve(), area, wiring)


def plain_netlist(schematic: Path | None = None, cell: str = CELL) -> str:
    """M1 and M2 of the cell, sized and fingered as in its schematic, between the rails as an ordinary inverter."""
    schematic = SCHEMATICS / f"{cell}.spice" if schematic is None else schematic
    plain = plain_name(cell)
    try:
        circuit = read_schematic(schematic, cell)
    except NetlistError as error:
        raise BenchError(str(error)) from error
    lines = [f"* {plain}: M1 and M2 of {cell} as a two-device inverter", f".subckt {plain} {' '.join(PORTS)}"]
    for name, kind in PLAIN_DEVICES.items():
        device = circuit.devices.get(name)
        if device is None:
            raise BenchError(f"{schematic}: {cell} has no {name}")
        if device.kind != kind or device.gate != "A" or "Y" not in (device.drain, device.source):
            raise BenchError(f"{schematic}: {name} is not the {kind} device from Y with its gate on A")
        rail, well = ("VPWR", "VPB") if kind == "p" else ("VGND", "VNB")
        fingers = f" m={device.fingers}" if device.fingers > 1 else ""
        lines.append(f"{name} Y A {rail} {well} {device.model} w={device.width:g} l={device.length:g}{fingers}")
    return "\n".join(lines + [".ends", ""])


def write_plain(folder: Path, schematic: Path | None = None, cell: str = CELL) -> Cell:
    text = plain_netlist(schematic, cell)
    plain = plain_name(cell)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{plain}.spice"
    netlist.write_text(text)
    return Cell("plain", f"{plain} (M1, M2 only)", plain, PORTS, netlist.resolve(), None)


# Areas

def lef_size(path: Path, kind: str, name: str) -> tuple[float, float]:
    """Width and height in um from the SIZE line of a MACRO or SITE in a LEF file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the LEF {path}: {error}") from error
    inside = False
    size = None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not inside:
            inside = words == [kind, name]
            continue
        if words == ["END", name]:
            break
        if words[:1] != ["SIZE"]:
            continue
        if size is not None:
            raise BenchError(f"{path}:{number}: {name} has a second SIZE")
        try:
            if len(words) != 5 or words[2:5:2] != ["BY", ";"]:
                raise ValueError
            size = (float(words[1]), float(words[3]))
        except ValueError:
            raise BenchError(f"{path}:{number}: cannot read the size of {name} from {line.strip()!r}") from None
        if min(size) <= 0:
            raise BenchError(f"{path}:{number}: {name} has the size {line.strip()!r}")
    if not inside:
        raise BenchError(f"{path} has no {kind} {name}")
    if size is None:
        raise BenchError(f"{path}: {kind} {name} has no SIZE")
    return size


def cell_area(cell: str = CELL, table: Path = CELL_TABLE, site_lef: Path = SITE_LEF) -> float:
    sites = table_entry(cell, table).get("sites")
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
        raise BenchError(f"{table}: {cell} needs sites as a positive whole number, not {sites!r}")
    width, height = lef_size(site_lef, "SITE", SITE)
    return sites * width * height


def kit_area(lef: Path = KIT_LEF, cell: str = KIT_CELL) -> float:
    width, height = lef_size(lef, "MACRO", cell)
    return width * height


# Waveform figures

def _check_axis(time: np.ndarray, *columns: np.ndarray) -> None:
    if time.ndim != 1 or time.size < 3 or any(column.shape != time.shape for column in columns):
        raise BenchError("the waveform needs equal columns of at least three points")
    if np.any(np.diff(time) <= 0):
        raise BenchError("the time column does not increase")


def input_edges(time, signal_in, vdd: float) -> list[tuple[float, bool]]:
    """A's two mid-rail crossings, each with whether A rises there, in time order."""
    edges = sorted([(float(moment), True) for moment in crossings(time, signal_in, vdd / 2, True)]
                   + [(float(moment), False) for moment in crossings(time, signal_in, vdd / 2, False)])
    if len(edges) != 2 or edges[0][1] == edges[1][1]:
        raise BenchError(f"A crosses mid-rail {len(edges)} times, expected one rise and one fall")
    return edges


def cycle_edges(time, signal_in, signal_out, vdd: float, levels: dict[str, float],
                input_edge: float = INPUT_EDGE) -> dict[str, Edge]:
    """The Y edge that follows each A edge, named by Y's direction.

    The delay runs from A's mid-rail crossing to Y's first mid-rail crossing the other way.
    Y is judged settled half an input edge before the next A edge starts, or at the end.
    """
    time, signal_in, signal_out = (np.asarray(column, dtype=float) for column in (time, signal_in, signal_out))
    _check_axis(time, signal_in, signal_out)
    edges = input_edges(time, signal_in, vdd)
    settle = SETTLE_FRACTION * vdd
    result = {}
    for index, (start, rises) in enumerate(edges):
        end = edges[index + 1][0] - input_edge if index + 1 < len(edges) else time[-1]
        name = "fall" if rises else "rise"
        target = levels["high" if rises else "low"]
        middle = crossings(time, signal_out, vdd / 2, not rises)
        middle = middle[(middle > start) & (middle <= end)]
        if middle.size == 0:
            result[name] = Edge(None, False)
            continue
        settled = abs(float(np.interp(end, time, signal_out)) - target) <= settle
        result[name] = Edge(float(middle[0] - start), settled)
    return result


def cycle_charge(time, signal_in, current, vdd: float, standing: dict[str, float]) -> float:
    """Charge drawn from VPWR over the whole run, less the standing current of each A state.

    current is the current ngspice gives for the VPWR source, into its positive node, so the cell
    draws its negative. The standing currents (A) come from the operating points, and each is
    taken off for the time A spends on that side of mid-rail.
    """
    time, signal_in, current = (np.asarray(column, dtype=float) for column in (time, signal_in, current))
    _check_axis(time, signal_in, current)
    edges = input_edges(time, signal_in, vdd)
    drawn = float(np.trapezoid(-current, time))
    high = signal_in[0] > vdd / 2
    moments = [float(time[0])] + [moment for moment, _ in edges] + [float(time[-1])]
    for begin, end in zip(moments, moments[1:]):
        drawn -= standing["high" if high else "low"] * (end - begin)
        high = not high
    return drawn


def next_windows(windows: tuple[float, float], edges: dict[str, Edge],
                 order: tuple[str, str] = ("fall", "rise")) -> tuple[float, float] | None:
    """Each incomplete half grows tenfold; None once both are complete. order names the edge of each half.

    While the first edge is incomplete, the second starts from the wrong level and says little about
    its own window, so it grows at most to the first window until then.
    """
    first, second = edges[order[0]], edges[order[1]]
    if first.complete and second.complete:
        return None
    grown_first = windows[0] if first.complete else windows[0] * GROWTH
    grown_second = windows[1]
    if not second.complete and (first.complete or windows[1] * GROWTH <= grown_first * (1 + 1e-9)):
        grown_second = windows[1] * GROWTH
    return grown_first, grown_second


# Deck

def input_points(windows: tuple[float, float], vdd: float, marks: int = MARKS) -> list[tuple[float, float]]:
    """A's PWL points: low, up at INPUT_START, down a fall window later, then a rise window to the end.

    ngspice takes one largest step for the whole run, which would be set by the shorter half.
    Points that leave A where it is are placed marks times in each window instead, because
    ngspice ends a step at every breakpoint, so the step in each half follows its own window.
    """
    points = [(0.0, 0.0)]
    start = INPUT_START
    for window, (old, new) in zip(windows, ((0.0, vdd), (vdd, 0.0))):
        points += [(start, old), (start + INPUT_EDGE, new)]
        points += [(start + window * mark / marks, new) for mark in range(1, marks)
                   if window * mark / marks > INPUT_EDGE * 2]
        start += window
    points.append((start, 0.0))
    return points


def stop_time(windows: tuple[float, float]) -> float:
    return INPUT_START + sum(windows)


def _pwl(points) -> str:
    return " ".join(f"{moment:.15g} {volts:.6g}" for moment, volts in points)


def _instance(cell: Cell) -> str:
    nodes = {"A": f"a_{cell.key}", "Y": f"y_{cell.key}"} | {port: f"{source}_{cell.key}" for port, source in
                                                             SUPPLY_SOURCES.items()}
    return f"x{cell.key} {' '.join(nodes[port.upper()] for port in cell.ports)} {cell.subckt}"


def waveform_name(key: tuple[str, int]) -> str:
    return f"{key[0]}_{key[1]}.txt"


def static_names(cells, states=STATES) -> list[str]:
    quantities = [*SUPPLY_SOURCES.values(), "a", "y"]
    return [f"{state}_{quantity}_{cell.key}" for state in states for cell in cells for quantity in quantities]


def deck_text(corner: Corner, header, cells: list[Cell], runs: dict[tuple[str, int], tuple[float, float]],
              operating_points: bool) -> str:
    vdd = corner.vdd
    by_key = {cell.key: cell for cell in cells}
    names = ", ".join(cell.subckt for cell in cells)
    lines = [f"* kit comparison of {names}, {corner.name} ({corner.process}, {corner.temperature:g} C, {vdd:g} V)",
             *header]
    lines += [f".include {cell.netlist}" for cell in cells]
    for cell in cells:
        lines += [f"v{source}_{cell.key} {source}_{cell.key} 0 {supply_volts(vdd)[port]:g}"
                  for port, source in SUPPLY_SOURCES.items()]
        lines += [
            f"va_{cell.key} a_{cell.key} 0 pwl(0 0 1 0)",
            _instance(cell),
            f"cload_{cell.key} y_{cell.key} 0 {LOADS[0]:g}",
        ]
    lines += [".control", "set wr_singlescale", "set numdgt=16"]

    # Static states
    if operating_points:
        for state in STATES:
            level = vdd if state == "high" else 0.0
            lines += [f"alter @va_{cell.key}[pwl] = [ 0 {level:g} 1 {level:g} ]" for cell in cells]
            lines.append("op")
            for cell in cells:
                lines += [f"let {state}_{source}_{cell.key} = i(v{source}_{cell.key})"
                          for source in [*SUPPLY_SOURCES.values(), "a"]]
                lines.append(f"let {state}_y_{cell.key} = v(y_{cell.key})")
            lines += [f"print {' '.join(static_names(cells, [state]))}", "destroy all"]
        lines += [f"alter @va_{cell.key}[pwl] = [ 0 0 1 0 ]" for cell in cells]

    # Cycles
    for key, windows in runs.items():
        cell = by_key[key[0]]
        stop = stop_time(windows)
        step = max(windows) / MARKS
        lines += [
            f"alter @va_{cell.key}[pwl] = [ {_pwl(input_points(windows, vdd))} ]",
            f"alter cload_{cell.key} = {LOADS[key[1]]:g}",
            f"tran {step:.6g} {stop:.15g} 0 {step:.6g}",
            f"wrdata {waveform_name(key)} v(a_{cell.key}) v(y_{cell.key}) i(vvpwr_{cell.key})",
            "destroy all",
            f"alter @va_{cell.key}[pwl] = [ 0 0 1 0 ]",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ngspice output

def state_power(values: dict[str, float], state: str, key: str, inputs: dict[str, float], vdd: float
                ) -> tuple[float, float]:
    """Power of every source and VPWR's current in one state; inputs gives each input's level (V)."""
    # ngspice gives a source's current into its positive node, so the cell draws its negative
    drawn = balance({port: -values[f"{state}_{source}_{key}"] for port, source in
                     [*SUPPLY_SOURCES.items(), *((pin, pin.lower()) for pin in inputs)]})
    return power(drawn, supply_volts(vdd) | inputs), drawn["VPWR"]


def read_static(log: str, cells: list[Cell], vdd: float, source: str) -> dict[str, Static]:
    try:
        values = printed_values(log, static_names(cells), source)
    except NgspiceError as error:
        raise BenchError(str(error)) from error
    result = {}
    for cell in cells:
        given, vpwr = {}, {}
        for state in STATES:
            given[state], vpwr[state] = state_power(values, state, cell.key, {"A": vdd if state == "high" else 0.0},
                                                    vdd)
        output = {state: values[f"{state}_y_{cell.key}"] for state in STATES}
        if output["low"] < (1 - RAIL_FRACTION) * vdd or output["high"] > RAIL_FRACTION * vdd:
            raise BenchError(f"{source}: {cell.label} holds Y at {output['low']:.4g} V with A low and "
                             f"{output['high']:.4g} V with A high, so it does not invert")
        result[cell.key] = Static(given, output, vpwr)
    return result


def read_waveform(path: Path, stop: float) -> np.ndarray:
    return read_run(path, 4, stop)


def cycle_figures(table: np.ndarray, vdd: float, static: Static, source: str
                  ) -> tuple[dict[str, Edge], float]:
    time, signal_in, signal_out, current = table.T
    try:
        initial = static.output["high" if signal_in[0] > vdd / 2 else "low"]
        if abs(signal_out[0] - initial) > SETTLE_FRACTION * vdd:
            raise BenchError(f"Y starts at {signal_out[0]:.4g} V, not at its operating point of {initial:.4g} V")
        edges = cycle_edges(time, signal_in, signal_out, vdd, static.output)
        standing = static.vpwr
        return edges, cycle_charge(time, signal_in, current, vdd, standing)
    except BenchError as error:
        raise BenchError(f"{source}: {error}") from error


# Runs

def measure_corner(cells: list[Cell], corner: Corner, options: str, folder: Path, ngspice: str = "ngspice",
                   first_window: float = FIRST_WINDOW, max_tries: int = MAX_TRIES) -> CornerResult:
    """Every cell at every load, one ngspice process per try; each run's two halves grow until complete."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = corner_setup(corner, options).header
    windows = {(cell.key, index): (first_window, first_window) for cell in cells for index in range(len(LOADS))}
    labels = {cell.key: cell.label for cell in cells}
    static: dict[str, Static] = {}
    figures: dict[tuple[str, int], Figures] = {}
    runs: dict[tuple[str, int], tuple[float, float]] = {}
    for _ in range(max_tries):
        runs = {key: value for key, value in windows.items() if key not in figures}
        for old in folder.glob("*.txt"):
            old.unlink()
        deck = folder / DECK
        deck.write_text(deck_text(corner, header, cells, runs, not static))
        try:
            log = run_ngspice(deck, folder, ngspice)
        except NgspiceError as error:
            raise BenchError(f"{corner.name}: {first_line(error)} (log in {folder / 'ngspice.log'})") from error
        refused = [line.strip() for line in log.splitlines() if line.strip().lower().startswith("alter:")]
        if refused:
            raise BenchError(f"{corner.name}: ngspice refused a change of the deck: {refused[0]}")
        if not static:
            static = read_static(log, cells, corner.vdd, str(folder / "ngspice.log"))

        for key, window in runs.items():
            table = read_waveform(folder / waveform_name(key), stop_time(window))
            edges, charge = cycle_figures(table, corner.vdd, static[key[0]], str(folder / waveform_name(key)))
            grown = next_windows(window, edges)
            if grown is None:
                figures[key] = Figures(edges["fall"].delay, edges["rise"].delay, charge, window)
            else:
                windows[key] = grown
        if len(figures) == len(windows):
            return CornerResult(corner, static, figures)

    key = next(key for key in runs if key not in figures)
    raise BenchError(f"{corner.name}: {labels[key[0]]} with {format_load(LOADS[key[1]])} has no complete Y edges after "
                     f"{max_tries} tries, the last with windows of {runs[key][0]:g} s and {runs[key][1]:g} s")


# Report

def _number(value: float) -> str:
    return f"{0.0 if value == 0 else value:.3g}"


def format_load(load: float) -> str:
    return f"{load * FEMTO:g} fF" if load < 1e-12 else f"{load * PICO:g} pF"


def table_rows(results: list[CornerResult], cells: list[Cell]) -> list[tuple[str, ...]]:
    rows = []
    for result in results:
        corner = result.corner
        for cell in cells:
            static = result.static[cell.key]
            area = "not drawn" if cell.area is None else f"{cell.area:.2f}"
            for index, load in enumerate(LOADS):
                figures = result.figures[cell.key, index]
                multiple = f"{figures.charge / (load * corner.vdd):.3f}" if load == max(LOADS) else ""
                rows.append((
                    f"{corner.name}, {corner.temperature:g} C",
                    cell.label,
                    format_load(load),
                    format_time(figures.fall_delay),
                    format_time(figures.rise_delay),
                    _number(figures.charge * FEMTO),
                    multiple,
                    _number(static.power["low"] * PICO),
                    _number(static.power["high"] * PICO),
                    area,
                ))
    return rows


HEADINGS = ("corner", "cell", "load", "Y fall delay", "Y rise delay", "charge (fC)", "charge / C Vdd",
            "leakage, A low (pW)", "leakage, A high (pW)", "area (um2)")


def format_table(results: list[CornerResult], cells: list[Cell], command: str, cell: str = CELL) -> str:
    vdd = ", ".join(sorted({f"{result.corner.vdd:.2f} V" for result in results}))
    caption = (f".. table:: {short_name(cell).upper()}, {KIT_CELL} and {plain_name(cell)} at {vdd}, 1 ns input edges "
               f"(``{command}``)")
    notes = ("Delays run from A's 50% point to Y's. The charge is drawn from VPWR over one cycle of A (one rise "
             "and one fall), less VPWR's standing current over the same time. Leakage is the power of every "
             "source at the operating point with A held at each rail.")
    return "\n".join([caption, "", *rst_table(HEADINGS, table_rows(results, cells)), "", notes])


# Threshold gates

OUTPUT = "Y"


@dataclass(frozen=True)
class KitGate:
    """A kit cell for the threshold gates that set on its function. wiring puts each kit input on a pin of
    the gate or on the output, which makes the kit cell hold."""

    cell: str
    function: str
    output: str
    wiring: tuple[tuple[str, str], ...]
    label: str


KIT_GATES = (
    KitGate("sky130_fd_sc_hd__maj3_1", "A & B | A & C | B & C", "X", (("A", "A"), ("B", "B"), ("C", OUTPUT)),
            "C tied to X"),
    KitGate("sky130_fd_sc_hd__a21o_1", "A1 & A2 | B1", "X", (("A1", "B"), ("A2", "C"), ("B1", "A")),
            "B1 on A, A1 on B, A2 on C"),
)
# The datasheet gives every threshold gate's area against the kit's C-element
AREA_KIT_CELL = "sky130_fd_sc_hd__maj3_1"

# Schmitt core and output inverter: kind, gate and the two channel ends of each device
CORE_DEVICES = {
    "XM3": ("p", "yb", {"g", "vmp"}),
    "XM4": ("n", "yb", {"g", "vmn"}),
    "XM5": ("p", "g", {"vmp", "VPWR"}),
    "XM6": ("n", "g", {"vmn", "VGND"}),
}
OUTPUT_DEVICES = {"XO1": ("p", "yb", {OUTPUT, "VPWR"}), "XO2": ("n", "yb", {OUTPUT, "VGND"})}
PLAIN_NETS = {"vmp": "VPWR", "vmn": "VGND", "g": OUTPUT}

HALVES = ("rise", "fall")

# Marks that one input's PWL may carry over the whole cycle, below ngspice's alter limit
PWL_MARKS = 2 * MARKS


@dataclass(frozen=True)
class Move:
    """One input move of the cycle, with the gate's state after it."""

    pin: str
    rises: bool
    after: State
    half: int
    edge: str | None


@dataclass(frozen=True)
class Cycle:
    inputs: tuple[str, ...]
    moves: tuple[Move, ...]
    rise: Change
    fall: Change
    liberty: Path | None


class WiredLogic(Logic):
    """A kit cell's logic with its inputs on a gate's pins or on its own output."""

    def __init__(self, kit: KitGate, gate: Logic):
        self.name = kit.cell
        self.inputs = gate.inputs
        self.output = gate.output
        self.threshold, self.weights, self.text = None, {}, kit.function
        self.wiring = dict(kit.wiring)
        self._function = parse_function(kit.function, tuple(self.wiring))

    @property
    def holds(self) -> bool:
        return self.output in self.wiring.values()

    def next_output(self, vector, output: int | None) -> int | None:
        levels = self.levels(vector)
        for _ in range(len(self.wiring) + 1):
            if output is None and self.holds:
                return None
            after = self._function({port: output if pin == self.output else levels[pin]
                                    for port, pin in self.wiring.items()})
            if after == output:
                return after
            output = after
        raise LogicError(f"{self.name}: the output does not settle with the inputs at {vector}")


def input_vectors(count: int) -> list[tuple[int, ...]]:
    return list(itertools.product((0, 1), repeat=count))


def gate_logic(entry: dict) -> Logic:
    try:
        return Logic(entry)
    except (LogicError, TypeError, ValueError) as error:
        raise BenchError(str(error)) from error


def kit_gate(logic: Logic, kits: tuple[KitGate, ...] = KIT_GATES) -> tuple[KitGate, WiredLogic]:
    """The kit cell that sets Y on exactly the gate's input states."""
    for kit in kits:
        if {pin for _, pin in kit.wiring} - {logic.output} != set(logic.inputs):
            continue
        wired = WiredLogic(kit, logic)
        sets = [logic.next_output(vector, 0) for vector in input_vectors(len(logic.inputs))]
        if [wired.next_output(vector, 0) for vector in input_vectors(len(logic.inputs))] == sets:
            return kit, wired
    raise BenchError(f"none of the kit cells {', '.join(kit.cell for kit in kits)} sets {logic.output} on the "
                     f"input states that set {logic.name}")


def shared_changes(gate: Logic, kit: Logic) -> list[Change]:
    """The gate's output edges that the kit cell makes too, from the same state on the same input move."""
    kit_after = {(change.before, change.pin): change.after for change in kit.changes()}
    return [change for change in gate.changes() if kit_after.get((change.before, change.pin)) == change.after]


def side(change: Change, inputs: tuple[str, ...]) -> list[tuple[str, int]]:
    return [(pin, level) for pin, level in zip(inputs, change.before.vector) if pin != change.pin]


def when(change: Change, inputs: tuple[str, ...]) -> str:
    return "&".join(pin if level else f"!{pin}" for pin, level in side(change, inputs))


def _names(pins: list[str]) -> str:
    return pins[0] if len(pins) == 1 else f"{', '.join(pins[:-1])} and {pins[-1]}"


def arc_text(change: Change, inputs: tuple[str, ...]) -> str:
    """For example "B rises with A high"."""
    groups = [(level, [pin for pin, held in side(change, inputs) if held == level]) for level in (1, 0)]
    held = [f"{_names(pins)} {'high' if level else 'low'}" for level, pins in groups if pins]
    move = f"{change.pin} {'rises' if change.input_rises else 'falls'}"
    return f"{move} with {', '.join(held)}" if held else move


# Arcs

def liberty_delays(path: Path, cell: str, output: str) -> dict[tuple[str, str, str], float] | None:
    """Each timing arc's delay at the fastest slew and the largest load, by related pin, when and edge;
    None when the library has no such cell. The project's templates index the slew first."""
    try:
        library = read_liberty(path)
        group = library.find_one("cell", cell)
        if group is None:
            return None
        pin = group.find_one("pin", output)
        if pin is None:
            raise BenchError(f"{path}: {cell} has no pin {output}")
        delays = {}
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin", "")
            condition = "".join(str(timing.attributes.get("when", "")).split())
            for edge in HALVES:
                tables = timing.find(f"cell_{edge}")
                if len(tables) > 1:
                    raise BenchError(f"{tables[1].where()}: a second cell_{edge} in one timing group")
                if tables:
                    lookup = liberty_table(tables[0])
                    position = [0] + [len(axis) - 1 for axis in lookup.indices[1:]]
                    delays[related, condition, edge] = lookup.entry(position)
    except LibertyError as error:
        raise BenchError(str(error)) from error
    return delays


def default_change(changes: list[Change], rising: bool) -> Change:
    """The last input of the cell table that moves Y this way, at its first side state."""
    found = [change for change in changes if change.output_rises == rising]
    if not found:
        raise BenchError(f"no input makes Y {'rise' if rising else 'fall'} in both cells")
    return min(found, key=lambda change: (-change.index, change.before.vector))


def choose_changes(corner: Corner, cell: str, logic: Logic, changes: list[Change]
                   ) -> tuple[Change, Change, Path | None]:
    """The slowest rise and fall of the corner's Liberty, or the default ones when no library holds the cell."""
    for name in corner.libs:
        path = ROOT / name
        if not path.is_file():
            continue
        delays = liberty_delays(path, cell, logic.output)
        if delays is None:
            continue
        chosen = []
        for edge in HALVES:
            found = [change for change in changes if change.output_rises == (edge == "rise")]
            for change in found:
                if (change.pin, when(change, logic.inputs), edge) not in delays:
                    raise BenchError(f"{path}: {cell} has no cell_{edge} as {arc_text(change, logic.inputs)}")
            if not found:
                raise BenchError(f"no input makes Y {edge} in both cells")
            chosen.append(max(found, key=lambda change: delays[change.pin, when(change, logic.inputs), edge]))
        return chosen[0], chosen[1], path
    return default_change(changes, True), default_change(changes, False), None


# Cycle

def walk(logics, start: tuple[int, ...], goal: tuple[int, ...], output: int) -> list[tuple[int, ...]]:
    """The shortest walk of vectors from start to goal, one input at a time, that leaves every cell's output
    at output."""
    paths = {start: []}
    queue = deque([start])
    while queue:
        vector = queue.popleft()
        if vector == goal:
            return paths[vector]
        for index in range(len(vector)):
            after = tuple(level ^ 1 if at == index else level for at, level in enumerate(vector))
            if after in paths or any(logic.next_output(after, output) != output for logic in logics):
                continue
            paths[after] = paths[vector] + [after]
            queue.append(after)
    raise BenchError(f"no walk from {start} to {goal} holds Y at {output} in every cell")


def gate_cycle(gate: Logic, kit: Logic, rise: Change, fall: Change, liberty: Path | None = None) -> Cycle:
    """From every input low, walk to the rise, make it, walk to the fall, make it and walk back."""
    low = (0,) * len(gate.inputs)
    for logic in (gate, kit):
        if not logic.unique(low) or logic.next_output(low, 0) != 0:
            raise BenchError(f"{logic.name}: Y is not low with every input low whatever came before")
    moves = []
    vector, output = low, 0

    def add(after: tuple[int, ...], level: int, half: int, edge: str | None = None) -> None:
        index = next(at for at, (old, new) in enumerate(zip(vector, after)) if old != new)
        moves.append(Move(gate.inputs[index], after[index] == 1, State(after, level), half, edge))

    for half, (edge, change) in enumerate(zip(HALVES, (rise, fall))):
        for after in walk((gate, kit), vector, change.before.vector, output):
            add(after, output, half)
            vector = after
        add(change.after.vector, change.after.output, half, edge)
        vector, output = change.after.vector, change.after.output
    for after in walk((gate, kit), vector, low, output):
        add(after, output, len(HALVES) - 1)
        vector = after
    return Cycle(gate.inputs, tuple(moves), rise, fall, liberty)


def cycle_text(cycle: Cycle) -> str:
    return ", ".join(f"{move.pin} {'up' if move.rises else 'down'}" for move in cycle.moves)


def gate_points(cycle: Cycle, windows: tuple[float, float], vdd: float, marks: int = MARKS
                ) -> dict[str, list[tuple[float, float]]]:
    """Each input's PWL points. Every move gets the window of its half, and the moving input carries the
    marks that keep ngspice's step within that window (input_points)."""
    most = max(sum(move.pin == pin for move in cycle.moves) for pin in cycle.inputs)
    marks = min(marks, PWL_MARKS // most)
    points = {pin: [(0.0, 0.0)] for pin in cycle.inputs}
    start = INPUT_START
    for move in cycle.moves:
        window = windows[move.half]
        old, new = (0.0, vdd) if move.rises else (vdd, 0.0)
        points[move.pin] += [(start, old), (start + INPUT_EDGE, new)]
        points[move.pin] += [(start + window * mark / marks, new) for mark in range(1, marks)
                             if window * mark / marks > INPUT_EDGE * 2]
        start += window
    for pin, level in zip(cycle.inputs, cycle.moves[-1].after.vector):
        points[pin].append((start, level * vdd))
    return points


def gate_stop_time(cycle: Cycle, windows: tuple[float, float]) -> float:
    return INPUT_START + sum(windows[move.half] for move in cycle.moves)


def state_name(vector: tuple[int, ...]) -> str:
    if not any(vector):
        return "low"
    if all(vector):
        return "high"
    return "s" + "".join(str(level) for level in vector)


def operating_vectors(cycle: Cycle) -> list[tuple[int, ...]]:
    """Every input state of the cycle, and every input high for the leakage."""
    count = len(cycle.inputs)
    return sorted({(0,) * count, (1,) * count, *(move.after.vector for move in cycle.moves)})


# Plain static gate

def plain_gate_netlist(schematic: Path | None = None, cell: str = "nelvet__th22_1") -> str:
    """The gate's schematic without its Schmitt core: vmp on VPWR, vmn on VGND and g on Y."""
    schematic = SCHEMATICS / f"{cell}.spice" if schematic is None else schematic
    plain = plain_name(cell)
    try:
        circuit = read_schematic(schematic, cell)
    except NetlistError as error:
        raise BenchError(str(error)) from error
    for name, (kind, gate, ends) in (CORE_DEVICES | OUTPUT_DEVICES).items():
        device = circuit.devices.get(name)
        if device is None:
            raise BenchError(f"{schematic}: {cell} has no {name}")
        if device.kind != kind or device.gate != gate or {device.drain, device.source} != ends:
            raise BenchError(f"{schematic}: {name} is not the {kind} device from {' to '.join(sorted(ends))} "
                             f"with its gate on {gate}")
    lines = [f"* {plain}: {cell} without its Schmitt core, as a static NCL gate",
             f".subckt {plain} {' '.join(circuit.ports)}"]
    for name, device in circuit.devices.items():
        if name in CORE_DEVICES:
            continue
        # A channel on g would short the output once g is Y, and a gate on vmp or vmn would be stuck
        if "g" in (device.drain, device.source) or device.gate in ("vmp", "vmn"):
            raise BenchError(f"{schematic}: {name} does not fit the core's wiring, so the core cannot be taken out")
        nets = [PLAIN_NETS.get(net, net) for net in (device.drain, device.gate, device.source)]
        fingers = f" m={device.fingers}" if device.fingers > 1 else ""
        lines.append(f"{name} {' '.join(nets)} {device.bulk} {device.model} w={device.width:g} l={device.length:g}"
                     f"{fingers}")
    return "\n".join(lines + [".ends", ""])


def write_plain_gate(folder: Path, schematic: Path | None = None, cell: str = "nelvet__th22_1") -> Cell:
    text = plain_gate_netlist(schematic, cell)
    plain = plain_name(cell)
    ports = tuple(subckt_ports(text, plain, plain))
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{plain}.spice"
    netlist.write_text(text)
    return Cell("plain", f"{plain} (static NCL)", plain, ports, netlist.resolve(), None,
                tuple((port, port) for port in ports if port not in SUPPLY_SOURCES))


# Gate deck

def _gate_instance(cell: Cell) -> str:
    nets = {port: f"{source}_{cell.key}" for port, source in SUPPLY_SOURCES.items()}
    nets |= {port.upper(): f"{pin.lower()}_{cell.key}" for port, pin in cell.wiring}
    return f"x{cell.key} {' '.join(nets[port.upper()] for port in cell.ports)} {cell.subckt}"


def gate_static_names(cells, inputs: tuple[str, ...], states) -> list[str]:
    quantities = [*SUPPLY_SOURCES.values(), *(pin.lower() for pin in inputs), "y"]
    return [f"{state}_{quantity}_{cell.key}" for state in states for cell in cells for quantity in quantities]


def gate_deck_text(corner: Corner, header, cells: list[Cell], cycle: Cycle,
                   runs: dict[tuple[str, int], tuple[float, float]], operating_points: bool) -> str:
    vdd = corner.vdd
    by_key = {cell.key: cell for cell in cells}
    pins = [pin.lower() for pin in cycle.inputs]
    names = ", ".join(cell.subckt for cell in cells)
    lines = [f"* kit comparison of {names}, {corner.name} ({corner.process}, {corner.temperature:g} C, {vdd:g} V)",
             *header]
    lines += [f".include {cell.netlist}" for cell in cells]
    for cell in cells:
        lines += [f"v{source}_{cell.key} {source}_{cell.key} 0 {supply_volts(vdd)[port]:g}"
                  for port, source in SUPPLY_SOURCES.items()]
        lines += [f"v{pin}_{cell.key} {pin}_{cell.key} 0 pwl(0 0 1 0)" for pin in pins]
        lines += [_gate_instance(cell), f"cload_{cell.key} y_{cell.key} 0 {LOADS[0]:g}"]
    lines += [".control", "set wr_singlescale", "set numdgt=16"]
    rest = [f"alter @v{pin}_{cell.key}[pwl] = [ 0 0 1 0 ]" for cell in cells for pin in pins]

    # Static states
    if operating_points:
        for vector in operating_vectors(cycle):
            state = state_name(vector)
            lines += [f"alter @v{pin}_{cell.key}[pwl] = [ 0 {level * vdd:g} 1 {level * vdd:g} ]"
                      for cell in cells for pin, level in zip(pins, vector)]
            lines.append("op")
            for cell in cells:
                lines += [f"let {state}_{source}_{cell.key} = i(v{source}_{cell.key})"
                          for source in [*SUPPLY_SOURCES.values(), *pins]]
                lines.append(f"let {state}_y_{cell.key} = v(y_{cell.key})")
            lines += [f"print {' '.join(gate_static_names(cells, cycle.inputs, [state]))} >> {STATIC_VALUES}",
                      "destroy all"]
        lines += rest

    # Cycles
    for key, windows in runs.items():
        cell = by_key[key[0]]
        points = gate_points(cycle, windows, vdd)
        step = max(windows) / MARKS
        lines += [f"alter @v{pin.lower()}_{cell.key}[pwl] = [ {_pwl(points[pin])} ]" for pin in cycle.inputs]
        lines += [
            f"alter cload_{cell.key} = {LOADS[key[1]]:g}",
            f"tran {step:.6g} {gate_stop_time(cycle, windows):.15g} 0 {step:.6g}",
            f"wrdata {waveform_name(key)} {' '.join(f'v({pin}_{cell.key})' for pin in pins)} v(y_{cell.key}) "
            f"i(vvpwr_{cell.key})",
            "destroy all",
            *rest,
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_gate_static(text: str, cells: list[Cell], cycle: Cycle, logics: dict[str, Logic], vdd: float, source: str
                     ) -> dict[str, Static]:
    """Operating points by state name from the static values file. A cell whose output is set by the inputs
    must hold it at its rail."""
    vectors = operating_vectors(cycle)
    try:
        values = printed_values(text, gate_static_names(cells, cycle.inputs, map(state_name, vectors)), source,
                                every_line=True)
    except NgspiceError as error:
        raise BenchError(str(error)) from error
    result = {}
    for cell in cells:
        given, output, vpwr = {}, {}, {}
        for vector in vectors:
            state = state_name(vector)
            levels = {pin: level * vdd for pin, level in zip(cycle.inputs, vector)}
            given[state], vpwr[state] = state_power(values, state, cell.key, levels, vdd)
            output[state] = values[f"{state}_y_{cell.key}"]
            logic = logics[cell.key]
            if logic.unique(vector) and abs(output[state] - logic.next_output(vector, 0) * vdd) > RAIL_FRACTION * vdd:
                inputs = " ".join(f"{pin}={level}" for pin, level in zip(cycle.inputs, vector))
                raise BenchError(f"{source}: {cell.label} holds Y at {output[state]:.4g} V with {inputs}")
        result[cell.key] = Static(given, output, vpwr)
    return result


# Gate waveforms

def move_moments(time, levels: dict[str, np.ndarray], moves: tuple[Move, ...], vdd: float) -> list[float]:
    """The mid-rail crossing of each move's input, in the order of the moves."""
    found = {}
    for pin, signal in levels.items():
        edges = sorted([(float(moment), True) for moment in crossings(time, signal, vdd / 2, True)]
                       + [(float(moment), False) for moment in crossings(time, signal, vdd / 2, False)])
        wanted = [move.rises for move in moves if move.pin == pin]
        if [rises for _, rises in edges] != wanted:
            raise BenchError(f"{pin} crosses mid-rail {len(edges)} times, expected {len(wanted)} in the cycle's order")
        found[pin] = iter(moment for moment, _ in edges)
    moments = [next(found[move.pin]) for move in moves]
    if any(later <= earlier for earlier, later in zip(moments, moments[1:])):
        raise BenchError("the inputs do not move in the cycle's order")
    return moments


def gate_edges(time, signal_out, moments: list[float], moves: tuple[Move, ...], vdd: float,
               levels: dict[str, float], input_edge: float = INPUT_EDGE) -> dict[str, Edge]:
    """The Y edge of each measured move, complete once Y has settled at the end of every move of its half."""
    settle = SETTLE_FRACTION * vdd
    settled = [True] * len(HALVES)
    delays = {}
    for index, (move, start) in enumerate(zip(moves, moments)):
        end = moments[index + 1] - input_edge if index + 1 < len(moves) else time[-1]
        target = levels["high" if move.after.output else "low"]
        if abs(float(np.interp(end, time, signal_out)) - target) > settle:
            settled[move.half] = False
        if move.edge is not None:
            middle = crossings(time, signal_out, vdd / 2, move.edge == "rise")
            middle = middle[(middle > start) & (middle <= end)]
            delays[move.edge] = float(middle[0] - start) if middle.size else None
    return {edge: Edge(delays[edge], delays[edge] is not None and settled[half]) for half, edge in enumerate(HALVES)}


def gate_charge(time, current, moments: list[float], standing: list[float | None],
                input_edge: float = INPUT_EDGE) -> float:
    """Charge drawn from VPWR over the cycle, less the standing current of each state.

    standing gives VPWR's current in each state from its operating point. A held state has no operating
    point of its own (None), so its standing current is read at the end of its dwell, just before the
    next input edge starts. In a threshold gate a held state never directly follows an output edge, so
    the edge's tail has long decayed by then.
    """
    drawn = float(np.trapezoid(-current, time))
    bounds = [float(time[0]), *moments, float(time[-1])]
    if len(standing) != len(bounds) - 1:
        raise BenchError(f"{len(standing)} standing currents for {len(bounds) - 1} states")
    for index, (begin, end) in enumerate(zip(bounds, bounds[1:])):
        if standing[index] is None:
            at = end - input_edge / 2 if index < len(moments) else end
            drawn += float(np.interp(at, time, current)) * (end - begin)
        else:
            drawn -= standing[index] * (end - begin)
    return drawn


def gate_cycle_figures(table: np.ndarray, cycle: Cycle, logic: Logic, vdd: float, static: Static, source: str
                       ) -> tuple[dict[str, Edge], float]:
    count = len(cycle.inputs)
    time, signal_out, current = table[:, 0], table[:, 1 + count], table[:, 2 + count]
    levels = {pin: table[:, 1 + index] for index, pin in enumerate(cycle.inputs)}
    vectors = [(0,) * count, *(move.after.vector for move in cycle.moves)]
    standing = [static.vpwr[state_name(vector)] if logic.unique(vector) else None for vector in vectors]
    try:
        _check_axis(time, signal_out, current)
        if abs(signal_out[0] - static.output["low"]) > SETTLE_FRACTION * vdd:
            raise BenchError(f"Y starts at {signal_out[0]:.4g} V, not at its operating point of "
                             f"{static.output['low']:.4g} V")
        moments = move_moments(time, levels, cycle.moves, vdd)
        edges = gate_edges(time, signal_out, moments, cycle.moves, vdd, static.output)
        return edges, gate_charge(time, current, moments, standing)
    except BenchError as error:
        raise BenchError(f"{source}: {error}") from error


def measure_gate_corner(cells: list[Cell], logics: dict[str, Logic], cycle: Cycle, corner: Corner, options: str,
                        folder: Path, ngspice: str = "ngspice", first_window: float = FIRST_WINDOW,
                        max_tries: int = MAX_TRIES) -> CornerResult:
    """measure_corner for a threshold gate's cycle, the rise half first; logics gives each cell's logic by key."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = corner_setup(corner, options).header
    windows = {(cell.key, index): (first_window, first_window) for cell in cells for index in range(len(LOADS))}
    labels = {cell.key: cell.label for cell in cells}
    static: dict[str, Static] = {}
    figures: dict[tuple[str, int], Figures] = {}
    runs: dict[tuple[str, int], tuple[float, float]] = {}
    for _ in range(max_tries):
        runs = {key: value for key, value in windows.items() if key not in figures}
        for old in folder.glob("*.txt"):
            old.unlink()
        deck = folder / DECK
        deck.write_text(gate_deck_text(corner, header, cells, cycle, runs, not static))
        try:
            log = run_ngspice(deck, folder, ngspice)
        except NgspiceError as error:
            raise BenchError(f"{corner.name}: {first_line(error)} (log in {folder / 'ngspice.log'})") from error
        refused = [line.strip() for line in log.splitlines() if line.strip().lower().startswith("alter:")]
        if refused:
            raise BenchError(f"{corner.name}: ngspice refused a change of the deck: {refused[0]}")
        if not static:
            path = folder / STATIC_VALUES
            try:
                text = path.read_text()
            except OSError as error:
                raise BenchError(f"cannot read simulator output {path}: {error}") from error
            static = read_gate_static(text, cells, cycle, logics, corner.vdd, str(path))

        for key, window in runs.items():
            path = folder / waveform_name(key)
            table = read_run(path, len(cycle.inputs) + 3, gate_stop_time(cycle, window))
            edges, charge = gate_cycle_figures(table, cycle, logics[key[0]], corner.vdd, static[key[0]], str(path))
            grown = next_windows(window, edges, HALVES)
            if grown is None:
                figures[key] = Figures(edges["fall"].delay, edges["rise"].delay, charge, window)
            else:
                windows[key] = grown
        if len(figures) == len(windows):
            return CornerResult(corner, static, figures, cycle)

    key = next(key for key in runs if key not in figures)
    raise BenchError(f"{corner.name}: {labels[key[0]]} with {format_load(LOADS[key[1]])} has no complete Y edges after "
                     f"{max_tries} tries, the last with windows of {runs[key][0]:g} s and {runs[key][1]:g} s")


def gate_cells(cell: str, logic: Logic, kit: KitGate, netlist: Path, label: str, run_dir: Path) -> list[Cell]:
    ports = tuple(sorted((*SUPPLY_SOURCES, *logic.inputs, logic.output)))
    own = tuple((pin, pin) for pin in (*logic.inputs, logic.output))
    kit_ports = tuple(sorted((*SUPPLY_SOURCES, *(port for port, _ in kit.wiring), kit.output)))
    return [
        Cell(short_name(cell), label, cell, netlist_ports(netlist, cell, ports), netlist.resolve(), cell_area(cell),
             own),
        write_kit_subckt(KIT_SPICE, run_dir, kit_area(KIT_LEF, kit.cell), kit.cell, kit_ports,
                         f"{kit.cell} ({kit.label})", (*kit.wiring, (kit.output, logic.output))),
        write_plain_gate(run_dir, cell=cell),
    ]


# Gate report

def gate_notes(results: list[CornerResult], cell: str, kit: KitGate) -> str:
    sentences = []
    cycles = {result.corner.name: result.cycle for result in results}
    for name, cycle in cycles.items():
        where = "" if len(set(cycles.values())) == 1 else f"At {name}, "
        arcs = (f"{where}Y rises as {arc_text(cycle.rise, cycle.inputs)} and falls as "
                f"{arc_text(cycle.fall, cycle.inputs)}, in the input cycle {cycle_text(cycle)} from every input low.")
        if cycle.liberty is None:
            arcs += (f" {short_name(cell).upper()} has no Liberty yet, so these are the last input of the cell "
                     "table to move Y each way, not necessarily the slowest arcs.")
        else:
            arcs += f" These are the slowest arcs at the fastest slew and largest load of {cycle.liberty.name}."
        sentences.append(arcs)
        if not where:
            break
    sentences.append("Delays run from that input's 50% point to Y's. The charge is drawn from VPWR over the whole "
                     "cycle, less the standing current of each state, from its operating point or, in a held state, "
                     "at the end of its dwell. Leakage is the power of every source at the operating point with "
                     "every input low (Y low) and every input high (Y high).")
    if OUTPUT not in {pin for _, pin in kit.wiring}:
        sentences.append(f"{kit.cell} has no hold, so only arcs where both cells switch from the same input state "
                         "are compared.")
    if kit.cell != AREA_KIT_CELL:
        sentences.append(f"For area, {AREA_KIT_CELL} takes {kit_area(KIT_LEF, AREA_KIT_CELL):.2f} um2.")
    return " ".join(sentences)


GATE_HEADINGS = ("corner", "cell", "load", "Y rise delay", "Y fall delay", "charge (fC)", "charge / C Vdd",
                 "leakage, Y low (pW)", "leakage, Y high (pW)", "area (um2)")


def format_gate_table(results: list[CornerResult], cells: list[Cell], command: str, cell: str, kit: KitGate) -> str:
    vdd = ", ".join(sorted({f"{result.corner.vdd:.2f} V" for result in results}))
    caption = (f".. table:: {short_name(cell).upper()}, {kit.cell} ({kit.label}) and {plain_name(cell)} at {vdd}, "
               f"1 ns input edges (``{command}``)")
    # A gate sets first, so its rise leads
    rows = [(*row[:3], row[4], row[3], *row[5:]) for row in table_rows(results, cells)]
    return "\n".join([caption, "", *rst_table(GATE_HEADINGS, rows), "", gate_notes(results, cell, kit)])


def compare_gate(cell: str, entry: dict, netlist: Path, label: str, corners: list[Corner], options: str,
                 run_dir: Path) -> tuple[list[CornerResult], list[Cell], KitGate]:
    logic = gate_logic(entry)
    kit, wired = kit_gate(logic)
    changes = shared_changes(logic, wired)
    cells = gate_cells(cell, logic, kit, netlist, label, run_dir)
    logics = {cells[0].key: logic, cells[1].key: wired, cells[2].key: logic}
    results = []
    for corner in corners:
        cycle = gate_cycle(logic, wired, *choose_changes(corner, cell, logic, changes))
        results.append(measure_gate_corner(cells, logics, cycle, corner, options, run_dir / corner.name))
    return results, cells, kit


# Command

def netlist_kind(netlist: Path, cell: str) -> str:
    return "schematic" if netlist.resolve() == (SCHEMATICS / f"{cell}.spice").resolve() else "extracted"


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(
        description="Delays, charge per cycle, leakage and area of a library cell, the kit's cell of the nearest "
                    f"function ({KIT_CELL} for an inverter, {', '.join(kit.cell for kit in KIT_GATES)} for a "
                    "threshold gate) and a plain static cell of the library cell's own devices, with 2 fF and 1 pF "
                    "on Y. Exit status 1 on an error.")
    parser.add_argument("--cell", default=CELL, help=f"a one-input inverter (Y = {FUNCTION}) or a threshold gate "
                                                     "of the cell table")
    parser.add_argument("--run-dir", type=Path, required=True, help="folder for decks and simulator output")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"], help="corner names from the [[corner]] tables")
    parser.add_argument("--netlist", type=Path,
                        help="netlist of the cell (default build/extracted/<cell>.spice)")
    parser.add_argument("--config", type=Path, default=SIGNOFF_CONFIG, help="sign-off configuration")
    args = parser.parse_args(argv)

    try:
        entry = table_entry(args.cell)
        gate = "threshold" in entry
        if not gate:
            check_inverter(args.cell)
        known = read_corners(args.config)
        unknown = [name for name in args.corners if name not in known]
        if unknown:
            raise BenchError(f"unknown corner {', '.join(unknown)}; {args.config} has {', '.join(known)}")
        options = spice_options(args.config)
        run_dir = args.run_dir.resolve()
        netlist = EXTRACTED / f"{args.cell}.spice" if args.netlist is None else args.netlist
        label = f"{args.cell} ({netlist_kind(netlist, args.cell)})"
        corners = [known[name] for name in args.corners]
        if gate:
            results, cells, kit = compare_gate(args.cell, entry, netlist, label, corners, options, run_dir)
        else:
            own = Cell(short_name(args.cell), label, args.cell, netlist_ports(netlist, args.cell), netlist.resolve(),
                       cell_area(args.cell))
            cells = [own, write_kit_subckt(KIT_SPICE, run_dir, kit_area()), write_plain(run_dir, cell=args.cell)]
            results = [measure_corner(cells, corner, options, run_dir / corner.name) for corner in corners]
    except (BenchError, ConfigError, NgspiceError, LogicError) as error:
        print(f"kit_comparison: error: {first_line(error)}", file=sys.stderr)
        return 1

    command = shlex.join(["python", "-m", "benches.kit_comparison", *argv])
    if gate:
        print(format_gate_table(results, cells, command, args.cell, kit))
    else:
        print(format_table(results, cells, command, args.cell))
    return 0

if __name__ == "__main__":
    sys.exit(main())
