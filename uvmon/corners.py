"""Corners of the sign-off configuration."""

from dataclasses import dataclass
from pathlib import Path

from uvmon.tech import read_toml

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "uvmon.toml"
KEYS = ("process", "vdd", "temp")


class CornerError(Exception):
    """The configuration's corners cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: tuple = ()


def _tables(config):
    pending, tables = [Path(config)], []
    while pending:
        path = pending.pop(0)
        table = read_toml(path, "configuration", CornerError)
        included = table.get("include", [])
        pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        tables.append((path, table))
    return tables


def read_corners(config=CONFIG):
    """The [[corner]] entries of a configuration and its includes, merged by name.

    The locked limits file gives each corner's process, supply and temperature, and the
    project's own file adds its Liberty, so one corner can be spread over both files.
    """
    merged = {}
    for path, table in _tables(config):
        for entry in table.get("corner", []):
            name = entry.get("name")
            if not isinstance(name, str) or not name:
                raise CornerError(f"a corner in {path} has no name")
            corner = merged.setdefault(name, {})
            for key, value in entry.items():
                if key in corner and corner[key] != value:
                    raise CornerError(f"corner {name} sets {key} twice, to {corner[key]!r} and {value!r}")
                corner[key] = value

    corners = []
    for name, entry in merged.items():
        try:
            corner = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            tuple(entry.get("lib", ())))
        except (KeyError, TypeError, ValueError):
            raise CornerError(f"corner {name} in {config} needs a name, process, vdd and temp") from None
        if corner.vdd <= 0:
            raise CornerError(f"corner {name} in {config} has a supply of {corner.vdd} V")
        corners.append(corner)
    if not corners:
        raise CornerError(f"configuration {config} has no [[corner]]")
    return corners


def corner_named(corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    known = ", ".join(corner.name for corner in corners)
    raise CornerError(f"unknown corner {name}; the configuration has {known}")


def typical_corner(corners):
    typical = [corner for corner in corners if corner.process == "tt"]
    if len(typical) != 1:
        raise CornerError(f"exactly one tt corner is needed, the configuration has {len(typical)}")
    return typical[0]
