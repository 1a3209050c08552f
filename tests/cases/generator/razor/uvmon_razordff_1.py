ORDER = [
    ("MN23", "MP24"), ("MN24", "MP25"), ("MN25", "MP23"), ("MN22", "MP26"),
    ("MN4", "MP4"), ("MN5", "MP5"),
    ("MN8", "MP8"), ("MN9", "MP9"), ("MN10", "MP10"), (None, "MP7"), ("MN11", "MP6"), ("MN6", "MP11"), ("MN7", None),
    ("MN0", "MP0"), ("MN1", "MP1"), ("MN2", "MP2"), ("MN3", "MP3"),
    ("MN13", None), ("MN12", "MP17"), ("MN17", "MP12"), (None, "MP13"), ("MN16", "MP16"), ("MN15", "MP15"), ("MN14", "MP14"),
    (None, "MP22"), ("MN21", "MP21"), ("MN20", "MP20"), ("MN19", "MP19"), ("MN18", "MP18"),
    ("MN26", "MP27"),
    ("MN27", "MP28"), ("MN28", "MP29"), ("MN30", "MP31"), ("MN29", "MP30"),
    ("MN31", "MP35"), ("MN34", "MP32"), ("MN33", "MP34"),
    ("MN32", "MP33"), ("MN35", "MP36"),
]
SPINES = ["clkn", "clkp"]
CLOCKS = ["CLK"]
