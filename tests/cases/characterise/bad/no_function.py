ORDER = [("MN0", "MP0"), (None, "MP1")]
