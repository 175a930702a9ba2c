"""A library inverter against the kit's sky130_fd_sc_hd__inv_1 and a plain inverter of its M1 and M2, at each corner."""

from __future__ import annotations

import argparse
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.runs import BenchError, first_line, read_run, rst_table
from char.step_probe import crossings, format_time
from nelvet.cells import NetlistError, read_cell_table, read_schematic, subckt_ports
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


def check_ports(ports, cell: str, source) -> tuple[str, ...]:
    ports = tuple(ports)
    if sorted(port.upper() for port in ports) != sorted(PORTS) or len(ports) != len(PORTS):
        raise BenchError(f"{source}: {cell} has the ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    return ports


def netlist_ports(netlist: Path, cell: str) -> tuple[str, ...]:
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist {netlist}: {error}") from error
    try:
        ports = subckt_ports(text, cell, str(netlist))
    except NetlistError as error:
        raise BenchError(str(error)) from error
    return check_ports(ports, cell, netlist)


def read_kit_subckt(path: Path, cell: str) -> tuple[tuple[str, ...], list[str]]:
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
    return check_ports(ports, cell, path), found


def write_kit_subckt(source: Path, folder: Path, area: float | None, cell: str = KIT_CELL) -> Cell:
    ports, lines = read_kit_subckt(source, cell)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    netlist.write_text("\n".join([f"* {cell}, taken from {source}", *lines, ""]))
    return Cell("kit", cell, cell, ports, netlist.resolve(), area)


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


def next_windows(windows: tuple[float, float], edges: dict[str, Edge]) -> tuple[float, float] | None:
    """Each incomplete half grows tenfold; None once both are complete.

    While the fall is incomplete, the rise starts from the wrong level and says little about
    its own window, so it grows at most to the fall window until then.
    """
    fall, rise = edges["fall"], edges["rise"]
    if fall.complete and rise.complete:
        return None
    grown_fall = windows[0] if fall.complete else windows[0] * GROWTH
    grown_rise = windows[1]
    if not rise.complete and (fall.complete or windows[1] * GROWTH <= grown_fall * (1 + 1e-9)):
        grown_rise = windows[1] * GROWTH
    return grown_fall, grown_rise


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

def read_static(log: str, cells: list[Cell], vdd: float, source: str) -> dict[str, Static]:
    try:
        values = printed_values(log, static_names(cells), source)
    except NgspiceError as error:
        raise BenchError(str(error)) from error
    result = {}
    for cell in cells:
        given, vpwr = {}, {}
        for state in STATES:
            # ngspice gives a source's current into its positive node, so the cell draws its negative
            drawn = balance({port: -values[f"{state}_{source}_{cell.key}"] for port, source in
                             [*SUPPLY_SOURCES.items(), ("A", "a")]})
            given[state] = power(drawn, supply_volts(vdd) | {"A": vdd if state == "high" else 0.0})
            vpwr[state] = drawn["VPWR"]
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


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(
        description="Delays, charge per cycle, leakage and area of a library inverter (extracted), the kit's "
                    f"{KIT_CELL} and a plain inverter of the cell's M1 and M2, with 2 fF and 1 pF on Y. "
                    "Exit status 1 on an error.")
    parser.add_argument("--cell", default=CELL, help=f"a one-input inverter of the cell table, Y = {FUNCTION}")
    parser.add_argument("--run-dir", type=Path, required=True, help="folder for decks and simulator output")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"], help="corner names from the [[corner]] tables")
    parser.add_argument("--netlist", type=Path,
                        help="extracted netlist of the cell (default build/extracted/<cell>.spice)")
    parser.add_argument("--config", type=Path, default=SIGNOFF_CONFIG, help="sign-off configuration")
    args = parser.parse_args(argv)

    try:
        check_inverter(args.cell)
        known = read_corners(args.config)
        unknown = [name for name in args.corners if name not in known]
        if unknown:
            raise BenchError(f"unknown corner {', '.join(unknown)}; {args.config} has {', '.join(known)}")
        options = spice_options(args.config)
        run_dir = args.run_dir.resolve()
        netlist = EXTRACTED / f"{args.cell}.spice" if args.netlist is None else args.netlist
        extracted = Cell(short_name(args.cell), f"{args.cell} (extracted)", args.cell,
                         netlist_ports(netlist, args.cell), netlist.resolve(), cell_area(args.cell))
        cells = [extracted, write_kit_subckt(KIT_SPICE, run_dir, kit_area()), write_plain(run_dir, cell=args.cell)]
        results = [measure_corner(cells, known[name], options, run_dir / name) for name in args.corners]
    except (BenchError, ConfigError, NgspiceError) as error:
        print(f"kit_comparison: error: {first_line(error)}", file=sys.stderr)
        return 1

    command = shlex.join(["python", "-m", "benches.kit_comparison", *argv])
    print(format_table(results, cells, command, args.cell))
    return 0


if __name__ == "__main__":
    sys.exit(main())
