#!/usr/bin/env python3
"""Summing-node common mode against each device's threshold"""

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Threshold mismatch of the kit's devices, mV um
PELGROM_MV_UM = {"pfet_01v8_lvt": 10.9, "nfet_01v8_lvt": 5.5, "nfet_01v8": 3.4, "pfet_01v8": 10.9}

# instances of the hold rig in the amp bench, by cell
PLACES = {"ph_ota": "xamph.xota", "ph_cmfb": "xamph.xcmfb", "ph_trimdac": "xamph.xdac", "ph_bias": "xbiash"}
STEP_MV = 1.0
REPEAT_MV = 0.05


class SensitivityError(Exception):
    pass


def devices(cells_text):
    """(cell, instance, model, area in um2) of every MOS of the cells in PLACES."""
    found, cell = [], None
    for line in cells_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1] if words[1] in PLACES else None
            continue
        if words[0].lower() == ".ends":
            cell = None
            continue
        if cell is None or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
        kind = model.removeprefix("sky130_fd_pr__")
        if kind not in PELGROM_MV_UM:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            area = float(params["w"]) * float(params["l"])
        except (KeyError, ValueError):
            raise SensitivityError(f"{words[0]} in {cell} has no readable w and l") from None
        found.append((cell, words[0].lower(), kind, area))
    if not found:
        raise SensitivityError("no MOS device of ph_ota, ph_cmfb, ph_trimdac or ph_bias in the netlist")
    return found


def contributions(rows):
    """Rows of (name, mV per mV, sigma of Vt in mV), worst first, with each share of the variance."""
    if not rows:
        raise SensitivityError("no sensitivity to combine")
    terms = []
    for name, slope, sigma in rows:
        if not (math.isfinite(slope) and math.isfinite(sigma)) or sigma < 0:
            raise SensitivityError(f"{name}: sensitivity {slope} or sigma {sigma} is not a number")
        terms.append((name, slope, sigma, abs(slope) * sigma))
    total = math.sqrt(sum(term[3] ** 2 for term in terms))
    terms.sort(key=lambda term: term[3], reverse=True)
    shares = [(name, slope, sigma, part, part ** 2 / total ** 2 if total else 0.0)
              for name, slope, sigma, part in terms]
    return total, shares


def control(device_list):
    """ngspice control section: one operating point, then one for each threshold moved alone."""
    # A vector made by let belongs to the plot of its analysis, so the base is kept as a variable.
    lines = [".control", "set num_threads=1", "op", "let start = (v(aph) + v(amh))/2",
             'set base = "$&start"', "echo base = $base"]
    for cell, instance, kind, _area in device_list:
        probe = f"@m.{PLACES[cell]}.{instance}.msky130_fd_pr__{kind}[delvto]"
        lines += [f"alter {probe}={STEP_MV / 1000}", "op",
                  f"let dcm = 1000*((v(aph) + v(amh))/2 - $base)/{STEP_MV}",
                  f"echo sens {cell}.{instance} = $&dcm", f"alter {probe}=0"]
    lines += ["op", "let again = 1000*((v(aph) + v(amh))/2 - $base)", "echo repeat = $&again", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(corner, work, root):
    base = work / "base"
    print(f"cm_sensitivity: amp bench at {corner} for the header and netlists", flush=True)
    result = subprocess.run(["signoff", "sim", "signoff/pausehold.toml", "amp", "--corner", corner,
                             "--samples", "0", "--schematic", "--out", str(base)],
                            cwd=root, capture_output=True, text=True)
    folder = base / "spec" / "amp" / corner
    if result.returncode != 0 or not (folder / "run.sp").is_file():
        raise SensitivityError(f"the amp bench did not run at {corner}: {result.stdout[-400:]}{result.stderr[-400:]}")
    deck = (folder / "run.sp").read_text()
    device_list = devices((folder / "cells.spice").read_text())
    head = deck[:deck.lower().index(".control")]
    (folder / "sensitivity.sp").write_text(head + control(device_list))
    shutil.copy(base / "spice" / ".spiceinit", folder)
    print(f"cm_sensitivity: moving the threshold of {len(device_list)} devices by {STEP_MV} mV", flush=True)
    result = subprocess.run(["ngspice", "-b", "sensitivity.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "sensitivity.log").write_text(result.stdout + result.stderr)
    slopes = dict(re.findall(r"^sens (\S+) = (\S+)", result.stdout, re.M))

    # An operating point that lands elsewhere after the steps makes every slope meaningless.
    repeat = re.search(r"^repeat = (\S+)", result.stdout, re.M)
    if not repeat:
        raise SensitivityError(f"the closing operating point did not run; see {folder / 'sensitivity.log'}")
    moved = float(repeat.group(1))
    if abs(moved) > REPEAT_MV:
        raise SensitivityError(f"the operating point at {corner} moved {moved:.2f} mV with every "
                               f"threshold back in place, so it is not unique there and the slopes are not used")
    rows = []
    for cell, instance, kind, area in device_list:
        key = f"{cell}.{instance}"
        if key not in slopes:
            raise SensitivityError(f"no sensitivity was printed for {key}; see {folder / 'sensitivity.log'}")
        rows.append((key, float(slopes[key]), PELGROM_MV_UM[kind] / math.sqrt(area)))
    return contributions(rows)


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

    # print the devices that carry the spread, worst first
    print(f"cm_sensitivity: summing-node common mode at {arguments.corner}, predicted sigma {total:.2f} mV")
    print("| device | mV per mV | sigma Vt, mV | part, mV | share of variance |")
    print("|---|---|---|---|---|")
    for name, slope, sigma, part, share in shares[:arguments.top]:
        print(f"| {name} | {slope:+.3f} | {sigma:.2f} | {part:.2f} | {100 * share:.1f} % |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
