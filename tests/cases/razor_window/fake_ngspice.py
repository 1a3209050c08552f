import os
import re
import sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
# The worker in the folder FAKE_NGSPICE_WORKER fails as FAKE_NGSPICE_FAULT says (exit, error, none, empty or short)
fault = os.environ.get("FAKE_NGSPICE_FAULT") if Path.cwd().name == os.environ.get("FAKE_NGSPICE_WORKER") else None


listed = re.search(r"^compose runs values (.*(?:\n\+.*)*)$", deck, re.MULTILINE).group(1)
values = [int(word.strip("()")) for word in listed.replace("\n+", " ").split()]
runs = [values[start:start + 3] for start in range(0, len(values), 3)]
if fault == "short":
    runs = runs[:-1]

# IDEAL FLOP
lines = ["* uvmon_razordff_1 detection window"]
for high, old, arrival in runs:
    late = arrival > 0
    err = supply if late and high == 2000 else 0.0
    values = {"clock_high_ps": high, "old": old, "arrival_ps": arrival, "arrival_measured_ps": arrival,
              "vdd": supply, "q_end": (old if late else 1 - old) * supply, "err_end": err, "err_max": err}
    lines += ["run", *(f"m {name} = {value}" for name, value in values.items())]

if fault == "empty":
    Path("razor_window.txt").write_text("")
elif fault != "none":
    Path("razor_window.txt").write_text("\n".join(lines) + "\n")
print("Circuit: stand-in")
if fault == "error":
    print("Error: no such vector err_max")
sys.exit(3 if fault == "exit" else 0)
