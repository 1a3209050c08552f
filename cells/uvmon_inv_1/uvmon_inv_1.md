# uvmon_inv_1

Symmetric inverter, one unit stage. The cell computes Y = !A. It is 3 unithd sites (1.38 um) wide and 2.72 um tall, an area of 3.7536 um², and abuts sky130_fd_sc_hd cells in the same row.

This page is written by `make datasheets` (python3 -m uvmon.datasheet). Its Liberty figures come from `make liberty`, its size from the cell's LEF, its transfer curves from ngspice DC sweeps of the netlist of `make extract`, and the kit comparison from `make comparison`.

## Pins

| Pin | Direction or supply | Capacitance at tt_025C_1v80 (fF) | Capacitance at ss_100C_1v60 (fF) |
|---|---|--:|--:|
| A | input | 2.57 | 2.53 |
| Y | output |  |  |
| VPWR | primary_power |  |  |
| VGND | primary_ground |  |  |
| VPB | nwell |  |  |
| VNB | pwell |  |  |

## Timing and power

Timing is given at an input slew of 50 ps and a load of 10 fF, interpolated in the Liberty tables. The switching threshold is where the transfer curve, with Y unloaded, crosses Y = A.

| Figure | tt_025C_1v80 | ss_100C_1v60 |
|---|--:|--:|
| cell_rise (ps) | 75.2 | 95.9 |
| cell_fall (ps) | 82.2 | 128 |
| rise_transition (ps) | 75.5 | 102 |
| fall_transition (ps) | 74.6 | 126 |
| max_capacitance of Y (fF) | 180 | 180 |
| max_transition of Y (ps) | 1295 | 2062 |
| cell_leakage_power (pW) | 300 | 2357 |
| leakage_power when !A (pW) | 0.0584 | 1.69 |
| leakage_power when A (pW) | 300 | 2357 |
| Switching threshold (V) | 0.900 | 0.858 |
| Switching threshold less VDD/2 (% of VDD) | +0.01 | +3.63 |

## Comparison with sky130_fd_sc_hd__inv_1

The kit comparison drives both cells from a 50 ps input slew, and gives delay and slew at a fixed load of 10 fF. Rise and fall name the output's edge.

| Cell | Width (sites) | Area (um²) |
|---|--:|--:|
| uvmon_inv_1 | 3 | 3.7536 |
| sky130_fd_sc_hd__inv_1 | 3 | 3.7536 |

| Figure | uvmon_inv_1 at tt_025C_1v80 | sky130_fd_sc_hd__inv_1 at tt_025C_1v80 | uvmon_inv_1 at ss_100C_1v60 | sky130_fd_sc_hd__inv_1 at ss_100C_1v60 |
|---|--:|--:|--:|--:|
| FO4 delay, output rising (ps) | 97.5 | 120 | 145 | 175 |
| FO4 delay, output falling (ps) | 97.9 | 85.0 | 161 | 134 |
| FO4 delay, mean (ps) | 97.7 | 103 | 153 | 154 |
| Delay at 10 fF, output rising (ps) | 75.2 | 114 | 95.9 | 153 |
| Delay at 10 fF, output falling (ps) | 82.2 | 59.8 | 128 | 83.8 |
| Slew at 10 fF, output rising (ps) | 75.5 | 120 | 102 | 165 |
| Slew at 10 fF, output falling (ps) | 74.6 | 48.7 | 126 | 74.9 |
| Input capacitance (fF) | 2.57 | 2.42 | 2.53 | 2.37 |
| FO4 energy (fJ) | 38.3 | 37.5 | 30.0 | 29.4 |
| Leakage, A low (pW) | 0.0584 | 0.208 | 1.69 | 6.55 |
| Leakage, A high (pW) | 300 | 2.71 | 2357 | 3.79 |

With A high the pfets are off and set the leakage. uvmon_inv_1 uses the standard-threshold sky130_fd_pr__pfet_01v8, where sky130_fd_sc_hd__inv_1 uses the high-threshold sky130_fd_pr__pfet_01v8_hvt. With A high uvmon_inv_1 leaks 111 times as much as sky130_fd_sc_hd__inv_1 at tt_025C_1v80 (300 against 2.71 pW) and 622 times as much at ss_100C_1v60 (2357 against 3.79 pW). Both cells are simulated with the kit's present models, and the kit's own Liberty gives other leakage figures for its cells (the comparison note, doc/comparison.rst, section Misses).

## Plots

![DC transfer of uvmon_inv_1](uvmon_inv_1_transfer.svg)

![Delay of uvmon_inv_1 against load](uvmon_inv_1_delay.svg)

The delay plot takes cell_rise and cell_fall from the Liberty tables at an input slew of 50 ps, at each load of the table.
