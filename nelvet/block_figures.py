"""Figures of the routed block: instances, areas, utilisation, wire length and route violations."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from nelvet.cells import NetlistError, read_cell_table
from nelvet.route_report import ReportError, violations

ROOT = Path(__file__).resolve().parents[1]
CELL_TABLE = ROOT / "cells" / "cells.toml"
FLOW_FOLDER = Path("nelvet") / "nelvet_block" / "base"
ROUTE_LOG = Path("logs") / FLOW_FOLDER / "5_2_route.log"
ROUTE_REPORT = Path("reports") / FLOW_FOLDER / "5_route_drc.rpt"
LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")

BEGIN = "nelvet_block_figures begin"
END = "nelvet_block_figures end"
LISTING_SCRIPT = f"""\
read_db $::env(NELVET_ODB)
set block [ord::get_db_block]
puts "{BEGIN}"
puts "dbu [$block getDefUnits]"
foreach {{name box}} [list die [$block getDieArea] core [$block getCoreArea]] {{
  puts "$name [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}}
foreach inst [$block getInsts] {{
  set box [$inst getBBox]
  puts "instance [$inst getName] [[$inst getMaster] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
  foreach pin [$inst getITerms] {{
    if {{ [$pin getNet] eq "NULL" }} {{
      puts "open [$inst getName] [[$pin getMTerm] getName]"
    }}
  }}
}}
puts "{END}"
"""

INTEGER = re.compile(r"^-?\d+$")
LENGTH = r"(\d+(?:\.\d+)?)"
WIRE_TOTAL = re.compile(rf"^Total wire length = {LENGTH} um\.$")
WIRE_LAYER = re.compile(rf"^Total wire length on LAYER (\S+) = {LENGTH} um\.$")
VIAS = re.compile(r"^Total number of vias = (\d+)\.$")
ITERATION_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTE_DONE = "Complete detail routing."
# Lines with these beginnings must read in full
CHECKED = (("Total wire length on", WIRE_LAYER), ("Total wire length", WIRE_TOTAL), ("Total number of vias", VIAS),
           ("[INFO DRT-0199]", ITERATION_VIOLATIONS))


class FiguresError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    master: str
    box: tuple


@dataclass(frozen=True)
class Listing:
    dbu: int
    die: tuple
    core: tuple
    instances: tuple
    open_pins: tuple = ()


@dataclass(frozen=True)
class Routing:
    total: float
    layers: dict
    vias: int
    violations: int


def run_openroad(odb, folder):
    """Stdout of openroad printing the listing of an odb."""
    odb = Path(odb)
    if not odb.is_file():
        raise FiguresError(f"{odb}: no such database")
    script = Path(folder) / "listing.tcl"
    script.write_text(LISTING_SCRIPT)
    environment = dict(os.environ, NELVET_ODB=str(odb.resolve()))
    try:
        result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], env=environment, capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise FiguresError("openroad is not on PATH") from None
    if result.returncode:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise FiguresError(f"openroad failed ({result.returncode}) listing {odb}:\n{tail}")
    return result.stdout


def _box(words, where):
    if len(words) != 4 or not all(INTEGER.match(word) for word in words):
        raise FiguresError(f"{where}: a box needs four integers")
    x0, y0, x1, y1 = (int(word) for word in words)
    if x1 < x0 or y1 < y0:
        raise FiguresError(f"{where}: the box is inverted")
    return x0, y0, x1, y1


def read_listing(text, source):
    """The listing printed by LISTING_SCRIPT; lines outside its markers are openroad's own."""
    lines = text.splitlines()
    if lines.count(BEGIN) != 1 or lines.count(END) != 1 or lines.index(END) < lines.index(BEGIN):
        raise FiguresError(f"{source}: the listing is not there exactly once between its markers")
    first = lines.index(BEGIN) + 1
    found = {}
    instances = []
    opens = []
    for number, line in enumerate(lines[first:lines.index(END)], first + 1):
        where = f"{source}:{number}"
        words = line.split()
        if not words:
            raise FiguresError(f"{where}: empty line in the listing")
        kind = words[0]
        if kind == "instance" and len(words) == 7:
            instances.append(Instance(words[1], words[2], _box(words[3:], where)))
        elif kind == "open" and len(words) == 3 and instances and instances[-1].name == words[1]:
            opens.append(f"{words[1]}/{words[2]}")
        elif kind in ("die", "core") and kind not in found:
            found[kind] = _box(words[1:], where)
        elif kind == "dbu" and kind not in found and len(words) == 2 and INTEGER.match(words[1]):
            found[kind] = int(words[1])
        else:
            raise FiguresError(f"{where}: cannot read {line!r}")
    missing = [kind for kind in ("dbu", "die", "core") if kind not in found]
    if missing:
        raise FiguresError(f"{source}: the listing has no {', '.join(missing)} line")
    if found["dbu"] <= 0:
        raise FiguresError(f"{source}: {found['dbu']} database units per um")
    if not instances:
        raise FiguresError(f"{source}: the listing has no instances")
    return Listing(found["dbu"], found["die"], found["core"], tuple(instances), tuple(opens))


def read_routing(text, source):
    """Wire length and vias of the last summary in the detailed router's log."""
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        pattern = next((pattern for prefix, pattern in CHECKED if line.startswith(prefix)), None)
        if pattern and not pattern.match(line):
            raise FiguresError(f"{source}:{number}: cannot read {line!r}")
    starts = [index for index, line in enumerate(lines) if WIRE_TOTAL.match(line)]
    if not starts:
        raise FiguresError(f"{source}: no 'Total wire length' summary")
    start = starts[-1]

    # A log cut short ends with the summary of an iteration, not of the finished route
    if ROUTE_DONE not in (line.split("] ")[-1] for line in lines[:start]):
        raise FiguresError(f"{source}: the last summary does not follow '{ROUTE_DONE}'")

    counts = [int(ITERATION_VIOLATIONS.match(line).group(1)) for line in lines[:start]
              if ITERATION_VIOLATIONS.match(line)]
    if not counts:
        raise FiguresError(f"{source}: no 'Number of violations' line before the last summary")

    total = float(WIRE_TOTAL.match(lines[start]).group(1))
    layers = {}
    vias = None
    for number, line in enumerate(lines[start + 1:], start + 2):
        layer = WIRE_LAYER.match(line)
        via = VIAS.match(line)
        if layer and layer.group(1) not in layers:
            layers[layer.group(1)] = float(layer.group(2))
        elif via:
            vias = int(via.group(1))
            break
        else:
            raise FiguresError(f"{source}:{number}: cannot read {line!r} in the last summary")
    if vias is None:
        raise FiguresError(f"{source}: the last summary has no via count")
    missing = [layer for layer in LAYERS if layer not in layers]
    if missing:
        raise FiguresError(f"{source}: the last summary has no wire length on {', '.join(missing)}")
    unknown = [layer for layer in layers if layer not in LAYERS]
    if unknown:
        raise FiguresError(f"{source}: the last summary has the unknown layers {', '.join(unknown)}")
    return Routing(total, {layer: layers[layer] for layer in LAYERS}, vias, counts[-1])


def _area(box):
    x0, y0, x1, y1 = box
    return (x1 - x0) * (y1 - y0)


def _number(value):
    return str(int(value)) if float(value).is_integer() else f"{value:.2f}"


def figures(listing, cells, routing, route_violations):
    """(name, value, unit) in report order. A pin on no net, supply pins included, is an error."""
    if listing.open_pins:
        shown = ", ".join(listing.open_pins[:5])
        raise FiguresError(f"{len(listing.open_pins)} pins are on no net, among them {shown}")
    classes = {}
    for instance in listing.instances:
        if instance.master not in cells:
            raise FiguresError(f"instance {instance.name} is of {instance.master}, which is not in the cell table")
        classes[instance.name] = {"welltap": "tap", "filler": "filler"}.get(cells[instance.master].get("class"),
                                                                             "logic")
    um2 = listing.dbu ** 2
    core = _area(listing.core) / um2
    if core <= 0:
        raise FiguresError("the core has no area")
    area = Counter()
    for instance in listing.instances:
        area[classes[instance.name]] += _area(instance.box) / um2
    groups = Counter(classes.values())
    masters = Counter(instance.master for instance in listing.instances)

    rows = [("die_area", _area(listing.die) / um2, "um2"), ("core_area", core, "um2"),
            ("instances_total", len(listing.instances), "instances")]
    rows += [(f"instances_{group}", groups[group], "instances") for group in ("logic", "tap", "filler")]
    rows += [(f"instances_{master}", masters[master], "instances") for master in sorted(masters)]
    rows += [("area_logic", area["logic"], "um2"), ("area_tap", area["tap"], "um2"),
             ("area_filler", area["filler"], "um2"),
             ("utilisation_logic", 100 * area["logic"] / core, "percent"),
             ("utilisation_logic_and_taps", 100 * (area["logic"] + area["tap"]) / core, "percent"),
             ("wire_length_total", routing.total, "um")]
    rows += [(f"wire_length_{layer}", length, "um") for layer, length in routing.layers.items()]
    rows += [("vias", routing.vias, "vias"), ("route_violations", route_violations, "violations")]
    return rows


def report(rows, sources):
    lines = [f"# Generated by nelvet/block_figures.py from {', '.join(str(source) for source in sources)}"]
    lines += [f"{name} {_number(value)} {unit}" for name, value, unit in rows]
    return "\n".join(lines) + "\n"


def _read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FiguresError(f"cannot read the {what} {path}: {error.strerror or error}") from None


def gather(odb, work, cells_path=CELL_TABLE, listing_text=None):
    """The report's text; listing_text stands in for openroad's output when given."""
    route_log = Path(work) / ROUTE_LOG
    route_report = Path(work) / ROUTE_REPORT
    cells = read_cell_table(cells_path)
    if listing_text is None:
        with tempfile.TemporaryDirectory(prefix="block_figures_") as folder:
            listing_text = run_openroad(odb, folder)
    listing = read_listing(listing_text, f"openroad listing of {odb}")
    routing = read_routing(_read(route_log, "route log"), str(route_log))
    try:
        found = violations(_read(route_report, "route report"), str(route_report))
    except ReportError as error:
        raise FiguresError(str(error)) from None

    # A report left by another run of the router would not match the log
    if len(found) != routing.violations:
        raise FiguresError(f"{route_report} lists {len(found)} violations but {route_log} ends with "
                           f"{routing.violations}, so they are not from the same run")
    return report(figures(listing, cells, routing, len(found)), (odb, route_log, route_report))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--odb", type=Path, required=True, help="the routed block (6_final.odb)")
    parser.add_argument("--work", type=Path, required=True, help="the flow's WORK_HOME, with logs/ and reports/")
    parser.add_argument("--out", type=Path, required=True, help="the report to write")
    parser.add_argument("--cells", type=Path, default=CELL_TABLE, help="the cell table")
    arguments = parser.parse_args(argv)
    try:
        text = gather(arguments.odb, arguments.work, arguments.cells)
    except (FiguresError, NetlistError) as error:
        print(f"block_figures: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
