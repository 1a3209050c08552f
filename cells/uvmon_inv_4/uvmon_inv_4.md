# uvmon_inv_4

Symmetric inverter, four unit stages in parallel. The cell computes Y = !A. It is 9 unithd sites (4.14 um) wide and 2.72 um tall, an area of 11.2608 um², and abuts sky130_fd_sc_hd cells in the same row.

This page is written by `make datasheets` (python3 -m uvmon.datasheet). Its Liberty figures come from `make liberty`, its size from the cell's LEF, its transfer curves from ngspice DC sweeps of the netlist of `make extract`, and the kit comparison from `make comparison`.

## Pins

| Pin | Direction or supply | Capacitance at tt_025C_1v80 (fF) | Capacitance at ss_100C_1v60 (fF) |
|---|---|--:|--:|
| A | input | 9.79 | 9.64 |
| Y | output |  |  |
| VPWR | primary_power |  |  |
| VGND | primary_ground |  |  |
| VPB | nwell |  |  |
| VNB | pwell |  |  |

## Timing and power

Timing is given at an input slew of 50 ps and a load of 10 fF, interpolated in the Liberty tables. The switching threshold is where the transfer curve, with Y unloaded, crosses Y = A.

| Figure | tt_025C_1v80 | ss_100C_1v60 |
|---|--:|--:|
| cell_rise (ps) | 39.2 | 48.0 |
| cell_fall (ps) | 41.4 | 60.6 |
| rise_transition (ps) | 28.9 | 34.9 |
| fall_transition (ps) | 26.4 | 39.8 |
| max_capacitance of Y (fF) | 720 | 720 |
| max_transition of Y (ps) | 1294 | 2061 |
| cell_leakage_power (pW) | 1200 | 9427 |
| leakage_power when !A (pW) | 0.231 | 2.93 |
| leakage_power when A (pW) | 1200 | 9427 |
| Switching threshold (V) | 0.900 | 0.858 |
| Switching threshold less VDD/2 (% of VDD) | +0.01 | +3.63 |

## Comparison with sky130_fd_sc_hd__inv_4

The kit comparison drives both cells from a 50 ps input slew, and gives delay and slew at a fixed load of 10 fF. Rise and fall name the output's edge.

| Cell | Width (sites) | Area (um²) |
|---|--:|--:|
| uvmon_inv_4 | 9 | 11.2608 |
| sky130_fd_sc_hd__inv_4 | 5 | 6.2560 |

| Figure | uvmon_inv_4 at tt_025C_1v80 | sky130_fd_sc_hd__inv_4 at tt_025C_1v80 | uvmon_inv_4 at ss_100C_1v60 | sky130_fd_sc_hd__inv_4 at ss_100C_1v60 |
|---|--:|--:|--:|--:|
| FO4 delay, output rising (ps) | 92.8 | 115 | 138 | 166 |
| FO4 delay, output falling (ps) | 92.9 | 82.5 | 152 | 130 |
| FO4 delay, mean (ps) | 92.8 | 98.6 | 145 | 148 |
| Delay at 10 fF, output rising (ps) | 39.9 | 55.1 | 48.2 | 70.4 |
| Delay at 10 fF, output falling (ps) | 41.9 | 32.9 | 60.6 | 44.6 |
| Slew at 10 fF, output rising (ps) | 28.2 | 37.6 | 34.3 | 51.5 |
| Slew at 10 fF, output falling (ps) | 25.9 | 20.5 | 39.4 | 25.1 |
| Input capacitance (fF) | 9.79 | 9.60 | 9.64 | 9.39 |
| FO4 energy (fJ) | 145 | 144 | 114 | 112 |
| Leakage, A low (pW) | 0.231 | 0.829 | 2.93 | 20.9 |
| Leakage, A high (pW) | 1200 | 10.8 | 9427 | 6.30 |

With A high the pfets are off and set the leakage. uvmon_inv_4 uses the standard-threshold sky130_fd_pr__pfet_01v8, where sky130_fd_sc_hd__inv_4 uses the high-threshold sky130_fd_pr__pfet_01v8_hvt. With A high uvmon_inv_4 leaks 111 times as much as sky130_fd_sc_hd__inv_4 at tt_025C_1v80 (1200 against 10.8 pW) and 1496 times as much at ss_100C_1v60 (9427 against 6.30 pW). Both cells are simulated with the kit's present models, and the kit's own Liberty gives other leakage figures for its cells (the comparison note, doc/comparison.rst, section Misses).

## Plots

![DC transfer of uvmon_inv_4](uvmon_inv_4_transfer.svg)

![Delay of uvmon_inv_4 against load](uvmon_inv_4_delay.svg)

The delay plot takes cell_rise and cell_fall from the Liberty tables at an input slew of 50 ps, at each load of the table.
