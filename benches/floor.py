"""How far the project's figures move when one simulator floor (gmin or abstol) is cut tenfold."""

from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from benches import cells_without_logic, hysteresis, runs, supply, swing
from benches.runs import BenchError
from char import characterise
from nelvet.cells import read_cell_table
from nelvet.config import SIGNOFF_CONFIG, ConfigError, option_value, read_corners, spice_options, with_option
from nelvet.liberty import Group, LibertyError, numbers, read_liberty
from nelvet.ngspice import NgspiceError

FLOORS = ("gmin", "abstol")
CUT = 10
# The corner whose figures sit nearest the floors; thresholds are held at every corner
CORNER = "ss"
# A figure may move by this share of itself, a threshold by this much
SHARE_LIMIT = 0.01
THRESHOLD_LIMIT_MV = 0.5
# The well ties' share of C dV is near 0, so its move is counted in C dV
SHARE_OF_CDV_LIMIT = 0.01
# The swing at ss, about 1e-5 % of Vdd, lies far below ngspice's voltage tolerance (reltol times the
# node voltage plus vntol), so a tenth of a floor moves it by tens of percent of itself. It is held
# to 1 % of its row's limit of 2 % of Vdd instead.
SWING_LIMIT_PCT = 0.02
REPORT_ROWS = 20

SUPPLY_FIGURES = ("rise_charge_ratio", "fall_charge_ratio", "rise_peak_na", "fall_peak_na", "rise_peak_ratio",
                  "fall_vpwr_charge_cv")
WELL_FIGURES = ("rise_well_charge_ratio", "fall_well_charge_ratio")
THRESHOLD_FIGURES = ("v_up_mv", "v_down_mv")
INPUT_THRESHOLD_FIGURES = ("input_threshold_low_mv", "input_threshold_high_mv")
SWING_FIGURES = ("low_pct", "high_pct")
NO_LOGIC_FIGURES = ("static_power_pw", "vpwr_current_pa", "vpb_current_pa", "vgnd_current_pa", "vnb_current_pa")
# Liberty figures by kind: simple attributes, and the values of tables
LIBERTY_ATTRIBUTES = {"cell_leakage_power": "leakage", "capacitance": "capacitance",
                      "rise_capacitance": "capacitance", "fall_capacitance": "capacitance",
                      "max_transition": "index", "index_1": "index", "index_2": "index"}
LIBERTY_TABLES = {"leakage_power": "leakage", "cell_rise": "delay", "cell_fall": "delay",
                  "rise_transition": "transition", "fall_transition": "transition", "rise_power": "energy",
                  "fall_power": "energy"}


class FloorError(RuntimeError):
    pass


@dataclass(frozen=True)
class Move:
    """One figure at the chosen floor and at a tenth of it, with the limit that its move is held to."""

    cell: str
    figure: str
    chosen: float | None
    finer: float | None
    limit: float
    unit: str = ""  # the limit is a share of the chosen value, or else an amount in this unit

    @property
    def moved(self) -> float:
        if self.chosen is None or self.finer is None:
            return math.inf
        if self.unit:
            return abs(self.finer - self.chosen)
        if self.chosen == self.finer:
            return 0.0
        if self.chosen == 0:
            return math.inf
        return abs(self.finer - self.chosen) / abs(self.chosen)

    @property
    def holds(self) -> bool:
        return self.moved <= self.limit


# Options

def write_config(source: Path, options: str, path: Path) -> Path:
    """A copy of the sign-off configuration whose only change is [spice] options."""
    text = Path(source).read_text()
    lines = text.splitlines(keepends=True)
    section, found = None, []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("[") and not stripped.startswith("[["):
            section = stripped
        elif stripped.startswith("[["):
            section = None
        elif section == "[spice]" and re.match(r"options\s*=", stripped):
            found.append(index)
    if len(found) != 1:
        raise FloorError(f"{source} has {len(found)} options lines under [spice], expected one")
    lines[found[0]] = f'options = "{options}"\n'
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(lines))
    try:
        written = spice_options(path)
    except ConfigError as error:
        raise FloorError(str(error)) from error
    if written != options or tomllib.loads(path.read_text()).keys() != tomllib.loads(text).keys():
        raise FloorError(f"{path} does not carry the options {options!r}")
    return path


# Liberty

def liberty_figures(library: Group) -> dict[tuple[str, str], tuple[str, float]]:
    """Every figure of every cell as (cell, place) -> (kind, value), the place naming its pin, arc and index."""
    found = {}

    def walk(group: Group, cell: str, place: str) -> None:
        for key, value in group.attributes.items():
            if key in ("value", "values"):
                kind = LIBERTY_TABLES.get(group.kind)
            else:
                kind = LIBERTY_ATTRIBUTES.get(key)
            if kind is None:
                continue
            try:
                values = numbers(value, group.where(key))
            except LibertyError as error:
                raise FloorError(str(error)) from error
            for index, number in enumerate(values):
                found[cell, f"{place}{key}[{index}]"] = (kind, number)
        counts: dict[str, int] = {}
        for child in group.groups:
            name = f"{child.kind}({','.join(str(part) for part in child.names)})"
            counts[name] = counts.get(name, 0) + 1
            walk(child, cell, f"{place}{name}#{counts[name]}/")

    for cell in library.find("cell"):
        walk(cell, cell.name, "")
    return found


def compare_liberty(chosen: Path, finer: Path) -> list[Move]:
    try:
        first, second = liberty_figures(read_liberty(chosen)), liberty_figures(read_liberty(finer))
    except LibertyError as error:
        raise FloorError(str(error)) from error
    if not first:
        raise FloorError(f"{chosen} has no cell figures")
    if first.keys() != second.keys():
        differ = sorted(first.keys() ^ second.keys())
        raise FloorError(f"{chosen} and {finer} differ in their figures, first {differ[0]}")
    return [Move(cell, f"liberty {kind}: {place}", value, second[cell, place][1], SHARE_LIMIT)
            for (cell, place), (kind, value) in first.items()]


# Benches

def bench_moves(cell: str, chosen: dict, finer: dict, names, limit: float, unit: str, label: str) -> list[Move]:
    missing = [name for name in names if name not in chosen or name not in finer]
    if missing:
        raise FloorError(f"{cell}: the {label} bench gave no {', '.join(missing)}")
    return [Move(cell, f"{label}: {name}", chosen[name], finer[name], limit, unit) for name in names]


def supply_pair(cell_name: str, configs: tuple[Path, Path], run_dir: Path) -> list[Move]:
    """The supply bench at the chosen floor, and once more at its period with the finer one."""
    chosen_run = runs.local_run(cell_name, CORNER, run_dir / "chosen", config=configs[0])
    cell = runs.read_cell(cell_name, chosen_run.netlist)
    found = supply.measure(cell, chosen_run)
    period = found["period_s"]
    if period is None:
        raise FloorError(f"{cell_name}: the supply bench found no period at {CORNER}")
    finer_run = runs.local_run(cell_name, CORNER, run_dir / "finer", config=configs[1])
    finer_run.folder.mkdir(parents=True, exist_ok=True)
    trial = supply.simulate(cell, finer_run, period, period / supply.STEPS_PER_PERIOD)
    again = supply.figures(trial, int(found["doublings"]))
    label = f"supply at {period:.6g} s"
    return (bench_moves(cell_name, found, again, SUPPLY_FIGURES, SHARE_LIMIT, "", label)
            + bench_moves(cell_name, found, again, WELL_FIGURES, SHARE_OF_CDV_LIMIT, "C dV", label))


def measure_pair(cell_name: str, corner: str, configs: tuple[Path, Path], run_dir: Path, measure) -> list[dict]:
    """One bench's figures with the chosen options and with the finer ones, each in its own folder."""
    return [measure(cell_name, runs.local_run(cell_name, corner, run_dir / label, config=config))
            for label, config in zip(("chosen", "finer"), configs)]


def threshold_pair(cell_name: str, corner: str, configs: tuple[Path, Path], run_dir: Path) -> list[Move]:
    found = measure_pair(cell_name, corner, configs, run_dir,
                         lambda name, run: hysteresis.measure(runs.read_cell(name, run.netlist), run))
    inputs = read_cell_table(runs.CELL_TABLE)[cell_name]["inputs"]
    names = THRESHOLD_FIGURES + (INPUT_THRESHOLD_FIGURES if len(inputs) > 1 else ())
    return bench_moves(cell_name, found[0], found[1], names, THRESHOLD_LIMIT_MV, "mV", f"thresholds at {corner}")


def swing_pair(cell_name: str, configs: tuple[Path, Path], run_dir: Path) -> list[Move]:
    found = measure_pair(cell_name, CORNER, configs, run_dir,
                         lambda name, run: swing.measure(runs.read_cell(name, run.netlist), run)[0])
    return bench_moves(cell_name, found[0], found[1], SWING_FIGURES, SWING_LIMIT_PCT, "% of Vdd",
                       f"swing at {CORNER}")


def no_logic_pair(cell_name: str, configs: tuple[Path, Path], run_dir: Path) -> list[Move]:
    found = measure_pair(cell_name, CORNER, configs, run_dir, cells_without_logic.measure)
    return bench_moves(cell_name, found[0], found[1], NO_LOGIC_FIGURES, SHARE_LIMIT, "",
                       f"cells_without_logic at {CORNER}")


# Study

def study(floor: str, run_dir: Path, config: Path = SIGNOFF_CONFIG, cells: list[str] | None = None,
          cores: int = 2) -> tuple[str, str, list[Move]]:
    if floor not in FLOORS:
        raise FloorError(f"unknown floor {floor}; the study cuts {' or '.join(FLOORS)}")
    try:
        options = spice_options(config)
        corners = read_corners(config)
        finer_options = with_option(options, floor, option_value(options, floor) / CUT)
    except ConfigError as error:
        raise FloorError(str(error)) from error
    if CORNER not in corners:
        raise FloorError(f"{config} has no corner {CORNER}")
    run_dir = Path(run_dir)
    configs = (write_config(config, options, run_dir / "chosen.toml"),
               write_config(config, finer_options, run_dir / "finer.toml"))

    table = read_cell_table(characterise.CELL_TABLE)
    names = cells or list(table)
    logic_cells = [name for name in names if table[name].get("inputs")]
    libraries = []
    for label, path in zip(("chosen", "finer"), configs):
        written = characterise.characterise(names, [corners[CORNER]], run_dir / label / "lib", run_dir / label / "char",
                                            cores, config=path)
        libraries.append(written[0])

    jobs = [(supply_pair, (name, configs, run_dir / "supply" / name)) for name in logic_cells]
    jobs += [(threshold_pair, (name, corner, configs, run_dir / "hysteresis" / name / corner))
             for name in logic_cells for corner in corners]
    jobs += [(swing_pair, (name, configs, run_dir / "swing" / name)) for name in logic_cells]
    jobs += [(no_logic_pair, (name, configs, run_dir / "no_logic" / name)) for name in names if name not in logic_cells]
    with ThreadPoolExecutor(max_workers=max(1, cores)) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        moves = compare_liberty(*libraries)
        for future in futures:
            moves += future.result()
    return options, finer_options, moves


def worst(moves: list[Move]) -> Move:
    """The move furthest past, or nearest to, its limit."""
    if not moves:
        raise FloorError("no figures to compare")
    return max(moves, key=lambda move: move.moved / move.limit)


def report(floor: str, options: str, finer: str, moves: list[Move]) -> str:
    def show(value):
        return "no number" if value is None else f"{value:.6g}"

    def amount(move):
        if move.moved == math.inf:
            return "no number"
        return f"{move.moved:.3g} {move.unit}" if move.unit else f"{move.moved * 100:.3g} %"

    def limit(move):
        return f"{move.limit:g} {move.unit}" if move.unit else f"{move.limit * 100:g} %"

    held = [move for move in moves if move.holds]
    failed = [move for move in moves if not move.holds]
    lines = [f"Written by benches/floor.py (python -m benches.floor --floor {floor}): the figures that move most.",
             f"chosen options: {options}", f"finer options:  {finer}", ""]
    rows = [(move.cell, move.figure, show(move.chosen), show(move.finer), amount(move), limit(move))
            for move in sorted(moves, key=lambda move: -move.moved / move.limit)[:REPORT_ROWS]]
    lines += runs.rst_table(("cell", "figure", "chosen", "finer", "moved", "limit"), rows)
    top = worst(moves)
    lines += ["", f"figures compared: {len(moves)}, held: {len(held)}, moved past their limit: {len(failed)}",
              f"worst: {top.cell} {top.figure} moved {amount(top)} against {limit(top)}"]
    lines.append(f"floor: {floor} {'holds' if not failed else 'moves'}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        description=f"Cuts gmin or abstol of [spice] options tenfold and compares every Liberty figure at {CORNER}, "
                    f"the supply bench at {CORNER} at the period found with today's options, the thresholds at every "
                    f"corner and the swing at {CORNER}. Exit status 0 when every figure holds, 2 when one moves past "
                    "its limit, 1 when a run fails.")
    parser.add_argument("--floor", required=True, choices=FLOORS)
    parser.add_argument("--run-dir", type=Path, required=True)
    parser.add_argument("--config", type=Path, default=SIGNOFF_CONFIG)
    parser.add_argument("--cells", nargs="+", help="cells (default: every cell of the table)")
    parser.add_argument("--cores", type=int, default=2, help="ngspice processes at once (default 2)")
    args = parser.parse_args(argv)
    if args.cores < 1:
        parser.error("--cores must be 1 or more")
    try:
        options, finer, moves = study(args.floor, args.run_dir, args.config, args.cells, args.cores)
        text = report(args.floor, options, finer, moves)
    except (FloorError, BenchError, NgspiceError, characterise.CharError) as error:
        print(f"floor: error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0 if all(move.holds for move in moves) else 2


if __name__ == "__main__":
    sys.exit(main())
