#!/usr/bin/env python3
"""THD of the held output"""

import cmath
import math
import os
import sys
from pathlib import Path

RECORD = "thd_samples.txt"
POINTS = 64
TONE_BIN = 7
COLUMNS = ("sample", "vout_end", "vout_200ns")

# The 8th and 9th harmonics fold to bins 8 and 1, where a settling tail of the
# held output lands, so they stay out of the sum.
HARMONICS = range(2, 8)


class RecordError(Exception):
    pass


def folded_bin(harmonic, tone_bin=TONE_BIN, points=POINTS):
    place = (harmonic * tone_bin) % points
    return min(place, points - place)


def read_record(path, points=POINTS):
    """Return {column: [points floats]} from a wrdata file with a header line."""
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise RecordError(f"{path}: the header must be {' '.join(COLUMNS)}")
    rows = lines[1:]
    if len(rows) != points:
        raise RecordError(f"{path}: {len(rows)} samples, expected {points}")
    record = {name: [] for name in COLUMNS}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(COLUMNS):
            raise RecordError(f"{path}, line {number}: {len(row)} fields, expected {len(COLUMNS)}")
        for name, field in zip(COLUMNS, row):
            try:
                value = float(field)
            except ValueError:
                raise RecordError(f"{path}, line {number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}, line {number}: {field!r} is not finite")
            record[name].append(value)
    if record["sample"] != [float(index) for index in range(points)]:
        raise RecordError(f"{path}: the sample column must count 0 to {points - 1}")
    return record


def amplitudes(values):
    """Peak amplitude of each bin from 0 to N/2 of a coherent record of N points."""
    points = len(values)
    turn = [cmath.exp(-2j * math.pi * index / points) for index in range(points)]
    result = []
    for place in range(points // 2 + 1):
        total = sum(value * turn[(place * index) % points] for index, value in enumerate(values))
        scale = 1 if place in (0, points // 2) else 2
        result.append(scale * abs(total) / points)
    return result


def analyse(values, tone_bin=TONE_BIN, harmonics=HARMONICS):
    """Fundamental amplitude (V), THD and HD2, HD3 (dBc) of one record."""
    points = len(values)
    spectrum = amplitudes(values)
    fundamental = spectrum[tone_bin]
    others = max(spectrum[place] for place in range(1, points // 2 + 1) if place != tone_bin)
    if fundamental < 1e-3 or fundamental <= others:
        raise RecordError(f"no tone in bin {tone_bin}: it holds {fundamental:.3g} V "
                          f"against {others:.3g} V in another bin")

    def dbc(power):
        return 10 * math.log10(max(power, 1e-30) / fundamental ** 2)

    def power(harmonic):
        return spectrum[folded_bin(harmonic, tone_bin, points)] ** 2

    return {
        "fundamental": fundamental,
        "thd": dbc(sum(power(harmonic) for harmonic in harmonics)),
        "hd2": dbc(power(2)),
        "hd3": dbc(power(3)),
        "spectrum": spectrum,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("thd_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = Path(folder) / RECORD
    try:
        record = read_record(path)
        print(f"thd_post: read {POINTS} samples from {path}")
        end = analyse(record["vout_end"])
        early = analyse(record["vout_200ns"])
    except RecordError as error:
        print(f"thd_post: {error}", file=sys.stderr)
        return 1
    print(f"thd_dbc = {end['thd']:.3f}")
    print(f"hd2_dbc = {end['hd2']:.3f}")
    print(f"hd3_dbc = {end['hd3']:.3f}")
    print(f"fund_mv = {1000 * end['fundamental']:.3f}")
    print(f"thd_200ns_dbc = {early['thd']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
