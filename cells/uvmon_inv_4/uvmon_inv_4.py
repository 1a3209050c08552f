# The four nfets share diffusion under the first four of the eight pfet fingers.
ORDER = [(f"MN{index}" if index < 4 else None, f"MP{index}") for index in range(8)]
FUNCTION = {"Y": "!A"}
