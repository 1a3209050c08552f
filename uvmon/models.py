import math
import os
import re
import subprocess
from pathlib import Path

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# The kit's ngspice settings, written to .spiceinit in each run folder
SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck"]

ERROR = re.compile(r"error|could not find a valid modelname|fatal|abort", re.IGNORECASE)


class ModelError(Exception):
    """The kit's model library is missing or cannot be read."""


class SimulationError(Exception):
    """ngspice did not run, exited non-zero or printed an error."""


class MeasureError(Exception):
    """A measure that a deck echoes failed, is missing or is not a number."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    return Path(root)


def model_lines(corner):
    """The .param and .include lines of one corner section of the kit's model library.

    The section is copied with absolute paths rather than loaded through .lib, which
    parses the whole library and adds about 7 s to every run.
    """
    library = pdk_root() / LIBRARY
    try:
        text = library.read_text()
    except FileNotFoundError:
        raise ModelError(f"model library {library} not found") from None

    lines = []
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not inside:
            inside = words[:2] == [".lib", corner]
            continue
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".endl":
            return lines
        if words[0] == ".param":
            lines.append(line.strip())
        elif words[0] == ".include" and len(words) == 2:
            path = library.parent / words[1].strip('"')
            if not path.is_file():
                raise ModelError(f"{library}:{number}: included file {path} not found")
            lines.append(f'.include "{path}"')
        else:
            raise ModelError(f"{library}:{number}: cannot read {line.strip()!r}")
    raise ModelError(f"{library} has no complete section .lib {corner}")


def run_ngspice(deck, folder, tolerate=None):
    """Run a deck in batch mode in its own folder and return what ngspice printed.

    Error lines that match tolerate (a compiled pattern) are left to the caller, which
    reads them from run.log; any other error line fails the run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "run.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)

    errors = list(dict.fromkeys(line.strip() for line in log.splitlines()
                                if ERROR.search(line) and not (tolerate and tolerate.search(line))))
    if result.returncode or errors:
        found = "; ".join(errors[:8]) or "no message"
        raise SimulationError(f"ngspice exited {result.returncode} in {folder}: {found}")
    return result.stdout


# MEASURES
# Decks echo each result as "m NAME = VALUE"; ngspice prints a failed measure as "meas ... failed!".

MEASURE_LINE = re.compile(r"^m (\S+) = (.*)$")
FAILED_MEASURE = re.compile(r"^\s*meas\s+\S+\s+(\S+)\s.*failed!\s*$", re.IGNORECASE)


def read_measures(log, expected, describe):
    """Values of the expected measures in an ngspice log; a failed, missing or garbled one is an error."""
    found, failed = {}, []
    for line in log.splitlines():
        failure = FAILED_MEASURE.match(line)
        if failure:
            failed.append(failure.group(1))
            continue
        match = MEASURE_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.group(1), match.group(2).strip()
        if name in found:
            raise MeasureError(f"measure {name} ({describe(name)}) was printed twice")
        if not text:
            failed.append(name)
            continue
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"measure {name} ({describe(name)}) printed {text!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"measure {name} ({describe(name)}) printed {text!r}, not a finite number")
        found[name] = value
    for name in expected:
        if name in failed:
            raise MeasureError(f"measure {name} ({describe(name)}) failed in ngspice")
        if name not in found:
            raise MeasureError(f"measure {name} ({describe(name)}) is missing from the ngspice output")
    return {name: found[name] for name in expected}
