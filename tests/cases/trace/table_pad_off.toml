grid = 0.005

[klayout]

[klayout_full]

[magic]

[model]

[row]
m1m2_pad_length = 0.325
