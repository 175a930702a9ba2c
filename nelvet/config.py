"""Corners, simulator options and cell settings from the sign-off configuration (signoff/nelvet.toml)."""

from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_CONFIG = ROOT / "signoff" / "nelvet.toml"


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    libs: tuple[str, ...] = ()


def read_config(config: Path = SIGNOFF_CONFIG) -> dict:
    try:
        return tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"cannot read {config}: {error}") from error


def read_corners(config: Path = SIGNOFF_CONFIG) -> dict[str, Corner]:
    data = read_config(config)
    corners = {}
    for table in data.get("corner", []):
        try:
            corner = Corner(str(table["name"]), str(table["process"]), float(table["vdd"]), float(table["temp"]),
                            tuple(str(path) for path in table.get("lib", [])))
        except (KeyError, TypeError, ValueError) as error:
            raise ConfigError(f"{config}: corner {table.get('name', '?')} needs name, process, vdd and temp") from error
        if corner.name in corners:
            raise ConfigError(f"{config}: corner {corner.name} is listed twice")
        corners[corner.name] = corner
    if not corners:
        raise ConfigError(f"{config} has no [[corner]] tables")
    return corners


def spice_options(config: Path = SIGNOFF_CONFIG) -> str:
    """The simulator options of every project tool, from [spice] options."""
    options = read_config(config).get("spice", {}).get("options")
    if not isinstance(options, str) or not options.strip():
        raise ConfigError(f"{config} has no [spice] options")
    return options


def spice_init(config: Path = SIGNOFF_CONFIG) -> list[str]:
    """The start-up commands of every simulation, from [spice] init (none where the key is absent)."""
    lines = read_config(config).get("spice", {}).get("init", [])
    if not isinstance(lines, list) or not all(isinstance(line, str) and line.strip() for line in lines):
        raise ConfigError(f"{config}: [spice] init must be a list of ngspice commands")
    return [line.strip() for line in lines]


def cell_steps(config: Path = SIGNOFF_CONFIG) -> dict[str, float]:
    """Each [[cell]]'s step_ns, in seconds: the least time that signoff holds an input vector."""
    steps = {}
    for table in read_config(config).get("cell", []):
        if "step_ns" not in table:
            continue
        value = table["step_ns"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise ConfigError(f"{config}: cell {table.get('name', '?')} has step_ns {value!r}, not a time")
        steps[str(table.get("name"))] = float(value) * 1e-9
    return steps


OPTION = re.compile(r"(?<![\w.])(?P<name>[a-z]+)\s*=\s*(?P<value>\S+)", re.IGNORECASE)


def option_value(options: str, name: str) -> float:
    """A positive number that the options give once under name (gmin, abstol)."""
    found = [match for match in OPTION.finditer(options) if match.group("name").lower() == name.lower()]
    if len(found) != 1:
        raise ConfigError(f"the options {options!r} give {name} {len(found)} times, expected once")
    text = found[0].group("value")
    try:
        value = float(text)
    except ValueError:
        raise ConfigError(f"cannot read {name}={text} in the options {options!r}") from None
    if not 0 < value < math.inf:
        raise ConfigError(f"{name}={text} in the options {options!r} is no positive number")
    return value


def with_option(options: str, name: str, value: float) -> str:
    """The options with name set to value; the name must be there once."""
    option_value(options, name)
    return OPTION.sub(lambda match: f"{match.group('name')}={value:g}" if match.group("name").lower() == name.lower()
                      else match.group(0), options)


def sampled_rows_missing_corners(config: Path = SIGNOFF_CONFIG) -> list[str]:
    """Every [[spec]] row with samples must name every corner: without a corners key signoff samples at tt
    alone, where the thresholds pass, and the skewed corners' failures would go unseen."""
    data = read_config(config)
    corners = set(read_corners(config))
    problems = []
    for row in data.get("spec", []):
        if "samples" not in row:
            continue
        named = row.get("corners")
        if not isinstance(named, list):
            problems.append(f"{row.get('name', '?')}: samples without corners")
        elif set(named) != corners:
            missing = sorted(corners - set(named))
            problems.append(f"{row.get('name', '?')}: samples at {', '.join(named)}, not at {', '.join(missing)}")
    return problems
