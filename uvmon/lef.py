"""A cell's outline, read from a LEF."""

import re
from pathlib import Path


class LefError(Exception):
    """A LEF is missing, lacks the cell or gives it no readable SIZE."""


def macro_size(lef, name):
    """Width and height of a macro, in um."""
    lef = Path(lef)
    if not lef.is_file():
        raise LefError(f"LEF {lef} not found")
    macro = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", lef.read_text(), re.M | re.S)
    if not macro:
        raise LefError(f"cell {name} is missing from the LEF {lef}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except (AttributeError, ValueError):
        raise LefError(f"cell {name} in {lef} has no readable SIZE") from None
    if not (width > 0 and height > 0):
        raise LefError(f"cell {name} in {lef} has a SIZE of {width:g} by {height:g}")
    return width, height
