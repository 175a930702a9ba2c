"""Supply and well leakage of a cell with no logic (TAP, FILL1), one corner per run."""

from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from nelvet.cells import NetlistError, subckt_ports
from nelvet.config import ROOT, SIGNOFF_CONFIG, ConfigError, read_corners, spice_options
from nelvet.ngspice import PDK_LIBRARY, NgspiceError, printed_values, run_ngspice

# Supplies and the level of each, as a share of Vdd
SUPPLIES = {"VPWR": 1.0, "VPB": 1.0, "VGND": 0.0, "VNB": 0.0}
EXTRACTED = ROOT / "build" / "extracted"
DECK = "deck.spice"
VALUES = "values.txt"
PICO = 1e12

class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setup:
    name: str
    vdd: float
    header: tuple[str, ...]
    netlist: Path
    folder: Path


# Netlist

def cell_ports(netlist: Path, cell: str) -> list[str]:
    try:
        ports = list(subckt_ports(Path(netlist).read_text(), cell, str(netlist)))
    except OSError as error:
        raise BenchError(f"cannot read netlist {netlist}: {error}") from error
    except NetlistError as error:
        raise BenchError(str(error)) from error
    if sorted(port.upper() for port in ports) != sorted(SUPPLIES):
        raise BenchError(f"{netlist}: {cell} has the ports {' '.join(ports)}, "
                         f"expected exactly {' '.join(sorted(SUPPLIES))}")
    return ports


# Deck

def source_name(port: str) -> str:
    return "v" + port.lower()


def deck_text(cell: str, ports: list[str], setup: Setup) -> str:
    lines = [f"* {cell} supply and well leakage at {setup.name}", *setup.header, f".include {setup.netlist}"]
    for port, share in SUPPLIES.items():
        lines.append(f"{source_name(port)} {port.lower()} 0 {share * setup.vdd:g}")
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

def measure(cell: str, setup: Setup, ngspice: str = "ngspice") -> dict[str, float]:
    ports = cell_ports(setup.netlist, cell)
    setup.folder.mkdir(parents=True, exist_ok=True)
    output = setup.folder / VALUES
    output.unlink(missing_ok=True)

    deck = setup.folder / DECK
    deck.write_text(deck_text(cell, ports, setup))
    run_ngspice(deck, setup.folder, ngspice)

    try:
        text = output.read_text()
    except OSError as error:
        raise BenchError(f"cannot read simulator output {output}: {error}") from error
    return figures(parse_values(text, str(output)))


def signoff_setup() -> Setup:
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; outside signoff give --run-dir and --corner")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    if not header.is_file():
        raise BenchError(f"model header {header} is missing")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as error:
        raise BenchError(f"SIGNOFF_VDD={os.environ['SIGNOFF_VDD']!r} is not a number") from error
    return Setup(os.environ["SIGNOFF_CORNER"], vdd, (f".include {header}",),
                 Path(os.environ["SIGNOFF_NETLIST"]).resolve(), Path(os.environ["SIGNOFF_DIR"]).resolve())


def local_setup(cell: str, corner_name: str, run_dir: Path, netlist: Path | None,
                config: Path = SIGNOFF_CONFIG) -> Setup:
    corners = read_corners(config)
    if corner_name not in corners:
        raise BenchError(f"unknown corner {corner_name}; {config} has {', '.join(corners)}")
    corner = corners[corner_name]
    if not PDK_LIBRARY.is_file():
        raise BenchError(f"model library {PDK_LIBRARY} is missing")
    header = (f".lib {PDK_LIBRARY} {corner.process}", f".option {spice_options(config)}",
              f".temp {corner.temperature:g}")
    netlist = EXTRACTED / f"{cell}.spice" if netlist is None else netlist
    return Setup(corner.name, corner.vdd, header, Path(netlist).resolve(), Path(run_dir).resolve())


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        description="Leakage from VPWR and the wells of a cell with no logic, at one corner. Under signoff the "
                    "corner, models, netlist and folder come from the SIGNOFF_ variables. Exit status 1 on an error.")
    parser.add_argument("--cell", required=True, help="cell name, e.g. nelvet__tap_1")
    parser.add_argument("--run-dir", type=Path, help="folder for the deck and simulator output, outside signoff")
    parser.add_argument("--corner", help="corner name from the [[corner]] tables, with --run-dir")
    parser.add_argument("--netlist", type=Path, help="cell netlist with --run-dir (default build/extracted/<cell>.spice)")
    parser.add_argument("--config", type=Path, default=SIGNOFF_CONFIG, help="sign-off configuration, with --run-dir")
    args = parser.parse_args(argv)

    try:
        if args.run_dir is None:
            if args.corner or args.netlist:
                raise BenchError("--corner and --netlist go with --run-dir")
            setup = signoff_setup()
        else:
            if not args.corner:
                raise BenchError("--run-dir needs --corner")
            setup = local_setup(args.cell, args.corner, args.run_dir, args.netlist, args.config)
        result = measure(args.cell, setup)
    except (BenchError, NgspiceError, ConfigError) as error:
        print(f"cells_without_logic: error: {error}", file=sys.stderr)
        return 1

    print(format_figures(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
