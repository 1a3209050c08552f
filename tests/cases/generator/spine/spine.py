ORDER = ([(f"MN{index}", f"MP{index}") for index in range(6)]
         + [pair for stage in range(1, 7) for pair in ((f"MNI{stage}", f"MPI{stage}"), (f"MNE{stage}", f"MPE{stage}"))]
         + [(f"MNA{index}", f"MPA{index}") for index in (3, 2, 1, 0)])
SPINES = ["EN"]
