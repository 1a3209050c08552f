PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
# Cells with a layout recipe; a cell whose schematic is still being designed has none yet
CELLS := $(sort $(dir $(wildcard cells/*/*.py)))
CELL_NAMES := $(notdir $(patsubst %/,%,$(CELLS)))
# Cells with Liberty, a generated Verilog model and a datasheet; the Razor flop has a layout
# and a functional model only until its clocked arcs are characterised
LIBERTY_CELLS := $(filter-out uvmon_razordff_1,$(CELL_NAMES))
CONFIG := signoff/uvmon.toml
TIMED = @scripts/timed

.PHONY: all venv layout extract liberty verilog comparison views access datasheets sizing razor-timing block test signoff check clean

# Workers of the characteriser (default: the number of cores)
JOBS ?=
JOBS_FLAG := $(if $(JOBS),-j $(JOBS))

all: verilog datasheets block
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
	$(TIMED) liberty $(PY) -m uvmon.characterise $(JOBS_FLAG) $(LIBERTY_CELLS)

verilog: liberty
	$(TIMED) verilog $(PY) -m uvmon.verilog $(LIBERTY_CELLS)

# COMPARISON WITH THE KIT'S CELLS
# The kit's counterparts are extracted here as well. The note's second opinions read our
# Liberty, so the step follows liberty rather than extract.
comparison: liberty
	$(TIMED) comparison $(PY) -m uvmon.compare

# DATASHEETS
datasheets: liberty comparison
	$(TIMED) datasheets $(PY) -m uvmon.datasheet --out build/datasheet $(LIBERTY_CELLS)

# Refreshes the committed LEF, Liberty, Verilog and datasheets from the rebuilt ones.
views: verilog datasheets
	for name in $(CELL_NAMES); do cp build/lef/$$name.lef cells/$$name/; done
	for name in $(LIBERTY_CELLS); do \
		cp build/verilog/$$name.v build/datasheet/$$name/$$name*.md build/datasheet/$$name/$$name*.svg cells/$$name/; \
	done
	mkdir -p lib && cp build/lib/*.lib lib/

# Access points of OpenROAD's pin access on each signal and clock pin, beside the kit's inv_1 and dfxtp_1
access: layout
	openroad -python -exit $(if $(JOBS),-threads $(JOBS)) scripts/pin_access.py \
		$(foreach name,$(CELL_NAMES),--lef build/lef/$(name).lef) sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfxtp_1 $(CELL_NAMES)

# ROUTED BLOCK
block: liberty
	PYTHON=$(PY) scripts/block

sizing: venv
	$(TIMED) sizing $(PY) -m uvmon.sizing

# RAZOR FLOP TIMING
# Our Razor flop from its schematic beside the kit's dfxtp_1 from its layout; not part of check,
# although the tests simulate the extracted dfxtp_1
KIT_FLOP := build/extracted/sky130_fd_sc_hd__dfxtp_1.spice

$(KIT_FLOP):
	signoff extract $(CONFIG) sky130_fd_sc_hd__dfxtp_1

razor-timing: venv $(KIT_FLOP)
	$(TIMED) razor-timing $(PY) -m uvmon.flop_timing

test: verilog comparison block $(KIT_FLOP)
	$(TIMED) tests $(PY) -m pytest -q tests

signoff: verilog datasheets block
	$(TIMED) signoff signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build/gds build/lef build/extracted build/characterise build/lib build/verilog build/signoff build/sizing build/datasheet build/comparison build/flop_timing build/block build/tests
