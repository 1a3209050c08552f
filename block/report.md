# uvmon_block, placed and routed

Written by `python3 -m uvmon.block report` from the reports of `make block`, which runs
OpenROAD-flow-scripts (platform sky130hd) on block/config.mk. The flow timed the typical
corner only (tt_025C_1v80, the kit's Liberty and our uvmon__tt_025C_1v80.lib) with the
platform's RC.

| figure | value |
|---|---|
| clock period | 3.00 ns |
| worst setup slack | 0.215 ns |
| worst hold slack | 0.345 ns |
| cell area, fill cells left out | 1239.9 um² |
| core utilisation | 49.2% |
| timing repair buffers | 11 (107.6 um²) |
| flow time | 180 s |

## Cells in the final layout

| cell | count |
|---|---|
| sky130_fd_sc_hd__a211o_1 | 1 |
| sky130_fd_sc_hd__a211oi_1 | 3 |
| sky130_fd_sc_hd__a21o_2 | 1 |
| sky130_fd_sc_hd__a21oi_1 | 3 |
| sky130_fd_sc_hd__and3_1 | 1 |
| sky130_fd_sc_hd__buf_4 | 1 |
| sky130_fd_sc_hd__clkbuf_4 | 3 |
| sky130_fd_sc_hd__clkdlybuf4s50_1 | 10 |
| sky130_fd_sc_hd__dfxtp_1 | 26 |
| sky130_fd_sc_hd__fa_1 | 2 |
| sky130_fd_sc_hd__fill_1 | 45 |
| sky130_fd_sc_hd__fill_2 | 44 |
| sky130_fd_sc_hd__fill_4 | 43 |
| sky130_fd_sc_hd__fill_8 | 90 |
| sky130_fd_sc_hd__ha_1 | 5 |
| sky130_fd_sc_hd__inv_1 | 9 |
| sky130_fd_sc_hd__mux2_2 | 8 |
| sky130_fd_sc_hd__mux2i_1 | 1 |
| sky130_fd_sc_hd__nand2_1 | 2 |
| sky130_fd_sc_hd__nor2_1 | 4 |
| sky130_fd_sc_hd__nor2b_1 | 3 |
| sky130_fd_sc_hd__nor3b_4 | 1 |
| sky130_fd_sc_hd__nor4b_1 | 1 |
| sky130_fd_sc_hd__o21a_1 | 1 |
| sky130_fd_sc_hd__o21ai_0 | 1 |
| sky130_fd_sc_hd__or4_1 | 1 |
| sky130_fd_sc_hd__or4b_1 | 1 |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 30 |
| sky130_fd_sc_hd__xnor2_1 | 4 |
| uvmon_inv_1 | 8 |
| uvmon_inv_4 | 8 |
