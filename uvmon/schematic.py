"""Reading of the designer's CDL schematics."""

import re
from dataclasses import dataclass
from pathlib import Path


class SchematicError(Exception):
    """The schematic cannot be read."""


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float   # um
    length: float  # um


@dataclass
class Schematic:
    name: str
    ports: list
    transistors: list

    def transistor(self, name):
        for transistor in self.transistors:
            if transistor.name == name:
                return transistor
        raise SchematicError(f"{self.name} has no device {name}")


def _lines(text):
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped)
    return joined


def subcircuit_body(text, name):
    """The device lines of one subcircuit of a netlist, continuations joined; None when it is absent."""
    body, inside, found = [], False, False
    for line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == name
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside:
            body.append(line)
    return body if found else None


def read_cdl(path, cell):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"schematic {path} not found")
    ports, transistors, inside, open_name = None, [], False, None
    for line in _lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise SchematicError(f"{path}: .SUBCKT without a name")
            if open_name is not None:
                raise SchematicError(f"{path}: subcircuit {words[1]} opens before {open_name} is closed by .ENDS")
            open_name = words[1]
            inside = open_name == cell
            if inside and ports is not None:
                raise SchematicError(f"{path}: subcircuit {cell} is defined twice")
            if inside:
                ports = words[2:]
        elif keyword == ".ends":
            if open_name is None:
                raise SchematicError(f"{path}: .ENDS with no subcircuit open")
            if len(words) > 1 and words[1] != open_name:
                raise SchematicError(f"{path}: subcircuit {open_name} is closed by .ENDS {words[1]}")
            open_name, inside = None, False
        elif inside and keyword.startswith("m"):
            if len(words) < 6:
                raise SchematicError(f"{path}: device line too short: {line}")
            params = dict(re.findall(r"(\w+)=(\S+)", line.lower()))
            try:
                width, length = float(params["w"]), float(params["l"])
            except (KeyError, ValueError):
                raise SchematicError(f"{path}: device {words[0]} has no numeric w and l") from None
            if params.get("m", "1") != "1":
                raise SchematicError(f"{path}: device {words[0]} has m other than 1; draw fingers as devices")
            transistors.append(Transistor(words[0], *words[1:5], words[5], width, length))
        elif inside:
            raise SchematicError(f"{path}: line not understood: {line}")
    if open_name is not None:
        raise SchematicError(f"{path}: subcircuit {open_name} has no .ENDS")
    if ports is None:
        raise SchematicError(f"{path} has no subcircuit {cell}")
    if not transistors:
        raise SchematicError(f"{path}: subcircuit {cell} has no devices")
    return Schematic(cell, ports, transistors)


def simulation_netlist(path, cell):
    """The schematic as an ngspice subcircuit, each device an instance of the kit's model."""
    schematic = read_cdl(path, cell)
    lines = [f".subckt {cell} {' '.join(schematic.ports)}"]
    for device in schematic.transistors:
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} "
                     f"sky130_fd_pr__{device.model} w={device.width:g} l={device.length:g}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"
