slew_ns = [0.01, 0.12
load_pf = [0.0005, 0.0095]
