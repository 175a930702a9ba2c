"""Supply and well leakage of a cell with no logic (TAP, FILL1), one corner per run."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from benches import runs
from benches.runs import SUPPLIES, BenchError, Run
from nelvet.ngspice import NgspiceError, printed_values, run_ngspice

DECK = "deck.spice"
VALUES = "values.txt"
PICO = 1e12


# Netlist

def cell_ports(netlist: Path, cell: str) -> list[str]:
    ports = list(runs.netlist_ports(netlist, cell))
    if sorted(port.upper() for port in ports) != sorted(SUPPLIES):
        raise BenchError(f"{netlist}: {cell} has the ports {' '.join(ports)}, "
                         f"expected exactly {' '.join(sorted(SUPPLIES))}")
    return ports


# Deck

def source_name(port: str) -> str:
    return "v" + port.lower()


def deck_text(cell: str, ports: list[str], run: Run) -> str:
    lines = [f"* {cell} supply and well leakage at {run.setup.name}", *run.setup.header, f".include {run.netlist}"]
    for port, share in SUPPLIES.items():
        lines.append(f"{source_name(port)} {port.lower()} 0 {share * run.setup.vdd:g}")
    lines.append(f"xcell {' '.join(port.lower() for port in ports)} {cell}")

    probes = [f"v({port.lower()})" for port in SUPPLIES] + [f"i({source_name(port)})" for port in SUPPLIES]
    lines += [
        ".control",
        "set numdgt=10",
        "op",
        f"print {' '.join(probes)} > {VALUES}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ngspice output

def parse_values(text: str, source: str) -> dict[str, float]:
    names = [f"v({port.lower()})" for port in SUPPLIES] + [f"i({source_name(port)})" for port in SUPPLIES]
    try:
        return printed_values(text, names, source, every_line=True)
    except NgspiceError as error:
        raise BenchError(str(error)) from error


def figures(values: dict[str, float]) -> dict[str, float]:
    """Currents in pA and static power in pW from the node voltages and source currents.

    ngspice gives a source's current as flowing into its positive node, so VPWR and VPB
    draw the negative of it and VGND and VNB return it unchanged.
    """
    current = {port: values[f"i({source_name(port)})"] for port in SUPPLIES}
    voltage = {port: values[f"v({port.lower()})"] for port in SUPPLIES}
    power = sum(-voltage[port] * current[port] for port in SUPPLIES)
    result = {
        "vpwr_current_pa": -current["VPWR"] * PICO,
        "vpb_current_pa": -current["VPB"] * PICO,
        "vgnd_current_pa": current["VGND"] * PICO,
        "vnb_current_pa": current["VNB"] * PICO,
        "static_power_pw": power * PICO,
    }
    return {name: 0.0 if value == 0 else value for name, value in result.items()}


def format_figures(result: dict[str, float]) -> str:
    return "\n".join(f"{name} = {0.0 if value == 0 else value:.6g}" for name, value in result.items())


# Runs

def measure(cell: str, run: Run, ngspice: str = "ngspice") -> dict[str, float]:
    ports = cell_ports(run.netlist, cell)
    run.folder.mkdir(parents=True, exist_ok=True)
    output = run.folder / VALUES
    output.unlink(missing_ok=True)

    deck = run.folder / DECK
    deck.write_text(deck_text(cell, ports, run))
    run_ngspice(deck, run.folder, ngspice)

    try:
        text = output.read_text()
    except OSError as error:
        raise BenchError(f"cannot read simulator output {output}: {error}") from error
    return figures(parse_values(text, str(output)))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        description="Leakage from VPWR and the wells of a cell with no logic, at one corner. Under signoff the "
                    "corner, models, netlist and folder come from the SIGNOFF_ variables. Exit status 1 on an error.")
    runs.add_arguments(parser)
    args = parser.parse_args(argv)

    try:
        result = measure(args.cell, runs.run_from(args))
    except (BenchError, NgspiceError) as error:
        print(f"cells_without_logic: error: {error}", file=sys.stderr)
        return 1

    print(format_figures(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
