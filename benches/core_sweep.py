#!/usr/bin/env python3
"""Switching thresholds of the nelvet__inv_1 Schmitt inverter from ngspice sweeps."""

from __future__ import annotations

import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.hysteresis import Thresholds
from nelvet import cells as schematic_reader
from nelvet.config import ConfigError, spice_options
from nelvet.ngspice import NgspiceError, model_lines, read_table, run_ngspice

# Limits
VDD = 0.50
HYSTERESIS_MIN = 0.050
THRESHOLD_MIN = 0.1 * VDD
THRESHOLD_MAX = 0.9 * VDD

# Simulator set-up
CORNER_TEMPERATURES = {"tt": 25.0, "ss": -40.0, "sf": -40.0, "fs": -40.0}
SWEEP_STEP = 0.001
TRANSIENT_RAMP = 0.5
TRANSIENT_HOLD = 20e-6
TRANSIENT_POINTS_PER_RAMP = 5000
MAX_PROCESSES = 4

# Cell and layout rules
CELL_NAME = "nelvet__inv_1"
CELL_PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
DEVICES = ("XM1", "XM2", "XM3", "XM4", "XM5", "XM6")
N_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
P_MODEL = "sky130_fd_pr__pfet_01v8"
CHANNEL_LENGTH = 0.15
WIDTH_MIN = 0.42
WIDTH_GRID = 0.01
WIDTH_MAX = {N_MODEL: 0.50, P_MODEL: 0.65}

NO_NUMBER = "no number"


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple[str, str, str, str]
    model: str
    width: float
    length: float


@dataclass(frozen=True)
class Schematic:
    path: Path
    lines: tuple[str, ...]
    devices: dict[str, Device]

    def widths(self) -> dict[str, float]:
        return {name: device.width for name, device in self.devices.items()}


@dataclass(frozen=True)
class Measurement:
    sizing: dict[str, float]
    corner: str
    temperature: float
    method: str
    thresholds: Thresholds


@dataclass(frozen=True)
class Worst:
    v_up_low: float | None
    v_up_high: float | None
    v_down_low: float | None
    v_down_high: float | None
    hysteresis: float | None
    margin: float | None


# Schematic reading

def _join_continuations(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _parse_value(text: str, where: str) -> float:
    if not re.fullmatch(r"[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?", text.strip()):
        raise SweepError(f"{where}: cannot read the value {text!r}")
    return float(text)


def parse_schematic(text: str, path: Path) -> Schematic:
    try:
        circuit = schematic_reader.parse_schematic(text, path)
    except schematic_reader.NetlistError as error:
        raise SweepError(str(error)) from error
    if circuit.name != CELL_NAME or tuple(circuit.ports) != CELL_PORTS:
        raise SweepError(f"{path}: expected '.subckt {CELL_NAME} {' '.join(CELL_PORTS)}', "
                         f"found '.subckt {circuit.name} {' '.join(circuit.ports)}'")
    names = {name.upper(): device for name, device in circuit.devices.items()}
    if set(names) != set(DEVICES):
        raise SweepError(f"{path}: expected the devices {', '.join(DEVICES)}, found {', '.join(sorted(names))}")
    devices = {name: Device(name, (device.drain, device.gate, device.source, device.bulk), device.model,
                            device.width, device.length)
               for name, device in names.items()}
    return Schematic(path, tuple(_join_continuations(text)), devices)


def read_schematic(path: Path) -> Schematic:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SweepError(f"cannot read schematic {path}: {error}") from error
    return parse_schematic(text, Path(path))


# Sizings

def parse_sizing(text: str, base: dict[str, float]) -> dict[str, float]:
    sizing = dict(base)
    for item in re.split(r"[,\s]+", text.strip()):
        if not item:
            continue
        if "=" not in item:
            raise SweepError(f"sizing {text!r}: expected NAME=WIDTH, found {item!r}")
        key, value = item.split("=", 1)
        name = key.upper()
        if not name.startswith("X"):
            name = "X" + name
        if name not in DEVICES:
            raise SweepError(f"sizing {text!r}: unknown device {key}")
        sizing[name] = _parse_value(value, f"sizing {text!r}")
    return sizing


def read_sizings(path: Path, base: dict[str, float]) -> list[dict[str, float]]:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SweepError(f"cannot read sizings file {path}: {error}") from error
    sizings = []
    for line in text.splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            sizings.append(parse_sizing(line, base))
    if not sizings:
        raise SweepError(f"{path}: no sizings")
    return sizings


def check_sizing(sizing: dict[str, float], schematic: Schematic) -> list[str]:
    problems = []
    for name in DEVICES:
        width = sizing[name]
        model = schematic.devices[name].model
        steps = width / WIDTH_GRID
        if abs(steps - round(steps)) > 1e-6:
            problems.append(f"{name} W={width} is off the {WIDTH_GRID} um grid")
        if width < WIDTH_MIN - 1e-9 or width > WIDTH_MAX[model] + 1e-9:
            problems.append(f"{name} W={width} is outside {WIDTH_MIN} to {WIDTH_MAX[model]} um")
    for device in schematic.devices.values():
        if abs(device.length - CHANNEL_LENGTH) > 1e-9:
            problems.append(f"{device.name} L={device.length} is not {CHANNEL_LENGTH} um")
    return problems


def sizing_label(sizing: dict[str, float]) -> str:
    return "/".join(f"{sizing[name]:.2f}" for name in DEVICES)


# Threshold extraction

def crossing(x, y, level: float, falling: bool) -> float | None:
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise ValueError("crossing needs two equal 1-D arrays of at least two points")
    if falling:
        hits = np.nonzero((y[:-1] >= level) & (y[1:] < level))[0]
    else:
        hits = np.nonzero((y[:-1] <= level) & (y[1:] > level))[0]
    if hits.size == 0:
        return None
    i = int(hits[0])
    return float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def thresholds_from_dc(rising: np.ndarray, falling: np.ndarray, vdd: float = VDD) -> Thresholds:
    v_up = crossing(rising[:, 0], rising[:, 1], vdd / 2, falling=True)
    v_down = crossing(falling[:, 0], falling[:, 1], vdd / 2, falling=False)
    return Thresholds(v_up, v_down)


def thresholds_from_transient(table: np.ndarray, vdd: float = VDD) -> Thresholds:
    # columns are time, A, Y
    peak = int(np.argmax(table[:, 1]))
    if peak == 0 or peak == len(table) - 1:
        raise SweepError("transient input has no rising and falling half")
    rising = table[: peak + 1]
    falling = table[peak:]
    v_up = crossing(rising[:, 1], rising[:, 2], vdd / 2, falling=True)
    v_down = crossing(falling[:, 1], falling[:, 2], vdd / 2, falling=False)
    return Thresholds(v_up, v_down)


# Limits

def judge(thresholds: Thresholds) -> list[str]:
    failures = []
    for label, value in (("V_up", thresholds.v_up), ("V_down", thresholds.v_down)):
        if value is None:
            failures.append(f"{label} {NO_NUMBER}")
        elif not THRESHOLD_MIN <= value <= THRESHOLD_MAX:
            failures.append(f"{label} {value * 1e3:.1f} mV outside {THRESHOLD_MIN * 1e3:.0f} to {THRESHOLD_MAX * 1e3:.0f} mV")
    hysteresis = thresholds.hysteresis
    if hysteresis is not None and hysteresis < HYSTERESIS_MIN:
        failures.append(f"hysteresis {hysteresis * 1e3:.1f} mV below {HYSTERESIS_MIN * 1e3:.0f} mV")
    return failures


def margin(thresholds: Thresholds) -> float | None:
    """Least distance to any limit in volts, negative when a limit is broken."""
    if thresholds.hysteresis is None:
        return None
    slacks = [thresholds.hysteresis - HYSTERESIS_MIN]
    for value in (thresholds.v_up, thresholds.v_down):
        slacks += [value - THRESHOLD_MIN, THRESHOLD_MAX - value]
    return min(slacks)


def _least(values):
    return None if any(v is None for v in values) else min(values)


def _most(values):
    return None if any(v is None for v in values) else max(values)


def worst_over_corners(results: list[Thresholds]) -> Worst:
    if not results:
        raise ValueError("no results to summarize")
    ups = [r.v_up for r in results]
    downs = [r.v_down for r in results]
    return Worst(
        v_up_low=_least(ups),
        v_up_high=_most(ups),
        v_down_low=_least(downs),
        v_down_high=_most(downs),
        hysteresis=_least([r.hysteresis for r in results]),
        margin=_least([margin(r) for r in results]),
    )


# ngspice output

def check_dc_table(table: np.ndarray, start: float, stop: float, step: float, source: str) -> None:
    expected = round(abs(stop - start) / step) + 1
    if len(table) != expected:
        raise SweepError(f"{source}: {len(table)} points, expected {expected}")
    if abs(table[0, 0] - start) > step / 2 or abs(table[-1, 0] - stop) > step / 2:
        raise SweepError(f"{source}: sweep runs from {table[0, 0]} to {table[-1, 0]}, expected {start} to {stop}")


# Decks

def parameterized_cell(schematic: Schematic) -> str:
    """The cell with each width replaced by a deck parameter, so alterparam can resize it."""
    lines = [schematic.lines[0]]
    for line in schematic.lines[1:]:
        words = line.split()
        if words and words[0].upper() in DEVICES:
            name = words[0].upper()
            line = re.sub(r"\bw\s*=\s*\S+", f"w={{w_{name.lower()}}}", line, flags=re.IGNORECASE)
        lines.append(line)
    return "\n".join(lines) + "\n"


def _deck_head(corner: str, temperature: float, options: str, title: str) -> list[str]:
    return [
        f"* {title}",
        *model_lines(corner),
        f".option {options}",
        f".temp {temperature:g}",
    ]


def _sizing_parameters(sizing: dict[str, float]) -> str:
    return " ".join(f"w_{name.lower()}={sizing[name]:.4g}" for name in DEVICES)


def _alter_lines(sizing: dict[str, float]) -> list[str]:
    # alterparam takes a single parameter per command
    lines = [f"alterparam w_{name.lower()}={sizing[name]:.4g}" for name in DEVICES]
    return lines + ["reset"]


def _test_circuit(cell_file: Path, source: str) -> list[str]:
    return [
        f".include {cell_file}",
        f"Vpwr vpwr 0 {VDD:g}",
        "Vgnd vgnd 0 0",
        f"Vin a 0 {source}",
        f"Xdut a vgnd vgnd vpwr vpwr y {CELL_NAME}",
    ]


def _deck_start(corner, temperature, options, cell_file, sizings, source, title) -> list[str]:
    options = spice_options() if options is None else options
    lines = _deck_head(corner, temperature, options, title)
    if sizings:
        lines.append(f".param {_sizing_parameters(sizings[0])}")
    lines += _test_circuit(cell_file, source)
    return lines + [".control", "set wr_singlescale"]


def dc_deck(corner: str, temperature: float, cell_file: Path, sizings: list[dict[str, float]] | None,
            options: str | None = None) -> str:
    """One cell, one process, sizings in sequence.

    Without sizings the schematic is included unchanged. With sizings the cell file must be the
    parameterized copy, and every sizing after the first is set by alterparam and reset.
    The falling sweep starts at A = Vdd, where the cell has only one state, so no .nodeset is needed.
    """
    lines = _deck_start(corner, temperature, options, cell_file, sizings, "0",
                        f"{CELL_NAME} DC threshold sweeps, {corner} at {temperature:g} C")
    for index in range(len(sizings) if sizings else 1):
        if index > 0:
            lines += _alter_lines(sizings[index])
        lines += [
            f"dc vin 0 {VDD:g} {SWEEP_STEP:g}",
            f"wrdata s{index}_rising.txt v(y)",
            f"dc vin {VDD:g} 0 {-SWEEP_STEP:g}",
            f"wrdata s{index}_falling.txt v(y)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def transient_deck(corner: str, temperature: float, cell_file: Path, sizings: list[dict[str, float]] | None,
                   options: str | None = None, ramp: float = TRANSIENT_RAMP) -> str:
    hold = TRANSIENT_HOLD
    step = ramp / TRANSIENT_POINTS_PER_RAMP
    stop = 2 * hold + 2 * ramp
    triangle = f"PWL(0 0 {hold:g} 0 {hold + ramp:g} {VDD:g} {hold + 2 * ramp:g} 0 {stop:g} 0)"
    lines = _deck_start(corner, temperature, options, cell_file, sizings, triangle,
                        f"{CELL_NAME} slow triangle, {corner} at {temperature:g} C")
    for index in range(len(sizings) if sizings else 1):
        if index > 0:
            lines += _alter_lines(sizings[index])
        lines += [
            f"tran {step:g} {stop:g} 0 {step:g}",
            f"wrdata s{index}_transient.txt v(a) v(y)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Runner

def _corner_temperature(text: str) -> tuple[str, float]:
    if "@" in text:
        corner, temperature = text.split("@", 1)
        try:
            return corner, float(temperature)
        except ValueError as error:
            raise SweepError(f"corner {text!r}: cannot read the temperature") from error
    if text not in CORNER_TEMPERATURES:
        raise SweepError(f"corner {text!r}: unknown, give it as NAME@TEMPERATURE")
    return text, CORNER_TEMPERATURES[text]


def _measure_corner(corner_text: str, method: str, schematic: Schematic, sizings: list[dict[str, float]] | None,
                    run_dir: Path, options: str, ramp: float) -> list[Measurement]:
    corner, temperature = _corner_temperature(corner_text)
    folder = run_dir / f"{method}_{corner}_{temperature:g}"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("s*_*.txt"):
        old.unlink()

    if sizings:
        cell_file = (folder / "cell.spice").resolve()
        cell_file.write_text(parameterized_cell(schematic))
    else:
        cell_file = schematic.path.resolve()

    deck = folder / "deck.spice"
    if method == "dc":
        deck.write_text(dc_deck(corner, temperature, cell_file, sizings, options))
    else:
        deck.write_text(transient_deck(corner, temperature, cell_file, sizings, options, ramp))
    run_ngspice(deck, folder)

    measurements = []
    for index, sizing in enumerate(sizings or [schematic.widths()]):
        if method == "dc":
            rising = read_table(folder / f"s{index}_rising.txt", 2)
            falling = read_table(folder / f"s{index}_falling.txt", 2)
            check_dc_table(rising, 0.0, VDD, SWEEP_STEP, f"{folder}/s{index}_rising.txt")
            check_dc_table(falling, VDD, 0.0, SWEEP_STEP, f"{folder}/s{index}_falling.txt")
            thresholds = thresholds_from_dc(rising, falling)
        else:
            thresholds = thresholds_from_transient(read_table(folder / f"s{index}_transient.txt", 3))
        measurements.append(Measurement(sizing, corner, temperature, method, thresholds))
    return measurements


def measure(schematic_path: Path, corners: list[str], run_dir: Path, sizings: list[dict[str, float]] | None = None,
            methods: tuple[str, ...] = ("dc",), options: str | None = None, ramp: float = TRANSIENT_RAMP,
            processes: int = MAX_PROCESSES) -> list[Measurement]:
    schematic = read_schematic(schematic_path)
    for sizing in sizings or [schematic.widths()]:
        problems = check_sizing(sizing, schematic)
        if problems:
            raise SweepError(f"sizing {sizing_label(sizing)}: " + "; ".join(problems))
    for method in methods:
        if method not in ("dc", "transient"):
            raise SweepError(f"unknown method {method!r}")
    for corner in corners:
        _corner_temperature(corner)

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    jobs = [(corner, method) for method in methods for corner in corners]
    workers = max(1, min(processes, MAX_PROCESSES, len(jobs)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(_measure_corner, corner, method, schematic, sizings, run_dir, options, ramp)
                   for corner, method in jobs]
        results = [future.result() for future in futures]
    return [measurement for group in results for measurement in group]


# Report

def _millivolts(value: float | None) -> str:
    return NO_NUMBER if value is None else f"{value * 1e3:.1f}"


def format_table(measurements: list[Measurement]) -> str:
    header = ("W M1..M6 (um)", "method", "corner", "T (C)", "V_up (mV)", "V_down (mV)", "hyst (mV)", "result")
    rows = [header]
    for m in measurements:
        failures = judge(m.thresholds)
        rows.append((sizing_label(m.sizing), m.method, m.corner, f"{m.temperature:g}", _millivolts(m.thresholds.v_up),
                     _millivolts(m.thresholds.v_down), _millivolts(m.thresholds.hysteresis),
                     "pass" if not failures else "FAIL: " + "; ".join(failures)))
    widths = [max(len(row[i]) for row in rows) for i in range(len(header) - 1)]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)) + "  " + row[-1]
                     for row in rows)


def format_ranking(measurements: list[Measurement]) -> str:
    groups: dict[str, list[Measurement]] = {}
    for m in measurements:
        groups.setdefault(sizing_label(m.sizing), []).append(m)
    ranked = []
    for label, group in groups.items():
        worst = worst_over_corners([m.thresholds for m in group])
        ranked.append((worst.margin if worst.margin is not None else -math.inf, label, worst))
    ranked.sort(key=lambda item: item[0], reverse=True)
    lines = ["W M1..M6 (um)                  least margin (mV)  least hyst (mV)  V_up range (mV)  V_down range (mV)"]
    for _, label, worst in ranked:
        lines.append(f"{label:<31}{_millivolts(worst.margin):>17}  {_millivolts(worst.hysteresis):>15}  "
                     f"{_millivolts(worst.v_up_low):>7}..{_millivolts(worst.v_up_high):<7}  "
                     f"{_millivolts(worst.v_down_low):>7}..{_millivolts(worst.v_down_high):<7}")
    return "\n".join(lines)


def write_csv(measurements: list[Measurement], path: Path) -> None:
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow([*DEVICES, "method", "corner", "temperature", "v_up", "v_down", "hysteresis", "result"])
        for m in measurements:
            t = m.thresholds
            writer.writerow([*(f"{m.sizing[name]:.2f}" for name in DEVICES), m.method, m.corner, f"{m.temperature:g}",
                             "" if t.v_up is None else f"{t.v_up:.5f}",
                             "" if t.v_down is None else f"{t.v_down:.5f}",
                             "" if t.hysteresis is None else f"{t.hysteresis:.5f}",
                             "pass" if not judge(t) else "fail"])


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        description="Measure V_up, V_down and hysteresis of the Schmitt inverter and check them against the limits. "
                    "Exit status 0 when every result passes, 1 when a limit fails, 2 on an error.")
    parser.add_argument("schematic", type=Path, help="cell schematic (.subckt nelvet__inv_1)")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"],
                        help="process corners, with the temperature as NAME@C where it is not the default")
    parser.add_argument("--run-dir", type=Path, required=True, help="folder for decks and simulator output")
    parser.add_argument("--sizing", action="append", default=[],
                        help="widths to try instead of the schematic's, e.g. 'M1=0.55,M2=0.45' (repeatable)")
    parser.add_argument("--sizings-file", type=Path, help="file with one sizing per line")
    parser.add_argument("--method", choices=("dc", "transient", "both"), default="dc",
                        help="DC sweeps (default), a slow transient triangle, or both")
    parser.add_argument("--ramp", type=float, default=TRANSIENT_RAMP, help="transient ramp time in seconds")
    parser.add_argument("--processes", type=int, default=MAX_PROCESSES, help="ngspice processes at once (at most 4)")
    parser.add_argument("--rank", action="store_true", help="also rank the sizings by least margin over corners")
    args = parser.parse_args(argv)

    try:
        schematic = read_schematic(args.schematic)
        sizings = [parse_sizing(text, schematic.widths()) for text in args.sizing]
        if args.sizings_file:
            sizings += read_sizings(args.sizings_file, schematic.widths())
        methods = ("dc", "transient") if args.method == "both" else (args.method,)
        measurements = measure(args.schematic, args.corners, args.run_dir, sizings or None, methods,
                               ramp=args.ramp, processes=args.processes)
    except (SweepError, NgspiceError, ConfigError) as error:
        print(f"core_sweep: error: {error}", file=sys.stderr)
        return 2

    print(format_table(measurements))
    if args.rank:
        print()
        print(format_ranking(measurements))
    write_csv(measurements, args.run_dir / "results.csv")
    return 0 if all(not judge(m.thresholds) for m in measurements) else 1


if __name__ == "__main__":
    sys.exit(main())
