FUNCTION = {"Y": "!A"}
