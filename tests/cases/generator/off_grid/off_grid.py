ORDER = [("MN0", "MP0")]
