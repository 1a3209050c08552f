# Two slews by two loads, for quick runs of uvmon_inv_1

slew_ns = [0.01, 0.12]
load_pf = [0.0005, 0.0095]
capacitance_point = [1, 1]

[drive]
uvmon_inv_1 = 1

[window]
lead_ns = 0.05
settle_ns = 1.0
settle_ns_per_pf = 80
settled_pct = 1
steps_per_ramp = 20
steps_per_edge = 400
