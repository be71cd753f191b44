#!/usr/bin/env python3
"""Summing-node common mode against each device's threshold"""

import argparse
import sys
from pathlib import Path

from threshold_sensitivity import (ROOT, SensitivityError, bench_run, contributions, share_table, slopes,
                                   step_thresholds)

# instances of the hold rig in the amp bench, by cell
PLACES = {"ph_ota": "xamph.xota", "ph_cmfb": "xamph.xcmfb", "ph_trimdac": "xamph.xdac", "ph_bias": "xbiash"}


def run(corner, work, root):
    folder = bench_run("cm_sensitivity", root, work, "amp", corner)
    device_list, log = step_thresholds("cm_sensitivity", folder, PLACES, "(v(aph) + v(amh))/2")
    return contributions(slopes(log, device_list, corner))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "cm_sensitivity")
    parser.add_argument("--root", type=Path, default=ROOT, help="project tree to read the circuits from")
    parser.add_argument("--top", type=int, default=15, help="rows to print")
    arguments = parser.parse_args()
    try:
        total, shares = run(arguments.corner, arguments.work.resolve(), arguments.root.resolve())
    except (SensitivityError, OSError) as error:
        print(f"cm_sensitivity: {error}", file=sys.stderr)
        return 1

    print(f"cm_sensitivity: summing-node common mode at {arguments.corner}, predicted sigma {total:.2f} mV")
    print(share_table(shares, arguments.top))
    return 0


if __name__ == "__main__":
    sys.exit(main())
