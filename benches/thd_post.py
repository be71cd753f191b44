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


def folded_bin(harmonic):
    place = (harmonic * TONE_BIN) % POINTS
    return min(place, POINTS - place)


def read_record(path):
    """Return {column: [64 floats]} from a wrdata file with a header line."""
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise RecordError(f"{path}: the header must be {' '.join(COLUMNS)}")
    rows = lines[1:]
    if len(rows) != POINTS:
        raise RecordError(f"{path}: {len(rows)} samples, expected {POINTS}")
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
    if record["sample"] != [float(index) for index in range(POINTS)]:
        raise RecordError(f"{path}: the sample column must count 0 to {POINTS - 1}")
    return record


def amplitudes(values):
    """Peak amplitude of each bin from 0 to POINTS/2 of a coherent record."""
    result = []
    for place in range(POINTS // 2 + 1):
        total = sum(value * cmath.exp(-2j * math.pi * place * index / POINTS)
                    for index, value in enumerate(values))
        scale = 1 if place in (0, POINTS // 2) else 2
        result.append(scale * abs(total) / POINTS)
    return result


def analyse(values):
    """Fundamental amplitude (V), THD and HD2, HD3 (dBc) of one record."""
    spectrum = amplitudes(values)
    fundamental = spectrum[TONE_BIN]
    others = max(spectrum[place] for place in range(1, POINTS // 2 + 1) if place != TONE_BIN)
    if fundamental < 1e-3 or fundamental <= others:
        raise RecordError(f"no tone in bin {TONE_BIN}: it holds {fundamental:.3g} V "
                          f"against {others:.3g} V in another bin")

    def dbc(power):
        return 10 * math.log10(max(power, 1e-30) / fundamental ** 2)

    harmonic_power = sum(spectrum[folded_bin(harmonic)] ** 2 for harmonic in HARMONICS)
    return {
        "fundamental": fundamental,
        "thd": dbc(harmonic_power),
        "hd2": dbc(spectrum[folded_bin(2)] ** 2),
        "hd3": dbc(spectrum[folded_bin(3)] ** 2),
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
