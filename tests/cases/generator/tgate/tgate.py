ORDER = [("MN0", "MP0"), ("MN1", "MP1")]
