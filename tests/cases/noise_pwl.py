"""Writes tests/cases/noise.sp, a seeded white-noise source for the channel bench."""

import random
from pathlib import Path

SEED = 1
STEP_NS = 1.0
POINTS = 4500


def text():
    generator = random.Random(SEED)
    lines = ["* akips_noise",
             f"* Written by tests/cases/noise_pwl.py (seed {SEED}, {POINTS} steps of {STEP_NS:g} ns, unit rms). Do not edit.",
             ".subckt akips_noise out vss start=0",
             "vnoise out vss pwl("]
    for index in range(POINTS):
        time = index * STEP_NS * 1e-9
        value = 0.0 if index in (0, POINTS - 1) else generator.gauss(0.0, 1.0)
        lines.append(f"+ {time:.4e} {value:.4f}")
    lines.append("+ ) td={start}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("noise.sp").write_text(text())
