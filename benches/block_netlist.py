"""The routed block's netlist against the written one, compared as connectivity, with checks on each."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from benches.runs import CELL_TABLE, BenchError
from nelvet.cells import PHYSICAL_CLASSES, NetlistError, read_cell_table
from nelvet.netlist import CONSTANTS, Netlist, read_netlist


def physical_only(entry: dict) -> bool:
    return entry.get("class") in PHYSICAL_CLASSES or not entry.get("outputs")


def load_table(path: Path = CELL_TABLE) -> dict:
    try:
        return read_cell_table(path)
    except NetlistError as error:
        raise BenchError(f"cannot read the cell table: {error}") from error


def load(path: Path) -> Netlist:
    try:
        return read_netlist(path)
    except NetlistError as error:
        raise BenchError(str(error)) from error


def logic_instances(netlist: Netlist, table: dict) -> dict:
    """Every instance but those of physical-only cells; a cell missing from the table counts as logic."""
    return {name: instance for name, instance in netlist.instances.items()
            if instance.cell not in table or not physical_only(table[instance.cell])}


def nets(netlist: Netlist, table: dict, instances: set[str] | None = None) -> dict[str, set[str]]:
    """Each net with the pins (u_ack.A), ports (port ack_out) and constants on it. With instances, only
    the pins of those instances are counted."""
    found: dict[str, set[str]] = {}
    for port, net in netlist.port_nets.items():
        found.setdefault(net, set()).add(f"port {port}")
    for name, instance in logic_instances(netlist, table).items():
        if instances is not None and name not in instances:
            continue
        for pin, net in instance.pins.items():
            if net is not None:
                found.setdefault(net, set()).add(f"{name}.{pin}")
    for net, members in found.items():
        if net in CONSTANTS:
            members.add(net)
    return found


# Checks on one netlist

def problems(netlist: Netlist, table: dict) -> list[str]:
    """Unknown cells and pins, logic inputs left open, and nets without exactly one driver."""
    found = []
    drivers: dict[str, list[str]] = {}
    for port, direction in netlist.ports.items():
        if direction == "input":
            drivers.setdefault(netlist.port_nets[port], []).append(f"port {port}")
    for instance in netlist.instances.values():
        entry = table.get(instance.cell)
        if entry is None:
            found.append(f"{instance.name}: cell {instance.cell} is not in the cell table")
            continue
        known = entry["inputs"] + entry.get("outputs", [])
        found += [f"{instance.name}.{pin}: {instance.cell} has no pin {pin}" for pin in instance.pins if pin not in known]
        if physical_only(entry):
            continue
        found += [f"{instance.name}.{pin}: input is not connected" for pin in entry["inputs"]
                  if instance.pins.get(pin) is None]
        for pin in entry.get("outputs", []):
            if instance.pins.get(pin) is not None:
                drivers.setdefault(instance.pins[pin], []).append(f"{instance.name}.{pin}")
    for net, members in sorted(nets(netlist, table).items()):
        driven = drivers.get(net, []) + ([net] if net in CONSTANTS else [])
        if not driven:
            found.append(f"net {net} has no driver ({', '.join(sorted(members))})")
        elif len(driven) > 1:
            found.append(f"net {net} has {len(driven)} drivers ({', '.join(sorted(driven))})")
    return [f"{netlist.path}: {problem}" for problem in found]


# Written against routed

def differences(written: Netlist, routed: Netlist, table: dict) -> list[str]:
    found = []
    for port, direction in written.ports.items():
        if port not in routed.ports:
            found.append(f"port {port} is missing from {routed.path}")
        elif routed.ports[port] != direction:
            found.append(f"port {port} is an {direction} in {written.path} but an {routed.ports[port]} in {routed.path}")
    found += [f"port {port} is not in {written.path}" for port in routed.ports if port not in written.ports]
    if written.module != routed.module:
        found.append(f"the module is {written.module} in {written.path} but {routed.module} in {routed.path}")

    ours = logic_instances(written, table)
    theirs = logic_instances(routed, table)
    found += [f"instance {name} ({ours[name].cell}) is missing from {routed.path}" for name in ours if name not in theirs]
    found += [f"instance {name} ({theirs[name].cell}) is not in {written.path}" for name in theirs if name not in ours]
    shared = {name for name in ours if name in theirs and ours[name].cell == theirs[name].cell}
    found += [f"instance {name} is a {ours[name].cell} in {written.path} but a {theirs[name].cell} in {routed.path}"
              for name in ours if name in theirs and name not in shared]

    # Connectivity of the shared instances, so that renamed nets still match
    sides = []
    for netlist in (written, routed):
        members = {}
        for net, joined in nets(netlist, table, shared).items():
            members.update((member, (net, joined - {member})) for member in joined if member not in CONSTANTS)
        sides.append(members)
    for member in sorted(set(sides[0]) | set(sides[1])):
        before, after = (side.get(member, (None, set())) for side in sides)
        if before[1] != after[1]:
            found.append(f"{member} moved: {_joins(before)} in {written.path}, {_joins(after)} in {routed.path}")
    return found


def _joins(place: tuple[str | None, set[str]]) -> str:
    net, others = place
    if net is None:
        return "open"
    if net in CONSTANTS:
        others = others - {net}
        return f"tied to {net}" + (f" with {', '.join(sorted(others))}" if others else "")
    return f"on {net} with {', '.join(sorted(others)) or 'nothing else'}"


def compare_files(written: Path, routed: Path, table_path: Path = CELL_TABLE) -> list[str]:
    """Every problem of either netlist and every difference between them; unreadable input raises BenchError."""
    table = load_table(table_path)
    ours, theirs = load(written), load(routed)
    return problems(ours, table) + problems(theirs, table) + differences(ours, theirs, table)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        description="Compares the routed block netlist with the written one: ports, instances by name and cell, "
                    "and each pin's net by the pins and ports it joins, leaving out taps and fillers. Also fails on "
                    "unknown cells, open logic inputs, undriven nets and nets with two drivers. Exit status 1 on "
                    "any difference or error.")
    parser.add_argument("--written", type=Path, required=True, help="the written netlist (block/nelvet_block.v)")
    parser.add_argument("--routed", type=Path, required=True, help="the routed netlist (build/block/6_final.v)")
    parser.add_argument("--cells", type=Path, default=CELL_TABLE, help="cell table (default cells/cells.toml)")
    args = parser.parse_args(argv)
    try:
        found = compare_files(args.written, args.routed, args.cells)
    except BenchError as error:
        print(f"block_netlist: error: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(line)
    if found:
        print(f"block_netlist: {len(found)} differences or problems")
        return 1
    print(f"block_netlist: {args.routed} matches {args.written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
