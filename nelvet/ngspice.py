"""Running ngspice in batch mode on the SKY130 combined models, and reading what it writes."""

from __future__ import annotations

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nelvet.config import ConfigError, spice_init

PDK_LIBRARY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
               / "libs.tech" / "combined" / "sky130.lib.spice")


class NgspiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setup:
    """What a deck needs to simulate at one corner: its name, supply and header lines (models, options, temperature)."""

    name: str
    vdd: float
    header: tuple[str, ...]


# Models

def model_lines(process: str, mismatch: bool = False, library: Path | None = None) -> list[str]:
    """The kit library's section for a process, with its includes made absolute.

    ngspice reads every section of sky130.lib.spice to find the one that a .lib line names, which
    takes 8 to 10 s; including the section's own files takes about 0.5 s and loads the same models.
    """
    library = PDK_LIBRARY if library is None else Path(library)
    section = f"{process}_mm" if mismatch else process
    try:
        text = library.read_text()
    except OSError as error:
        raise NgspiceError(f"cannot read the model library {library}: {error}") from error
    lines: list[str] | None = None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if lines is None:
            if words[:2] == [".lib", section] and len(words) == 2:
                lines = []
            continue
        if words[:1] == [".endl"]:
            if not lines:
                break
            return lines
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".include" and len(words) == 2:
            path = library.parent / words[1].strip("'\"")
            if not path.is_file():
                raise NgspiceError(f"{library}:{number}: the section {section} includes {path}, which is missing")
            lines.append(f".include {path}")
        elif words[0] == ".param":
            lines.append(line.strip())
        else:
            raise NgspiceError(f"{library}:{number}: cannot read {line.strip()!r} in the section {section}")
    raise NgspiceError(f"{library} has no section {section} with models")


def corner_setup(corner, options: str, seed: int | None = None, library: Path | None = None) -> Setup:
    """Header lines for a corner of signoff/nelvet.toml; a seed gives one mismatch sample."""
    lines = model_lines(corner.process, seed is not None, library)
    seed_option = "" if seed is None else f"seed={seed} "
    lines += [f".option {seed_option}{options}", f".temp {corner.temperature:g}"]
    return Setup(corner.name, corner.vdd, tuple(lines))


def parse_table(text: str, columns: int, source: str) -> np.ndarray:
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != columns:
            raise NgspiceError(f"{source}:{number}: expected {columns} numbers, found {line!r}")
        try:
            row = [float(word) for word in words]
        except ValueError as error:
            raise NgspiceError(f"{source}:{number}: cannot parse {line!r}") from error
        if not all(math.isfinite(value) for value in row):
            raise NgspiceError(f"{source}:{number}: value is not finite: {line!r}")
        rows.append(row)
    if len(rows) < 2:
        raise NgspiceError(f"{source}: fewer than two data rows")
    return np.array(rows)


def read_table(path: Path, columns: int) -> np.ndarray:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NgspiceError(f"cannot read simulator output {path}: {error}") from error
    return parse_table(text, columns, str(path))


PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def printed_values(text: str, names, source: str, every_line: bool = False) -> dict[str, float]:
    """The values that ngspice's print gave as "name = value" for each of names. With every_line, the text
    holds nothing else; otherwise other lines are passed over."""
    wanted = {name.lower() for name in names}
    values: dict[str, float] = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = PRINTED.match(line)
        if not match:
            if every_line:
                raise NgspiceError(f"{source}:{number}: cannot parse {line!r}")
            continue
        name, word = match.group(1).lower(), match.group(2)
        if name not in wanted:
            if every_line:
                raise NgspiceError(f"{source}:{number}: unexpected value {name}")
            continue
        if name in values:
            raise NgspiceError(f"{source}:{number}: {name} appears twice")
        try:
            value = float(word)
        except ValueError as error:
            raise NgspiceError(f"{source}:{number}: cannot parse {line!r}") from error
        if not math.isfinite(value):
            raise NgspiceError(f"{source}:{number}: value is not finite: {line!r}")
        values[name] = value
    missing = sorted(wanted - set(values))
    if missing:
        raise NgspiceError(f"{source}: no value for {', '.join(missing)}")
    return values


def check_log(text: str, source: str) -> None:
    for line in text.splitlines():
        stripped = line.strip().lower()
        if stripped.startswith("error") or "simulation(s) aborted" in stripped or "timestep too small" in stripped:
            raise NgspiceError(f"{source}: ngspice reported: {line.strip()}")


# Currents near the simulator's floor

# The kit's transistors have body networks (rbodymod 1, five 50 ohm resistors each), so the nwell
# node carries a large conductance. ngspice solves VPB's branch current as a difference of terms of
# that conductance times Vdd, and rounding leaves an error of about eps times their sum: 3e-17 A in
# INV_1 and 1.2e-15 A in STINV_1 at ss -40 C, as large as the whole cell's leakage there. VNB sits at
# 0 V, where the same terms vanish, so its current is clean.
BODY_PORT = "VPB"


# Supplies as shares of Vdd
SUPPLIES = {"VPWR": 1.0, "VPB": 1.0, "VGND": 0.0, "VNB": 0.0}


def supply_volts(vdd: float) -> dict[str, float]:
    return {port: share * vdd for port, share in SUPPLIES.items()}


def balance(drawn: dict, port: str = BODY_PORT) -> dict:
    """The currents that a cell draws from each source, with port's replaced by what KCL leaves for it.
    drawn must hold every source that the cell connects to and every load that takes current, each as
    the current into the cell (a load's is the negative of what it takes)."""
    if port not in drawn:
        raise NgspiceError(f"no current for {port} to balance")
    others = [value for name, value in drawn.items() if name != port]
    if not others:
        raise NgspiceError(f"{port} is the only source, so KCL leaves it nothing to balance against")
    balanced = dict(drawn)
    balanced[port] = -sum(others)
    return balanced


def power(drawn: dict, volts: dict) -> float:
    """Power that the sources at volts give the cell, from the currents it draws from them."""
    missing = sorted(set(volts) - set(drawn))
    if missing:
        raise NgspiceError(f"no current for {', '.join(missing)}")
    return float(sum(level * drawn[name] for name, level in volts.items()))


KIT_START_UP = PDK_LIBRARY.parents[1] / "ngspice" / "spinit"


def kit_start_up(path: Path | None = None) -> list[str]:
    """The kit's own ngspice settings (HSPICE-compatible parsing of its models), which decide how each
    mismatch sample is drawn; signoff's decks run with them too."""
    path = KIT_START_UP if path is None else Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NgspiceError(f"cannot read the kit's ngspice start-up file {path}: {error}") from error
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    if not lines or not all(line.startswith("set ") for line in lines):
        raise NgspiceError(f"{path}: expected only 'set' lines, found {lines!r}")
    return lines


def start_up() -> list[str]:
    """Start-up commands of every run: the kit's settings, one thread, and [spice] init of the sign-off
    configuration. ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says, unless its start-up
    file sets num_threads, and two spinning threads per process on a two-core machine slow every run
    tenfold."""
    try:
        init = spice_init()
    except ConfigError as error:
        raise NgspiceError(str(error)) from error
    return kit_start_up() + ["set num_threads=1"] + init


def single_thread(folder: Path) -> None:
    """Writes the run folder's start-up file (start_up)."""
    (Path(folder) / ".spiceinit").write_text("\n".join(start_up()) + "\n")


def run_ngspice(deck: Path, folder: Path, ngspice: str = "ngspice") -> str:
    """Runs one deck in its folder with one thread and returns the log; a failure or an error line raises."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    single_thread(folder)
    log = Path(folder) / "ngspice.log"
    try:
        with open(log, "w") as stream:
            completed = subprocess.run([ngspice, "-b", Path(deck).name], cwd=folder, stdout=stream,
                                       stderr=subprocess.STDOUT, env=environment)
    except OSError as error:
        raise NgspiceError(f"cannot start {ngspice}: {error}") from error
    text = log.read_text(errors="replace")
    if completed.returncode != 0:
        tail = "\n".join(text.splitlines()[-10:])
        raise NgspiceError(f"ngspice failed on {deck} with exit status {completed.returncode}:\n{tail}")
    check_log(text, str(log))
    return text
