"""Supply current of a logic cell driving 1 pF from a slow triangle on its inputs, one corner per run."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from benches import runs
from benches.runs import BenchCell, BenchError, Run
from char import step_probe
from nelvet.ngspice import NgspiceError, balance

LOAD = 1e-12
# The first triangle period, in slowest step delays at 1 pF, and how often it may double
FIRST_PERIOD_DELAYS = 50
MAX_DOUBLINGS = 12
PEAK_TOLERANCE = 0.02
# Each half of the triangle starts after a hold of HOLD_SHARE of the period
HOLD_SHARE = 0.25
# Largest time step as a share of the period. A slow input stretches the output edge with the
# period (the window starts on the slow droop before the snap), so the edge keeps its share.
STEPS_PER_PERIOD = 4000
# Edge windows run from 2 % to 98 % of the output swing
WINDOW_SHARE = 0.02
COLUMNS = ("time", "in", "out", "i(vvpwr)", "i(vvgnd)", "i(vvpb)", "i(vvnb)", "i(vin)", "i(vload)")
OUTPUT = "supply.txt"


@dataclass(frozen=True)
class Edge:
    """One output edge in its 2-98 % window, with the charges that each rail gives and the VPWR peak."""

    rising: bool
    start: float
    stop: float
    swing: float
    vpwr_charge: float
    vgnd_charge: float
    vpwr_peak: float
    slope_peak: float
    well_charge: float = 0.0

    def charge_ratio(self, load: float) -> float:
        """(Q_VPWR - Q_VGND) over C dV_out, both signed."""
        return (self.vpwr_charge - self.vgnd_charge) / (load * self.swing)

    def peak_ratio(self, load: float) -> float:
        return self.vpwr_peak / (load * self.slope_peak)

    def well_ratio(self, load: float) -> float:
        """Q_VPB - Q_VNB over C dV_out: the part of C dV_out that the well ties carry instead of the rails."""
        return self.well_charge / (load * self.swing)


@dataclass(frozen=True)
class Trial:
    period: float
    rise: Edge | None
    fall: Edge | None


# Waveform figures

def integral(time: np.ndarray, values: np.ndarray, start: float, stop: float) -> float:
    """Trapezoid sum of values over start to stop, with the ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2)


def edge_in(table: np.ndarray, begin: float, end: float, rising: bool, vdd: float) -> Edge | None:
    """The output edge between begin and end in its window from 2 % to 98 % of the swing between the rails,
    or None where the output does not start at its rail or never gets within 2 % of the other one."""
    time, output = table[:, 0], table[:, 2]
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 3:
        return None
    t, v = time[inside], output[inside]
    near = WINDOW_SHARE * vdd if rising else (1 - WINDOW_SHARE) * vdd
    far = (1 - WINDOW_SHARE) * vdd if rising else WINDOW_SHARE * vdd
    if (v[0] > near) if rising else (v[0] < near):
        return None
    arrive = step_probe.crossings(t, v, far, rising)
    if arrive.size == 0:
        return None
    leave = step_probe.crossings(t, v, near, rising)
    leave = leave[leave <= arrive[0]]
    if leave.size == 0:
        return None
    start, stop = float(leave[-1]), float(arrive[0])

    # ngspice gives a source's current as flowing into its positive node, and VPB's comes from KCL
    drawn = balance({"VPWR": -table[:, 3], "VGND": -table[:, 4], "VPB": -table[:, 5], "VNB": -table[:, 6],
                     "in": -table[:, 7], "load": -table[:, 8]})
    vpwr, vpb = drawn["VPWR"], drawn["VPB"]
    vgnd, vnb = -drawn["VGND"], -drawn["VNB"]
    swing = float(np.interp(stop, time, output) - np.interp(start, time, output))
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        return None
    # dV/dt of Y from the load's own current at each time point. The secant between samples depends on
    # where the steps fall: halving the step moved STINV_1's ratio at ss by 2.3 % that way.
    slopes = -drawn["load"][window] / LOAD
    slope_peak = float(np.max(slopes) if rising else np.min(slopes))
    wells = integral(time, vpb, start, stop) - integral(time, vnb, start, stop)
    return Edge(rising, start, stop, swing, integral(time, vpwr, start, stop), integral(time, vgnd, start, stop),
                float(np.max(vpwr[window])), slope_peak, wells)


def peaks_agree(first: Trial, second: Trial, tolerance: float = PEAK_TOLERANCE) -> bool:
    """Both edges' VPWR peaks of the longer period within tolerance of the shorter one's."""
    shorter, longer = sorted((first, second), key=lambda trial: trial.period)
    for a, b in ((shorter.rise, longer.rise), (shorter.fall, longer.fall)):
        if a is None or b is None or a.vpwr_peak <= 0:
            return False
        if abs(b.vpwr_peak - a.vpwr_peak) > tolerance * a.vpwr_peak:
            return False
    return True


# Deck

def triangle(period: float, vdd: float) -> tuple[list[tuple[float, float]], dict[str, tuple[float, float]]]:
    """Input points, and the span of each half in which the input moves and the output follows."""
    hold = HOLD_SHARE * period
    ramp = period / 2 - hold
    top = hold + ramp
    points = [(0.0, 0.0), (hold, 0.0), (top, vdd), (top + hold, vdd), (period, 0.0), (period + hold, 0.0)]
    return points, {"up": (hold, top + hold), "down": (top + hold, period + hold)}


def deck(cell: BenchCell, run: Run, period: float, max_step: float) -> tuple[str, dict, float]:
    vdd = run.setup.vdd
    points, halves = triangle(period, vdd)
    stop = points[-1][0]
    text = " ".join(f"{time:.9g} {level:.6g}" for time, level in points)
    nodes = {pin: "in" for pin in cell.inputs}
    nodes[cell.output] = "out"
    lines = [
        f"* {cell.name} supply current, {run.setup.name}, triangle period {period:g} s, {LOAD:g} F",
        *run.setup.header,
        f".include {run.netlist}",
        *runs.supply_lines(vdd),
        f"vin in 0 pwl({text})",
        runs.instance_line(cell, nodes),
        "vload out load 0",
        f"cload load 0 {LOAD:g}",
        ".control",
        "set wr_singlescale",
        f"tran {max_step:.6g} {stop:.9g} 0 {max_step:.6g}",
        f"wrdata {OUTPUT} v(in) v(out) i(vvpwr) i(vvgnd) i(vvpb) i(vvnb) i(vin) i(vload)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), halves, stop


def edges(table: np.ndarray, cell: BenchCell, halves: dict, vdd: float) -> tuple[Edge | None, Edge | None]:
    """The rising and falling output edge; the logic says which input half makes which."""
    logic = cell.logic
    low, high = (0,) * len(logic.inputs), (1,) * len(logic.inputs)
    before = logic.next_output(low, 0)
    after = logic.next_output(high, before)
    if not logic.unique(low) or after == before or logic.next_output(low, after) != before:
        raise BenchError(f"{cell.name}: tied inputs do not switch the output and back")
    up_rises = after == 1
    up = edge_in(table, *halves["up"], rising=up_rises, vdd=vdd)
    down = edge_in(table, *halves["down"], rising=not up_rises, vdd=vdd)
    return (up, down) if up_rises else (down, up)


def simulate(cell: BenchCell, run: Run, period: float, max_step: float, ngspice: str = "ngspice") -> Trial:
    text, halves, stop = deck(cell, run, period, max_step)
    table = runs.run_table(text, run.folder / f"period_{period:.6g}", OUTPUT, len(COLUMNS), stop, ngspice)
    rise, fall = edges(table, cell, halves, run.setup.vdd)
    return Trial(period, rise, fall)


# Figures

def figures(trial: Trial | None, doublings: int, load: float = LOAD) -> dict[str, float | None]:
    rise = trial.rise if trial else None
    fall = trial.fall if trial else None
    return {
        "period_s": trial.period if trial else None,
        "doublings": doublings,
        "rise_peak_na": rise.vpwr_peak * 1e9 if rise else None,
        "fall_peak_na": fall.vpwr_peak * 1e9 if fall else None,
        "rise_charge_ratio": rise.charge_ratio(load) if rise else None,
        "fall_charge_ratio": fall.charge_ratio(load) if fall else None,
        "rise_peak_ratio": rise.peak_ratio(load) if rise else None,
        "fall_vpwr_charge_cv": fall.vpwr_charge / (load * abs(fall.swing)) if fall else None,
        "rise_well_charge_ratio": rise.well_ratio(load) if rise else None,
        "fall_well_charge_ratio": fall.well_ratio(load) if fall else None,
    }


def measure(cell: BenchCell, run: Run, steps: int = STEPS_PER_PERIOD, ngspice: str = "ngspice") -> dict[str, float | None]:
    """Doubles the period until both VPWR peaks move by less than PEAK_TOLERANCE, and reports the longer run."""
    run.folder.mkdir(parents=True, exist_ok=True)
    response = runs.step_response(cell, run, LOAD, ngspice)
    if any(edge.delay is None for edge in response):
        return figures(None, 0)
    period = FIRST_PERIOD_DELAYS * max(edge.delay for edge in response)
    last = simulate(cell, run, period, period / steps, ngspice)
    for doubling in range(1, MAX_DOUBLINGS + 1):
        period *= 2
        trial = simulate(cell, run, period, period / steps, ngspice)
        if peaks_agree(last, trial):
            return figures(trial, doubling)
        last = trial
    return figures(None, MAX_DOUBLINGS)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        description="Peak VPWR current and the charge of each supply on the output's rising and falling edge, "
                    "with 1 pF on the output and a triangle on the tied inputs whose period doubles until both "
                    "peaks hold within 2 %. Under signoff the corner, models, netlist and folder come from the "
                    "SIGNOFF_ variables. Exit status 1 when a simulation fails or an input is missing.")
    runs.add_arguments(parser)
    args = parser.parse_args(argv)
    try:
        run = runs.run_from(args)
        cell = runs.read_cell(args.cell, run.netlist)
        result = measure(cell, run)
    except (BenchError, NgspiceError) as error:
        print(f"supply: error: {error}", file=sys.stderr)
        return 1
    print(runs.format_figures(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
