#!/usr/bin/env python3
"""Trim logic bench"""

import os
import re
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_FOLDER = ROOT / "build" / "logic"

# The testbenches stop themselves after a bounded number of samples. This
# time-out only guards against a simulator that hangs outright.
TIME_OUT_S = 300

TESTBENCHES = {
    "search": {
        "sources": ["benches/logic/tb_search.sv", "rtl/ph_trim.sv",
                    "model/ph_slice_model.sv", "model/ph_cmp_model.sv"],
        "counts": ["failures"],
    },
    "reset": {
        "sources": ["benches/logic/tb_reset.sv", "rtl/ph_trim.sv"],
        "counts": ["x_outputs", "failures"],
    },
}

COUNT_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    pass


def is_count_line(line):
    return COUNT_LINE.match(line) is not None


def read_count(log, name):
    """Return N from the single line 'name = N' of a simulation log."""
    values = []
    for line in log.splitlines():
        match = COUNT_LINE.match(line)
        if match and match.group(1) == name:
            values.append(match.group(2))
    if not values:
        raise BenchError(f"no '{name} = N' line in the log")
    if len(values) > 1:
        raise BenchError(f"{len(values)} '{name} = N' lines in the log, expected one")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def read_counts(log, names):
    return {name: read_count(log, name) for name in names}


def compile_testbench(label, sources, folder):
    image = folder / f"tb_{label}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(ROOT / source) for source in sources]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIME_OUT_S)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{label}: iverilog ran past {TIME_OUT_S} s") from None
    output = done.stdout + done.stderr
    (folder / f"tb_{label}.compile.log").write_text(output)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"{label}: iverilog failed (exit {done.returncode}):\n{output.rstrip()}")
    for line in output.splitlines():
        print(f"{label}: {line}", flush=True)
    return image


def simulate(label, image, folder):
    """Run one image in vvp, echo its progress and return the whole log."""
    log_path = folder / f"tb_{label}.log"
    try:
        process = subprocess.Popen(["vvp", "-n", str(image)], cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BenchError("vvp is not installed") from None

    expired = threading.Event()

    def stop():
        expired.set()
        process.kill()

    timer = threading.Timer(TIME_OUT_S, stop)
    timer.start()
    lines = []
    try:
        with log_path.open("w") as log:
            for line in process.stdout:
                log.write(line)
                lines.append(line)
                # Keep count lines out of the echo, so that the only figures printed are the totals
                if not is_count_line(line):
                    print(f"{label}: {line.rstrip()}", flush=True)
        process.wait()
    finally:
        timer.cancel()
        if process.poll() is None:
            process.kill()
            process.wait()

    if expired.is_set():
        raise BenchError(f"{label}: vvp ran past {TIME_OUT_S} s and was stopped; log in {log_path}")
    if process.returncode != 0:
        raise BenchError(f"{label}: vvp exited with {process.returncode}; log in {log_path}")
    return "".join(lines)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        counts = {}
        for label, testbench in TESTBENCHES.items():
            print(f"logic: compiling the {label} testbench", flush=True)
            image = compile_testbench(label, testbench["sources"], folder)
            print(f"logic: running the {label} testbench", flush=True)
            log = simulate(label, image, folder)
            try:
                counts[label] = read_counts(log, testbench["counts"])
            except BenchError as error:
                raise BenchError(f"{label}: {error}; log in {folder / f'tb_{label}.log'}") from None
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    failures = counts["search"]["failures"] + counts["reset"]["failures"]
    print(f"logic: {counts['search']['failures']} failing search cases, "
          f"{counts['reset']['failures']} failing reset cases, "
          f"{counts['reset']['x_outputs']} unknown outputs after reset", flush=True)
    print(f"failures = {failures}")
    print(f"x_outputs = {counts['reset']['x_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
