# Settings of the comparison with the kit's inverters (python3 -m uvmon.compare)

pairs = [["uvmon_inv_1", "sky130_fd_sc_hd__inv_1"], ["uvmon_inv_4", "sky130_fd_sc_hd__inv_4"]]
corners = ["tt_025C_1v80", "ss_100C_1v60"]
kit_corner = "tt_025C_1v80"  # where the kit's cells are held against the kit's Liberty

kit_lef = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
kit_liberty = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
kit_cdl = "sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"
site_width_um = 0.46

[bench]
input_slew_ps = 50.0  # 20% to 80% of a straight ramp
fixed_load_fF = 10.0
fanout = 4.5
lead_ns = 0.1
half_period_ns = 1.0
max_step_ps = 2.0
settled_pct = 1
leakage_gmin = 1e-15  # S
significant_digits = 4

# Table point of our Liberty at which a test runs the bench on one cell, so that no interpolation
# stands between the bench and the characteriser
[table_point]
cell = "uvmon_inv_1"
slew_index = 2
load_index = 3
tolerance = 0.005

# Bands of the second opinions, as the bench's figure over the reference
[bands]
own_timing = [0.97, 1.03]
kit_timing = [0.85, 1.15]
own_capacitance = [0.95, 1.05]
kit_capacitance = [0.85, 1.15]
gate_area = [0.8, 1.6]
fo4 = [0.85, 1.15]
energy = [1.0, 1.6]
own_leakage = [0.98, 1.02]
area = [0.999, 1.001]
