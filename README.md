# Uvmon

Uvmon is a library of timing-monitor standard cells for the SKY130 process (sky130A). The cells sit in
sky130_fd_sc_hd rows on the unithd site and abut the kit's cells in any order, so a block can mix
them freely. Every layout is generated in Python on gdstk from the designer's schematic and a short
recipe, with our own device primitives, channel router and design-rule table.

| Cell | Function | Width | State |
|---|---|---|---|
| uvmon_inv_1 | Y = !A, symmetric unit stage | 3 sites | built |
| uvmon_inv_4 | Y = !A, four unit stages | 9 sites | built |
| uvmon_clkbuf_16 | tapered clock buffer, F = 64 | | planned |
| uvmon_razordff_1 | flop with shadow latch and ERR (doc/razor.rst) | 62 sites | layout, LEF, window bench on the extracted netlist, functional model; no Liberty yet |
| uvmon_canarydff_1 | flop with canary flop and ERR | | planned |

What is not built or not met yet is listed, with its reason, in `signoff/pending`.

## Commands

    make          # build the library and run sign-off
    make check    # run the tests and sign-off (the CI command)

`make` runs these steps in order, and each can be run alone:

| Target | Step |
|---|---|
| `make layout` | layouts into `build/gds` and LEF into `build/lef` |
| `make extract` | `signoff extract`, which writes the netlists in `build/extracted` |
| `make liberty` | characterisation of the extracted netlists into `build/lib`, one library a corner (`JOBS=N` sets the workers) |
| `make verilog` | Verilog models with specify delays from that Liberty, into `build/verilog` |
| `make comparison` | simulation of our inverters beside the kit's, into `build/comparison` and `doc/comparison.rst` |
| `make datasheets` | one-page datasheets with SVG plots, into `build/datasheet` |
| `make block` | the block in `block/` placed and routed by OpenROAD-flow-scripts in `build/block`, and `block/report.md` |

`make comparison` simulates our inverters beside the kit's sky130_fd_sc_hd__inv_1 and
sky130_fd_sc_hd__inv_4 at both corners, writes `build/comparison/comparison.json` and rewrites the
note `doc/comparison.rst`. `make test` runs it and the block first, because its tests read their
results. The datasheet of each cell, `cells/NAME/NAME.md` with its SVG plots, is written from the
Liberty, the LEF, its own DC sweep and that comparison.

`make views` copies the rebuilt LEF, Liberty, Verilog and datasheets over the committed ones, which
sign-off compares with every rebuild. `make sizing` reruns the inverter sizing sweep that writes
`doc/sizing.rst`. `make razor-timing` times the Razor flop's schematic beside the kit's extracted
sky130_fd_sc_hd__dfxtp_1 at both corners, writes `build/flop_timing/flop_timing.json` and rewrites
`doc/razor_timing.rst`. It is not part of `make check`, but `make test` extracts dfxtp_1 for the
tests that simulate it. `make access` counts the access points that OpenROAD's pin access finds
on each signal and clock pin of our cells and of the kit's inv_1 and dfxtp_1 (design notes,
section LEF).

## Sign-off

The project needs the machine's sign-off command, `signoff`, which judges everything that is built:
DRC in the kit's KLayout deck and Magic, abutment, LVS, extraction, LEF, the routed block, the
specification rows and more. It is run as `signoff run signoff/uvmon.toml`. Only a last line of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failure is on the pending list.

## Tools

From the machine: magic, netgen, klayout, ngspice, OpenSTA (`sta`), OpenROAD (`openroad`), Yosys
and `signoff`, with the sky130A kit under `$PDK_ROOT` and OpenROAD-flow-scripts with its sky130hd
platform under `$FLOW_HOME`. `.ci/run` installs Icarus Verilog from Debian's packages where it is
missing. Python packages (gdstk, pytest) come from PyPI through
`requirements.txt` and are installed into `build/venv` by the Makefile.

## Layout

| Path | Contents |
|---|---|
| `cells/NAME/` | schematic (`NAME.cdl`), recipe (`NAME.py`, with the cell's function), generated Verilog model, LEF and datasheet (`NAME.md` with its plots) |
| `block/` | the routed block: RTL, SDC, the flow's `config.mk`, its hooks and the generated `report.md` |
| `lib/` | generated Liberty, one library a corner (`uvmon__tt_025C_1v80.lib`, `uvmon__ss_100C_1v60.lib`) |
| `uvmon/` | generator (rule table and layer map, devices, placer, rows with their pads, router, row frame, antenna areas, cell builder), characteriser with its index grids, Liberty and Verilog writers, comparison with the kit's cells, flop timing bench, datasheet writer with its SVG plots, the block's model and report |
| `scripts/` | build-step timer, the block's flow run, and the OpenROAD pin access count (`pin_access.py`) |
| `benches/` | ngspice decks that sign-off runs on the extracted netlists (on the schematic for a cell with no layout yet), and the window bench's counting script |
| `signoff/` | sign-off configuration, the locked limits file, the pending list |
| `doc/` | design notes, sizing results, the comparison with the kit's inverters, the Razor flop's timing and the design review |
| `tests/` | unit tests, with their inputs in `tests/cases/`, and the planted faults of sign-off in `tests/faults/` |
