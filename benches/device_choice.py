"""A cell's schematic core with pfet_01v8, with pfet_01v8_hvt at the same widths, and with pfet_01v8_hvt re-balanced."""

from __future__ import annotations

import argparse
import math
import re
import shlex
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from benches import hysteresis, runs
from benches.runs import BenchCell, BenchError, Run
from char import step_probe
from char.step_probe import format_time
from nelvet.cells import NetlistError, Subcircuit, read_schematic
from nelvet.config import ROOT, SIGNOFF_CONFIG, ConfigError, Corner, option_value, read_corners, spice_options
from nelvet.ngspice import (SUPPLIES, NgspiceError, Setup, balance, corner_setup, power, printed_values, run_ngspice,
                            supply_volts)

# Versions and corners
CELL = "nelvet__inv_1"
SCHEMATICS = ROOT / "cells"
CORNERS = ("tt", "ss")
RATIO_CORNER = "tt"
P_MODEL = "sky130_fd_pr__pfet_01v8"
HVT_MODEL = "sky130_fd_pr__pfet_01v8_hvt"
PLAIN_DEVICES = {"XM1": "p", "XM2": "n"}

# Single-device on-current, at |VGS| = |VDS| = the corner's supply
PROBE_WIDTH = 0.42
PROBE_LENGTH = 0.15

# Step response. The first window is the benches' own; an edge that is not complete inside it
# grows the window tenfold, so hvt pull-ups at ss get a window that follows their edge.
LOAD = 2e-15
FIRST_STOP = runs.STEP_STOP
GROWTH = 10
MAX_TRIES = 4

# Operating points. ngspice puts gmin across every junction, so a leakage below gmin * Vdd^2 is
# no larger than what one junction's gmin carries, and the table prints it as that bound.
GMIN = re.compile(r"\bgmin\s*=", re.IGNORECASE)
NGSPICE_GMIN = 1e-12
RAIL_SHARE = 0.02
LEVELS = ("high", "low")
# Sources of each held cell, by port, and the name of each in the deck. Leakage is the power of them all,
# with VPB's current from KCL (nelvet.ngspice.balance).
STATIC_SOURCES = {port: port.lower() for port in SUPPLIES} | {"in": "in"}
NANO = 1e9
PICO = 1e12
MILLI = 1e3


@dataclass(frozen=True)
class Version:
    key: str
    label: str
    p_model: str
    p_scale: int = 1


@dataclass(frozen=True)
class Edges:
    """Delay of each output edge (None where Y never crosses mid-rail) and the window that held them."""

    delay: dict[str, float | None]
    complete: bool
    stop: float


@dataclass(frozen=True)
class Static:
    """Power from VPWR with Y held at each level (W), and the switching point of M1 and M2 alone (V)."""

    leakage: dict[str, float]
    switching_point: float


@dataclass(frozen=True)
class Result:
    version: Version
    corner: Corner
    thresholds: dict[str, float | None]
    edges: Edges
    static: Static


@dataclass(frozen=True)
class Report:
    results: list[Result]
    currents: dict[str, dict[str, float]]
    corners: dict[str, Corner]
    ratio: float
    scale: int
    gmin: float


# Versions

def versions(scale: int) -> list[Version]:
    if scale < 1:
        raise BenchError(f"re-balancing takes a whole number of fingers of at least 1, not {scale}")
    return [
        Version("ours", "pfet_01v8 (ours)", P_MODEL),
        Version("hvt", "pfet_01v8_hvt, same widths", HVT_MODEL),
        Version("hvt_rebalanced", f"pfet_01v8_hvt, {scale} times the fingers", HVT_MODEL, scale),
    ]


def rebalance(currents: dict[str, float]) -> tuple[float, int]:
    """The on-current ratio of pfet_01v8 over pfet_01v8_hvt, and that ratio rounded half up."""
    ratio = currents[P_MODEL] / currents[HVT_MODEL]
    scale = math.floor(ratio + 0.5)
    if scale < 1:
        raise BenchError(f"the on-current ratio {ratio:.4g} rounds to {scale} fingers")
    return ratio, scale


def gmin_of(options: str) -> float:
    if not GMIN.search(options):
        return NGSPICE_GMIN
    try:
        return option_value(options, "gmin")
    except ConfigError as error:
        raise BenchError(str(error)) from error


def read_core(cell: str, schematic: Path | None = None) -> Subcircuit:
    schematic = SCHEMATICS / f"{cell}.spice" if schematic is None else Path(schematic)
    try:
        circuit = read_schematic(schematic, cell)
    except NetlistError as error:
        raise BenchError(str(error)) from error
    if not any(device.kind == "p" for device in circuit.devices.values()):
        raise BenchError(f"{schematic}: {cell} has no p device to replace")
    return circuit


def device_line(name: str, nodes: tuple[str, ...], model: str, width: float, length: float, fingers: int) -> str:
    line = f"{name} {' '.join(nodes)} {model} w={width:g} l={length:g}"
    return line if fingers == 1 else f"{line} m={fingers}"


def version_model(version: Version, device) -> tuple[str, int]:
    if device.kind == "p":
        return version.p_model, device.fingers * version.p_scale
    return device.model, device.fingers


def version_netlist(circuit: Subcircuit, version: Version) -> str:
    lines = [f"* {circuit.name}, {version.label}", f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    for device in circuit.devices.values():
        model, fingers = version_model(version, device)
        nodes = (device.drain, device.gate, device.source, device.bulk)
        lines.append(device_line(device.name, nodes, model, device.width, device.length, fingers))
    return "\n".join(lines + [".ends", ""])


def plain_lines(circuit: Subcircuit, cell: BenchCell, version: Version, input_node: str, output_node: str,
                supply_node: str) -> list[str]:
    """M1 and M2 of the version between the rails as an ordinary inverter."""
    lines = []
    for name, kind in PLAIN_DEVICES.items():
        device = circuit.devices.get(name)
        if device is None:
            raise BenchError(f"{circuit.name} has no {name}")
        if (device.kind != kind or device.gate not in cell.inputs
                or cell.output not in (device.drain, device.source)):
            raise BenchError(f"{circuit.name}: {name} is not the {kind} device from {cell.output} with its gate "
                             "on an input")
        rail, well = (supply_node, "vpb") if kind == "p" else ("vgnd", "vnb")
        model, fingers = version_model(version, device)
        lines.append(device_line(f"x{name.lower()}_plain", (output_node, input_node, rail, well), model,
                                 device.width, device.length, fingers))
    return lines


# On-current of one device

def on_current_deck(setup: Setup, models: tuple[str, ...]) -> str:
    vdd = setup.vdd
    lines = [f"* p device on-current, W {PROBE_WIDTH:g} um, L {PROBE_LENGTH:g} um, {setup.name}", *setup.header,
             f"vsource source 0 {vdd:g}"]
    for index, model in enumerate(models):
        lines += [f"vdrain_{index} drain_{index} 0 0",
                  device_line(f"xprobe_{index}", (f"drain_{index}", "0", "source", "source"), model, PROBE_WIDTH,
                              PROBE_LENGTH, 1)]
    lines += [".control", "set numdgt=10", "op"]
    lines += [f"let on_{index} = i(vdrain_{index})" for index in range(len(models))]
    lines += [f"print {' '.join(f'on_{index}' for index in range(len(models)))}", ".endc", ".end", ""]
    return "\n".join(lines)


def read_on_currents(log: str, models: tuple[str, ...], source: str) -> dict[str, float]:
    names = [f"on_{index}" for index in range(len(models))]
    try:
        values = printed_values(log, names, source)
    except NgspiceError as error:
        raise BenchError(str(error)) from error
    currents = {}
    for model, name in zip(models, names):
        # The drain's 0 V source takes the current that the p device drives into the drain.
        if not values[name] > 0:
            raise BenchError(f"{source}: {model} drives {values[name]:.4g} A into its drain with its gate low")
        currents[model] = values[name]
    return currents


def on_currents(setup: Setup, folder: Path, models: tuple[str, ...] = (P_MODEL, HVT_MODEL),
                ngspice: str = "ngspice") -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.spice"
    deck.write_text(on_current_deck(setup, models))
    log = run_ngspice(deck, folder, ngspice)
    return read_on_currents(log, models, str(folder / "ngspice.log"))


# Step response

def edge_delays(edges: list[step_probe.Figures], source: str) -> dict[str, float | None]:
    delays = {}
    for edge in edges:
        if edge.direction in delays or edge.direction not in ("rise", "fall"):
            raise BenchError(f"{source}: the two input steps give output edges {[e.direction for e in edges]}")
        delays[edge.direction] = edge.delay
    return delays


def step_edges(cell: BenchCell, run: Run, load: float, ngspice: str = "ngspice", first_stop: float = FIRST_STOP,
               max_tries: int = MAX_TRIES) -> Edges:
    """Both output edges at one load, the window growing until both are complete or the tries run out."""
    stop = first_stop
    for attempt in range(max_tries):
        edges = runs.step_response(cell, run, load, ngspice, stop)
        complete = all(step_probe.complete(edge) for edge in edges)
        if complete or attempt == max_tries - 1:
            return Edges(edge_delays(edges, str(run.folder)), complete, stop)
        stop *= GROWTH
    raise BenchError(f"{max_tries} tries leave no step response")


def ramp_timing(edges: Edges) -> hysteresis.Timing | None:
    """The hysteresis bench's time axis from the slower complete edge, or None while an edge is incomplete."""
    if not edges.complete or any(delay is None for delay in edges.delay.values()):
        return None
    return hysteresis.timing(max(edges.delay.values()))


def thresholds(cell: BenchCell, run: Run, ngspice: str = "ngspice", first_stop: float = FIRST_STOP,
               max_tries: int = MAX_TRIES) -> dict[str, float | None]:
    """The hysteresis bench's tied sweep, with its ramps timed from the unloaded step response."""
    times = ramp_timing(step_edges(cell, run, 0.0, ngspice, first_stop, max_tries))
    if times is None:
        return hysteresis.tied_figures(hysteresis.Thresholds(None, None))
    found = hysteresis.run_sweep(cell, hysteresis.tied_sweep(cell), run, times, ngspice)
    return hysteresis.tied_figures(hysteresis.pair(found))


# Leakage and switching point

def held_inputs(cell: BenchCell) -> dict[str, int]:
    """The tied input level that holds Y at each level."""
    logic = cell.logic
    held = {}
    for level in (0, 1):
        vector = (level,) * len(cell.inputs)
        if not logic.unique(vector):
            raise BenchError(f"{cell.name}: with every input at {level} the output depends on the past")
        held[LEVELS[0] if logic.next_output(vector, 0) else LEVELS[1]] = level
    if len(held) != 2:
        raise BenchError(f"{cell.name}: tied inputs hold the output {next(iter(held))} either way")
    return held


def static_names() -> list[str]:
    names = [f"{source}_{level}" for level in LEVELS for source in list(STATIC_SOURCES.values()) + ["output"]]
    return names + ["switching_point"]


def static_deck(circuit: Subcircuit, cell: BenchCell, version: Version, run: Run) -> str:
    """One operating point: the cell with Y held at each level, each on sources of its own, and M1 and M2
    alone with A tied to Y.

    With its input on its output, the plain inverter settles where Vout = Vin, which is V_M.
    """
    vdd = run.setup.vdd
    lines = [f"* {cell.name} leakage and switching point of M1 and M2, {version.label}, {run.setup.name}",
             *run.setup.header, f".include {run.netlist}", "vvgnd vgnd 0 0", "vvnb vnb 0 0", f"vvpb vpb 0 {vdd:g}"]
    for level, held in held_inputs(cell).items():
        nodes = {pin: f"in_{level}" for pin in cell.inputs}
        nodes.update({cell.output: f"y_{level}"})
        nodes.update({port: f"{source}_{level}" for port, source in STATIC_SOURCES.items() if port != "in"})
        for port, source in STATIC_SOURCES.items():
            volts = held * vdd if port == "in" else supply_volts(vdd)[port]
            lines.append(f"v{source}_{level} {source}_{level} 0 {volts:g}")
        lines.append(runs.instance_line(cell, nodes, f"x{level}"))
    lines += [f"vvpwr_plain vpwr_plain 0 {vdd:g}", *plain_lines(circuit, cell, version, "tied", "tied", "vpwr_plain")]
    lines += [".control", "set numdgt=10", "op"]
    for level in LEVELS:
        lines += [f"let {source}_{level} = i(v{source}_{level})" for source in STATIC_SOURCES.values()]
        lines.append(f"let output_{level} = v(y_{level})")
    lines += ["let switching_point = v(tied)", f"print {' '.join(static_names())}", ".endc", ".end", ""]
    return "\n".join(lines)


def read_static(log: str, vdd: float, held: dict[str, int], source: str) -> Static:
    try:
        values = printed_values(log, static_names(), source)
    except NgspiceError as error:
        raise BenchError(str(error)) from error
    leakage = {}
    for level in LEVELS:
        output = values[f"output_{level}"]
        target = vdd if level == "high" else 0.0
        if abs(output - target) > RAIL_SHARE * vdd:
            raise BenchError(f"{source}: Y is at {output:.4g} V where it should be held {level}")
        # ngspice gives a source's current into its positive node, so the cell draws its negative
        drawn = balance({port: -values[f"{name}_{level}"] for port, name in STATIC_SOURCES.items()})
        leakage[level] = power(drawn, supply_volts(vdd) | {"in": held[level] * vdd})
    point = values["switching_point"]
    if not 0 < point < vdd:
        raise BenchError(f"{source}: M1 and M2 with A on Y settle at {point:.4g} V, outside the rails")
    return Static(leakage, point)


def static_figures(circuit: Subcircuit, cell: BenchCell, version: Version, run: Run,
                   ngspice: str = "ngspice") -> Static:
    folder = run.folder
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.spice"
    deck.write_text(static_deck(circuit, cell, version, run))
    log = run_ngspice(deck, folder, ngspice)
    return read_static(log, run.setup.vdd, held_inputs(cell), str(folder / "ngspice.log"))


# One version at one corner

def measure(circuit: Subcircuit, version: Version, corner: Corner, setup: Setup, folder: Path,
            ngspice: str = "ngspice", max_tries: int = MAX_TRIES) -> Result:
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{circuit.name}.spice"
    netlist.write_text(version_netlist(circuit, version))
    run = Run(setup, netlist.resolve(), folder.resolve())
    cell = runs.read_cell(circuit.name, run.netlist)
    found = thresholds(cell, replace(run, folder=run.folder / "hysteresis"), ngspice, max_tries=max_tries)
    edges = step_edges(cell, replace(run, folder=run.folder / "delay"), LOAD, ngspice, max_tries=max_tries)
    static = static_figures(circuit, cell, version, replace(run, folder=run.folder / "static"), ngspice)
    return Result(version, corner, found, edges, static)


# Report

def _scaled(value: float | None, scale: float, digits: str = ".3g") -> str:
    if value is None:
        return step_probe.NO_NUMBER
    return f"{0.0 if value == 0 else value * scale:{digits}}"


def leakage_text(power: float, floor: float) -> str:
    return f"< {floor * PICO:.2g}" if abs(power) < floor else _scaled(power, PICO)


def corner_label(corner: Corner) -> str:
    return f"{corner.name}, {corner.temperature:g} C"


ON_HEADINGS = ("corner", "pfet_01v8 (nA)", "pfet_01v8_hvt (nA)", "ratio")
HEADINGS = ("corner", "p devices", "V_up (mV)", "V_down (mV)", "hysteresis (mV)", "Y rise delay", "Y fall delay",
            "leakage, Y high (pW)", "leakage, Y low (pW)", "V_M of M1, M2 (mV)", "V_M / Vdd")


def on_current_rows(report: Report) -> list[tuple[str, ...]]:
    rows = []
    for name, values in report.currents.items():
        rows.append((corner_label(report.corners[name]), f"{values[P_MODEL] * NANO:.4g}",
                     f"{values[HVT_MODEL] * NANO:.4g}", f"{values[P_MODEL] / values[HVT_MODEL]:.4g}"))
    return rows


def result_row(result: Result, gmin: float) -> tuple[str, ...]:
    vdd = result.corner.vdd
    floor = gmin * vdd * vdd
    point = result.static.switching_point
    return (
        corner_label(result.corner),
        result.version.label,
        _scaled(result.thresholds["v_up_mv"], 1.0, ".1f"),
        _scaled(result.thresholds["v_down_mv"], 1.0, ".1f"),
        _scaled(result.thresholds["hysteresis_mv"], 1.0, ".1f"),
        format_time(result.edges.delay.get("rise")),
        format_time(result.edges.delay.get("fall")),
        leakage_text(result.static.leakage["high"], floor),
        leakage_text(result.static.leakage["low"], floor),
        f"{point * MILLI:.1f}",
        f"{point / vdd:.3f}",
    )


def format_tables(cell: str, report: Report, command: str) -> str:
    vdd = ", ".join(sorted({f"{corner.vdd:.2f} V" for corner in report.corners.values()}))
    on_caption = (f".. table:: On-current of one p device, W {PROBE_WIDTH:g} um, L {PROBE_LENGTH:g} um, "
                  f"with \\|VGS\\| and \\|VDS\\| at Vdd ({vdd})")
    caption = (f".. table:: {cell} schematic core with each p device model at {vdd}, 2 fF on Y for the delays "
               f"(``{command}``)")
    notes = (f"The re-balanced version gives every p device {report.scale} times its fingers, the on-current ratio "
             f"of {report.ratio:.4g} at {RATIO_CORNER} rounded. V_up and V_down come from the tied ramps of "
             "benches/hysteresis.py. Delays run from the input's 50% point to Y's. Leakage is the power of every "
             "source with the inputs tied to hold Y at each level, and a value below gmin * Vdd^2 "
             f"({report.gmin:g} S) prints as a bound, because one junction's gmin carries as much. V_M is the "
             "operating point of a plain inverter of the version's M1 and M2 alone with A tied to Y.")
    rows = [result_row(result, report.gmin) for result in report.results]
    return "\n".join([on_caption, ""] + runs.rst_table(ON_HEADINGS, on_current_rows(report))
                     + ["", caption, ""] + runs.rst_table(HEADINGS, rows) + ["", notes])


def raw_figures(report: Report) -> dict[str, float | None]:
    figures: dict[str, float | None] = {}
    for corner, values in report.currents.items():
        for model, current in values.items():
            figures[f"{corner}_{model.removeprefix('sky130_fd_pr__')}_on_current_na"] = current * NANO
    figures.update({"on_current_ratio": report.ratio, "rebalance_fingers": float(report.scale)})
    ours = {result.corner.name: result for result in report.results if result.version.key == "ours"}
    for result in report.results:
        prefix = f"{result.corner.name}_{result.version.key}"
        figures.update({f"{prefix}_{name}": value for name, value in result.thresholds.items()})
        for direction in ("rise", "fall"):
            delay = result.edges.delay.get(direction)
            figures[f"{prefix}_{direction}_delay_s"] = delay
            if result.version.key == "ours":
                continue
            reference = ours.get(result.corner.name)
            base = None if reference is None else reference.edges.delay.get(direction)
            figures[f"{prefix}_{direction}_delay_over_ours"] = None if delay is None or not base else delay / base
        figures[f"{prefix}_step_window_s"] = result.edges.stop
        figures[f"{prefix}_step_complete"] = float(result.edges.complete)
        figures[f"{prefix}_leakage_y_high_pw"] = result.static.leakage["high"] * PICO
        figures[f"{prefix}_leakage_y_low_pw"] = result.static.leakage["low"] * PICO
        figures[f"{prefix}_switching_point_mv"] = result.static.switching_point * MILLI
    return figures


# Command

def run_bench(cell: str, run_dir: Path, config: Path = SIGNOFF_CONFIG, schematic: Path | None = None,
              ngspice: str = "ngspice", max_tries: int = MAX_TRIES) -> Report:
    circuit = read_core(cell, schematic)
    try:
        known = read_corners(config)
        missing = [name for name in CORNERS if name not in known]
        if missing:
            raise BenchError(f"{config} has no corner {', '.join(missing)}")
        options = spice_options(config)
        setups = {name: corner_setup(known[name], options) for name in CORNERS}
    except (ConfigError, NgspiceError) as error:
        raise BenchError(str(error)) from error
    corners = {name: known[name] for name in CORNERS}
    gmin = gmin_of(options)

    currents = {name: on_currents(setups[name], run_dir / f"on_current_{name}", ngspice=ngspice) for name in CORNERS}
    ratio, scale = rebalance(currents[RATIO_CORNER])

    results = []
    for name in CORNERS:
        for version in versions(scale):
            results.append(measure(circuit, version, corners[name], setups[name], run_dir / f"{version.key}_{name}",
                                   ngspice, max_tries))
    return Report(results, currents, corners, ratio, scale, gmin)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(
        description="Thresholds, step delays at 2 fF, leakage and the switching point of M1 and M2 for a cell's "
                    "schematic core with pfet_01v8, with pfet_01v8_hvt at the same widths and with "
                    "pfet_01v8_hvt given the fingers that restore the tt on-current, at tt and ss. A figure that "
                    "cannot be measured prints 'no number'. Exit status 1 when a simulation fails or an input "
                    "is missing.")
    parser.add_argument("--cell", default=CELL, help="cell name; its schematic is cells/<cell>.spice")
    parser.add_argument("--run-dir", type=Path, required=True, help="folder for decks and simulator output")
    parser.add_argument("--config", type=Path, default=SIGNOFF_CONFIG, help="sign-off configuration")
    args = parser.parse_args(argv)
    try:
        report = run_bench(args.cell, args.run_dir.resolve(), args.config)
    except (BenchError, NgspiceError) as error:
        print(f"device_choice: error: {runs.first_line(error)}", file=sys.stderr)
        return 1
    command = shlex.join(["python", "-m", "benches.device_choice", *argv])
    print(format_tables(args.cell, report, command))
    print()
    print(runs.format_figures(raw_figures(report)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
