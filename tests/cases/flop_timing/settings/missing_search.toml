# Settings of the flop timing bench (python -m uvmon.flop_timing)

ours = "uvmon_razordff_1"
kit = "sky130_fd_sc_hd__dfxtp_1"
schematic = "cells/uvmon_razordff_1/uvmon_razordff_1.cdl"
extracted = "build/extracted/{cell}.spice"
corners = ["tt_025C_1v80", "ss_100C_1v60"]
kit_liberty = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
target = 0.9  # our setup plus CLK-to-Q over the kit's, worse data edge, at the tt corner

[bench]
slew_ps = 50.0  # 20% to 80% of a straight ramp, on CLK and D
load_fF = 10.0  # on Q and on ERR
lead_ns = 0.2
half_period_ns = 1.5
tail_ns = 0.8
ample_setup_ns = 1.0
late_arrival_ps = 500.0
error_window_ns = 1.0
degrade_pct = 10.0
max_step_ps = 5.0
iterations = 10

# Bracket of each search in ps, the end at which the criterion fails first
[brackets]
setup = [-300.0, 700.0]
hold = [-500.0, 500.0]
shadow_hold = [-500.0, 500.0]

# Bands of the second opinions in tests/test_flop_timing.py
[bands]
kit_clock_to_q = [0.95, 1.05]  # bench over the kit's Liberty
kit_setup_ps = [-20.0, 20.0]  # bench less the kit's Liberty
kit_hold_ps = [-15.0, 15.0]
own_clock_to_q = [0.99, 1.01]  # bench over a plain transient deck
own_error_delay = [0.99, 1.01]
shadow_ps = [-3.0, 3.0]  # committed figure less the plain deck's boundary
