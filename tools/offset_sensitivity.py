#!/usr/bin/env python3
"""Raw offset against each device's threshold"""

import argparse
import math
import sys
from pathlib import Path

from threshold_sensitivity import (ROOT, SensitivityError, bench_run, contributions, read_figure, share_table,
                                   slopes, step_thresholds)

# instances of the reset rig in the amp bench, by cell
# The sampler's switches carry no current at the operating point and its capacitors have no
# threshold, so the sampler and the comparator, which the raw offset does not pass, stay out.
# The mismatch of Cls and Cf adds about 0.3 mV, under 0.02 mV to the sum in quadrature.
PLACES = {"ph_ota": "xampr.xota", "ph_cmfb": "xampr.xcmfb", "ph_trimdac": "xampr.xdac", "ph_bias": "xbiasr"}
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
TARGET_MV = 2.7

# The trim bench reads the raw offset at code 16 with the half-unit cell on.
SETUP = ["op", "let supply = v(vddr)", 'set high = "$&supply"', "alter vth dc=$high"]

# one trim step in the reset rig, code 15 against code 16 with the half unit off, as the span bench takes it
RESET_STEP = ["alter vth dc=0", "op", "let code16 = 1000*(v(outpr) - v(outnr))", 'set code16 = "$&code16"',
              "alter vt4 dc=0", "alter vt0 dc=$high", "alter vt1 dc=$high", "alter vt2 dc=$high",
              "alter vt3 dc=$high", "op", "let reset_lsb = 1000*(v(outpr) - v(outnr)) - $code16",
              "echo reset_lsb_mv = $&reset_lsb"]


def held_factor(held_lsb_mv, reset_lsb_mv):
    """Held output over reset-rig output for one trim step."""
    if not (math.isfinite(held_lsb_mv) and math.isfinite(reset_lsb_mv)) or reset_lsb_mv == 0:
        raise SensitivityError(f"trim step {held_lsb_mv} mV held or {reset_lsb_mv} mV in reset is not usable")
    factor = held_lsb_mv / reset_lsb_mv

    # A negative ratio means that the two benches read the output with opposite signs.
    if factor <= 0:
        raise SensitivityError(f"the held trim step {held_lsb_mv} mV and the reset one {reset_lsb_mv} mV "
                               f"have opposite signs")
    return factor


def held_rows(rows, factor):
    """Rows of reset-rig slopes scaled to the held output."""
    return [(name, slope * factor, sigma) for name, slope, sigma in rows]


def run(corner, work, root):
    amp = bench_run("offset_sensitivity", root, work / "amp", "amp", corner)
    device_list, log = step_thresholds("offset_sensitivity", amp, PLACES, "v(outpr) - v(outnr)",
                                       SETUP, RESET_STEP)
    rows = slopes(log, device_list, corner)
    reset_lsb = read_figure(log, "reset_lsb_mv")

    # take the held trim step from the span bench to scale the reset rig to the held output
    span = bench_run("offset_sensitivity", root, work / "span", "span", corner)
    held_lsb = read_figure((span / "run.log").read_text(), "lsb_mv")
    factor = held_factor(held_lsb, reset_lsb)
    print(f"offset_sensitivity: trim step {held_lsb:.4f} mV held, {reset_lsb:.4f} mV in reset, "
          f"factor {factor:.4f}", flush=True)
    total, shares = contributions(held_rows(rows, factor))
    return factor, total, shares


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "offset_sensitivity")
    parser.add_argument("--root", type=Path, default=ROOT, help="project tree to read the circuits from")
    parser.add_argument("--top", type=int, default=10, help="rows to print at each corner")
    arguments = parser.parse_args()

    results = {}
    for corner in arguments.corners:
        try:
            results[corner] = run(corner, arguments.work.resolve() / corner, arguments.root.resolve())
        except (SensitivityError, OSError) as error:
            print(f"offset_sensitivity: {corner}: {error}", file=sys.stderr)
            return 1
        _factor, total, shares = results[corner]
        print(f"offset_sensitivity: raw offset at {corner}, predicted sigma {total:.2f} mV")
        print(share_table(shares, arguments.top), flush=True)

    # summary over the corners
    print("| corner | held over reset | predicted sigma, mV |")
    print("|---|---|---|")
    for corner, (factor, total, _shares) in results.items():
        print(f"| {corner} | {factor:.3f} | {total:.2f} |")
    worst = max(results, key=lambda corner: results[corner][1])
    print(f"offset_sensitivity: worst predicted sigma {results[worst][1]:.2f} mV at {worst}, "
          f"sizing target {TARGET_MV} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
