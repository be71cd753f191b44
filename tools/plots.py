#!/usr/bin/env python3
"""Datasheet plots from the last signoff run"""

import argparse
import math
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_records  # noqa: E402
import thd_post  # noqa: E402

LIMITS = ROOT / "signoff" / "pausehold.limits.toml"
SIZE = (8.75, 3.75)
DPI = 80
FLOOR_DBC = -160

MODEL_POINTS = model_records.POINTS
MODEL_TONE_BIN = model_records.TONE_BIN

FULL_SCALE_V = 0.6
SETTLE_WINDOW_US = (5.0, 5.74)
SETTLE_JUDGED_US = 5.44
SETTLE_REFERENCE_US = 7.24

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path.read_text(errors="replace")


def limits():
    return tomllib.loads(read_text(LIMITS))


def limit(figure, bound):
    for row in limits().get("spec", []):
        if row.get("figure") == figure and bound in row:
            return row[bound]
    raise PlotError(f"{LIMITS}: no row gives a {bound} for {figure}")


def corner_names():
    names = [corner["name"] for corner in limits().get("corner", [])]
    if not names:
        raise PlotError(f"{LIMITS}: no corners")
    return names


def netlist(folder):
    """Say which of the run's own cells were extracted, from the headers of its cells.spice."""
    path = folder / "cells.spice"
    extracted = []
    plain = []
    for name, way in re.findall(r"(?m)^\* (ph_\w+)(, extracted by .*)?$", read_text(path)):
        (extracted if way else plain).append(name)
    if not extracted and not plain:
        raise PlotError(f"{path}: names none of the ph_ cells")
    if not extracted:
        return "transistors, schematic"
    return f"transistors, {' and '.join(extracted)} extracted"


def one_netlist(folders):
    kinds = {netlist(folder) for folder in folders}
    if len(kinds) != 1:
        raise PlotError(f"{folders[0].parent}: the runs mix netlists ({'; '.join(sorted(kinds))})")
    return kinds.pop()


def logged(path, name, text=None):
    """First value printed as 'name = value' in a log, the way ngspice prints echo and meas lines."""
    text = read_text(path) if text is None else text
    found = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise PlotError(f"{path}: no line '{name} = ...'")
    if not re.fullmatch(NUMBER, found[1]):
        raise PlotError(f"{path}: '{name} = {found[1]}' is not a number")
    return float(found[1])


def read_columns(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != tuple(names):
        raise PlotError(f"{path}: the header must be {' '.join(names)}")
    rows = []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise PlotError(f"{path}, line {number}: {len(row)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise PlotError(f"{path}, line {number}: {' '.join(row)!r} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}, line {number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    return {name: numpy.array(column) for name, column in zip(names, zip(*rows))}


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {target}")


def read_held(folder):
    """The held record of a thd run, its analysis and its spectrum in dBc."""
    path = folder / thd_post.RECORD
    held = thd_post.read_record(path)["vout_end"]
    try:
        result = thd_post.analyse(held)
    except thd_post.RecordError as error:
        raise PlotError(f"{path}: {error}") from None
    dbc = [20 * math.log10(max(value, 1e-12) / result["fundamental"]) for value in result["spectrum"]]
    return held, result, dbc


def read_model_spectrum(path):
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0] != "bin,dbc":
        raise PlotError(f"{path}: the header must be bin,dbc")
    levels = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 2 or not all(re.fullmatch(NUMBER, field.strip()) for field in fields):
            raise PlotError(f"{path}, line {number}: {line!r} is not bin,dbc")
        if int(float(fields[0])) != len(levels):
            raise PlotError(f"{path}, line {number}: bin {fields[0]}, expected {len(levels)}")
        levels.append(float(fields[1]))
    if len(levels) != MODEL_POINTS // 2 + 1:
        raise PlotError(f"{path}: {len(levels)} bins, expected {MODEL_POINTS // 2 + 1}")
    if abs(levels[MODEL_TONE_BIN]) > 1e-3 or max(levels) > 1e-3:
        raise PlotError(f"{path}: the tone in bin {MODEL_TONE_BIN} is not the 0 dBc peak")
    return levels


def spectrum_plot(run, model, target):
    folder = run / "thd" / "tt"
    _, result, transistor = read_held(folder)
    levels = read_model_spectrum(model / "tt" / "spectrum.csv")
    spur = max(level for place, level in enumerate(levels) if place not in (0, MODEL_TONE_BIN))

    # draw the transistor record, 64 points
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.vlines(range(len(transistor)), FLOOR_DBC, transistor, linewidth=3)
    for harmonic in thd_post.HARMONICS:
        left.axvline(thd_post.folded_bin(harmonic), color="tab:red", alpha=0.2, linewidth=4)
    left.set_title(f"At tt ({netlist(folder)}), 64 points\nTHD {result['thd']:.1f} dBc, "
                   f"harmonic bins shaded", fontsize=9)
    left.set_xlabel(f"bin (tone in {thd_post.TONE_BIN})")

    # draw the model record, 4096 points
    right.vlines(range(len(levels)), FLOOR_DBC, [max(level, FLOOR_DBC) for level in levels], linewidth=0.6)
    right.set_title(f"Real-number model at tt, {MODEL_POINTS} points\nSFDR {-spur:.1f} dB", fontsize=9)
    right.set_xlabel(f"bin (tone in {MODEL_TONE_BIN})")

    for axis in (left, right):
        axis.set_ylim(FLOOR_DBC, 5)
        axis.set_ylabel("dBc")
        axis.grid(alpha=0.3)
    save(figure, target)


def settle_plot(run, corners, target):
    band_v = limit("settle.err_pct", "max") / 100 * FULL_SCALE_V
    folders = [run / "settle" / corner for corner in corners]
    source = one_netlist(folders)

    # draw each corner's step and its error against the settled value
    figure, (step_axis, error_axis) = plt.subplots(1, 2, figsize=SIZE)
    for corner, folder in zip(corners, folders):
        path = folder / "settle_wave.txt"
        wave = read_columns(path, ("time", "vd"))
        time_us = 1e6 * wave["time"]
        if time_us[0] > SETTLE_WINDOW_US[0] or time_us[-1] < SETTLE_REFERENCE_US:
            raise PlotError(f"{path}: runs from {time_us[0]:.3f} to {time_us[-1]:.3f} us, "
                            f"short of {SETTLE_WINDOW_US[0]} to {SETTLE_REFERENCE_US} us")
        settled = numpy.interp(SETTLE_REFERENCE_US, time_us, wave["vd"])
        inside = (time_us >= SETTLE_WINDOW_US[0]) & (time_us <= SETTLE_WINDOW_US[1])
        line, = step_axis.plot(time_us[inside], wave["vd"][inside], label=corner)
        error_axis.plot(time_us[inside], 1000 * (wave["vd"][inside] - settled), color=line.get_color(), label=corner)

    # mark the band and the point the settle row reads
    step_axis.set_ylabel("outp - outn (V)")
    step_axis.set_title(f"Rising full-scale step ({source})", fontsize=9)
    error_axis.axhspan(-1000 * band_v, 1000 * band_v, color="tab:green", alpha=0.2,
                       label=f"±{1000 * band_v:.1f} mV")
    error_axis.set_ylim(-10 * 1000 * band_v, 10 * 1000 * band_v)
    error_axis.set_ylabel(f"error to {SETTLE_REFERENCE_US} us (mV)")
    error_axis.set_title("Error against the value 2 us into hold", fontsize=9)
    for axis in (step_axis, error_axis):
        axis.axvline(SETTLE_JUDGED_US, color="gray", linestyle="--", linewidth=1)
        axis.set_xlim(*SETTLE_WINDOW_US)
        axis.set_xlabel("time (us)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    save(figure, target)


def cm_plot(run, corners, target):
    # draw one line per corner, skipping the mismatch samples
    figure, axis = plt.subplots(figsize=SIZE)
    folders = []
    for corner in corners:
        points = []
        for folder in sorted((run / "cm").glob(f"{corner}_vicm_*")):
            found = re.fullmatch(rf"{re.escape(corner)}_vicm_({NUMBER})", folder.name)
            if not found:
                continue
            log = folder / "run.log"
            text = read_text(log)

            # The first readings come from the start-up aid's operating point, the ones
            # the ocm row judges. A second run from the supply ramp may follow in the log.
            points.append((float(found[1]), 1000 * (logged(log, "cm_end_b", text) - logged(log, "target", text))))
            folders.append(folder)
        if not points:
            raise PlotError(f"{run / 'cm'}: no run folder {corner}_vicm_X")
        print(f"plots: cm: {corner}, vicm {', '.join(f'{vicm:g}' for vicm, _ in points)} V")
        points.sort()
        axis.plot([vicm for vicm, _ in points], [error for _, error in points], "o-", label=corner)

    axis.axhline(0, color="gray", linewidth=1)
    axis.set_xlabel("input common mode vicm (V)")
    axis.set_ylabel("held output cm - vdd/2 (mV)")
    axis.set_title(f"Held output common mode ({one_netlist(folders)})", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, target)


def loopgain_plot(run, corner, target):
    folder = run / "stability" / corner
    # draw the differential loop in each phase
    figure, (magnitude_axis, phase_axis) = plt.subplots(1, 2, figsize=SIZE)
    for phase, label in ((1, "hold"), (0, "reset")):
        loop = read_columns(folder / f"loop_hold{phase}_kind1.txt", ("frequency", "loop_mag", "loop_phase"))
        if (loop["loop_mag"] <= 0).any():
            raise PlotError(f"{folder / f'loop_hold{phase}_kind1.txt'}: a magnitude is not positive")
        magnitude_axis.semilogx(loop["frequency"], 20 * numpy.log10(loop["loop_mag"]), label=label)
        phase_axis.semilogx(loop["frequency"], loop["loop_phase"], label=label)
    margin = logged(folder / "run.log", "pm_dm_deg")

    magnitude_axis.axhline(0, color="gray", linewidth=1)
    magnitude_axis.set_ylabel("magnitude (dB)")
    magnitude_axis.set_title(f"Differential loop gain at {corner} ({netlist(folder)})", fontsize=9)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_title(f"Phase margin in hold {margin:.1f} deg", fontsize=9)
    for axis in (magnitude_axis, phase_axis):
        axis.set_xlabel("frequency (Hz)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    save(figure, target)


def trim_plot(run, corners, target):
    limit_mv = limit("trim.os_trim_mv", "max")
    names = corner_names()
    logs = sorted(folder / "run.log" for folder in (run / "trim").glob("*") if folder.is_dir())
    if not logs:
        raise PlotError(f"{run / 'trim'}: no run folder")

    # sort the runs by corner
    points = {}
    for log in logs:
        case = log.parent.name
        corner = next((name for name in names if re.fullmatch(rf"{re.escape(name)}(_sample_\d+)?", case)), None)
        if corner is None:
            raise PlotError(f"{log.parent}: the folder name matches no corner of {LIMITS}")
        text = read_text(log)
        code = logged(log, "trim_code", text)
        if code != int(code) or not 0 <= code <= 31:
            raise PlotError(f"{log}: trim_code {code} is not a 5-bit code")
        points.setdefault(corner, []).append((int(code), logged(log, "os_trim_mv", text)))
    for corner in corners:
        if corner not in points:
            raise PlotError(f"{run / 'trim'}: no run folder at {corner}")
        print(f"plots: trim: {corner}, {len(points[corner])} run(s)")

    # draw the runs and the limit
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in [name for name in names if name in points]:
        axis.plot([code for code, _ in points[corner]], [offset for _, offset in points[corner]], "o",
                  markersize=4, alpha=0.8, label=corner)

    # Draw only the upper limit, because os_trim_mv is the larger magnitude of the two readings.
    axis.axhline(limit_mv, color="tab:red", linestyle="--", linewidth=1, label=f"limit {limit_mv:g} mV")
    worst = max(offset for runs in points.values() for _, offset in runs)
    axis.set_xlim(-0.5, 31.5)
    axis.set_ylim(0, max(1.5 * limit_mv, 1.1 * worst))
    axis.set_xlabel("final trim code")
    axis.set_ylabel("trimmed offset, os_trim_mv (mV)")
    axis.set_title(f"Trimmed offset over {len(logs)} runs ({one_netlist([log.parent for log in logs])})", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, ncol=len(points) + 1)
    save(figure, target)


def corner_list(text):
    return [name for name in text.split(",") if name]


def main():
    parser = argparse.ArgumentParser(description="Draw one datasheet plot from a signoff run folder.")
    commands = parser.add_subparsers(dest="plot", required=True)
    spectrum = commands.add_parser("spectrum", help="transistor and model spectra at tt")
    spectrum.add_argument("--model", type=pathlib.Path, default=ROOT / "build" / "model")
    settle = commands.add_parser("settle", help="hold phase of the rising full-scale step")
    settle.add_argument("--corners", type=corner_list, default="tt,ss_cold", help="with commas between them")
    cm = commands.add_parser("cm", help="held common mode against the input common mode")
    cm.add_argument("--corners", type=corner_list, default="tt,ss_cold,ss_hot,ff_hot", help="with commas between them")
    loopgain = commands.add_parser("loopgain", help="differential loop gain in hold and in reset")
    loopgain.add_argument("--corner", default="tt")
    trim = commands.add_parser("trim", help="trimmed offset against the final code")
    trim.add_argument("--corners", type=corner_list, default="tt,ss_cold,ss_hot,ff_hot",
                      help="corners that must be present, with commas between them")
    for command in commands.choices.values():
        command.add_argument("run", type=pathlib.Path, help="spec folder of the run")
        command.add_argument("target", type=pathlib.Path, help="PNG to write")
    arguments = parser.parse_args()

    try:
        if arguments.plot == "spectrum":
            spectrum_plot(arguments.run, arguments.model, arguments.target)
        elif arguments.plot == "settle":
            settle_plot(arguments.run, arguments.corners, arguments.target)
        elif arguments.plot == "cm":
            cm_plot(arguments.run, arguments.corners, arguments.target)
        elif arguments.plot == "loopgain":
            loopgain_plot(arguments.run, arguments.corner, arguments.target)
        else:
            trim_plot(arguments.run, arguments.corners, arguments.target)
    except (PlotError, thd_post.RecordError) as error:
        print(f"plots: {arguments.plot}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
