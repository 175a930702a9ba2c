"""Characterises the library on its extracted netlists and writes one Liberty file per timed corner."""

from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from char import liberty, step_probe
from char.logic import Arc, Change, Logic, LogicError, State
from layout import template
from nelvet.cells import PHYSICAL_CLASSES, NetlistError, read_cell_table, subckt_ports
from nelvet.config import ROOT, SIGNOFF_CONFIG, ConfigError, Corner, cell_steps, read_corners, spice_options
from nelvet.ngspice import (BODY_PORT, NgspiceError, balance, corner_setup, model_lines, parse_table, power,
                            printed_values, run_ngspice, supply_volts)

CELL_TABLE = ROOT / "cells" / "cells.toml"
EXTRACTED = ROOT / "build" / "extracted"
RUN_DIR = ROOT / "build" / "char"
LIB_DIR = ROOT / "build" / "lib"
SUPPLY_PORTS = {"VPWR": True, "VPB": True, "VGND": False, "VNB": False}
LOAD_SOURCE = "load"

# Index grids. Loads are fixed; slews follow the probe at each corner, from a twentieth of
# the fastest unloaded output edge to the slowest output edge at the largest load.
LOADS = np.array([1, 2, 5, 10, 20, 50]) * 1e-15
MAX_CAPACITANCE = 50e-15
SLEW_POINTS = 6
FASTEST_SLEW_SHARE = 1 / 20
LIGHT_PROBE, HEAVY_PROBE = 1e-15, 50e-15

# Time axis of each transient, in units of the expected edge (input ramp, delay and transition)
RAMP_PER_SLEW = 100 / (liberty.SLEW_UPPER_PCT - liberty.SLEW_LOWER_PCT)
STEPS_PER_EDGE = 20
SETTLE_EDGES = 4
LEAD_EDGES = 0.05
# Each input move of a path is held before the next one or the measured edge, for the cell's step_ns
# of the sign-off configuration, which is how long signoff's own arcs runs hold each vector, or else
# for DWELL_EDGES. The core's nodes and the stack nodes that a move shares charge with take many edges
# to come to rest, and a threshold gate's delay depends on how long they had: TH22_1's A rising with
# B high at ss took 16.3 ms after a hold of 98 ms, 12.8 ms after 0.78 s and 10.5 ms after 2.9 s (20 fF).
# The largest time step of a held path is a twentieth of the hold, as in signoff's runs.
DWELL_EDGES = 40
DWELL_STEPS = 20
# An output counts as at its rail within this share of Vdd, the swing specification's margin.
RAIL_SHARE = 0.02


class CharError(RuntimeError):
    pass


@dataclass(frozen=True)
class Expected:
    """What the probe found at the light and the heavy load: the slowest delay and transition of both edges."""

    loads: tuple[float, float]
    delays: tuple[float, float]
    transitions: tuple[float, float]
    fastest: float

    def at(self, load: float) -> tuple[float, float]:
        """Linear in the load between the probe's loads and past the heavy one; the light values below."""
        share = max(0.0, (load - self.loads[0]) / (self.loads[1] - self.loads[0]))
        delay = self.delays[0] + share * (self.delays[1] - self.delays[0])
        transition = self.transitions[0] + share * (self.transitions[1] - self.transitions[0])
        return delay, transition


@dataclass(frozen=True)
class Trial:
    """One transient: inputs walk a path from power-up, then one input makes the measured edge."""

    name: str
    change: Change
    slew: float
    load: float
    settle: float  # time allowed for each step of the path
    edge_start: float
    ramp: float
    stop: float
    max_step: float
    quick: float


@dataclass
class Measured:
    delay: float
    transition: float
    charges: dict[str, float]  # coulombs delivered into the cell by each source, less its standing current
    peaks: dict[str, float]  # largest current that each source delivers into the cell over the edge
    steepest: float  # largest |dV/dt| of the output over the edge


@dataclass
class CellJob:
    name: str
    corner: Corner
    logic: Logic | None
    netlist: Path
    ports: tuple[str, ...]
    area: float
    physical_only: bool
    folder: Path
    options: str
    dwell: float | None = None  # hold of each move of a path, from the cell's step_ns
    expected: Expected | None = None
    slews: np.ndarray | None = None
    trials: list[Trial] = field(default_factory=list)


# Grids

def slew_grid(expected: Expected, points: int = SLEW_POINTS) -> np.ndarray:
    low = expected.fastest * FASTEST_SLEW_SHARE
    high = max(expected.transitions)
    if not 0 < low < high:
        raise CharError(f"the probe gives no usable slew range ({low:g} s to {high:g} s)")
    return np.array([float(f"{value:.3g}") for value in np.geomspace(low, high, points)])


def expected_from_probe(edges: list[step_probe.Edge]) -> Expected:
    found = step_probe.problems
    broken = [f"{edge.input_edge} at {edge.load * 1e15:g} fF: {'; '.join(found(edge))}" for edge in edges if found(edge)]
    if broken:
        raise CharError("the step probe found incomplete edges: " + ", ".join(broken))
    loads = sorted({edge.load for edge in edges})
    if len(loads) != 2:
        raise CharError(f"the probe ran at loads {loads}, expected a light and a heavy one")
    delays, transitions = [], []
    for load in loads:
        here = [edge for edge in edges if edge.load == load]
        delays.append(max(edge.figures.delay for edge in here))
        transitions.append(max(edge.figures.transition for edge in here))
    fastest = min(edge.figures.transition for edge in edges if edge.load == loads[0])
    return Expected(tuple(loads), tuple(delays), tuple(transitions), fastest)


# Trials

def plan_trials(logic: Logic, expected: Expected, slews: np.ndarray, loads: np.ndarray = LOADS,
                steps_per_edge: int = STEPS_PER_EDGE, dwell: float | None = None) -> list[Trial]:
    trials = []
    for arc in logic.arcs():
        for edge, change in arc.changes:
            for slew_index, slew in enumerate(slews):
                for load_index, load in enumerate(loads):
                    name = f"{arc.related}_{_side_label(arc)}_{edge}_{slew_index}_{load_index}"
                    trials.append(make_trial(name, change, float(slew), float(load), expected, float(slews[0]),
                                             steps_per_edge, dwell))
    return trials


def make_trial(name: str, change: Change, slew: float, load: float, expected: Expected, quick: float,
               steps_per_edge: int = STEPS_PER_EDGE, dwell: float | None = None) -> Trial:
    delay, transition = expected.at(load)
    ramp = slew * RAMP_PER_SLEW
    edge = ramp + delay + transition
    settle = DWELL_EDGES * (quick * RAMP_PER_SLEW + delay + transition) if dwell is None else dwell
    moves = len(change.path) - 1
    start = (moves + (moves > 0)) * settle + LEAD_EDGES * edge
    stop = start + ramp + SETTLE_EDGES * (delay + transition)
    largest = edge / steps_per_edge if moves == 0 else max(edge / steps_per_edge, settle / DWELL_STEPS)
    return Trial(name, change, slew, load, settle, start, ramp, stop, largest, quick)


def _side_label(arc: Arc) -> str:
    return "".join(f"{pin.lower()}{level}" for pin, level in arc.side) or "any"


@dataclass(frozen=True)
class Hold:
    """A transient that walks a path to a held state and stays there, for its leakage."""

    name: str
    state: State
    path: tuple[tuple[int, ...], ...]
    settle: float
    stop: float
    max_step: float
    quick: float


def make_hold(name: str, state: State, path, expected: Expected, quick: float,
              steps_per_edge: int = STEPS_PER_EDGE) -> Hold:
    delay, transition = expected.at(LOADS[0])
    settle = SETTLE_EDGES * (quick * RAMP_PER_SLEW + delay + transition)
    return Hold(name, state, tuple(path), settle, (len(path) + 1) * settle,
                (delay + transition) / steps_per_edge, quick)


def input_points(trial: Trial | Hold, logic: Logic, vdd: float) -> dict[str, list[tuple[float, float]]]:
    """PWL points of each input: the path's steps with quick edges, then the measured ramp."""
    quick = trial.quick * RAMP_PER_SLEW
    if isinstance(trial, Hold):
        vectors = list(trial.path)
        times = [index * trial.settle for index in range(1, len(vectors))]
        ramps = [quick] * len(times)
    else:
        vectors = list(trial.change.path) + [trial.change.after.vector]
        times = [index * trial.settle for index in range(1, len(vectors) - 1)] + [trial.edge_start]
        ramps = [quick] * (len(vectors) - 2) + [trial.ramp]
    points = {}
    for index, pin in enumerate(logic.inputs):
        level = vectors[0][index] * vdd
        pin_points = [(0.0, level)]
        for step, (start, ramp) in enumerate(zip(times, ramps), start=1):
            new = vectors[step][index] * vdd
            if new != level:
                pin_points += [(start, level), (start + ramp, new)]
                level = new
        pin_points.append((trial.stop * 2, level))
        points[pin] = pin_points
    return points


# Deck

def _node(port: str) -> str:
    return port.lower()


def _pwl(points) -> str:
    return " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points)


def probes(logic: Logic) -> list[str]:
    columns = [f"v({_node(pin)})" for pin in logic.inputs] + [f"v({_node(logic.output)})"]
    columns += [f"i(v{_node(port)})" for port in SUPPLY_PORTS]
    columns += [f"i(vin_{_node(pin)})" for pin in logic.inputs]
    return columns + [f"i(v{LOAD_SOURCE})"]


def deck(job: CellJob, trials: list[Trial | Hold], states: list[State]) -> str:
    logic, corner = job.logic, job.corner
    vdd = corner.vdd
    lines = [
        f"* {job.name} characterisation, {corner.name} ({corner.process}, {corner.temperature:g} C, {vdd:g} V)",
        *corner_setup(corner, job.options).header,
        f".include {job.netlist}",
    ]
    for port, high in SUPPLY_PORTS.items():
        lines.append(f"v{_node(port)} {_node(port)} 0 {vdd if high else 0:g}")
    for pin in logic.inputs:
        lines.append(f"vin_{_node(pin)} {_node(pin)} 0 pwl(0 0 1 0)")
    lines += [
        f"xdut {' '.join(_node(port) for port in job.ports)} {job.name}",
        f"v{LOAD_SOURCE} {_node(logic.output)} {LOAD_SOURCE} 0",
        f"cload {LOAD_SOURCE} 0 {LOADS[0]:g}",
        ".control",
        "set wr_singlescale",
        # A held path puts the measured edge hundreds of edges into the run
        "set numdgt=12",
    ]
    columns = " ".join(probes(logic))
    for index, trial in enumerate(trials):
        for pin, points in input_points(trial, logic, vdd).items():
            lines.append(f"alter @vin_{_node(pin)}[pwl] = [ {_pwl(points)} ]")
        load = LOADS[0] if isinstance(trial, Hold) else trial.load
        lines += [
            f"alter cload = {load:.6g}",
            f"tran {trial.max_step:.6g} {trial.stop:.9g} 0 {trial.max_step:.6g}",
            f"wrdata trial_{index}.txt {columns}",
            "destroy all",
        ]

    # Leakage, one operating point for each state whose output the inputs alone set
    for index, state in enumerate(states):
        for pin, level in zip(logic.inputs, state.vector):
            lines.append(f"alter @vin_{_node(pin)}[pwl] = [ 0 {level * vdd:g} 1 {level * vdd:g} ]")
        lines.append("op")
        names = []
        for port in list(SUPPLY_PORTS) + [f"in_{pin}" for pin in logic.inputs]:
            name = f"leak{index}_{_node(port)}"
            lines.append(f"let {name} = i(v{_node(port)})")
            names.append(name)
        lines += [f"let leak{index}_out = v({_node(logic.output)})", f"print {' '.join(names)} leak{index}_out",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Waveforms

def measure(trial: Trial, table: np.ndarray, logic: Logic, vdd: float) -> Measured:
    """Delay and slew by signoff's thresholds, and the charge of each source over the edge."""
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise CharError(f"{trial.name}: the time column does not increase")
    if abs(time[-1] - trial.stop) > 1e-6 * trial.stop:
        raise CharError(f"{trial.name}: the run stops at {time[-1]:g} s, short of {trial.stop:g} s")
    inputs = len(logic.inputs)
    moved = table[:, 1 + trial.change.index]
    output = table[:, 1 + inputs]
    rising = trial.change.output_rises
    start = trial.edge_start
    window = time >= start
    if window.sum() < 3:
        raise CharError(f"{trial.name}: fewer than three points after the edge starts")

    old, new = (0.0, vdd) if rising else (vdd, 0.0)
    before = float(np.interp(start, time, output))
    after = float(output[-1])
    if abs(before - old) > RAIL_SHARE * vdd:
        raise CharError(f"{trial.name}: the output is at {before:.4g} V when the edge starts, not at {old:g} V")
    if abs(after - new) > RAIL_SHARE * vdd:
        raise CharError(f"{trial.name}: the output ends at {after:.4g} V, not within {RAIL_SHARE:.0%} of {new:g} V")

    input_middle = step_probe.crossings(time[window], moved[window], vdd / 2, trial.change.input_rises)
    if input_middle.size != 1:
        raise CharError(f"{trial.name}: the input crosses mid-rail {input_middle.size} times")
    levels = {}
    for share in (liberty.SLEW_LOWER_PCT, liberty.OUTPUT_THRESHOLD_PCT, liberty.SLEW_UPPER_PCT):
        found = step_probe.crossings(time[window], output[window], share / 100 * vdd, rising)
        back = step_probe.crossings(time[window], output[window], share / 100 * vdd, not rising)
        if found.size != 1 or back.size:
            raise CharError(f"{trial.name}: the output crosses {share}% of the swing {found.size} times "
                            f"the right way and {back.size} times back")
        levels[share] = float(found[0])
    delay = levels[liberty.OUTPUT_THRESHOLD_PCT] - float(input_middle[0])
    transition = abs(levels[liberty.SLEW_UPPER_PCT] - levels[liberty.SLEW_LOWER_PCT])

    charges, peaks = {}, {}
    currents = drawn_currents(table[window, 2 + inputs:], logic)
    for name in list(SUPPLY_PORTS) + list(logic.inputs):
        drawn = currents[name]
        peaks[name] = float(drawn.max())
        drawn = drawn - drawn[-1]
        charges[name] = float(np.trapezoid(drawn, time[window]))
    steepest = float(np.max(np.abs(np.diff(output[window]) / np.diff(time[window]))))
    return Measured(delay, transition, charges, peaks, steepest)


def held_leakage(hold: Hold, table: np.ndarray, logic: Logic, vdd: float) -> float:
    """Power from every source at the end of a hold, where only the standing currents flow."""
    time = table[:, 0]
    if abs(time[-1] - hold.stop) > 1e-6 * hold.stop:
        raise CharError(f"{hold.name}: the run stops at {time[-1]:g} s, short of {hold.stop:g} s")
    inputs = len(logic.inputs)
    output = table[-1, 1 + inputs]
    if abs(output - hold.state.output * vdd) > RAIL_SHARE * vdd:
        raise CharError(f"{hold.name}: the output holds at {output:.4g} V, not at {hold.state.output * vdd:g} V")
    return source_power(drawn_currents(table[-1, 2 + inputs:], logic), hold.state, logic, vdd)


def drawn_currents(currents: np.ndarray, logic: Logic) -> dict[str, np.ndarray]:
    """What the cell draws from each supply, input source and the load (its negative is what the load
    takes), from ngspice's current columns in probe order, with VPB's taken from KCL."""
    names = list(SUPPLY_PORTS) + list(logic.inputs) + [LOAD_SOURCE]
    if currents.shape[-1] != len(names):
        raise CharError(f"expected {len(names)} current columns ({', '.join(names)}), found {currents.shape[-1]}")
    # ngspice gives the current into a source's positive node, so the cell draws its negative
    drawn = {name: -currents[..., column] for column, name in enumerate(names)}
    return balance(drawn, BODY_PORT)


def source_power(drawn: dict, state: State, logic: Logic, vdd: float) -> float:
    """Power that the supplies and input sources give the cell, in a state where the load takes nothing."""
    return power(drawn, supply_volts(vdd) | {pin: level * vdd for pin, level in zip(logic.inputs, state.vector)})


def energy(measured: Measured, vdd: float) -> float:
    """Energy that the supplies give over the edge, beyond the standing current."""
    return sum(vdd * measured.charges[port] for port, high in SUPPLY_PORTS.items() if high)


def read_leakage(log: str, states: list[State], logic: Logic, vdd: float, source: str) -> list[float]:
    ports = list(SUPPLY_PORTS) + list(logic.inputs)
    sources = list(SUPPLY_PORTS) + [f"in_{pin}" for pin in logic.inputs]
    names = [f"leak{index}_{_node(port)}" for index in range(len(states)) for port in sources + ["out"]]
    try:
        values = printed_values(log, names, source)
    except NgspiceError as error:
        raise CharError(str(error)) from error
    powers = []
    for index, state in enumerate(states):
        # ngspice gives the current into a source's positive node, so the cell draws its negative
        drawn = balance({port: -values[f"leak{index}_{_node(label)}"] for port, label in zip(ports, sources)})
        powers.append(source_power(drawn, state, logic, vdd))
        out = values[f"leak{index}_out"]
        if abs(out - state.output * vdd) > RAIL_SHARE * vdd:
            raise CharError(f"{source}: the operating point of state {index} has the output at {out:g} V, "
                            f"not at {state.output * vdd:g} V")
    return powers


# Tables

def slowest(tables: list[dict[str, np.ndarray]], delay: str, transition: str) -> dict[str, np.ndarray]:
    """At each grid point the delay of the slowest side state, and that state's transition."""
    delays = np.stack([table[delay] for table in tables])
    transitions = np.stack([table[transition] for table in tables])
    pick = np.argmax(delays, axis=0)
    return {delay: np.take_along_axis(delays, pick[None], 0)[0],
            transition: np.take_along_axis(transitions, pick[None], 0)[0]}


def build_view(job: CellJob, results: dict[str, Measured], leakage: list[float], states: list[State]) -> liberty.CellView:
    logic = job.logic
    vdd = job.corner.vdd
    view = liberty.CellView(job.name, job.area, list(logic.inputs), logic.output)
    view.slews, view.loads = job.slews, LOADS
    view.max_capacitance = MAX_CAPACITANCE
    view.max_transition = float(job.slews[-1])
    if logic.holds:
        view.statetable = (list(logic.inputs), liberty.statetable_rows(list(logic.inputs), logic.next_output))
    else:
        view.function = logic.text
    shape = (len(job.slews), len(LOADS))

    def grid(prefix: str, figure) -> np.ndarray:
        values = np.empty(shape)
        for slew_index in range(shape[0]):
            for load_index in range(shape[1]):
                values[slew_index, load_index] = figure(results[f"{prefix}_{slew_index}_{load_index}"], LOADS[load_index])
        return values

    by_pin: dict[tuple[str, str], list] = {}
    for arc in logic.arcs():
        tables, energies = {}, {}
        for edge, change in arc.changes:
            prefix = f"{arc.related}_{_side_label(arc)}_{edge}"
            tables[f"cell_{edge}"] = grid(prefix, lambda found, load: found.delay)
            tables[f"{edge}_transition"] = grid(prefix, lambda found, load: found.transition)
            # The load's whole CV^2 comes from the supply on the rising edge, so it leaves the rise
            if edge == "rise":
                energies["rise_power"] = grid(prefix, lambda found, load: energy(found, vdd) - load * vdd ** 2)
            else:
                energies["fall_power"] = grid(prefix, lambda found, load: energy(found, vdd))
        when = arc.when if len(logic.inputs) > 1 else ""
        view.timings.append(liberty.Timing(arc.related, arc.sense, when, tables))
        view.powers.append(liberty.Power(arc.related, when, energies))
        by_pin.setdefault((arc.related, arc.sense), []).append(tables)

    # A default arc for each input of a gate with several: the slowest side state at each point
    if len(logic.inputs) > 1:
        for (pin, sense), groups in by_pin.items():
            tables = {}
            for edge in ("rise", "fall"):
                having = [group for group in groups if f"cell_{edge}" in group]
                if having:
                    tables |= slowest(having, f"cell_{edge}", f"{edge}_transition")
            view.timings.append(liberty.Timing(pin, sense, "", tables))

    # Pin capacitance from the fastest edge at the lightest load
    for pin in logic.inputs:
        caps = {}
        for arc in logic.arcs():
            if arc.related != pin:
                continue
            for edge, change in arc.changes:
                found = results[f"{arc.related}_{_side_label(arc)}_{edge}_0_0"]
                key = "rise" if change.input_rises else "fall"
                caps.setdefault(key, []).append(abs(found.charges[pin]) / vdd)
        if set(caps) != {"rise", "fall"}:
            raise CharError(f"{job.name}: {pin} has no {'rising' if 'rise' not in caps else 'falling'} edge to take its capacitance from")
        view.capacitance[pin] = {key: float(np.mean(values)) for key, values in caps.items()}

    view.leakage = [(logic.state_when(state), watts) for state, watts in zip(states, leakage)]
    return view


# Jobs

def prepare(name: str, entry: dict, corner: Corner, options: str, run_dir: Path, netlist_dir: Path = EXTRACTED,
            dwell: float | None = None) -> CellJob:
    physical_only = entry.get("class") in PHYSICAL_CLASSES
    area = _area(entry)
    netlist = netlist_dir / f"{name}.spice"
    logic = None if physical_only or not entry["inputs"] else Logic(entry)
    ports: tuple[str, ...] = ()
    if logic is not None:
        try:
            text = netlist.read_text()
        except OSError as error:
            raise CharError(f"cannot read the extracted netlist {netlist} ('make extract' writes it): {error}") from error
        try:
            ports = subckt_ports(text, name, str(netlist))
        except NetlistError as error:
            raise CharError(str(error)) from error
        wanted = set(SUPPLY_PORTS) | set(logic.inputs) | {logic.output}
        if set(ports) != wanted:
            raise CharError(f"{netlist}: ports {' '.join(ports)} are not {' '.join(sorted(wanted))}")
    return CellJob(name, corner, logic, netlist.resolve(), ports, area, physical_only, run_dir / corner.name / name, options,
                   dwell)


def _area(entry: dict) -> float:
    return round(template.cell_width(entry["sites"]) * template.ROW_HEIGHT / template.DBU_PER_UM ** 2, 6)


def probe_job(job: CellJob) -> Expected:
    cell = step_probe.Cell(job.name, job.netlist, job.ports, job.logic.inputs[0], job.logic.output, job.logic.inputs)
    try:
        edges = step_probe.probe_corner(cell, corner_setup(job.corner, job.options), job.folder / "probe",
                                        (LIGHT_PROBE, HEAVY_PROBE))
    except (step_probe.ProbeError, NgspiceError) as error:
        raise CharError(f"{job.name} at {job.corner.name}: {error}") from error
    return expected_from_probe(edges)


def run_job(job: CellJob, steps_per_edge: int = STEPS_PER_EDGE) -> liberty.CellView:
    if job.logic is None:
        return liberty.CellView(job.name, job.area, physical_only=job.physical_only)
    job.folder.mkdir(parents=True, exist_ok=True)
    job.expected = probe_job(job)
    job.slews = slew_grid(job.expected)
    job.trials = plan_trials(job.logic, job.expected, job.slews, steps_per_edge=steps_per_edge, dwell=job.dwell)
    paths = job.logic.states()
    states = [state for state in job.logic.leakage_states() if job.logic.unique(state.vector)]
    holds = [make_hold(f"hold_{index}", state, paths[state], job.expected, float(job.slews[0]), steps_per_edge)
             for index, state in enumerate(job.logic.leakage_states()) if not job.logic.unique(state.vector)]
    results, leakage = simulate(job, job.trials + holds, states)
    leakage += [results[hold.name] for hold in holds]
    return build_view(job, results, leakage, states + [hold.state for hold in holds])


def simulate(job: CellJob, trials: list[Trial | Hold], states: list[State]) -> tuple[dict, list[float]]:
    folder = job.folder / "deck"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("trial_*.txt"):
        old.unlink()
    path = folder / "deck.spice"
    path.write_text(deck(job, trials, states))
    try:
        log = run_ngspice(path, folder)
    except NgspiceError as error:
        raise CharError(f"{job.name} at {job.corner.name}: {error}") from error
    columns = 1 + len(probes(job.logic))
    results = {}
    for index, trial in enumerate(trials):
        output = folder / f"trial_{index}.txt"
        try:
            table = parse_table(output.read_text(), columns, str(output))
        except OSError as error:
            raise CharError(f"{job.name} at {job.corner.name}: ngspice wrote no {output.name} for {trial.name}") from error
        except NgspiceError as error:
            raise CharError(str(error)) from error
        if isinstance(trial, Hold):
            results[trial.name] = held_leakage(trial, table, job.logic, job.corner.vdd)
        else:
            results[trial.name] = measure(trial, table, job.logic, job.corner.vdd)
    leakage = read_leakage(log, states, job.logic, job.corner.vdd, str(folder / "ngspice.log"))
    return results, leakage


def characterise(cells: list[str], corners: list[Corner], out_dir: Path, run_dir: Path, cores: int,
                 table: Path = CELL_TABLE, config: Path = SIGNOFF_CONFIG, netlist_dir: Path = EXTRACTED) -> list[Path]:
    entries = read_cell_table(table)
    unknown = [name for name in cells if name not in entries]
    if unknown:
        raise CharError(f"{table} has no cell {', '.join(unknown)}")
    options = spice_options(config)
    try:
        model_lines("tt")
    except NgspiceError as error:
        raise CharError(str(error)) from error
    steps = cell_steps(config)
    jobs = [prepare(name, entries[name], corner, options, run_dir, netlist_dir, steps.get(name))
            for corner in corners for name in cells]
    with ThreadPoolExecutor(max_workers=max(1, cores)) as pool:
        views = list(pool.map(run_job, jobs))
    written = []
    out_dir.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        here = [view for job, view in zip(jobs, views) if job.corner is corner]
        lib_corner = liberty.Corner(corner.name, corner.process, corner.temperature, corner.vdd)
        path = out_dir / f"{liberty.library_name(lib_corner)}.lib"
        path.write_text(liberty.write(lib_corner, here, "char/characterise.py from build/extracted"))
        written.append(path)
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Characterise cells on their extracted netlists and write Liberty.")
    parser.add_argument("--cells", nargs="+", help="cells to characterise (default: every cell of the table)")
    parser.add_argument("--corners", nargs="+", help="corners (default: those of the configuration with a lib)")
    parser.add_argument("--cores", type=int, default=2, help="ngspice processes at once (default 2)")
    parser.add_argument("--out-dir", type=Path, default=LIB_DIR)
    parser.add_argument("--run-dir", type=Path, default=RUN_DIR)
    parser.add_argument("--config", type=Path, default=SIGNOFF_CONFIG)
    parser.add_argument("--netlist-dir", type=Path, default=EXTRACTED, help="extracted netlists (default build/extracted)")
    args = parser.parse_args(argv)
    if args.cores < 1:
        parser.error("--cores must be 1 or more")

    started = time.time()
    try:
        known = read_corners(args.config)
        names = args.corners or [name for name, corner in known.items() if corner.libs]
        missing = [name for name in names if name not in known]
        if missing:
            raise CharError(f"unknown corner {', '.join(missing)}; {args.config} has {', '.join(known)}")
        cells = args.cells or list(read_cell_table(CELL_TABLE))
        written = characterise(cells, [known[name] for name in names], args.out_dir, args.run_dir, args.cores,
                               config=args.config, netlist_dir=args.netlist_dir)
    except (CharError, ConfigError, NetlistError, LogicError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"wrote {path}")
    print(f"characterised {len(cells)} cells at {len(names)} corners in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
