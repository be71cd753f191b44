#!/usr/bin/env python3
"""Writes benches/thd_held.sp, the thd bench with a held staircase of its tone"""

import math
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 500e-9
SAMPLING = 230e-9
CHANGE = 20e-9
EDGE = 5e-9
SAMPLES = 67
FREQUENCY = 218.75e3
COMMON = 0.6
PEAK = 0.15


def staircase(sign):
    """PWL points that hold each sample's tone value from early in p1 to the next."""
    points = []
    previous = None
    for index in range(SAMPLES):
        value = COMMON + sign * PEAK * math.sin(2 * math.pi * FREQUENCY * (index * PERIOD + SAMPLING))
        start = index * PERIOD + CHANGE
        if previous is None:
            points.append(f"0 {value:.9f}")
        else:
            points.append(f"{1e9 * start:.0f}n {previous:.9f} {1e9 * (start + EDGE):.0f}n {value:.9f}")
        previous = value
    return "\n+ ".join(textwrap.wrap("PWL(" + " ".join(points) + ")", 96))


def main(target=ROOT / "benches" / "thd_held.sp"):
    source = (ROOT / "benches" / "thd.sp").read_text().splitlines()
    lines = []
    for line in source:
        if line.startswith("Vstimp stimp 0 SIN"):
            line = "Vstimp stimp 0 " + staircase(1)
        elif line.startswith("Vstimn stimn 0 SIN"):
            line = "Vstimn stimn 0 " + staircase(-1)
        elif line.startswith("* 0.6 Vpp differential at 7 fs/64"):
            line = ("* the thd bench's tone, held from 20 ns into each p1 at its value at the sampling "
                    "instant\n* (written by tools/held_tone.py from benches/thd.sp)")
        lines.append(line)
    if not any(line.startswith("Vstimp stimp 0 PWL") for line in lines):
        sys.exit("held_tone: benches/thd.sp has no SIN source on stimp to replace")
    lines[0] = "pausehold THD with a held input: the thd bench's tone as a staircase"
    Path(target).write_text("\n".join(lines) + "\n")
    print(f"held_tone: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]))
