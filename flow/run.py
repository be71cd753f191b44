#!/usr/bin/env python3
"""Trim logic through the OpenROAD flow"""

import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "ph_trim"
VARIANT = "base"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")

ROUTE_COUNTS = {
    "detailedroute__route__drc_errors": "DRC errors",
    "detailedroute__antenna__violating__nets": "antenna nets",
    "detailedroute__route__net__unrouted": "unrouted nets",
}
FINAL_COUNTS = {
    "finish__timing__drv__max_slew": "max slew",
    "finish__timing__drv__max_cap": "max capacitance",
    "finish__timing__drv__max_fanout": "max fanout",
}
SETUP_SLACK = "finish__timing__setup__ws__corner:slow"
HOLD_SLACK = "finish__timing__hold__ws__corner:fast"

LVS_NOTE = ("note: make lvs is not run, because the platform's KLayout LVS deck "
            "cannot read a resistor in the cells' CDL on this machine")


class FlowError(Exception):
    pass


# Metrics reading

def read_metrics(path):
    """The metrics table that OpenROAD wrote for one step."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FlowError(f"{path}: no such file") from None
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not valid JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def number(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    try:
        result = float(value)
    except ValueError:
        raise FlowError(f"{path}: {key} is {value!r}, not a number") from None
    if not math.isfinite(result):
        raise FlowError(f"{path}: {key} is {value!r}, not finite")
    return result


def count(metrics, key, path):
    value = number(metrics, key, path)
    if value < 0 or value != int(value):
        raise FlowError(f"{path}: {key} is {value:g}, not a count")
    return int(value)


def slack(metrics, key, path):
    value = number(metrics, key, path)

    # OpenSTA reports 1e30 when no path is constrained.
    if abs(value) >= 1e29:
        raise FlowError(f"{path}: {key} is {value:g}, so no path was timed")
    return value


def figures(log_dir):
    """Violations and corner slacks from the route and final metrics."""
    route_path = Path(log_dir) / "5_2_route.json"
    final_path = Path(log_dir) / "6_report.json"
    route = read_metrics(route_path)
    final = read_metrics(final_path)

    parts = {label: count(route, key, route_path) for key, label in ROUTE_COUNTS.items()}
    parts |= {label: count(final, key, final_path) for key, label in FINAL_COUNTS.items()}
    return {
        "violations": sum(parts.values()),
        "setup_slack_ns": slack(final, SETUP_SLACK, final_path),
        "hold_slack_ns": slack(final, HOLD_SLACK, final_path),
        "parts": parts,
    }


# Flow run

def work_folder():
    given = os.environ.get("SIGNOFF_DIR")
    return Path(given).resolve() if given else ROOT / "build" / "flow"


def flow_environment():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home or 'unset'}) holds no OpenROAD flow Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is unset, so the corner libraries cannot be found")

    # Yosys's abc hangs with a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp")
    environment["NUM_CORES"] = os.environ.get("NUM_CORES") or "2"
    return Path(flow_home), environment


def run_stage(stage, flow_home, work, environment, log):
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", stage]
    with open(log, "a") as stream:
        stream.write(f"\n### {' '.join(command)}\n")
        stream.flush()
        done = subprocess.run(command, cwd=work, env=environment, stdin=subprocess.DEVNULL,
                              stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-25:])
        raise FlowError(f"make {stage} exited with {done.returncode}; see {log}\n{tail}")


def main():
    started = time.monotonic()
    try:
        flow_home, environment = flow_environment()
        work = work_folder()
        work.mkdir(parents=True, exist_ok=True)
        log = work / "flow.log"
        print(f"flow: ph_trim on {PLATFORM} in {work}, {environment['NUM_CORES']} cores", flush=True)

        # Start from an empty design folder
        for part in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / part / PLATFORM / DESIGN, ignore_errors=True)
        log.write_text("")

        # Run each stage
        for stage in STAGES:
            begun = time.monotonic()
            run_stage(stage, flow_home, work, environment, log)
            print(f"flow: {stage} done in {time.monotonic() - begun:.0f} s", flush=True)

        # Read the metrics
        result = figures(work / "logs" / PLATFORM / DESIGN / VARIANT)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    parts = ", ".join(f"{label} {value}" for label, value in result["parts"].items())
    print(f"flow: {parts}")
    print(LVS_NOTE)
    print(f"flow: finished in {time.monotonic() - started:.0f} s")
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
