FUNCTION = {"Y": "!A | B & !B"}
