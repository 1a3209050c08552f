ORDER = [("MN0", "MP0"), (None, "MP1")]
FUNCTION = {"Y": "!A"}
