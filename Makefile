PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CELLS := $(sort $(dir $(wildcard cells/*/*.cdl)))
CELL_NAMES := $(notdir $(patsubst %/,%,$(CELLS)))
CONFIG := signoff/uvmon.toml
TIMED = @scripts/timed

.PHONY: all venv layout extract liberty verilog views sizing test signoff check clean

# Workers of the characteriser (default: the number of cores)
JOBS ?=
JOBS_FLAG := $(if $(JOBS),-j $(JOBS))

all: verilog
	$(TIMED) signoff signoff run $(CONFIG)

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/installed

# LAYOUTS AND LEF
layout: venv
	$(TIMED) layout $(PY) -m uvmon.cell $(CELLS)

# EXTRACTION, LIBERTY AND VERILOG
extract: layout
	$(TIMED) extract signoff extract $(CONFIG) $(CELL_NAMES)

liberty: extract
	$(TIMED) liberty $(PY) -m uvmon.characterise $(JOBS_FLAG) $(CELL_NAMES)

verilog: liberty
	$(TIMED) verilog $(PY) -m uvmon.verilog $(CELL_NAMES)

# Refreshes the committed LEF, Liberty and Verilog from the rebuilt ones.
views: verilog
	for name in $(CELL_NAMES); do cp build/lef/$$name.lef build/verilog/$$name.v cells/$$name/; done
	mkdir -p lib && cp build/lib/*.lib lib/

sizing: venv
	$(TIMED) sizing $(PY) -m uvmon.sizing

test: verilog
	$(TIMED) tests $(PY) -m pytest -q tests

signoff: verilog
	$(TIMED) signoff signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build/gds build/lef build/extracted build/characterise build/lib build/verilog build/signoff build/sizing build/tests
