export DESIGN_NAME = uvmon_block
export PLATFORM    = sky130hd

export BLOCK_DIR  := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export UVMON_ROOT := $(abspath $(BLOCK_DIR)/..)

export VERILOG_FILES = $(BLOCK_DIR)uvmon_block.v
export SDC_FILE      = $(BLOCK_DIR)constraint.sdc

# LIBRARY VIEWS, AS BUILT
export ADDITIONAL_LEFS = $(sort $(wildcard $(UVMON_ROOT)/build/lef/uvmon_*.lef))
export ADDITIONAL_LIBS = $(UVMON_ROOT)/build/lib/uvmon__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(sort $(wildcard $(UVMON_ROOT)/build/gds/uvmon_*.gds))

# Synthesis and the resizer never pick our cells on their own, and the RTL's instances are
# marked dont_touch from floorplan's timing repair on.
export DONT_USE_CELLS += uvmon_*
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)keep_cells.tcl
export PRE_PDN_TCL       = $(BLOCK_DIR)free_cells.tcl
export POST_PDN_TCL      = $(BLOCK_DIR)keep_cells.tcl

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100
export OR_SEED          = 1
