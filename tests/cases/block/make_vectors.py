"""Writes vectors.txt, the block's input list for the gate-level simulation."""

import random
from pathlib import Path

SEED = 7
CYCLES = 400
CLEAR_CYCLES = 3  # the accumulator is unknown until a clear has passed the input stage


def vectors(seed=SEED, cycles=CYCLES):
    generator = random.Random(seed)
    rows = []
    for cycle in range(cycles):
        clear = 1 if cycle < CLEAR_CYCLES else int(generator.random() < 0.03)
        subtract = generator.randrange(2)
        operand = generator.randrange(256)
        rows.append((clear, subtract, operand))
    return rows


def main():
    lines = [f"{(clear << 9) | (subtract << 8) | operand:03x}" for clear, subtract, operand in vectors()]
    Path(__file__).with_name("vectors.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
