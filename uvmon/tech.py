"""Layer map and design-rule table of sky130A."""

import json
import math
import tomllib
from pathlib import Path

RULES_FILE = Path(__file__).parent / "rules" / "sky130.toml"

# LAYER MAP
LAYERS = {
    "nwell.drawing": (64, 20),
    "nwell.pin": (64, 16),
    "nwell.label": (64, 5),
    "pwell.pin": (122, 16),
    "pwell.label": (64, 59),
    "diff.drawing": (65, 20),
    "tap.drawing": (65, 44),
    "poly.drawing": (66, 20),
    "licon1.drawing": (66, 44),
    "npc.drawing": (95, 20),
    "nsdm.drawing": (93, 44),
    "psdm.drawing": (94, 20),
    "lvtn.drawing": (125, 44),
    "hvtp.drawing": (78, 44),
    "li1.drawing": (67, 20),
    "li1.pin": (67, 16),
    "li1.label": (67, 5),
    "mcon.drawing": (67, 44),
    "met1.drawing": (68, 20),
    "met1.pin": (68, 16),
    "met1.label": (68, 5),
    "areaid.standardc": (81, 4),
    "prBoundary.boundary": (236, 0),
}

SECTIONS = {"klayout", "klayout_full", "magic", "model", "row"}
NM_PER_UM = 1000


class RuleError(Exception):
    """The rule table is missing a rule or cannot be read."""


def read_toml(path, what, error):
    """A TOML file as a dictionary; a missing or garbled file raises error, naming what it is."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{what} {path} not found") from None
    except tomllib.TOMLDecodeError as garbled:
        raise error(f"{what} {path} is garbled: {garbled}") from None


def read_json(path, what, error, writer):
    """A JSON result as a dictionary; a missing or garbled file raises error, naming what it is and what writes it."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} {path} not found ({writer} writes it)")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as garbled:
        raise error(f"{what} {path} is garbled: {garbled}") from None


class Rules:
    """The rule table, read and checked, with every length in integer nm."""

    def __init__(self, path=RULES_FILE):
        self.path = Path(path)
        table = read_toml(self.path, "rule table", RuleError)
        grid = table.get("grid")
        if not isinstance(grid, (int, float)) or grid <= 0:
            raise RuleError(f"rule table {self.path} has no grid")
        unknown = set(table) - SECTIONS - {"grid"}
        if unknown:
            raise RuleError(f"rule table {self.path} has unknown sections {sorted(unknown)}")
        self.grid = round(grid * NM_PER_UM)
        self.values = {}
        for section in sorted(SECTIONS):
            entries = table.get(section)
            if not isinstance(entries, dict):
                raise RuleError(f"rule table {self.path} has no [{section}] section")
            for name, value in entries.items():
                if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                    raise RuleError(f"rule {name} in [{section}] is not a positive number: {value!r}")
                if name in self.values:
                    raise RuleError(f"rule {name} is given twice")
                self.values[name] = (section, float(value))

    def section(self, name):
        return {key: value for key, (section, value) in self.values.items() if section == name}

    def um(self, name):
        try:
            return self.values[name][1]
        except KeyError:
            raise RuleError(f"rule {name} is missing from {self.path}") from None

    def nm(self, name):
        """A length rule in nm, which must lie on the grid."""
        value = self.um(name) * NM_PER_UM
        nm = round(value)
        if abs(nm - value) > 1e-6 or nm % self.grid:
            raise RuleError(f"rule {name} = {self.um(name)} um is off the {self.grid} nm grid")
        return nm

    def area(self, name):
        """An area rule in nm^2."""
        return self.um(name) * NM_PER_UM * NM_PER_UM

    def min_width(self, model):
        """Smallest drawn width with a model, in nm."""
        if self.values.get(model, ("",))[0] != "model":
            raise RuleError(f"device {model} has no model limit in {self.path}")
        return self.nm(model)

    def snap_up(self, nm):
        return math.ceil(nm / self.grid) * self.grid
