ours = "uvmon_razordff_1"
[bench
slew_ps = 50
