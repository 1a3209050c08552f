# Blocks from left to right: Q driver, clock inverters, slave, master, D inverter, shadow,
# comparison with the hbb and sbb inverters, error latch, ERR driver. Each keeper's series node
# stays inside one diffusion run, so some columns hold one device only.
ORDER = [
    ("MN19", "MP19"), ("MN20", "MP20"), ("MN21", "MP21"), (None, "MP22"),
    ("MN0", "MP0"), ("MN1", "MP1"), ("MN2", "MP2"), ("MN3", "MP3"),
    ("MN14", "MP14"), ("MN15", "MP15"), ("MN16", "MP16"), ("MN17", None), ("MN12", "MP17"), ("MN13", None),
    (None, "MP12"), (None, "MP13"),
    ("MN8", "MP8"), ("MN9", "MP9"), ("MN10", "MP10"), ("MN11", None), ("MN6", "MP11"), ("MN7", None),
    (None, "MP6"), (None, "MP7"),
    ("MN4", "MP4"), ("MN5", "MP5"),
    ("MN22", "MP26"), ("MN24", "MP25"), ("MN25", "MP23"), ("MN23", "MP24"),
    ("MN26", "MP27"), (None, "MP29"), ("MN30", "MP31"), ("MN29", "MP30"), ("MN28", None), ("MN27", "MP28"),
    ("MN18", "MP18"),
    ("MN31", None), ("MN34", "MP32"), (None, "MP35"), ("MN33", "MP34"), ("MN32", "MP33"), ("MN35", "MP36"),
]
SPINES = ["clkn", "clkp"]
PADS = "forms"  # pads in the forms that let li1 pass come first; the rail-column order does not route
CLOCKS = ["CLK"]
