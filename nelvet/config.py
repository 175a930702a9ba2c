"""Corners, simulator options and cell settings from the sign-off configuration (signoff/nelvet.toml)."""

from __future__ import annotations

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
