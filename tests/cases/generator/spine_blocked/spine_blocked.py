ORDER = [(f"MN{index}", f"MP{index}") for index in range(7)]
SPINES = ["EN", "ENB"]
