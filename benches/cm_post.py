#!/usr/bin/env python3
"""Held common mode, extrapolated to the CMFB's steady state"""

import math
import os
import sys
from pathlib import Path

RECORD = "cm_held.txt"
COLUMNS = ("sample", "instant", "held", "target")

# The held common mode is recorded every 10 ns across the read window of each p2, from
# 200 ns after p2 rises to the end sample 4 ns before p2 falls, which the ocm rows read.
END_NS = 490

# The column alternates every period from sample 2 on, so each side has its own level.
FIRST_SAMPLE = 2

# Under this step the record has settled and is taken as it stands. At the slow corners the
# last samples wander by about 0.1 mV with no trend, which no extrapolation can use, and a
# record whose CMFB overshoots once on its way ends in steps of either sign of up to 0.2 mV.
SETTLED_V = 0.3e-3

# The CMFB leaves about half of an error every two periods. A larger ratio, or one of the
# wrong sign, is no geometric settling, and the run fails rather than guess.
LARGEST_RATIO = 0.8


class RecordError(Exception):
    pass


def read_window(path):
    """Held common modes (V) of consecutive periods at each instant of the read window (ns),
    and the target (V), from a wrdata file."""
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise RecordError(f"{path}: the header must be {' '.join(COLUMNS)}")
    window, targets = {}, []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(COLUMNS):
            raise RecordError(f"{path}, line {number}: {len(row)} fields, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise RecordError(f"{path}, line {number}: {' '.join(row)!r} is not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}, line {number}: a value is not finite")
        if values[0] != number - 2:
            raise RecordError(f"{path}, line {number}: sample {values[0]:g}, expected {number - 2}")
        window.setdefault(round(values[1] * 1e9), []).append(values[2])
        targets.append(values[3])
    if END_NS not in window:
        raise RecordError(f"{path}: no sample at {END_NS} ns")
    counts = {len(levels) for levels in window.values()}
    if len(counts) != 1:
        raise RecordError(f"{path}: the instants hold different numbers of periods")
    if counts.pop() < FIRST_SAMPLE + 6:
        raise RecordError(f"{path}: {len(window[END_NS])} periods, at least {FIRST_SAMPLE + 6} needed")
    return window, targets[-1]


def read_record(path):
    """Held common modes (V) at the end sample of consecutive periods, and the target (V)."""
    window, target = read_window(path)
    return window[END_NS], target


def steady(levels):
    """Steady state of a geometrically settling sequence, from its last three values.

    Returns the level and the ratio of the last two steps (0 where it had settled)."""
    first, second, last = levels[-3:]
    step, next_step = second - first, last - second
    if abs(next_step) < SETTLED_V:
        return last, 0.0
    ratio = next_step / step if step else math.inf
    if not 0 < ratio < LARGEST_RATIO:
        raise RecordError(f"the held common mode is not settling geometrically: steps of "
                          f"{1e3 * step:.4f} and {1e3 * next_step:.4f} mV")
    return last + next_step * ratio / (1 - ratio), ratio


def sides(held):
    """Held samples of the column's two sides, in time order: a from sample 2, b from sample 3."""
    return [held[start::2] for start in (FIRST_SAMPLE, FIRST_SAMPLE + 1)]


def figures(held, target):
    """ocm figures from the held samples of both sides, each extrapolated on its own."""
    results = [steady(side) for side in sides(held)]
    errors = [1000 * (level - target) for level, _ in results]
    return {
        "ocm_err_mv": max(abs(error) for error in errors),
        "ocm_signed_mv": sum(errors) / len(errors),
        "ocm_extrapolated_mv": max(abs(1000 * (level - side[-1]))
                                   for (level, _), side in zip(results, sides(held))),
        "ocm_settling_ratio": max(ratio for _, ratio in results),
    }


def window_figures(window, target):
    """Worst distance from the target across the read window, each instant and side
    extrapolated on its own, and its sign."""
    worst = 0.0
    for levels in window.values():
        for side in sides(levels):
            error = 1000 * (steady(side)[0] - target)
            if abs(error) > abs(worst):
                worst = error
    return {"ocm_hold_mv": abs(worst), "ocm_hold_signed_mv": worst}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cm_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = Path(folder) / RECORD
    try:
        window, target = read_window(path)
        print(f"cm_post: read {len(window[END_NS])} periods at {len(window)} instants from {path}")
        result = figures(window[END_NS], target)
        result.update(window_figures(window, target))
    except RecordError as error:
        print(f"cm_post: {error}", file=sys.stderr)
        return 1
    print(f"ocm_extrapolated_mv = {result['ocm_extrapolated_mv']:.4f}")
    print(f"ocm_settling_ratio = {result['ocm_settling_ratio']:.4f}")
    print(f"ocm_err_mv = {result['ocm_err_mv']:.4f}")
    print(f"ocm_signed_mv = {result['ocm_signed_mv']:.4f}")
    print(f"ocm_hold_mv = {result['ocm_hold_mv']:.4f}")
    print(f"ocm_hold_signed_mv = {result['ocm_hold_signed_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
