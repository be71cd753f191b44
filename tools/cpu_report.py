#!/usr/bin/env python3
"""CPU time of each bench from ngspice's own accounting"""

import argparse
import re
import sys
from pathlib import Path

# ngspice restarts this count at every reset, so each deck prints it before each reset and
# at its end, and the lines of one log add up.
ACCOUNT = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)
PREFIX = "Total analysis time"


class ReportError(Exception):
    pass


def run_seconds(text, source):
    """Sum of the accounting lines of one ngspice log, or None where it has none."""
    total = None
    for line in text.splitlines():
        if not line.startswith(PREFIX):
            continue
        match = ACCOUNT.match(line)
        if not match:
            raise ReportError(f"{source}: cannot read {line.strip()!r}")
        try:
            seconds = float(match.group(1))
        except ValueError:
            raise ReportError(f"{source}: {match.group(1)!r} is not a number") from None
        if not seconds >= 0:
            raise ReportError(f"{source}: {seconds} s is not a time")
        total = (total or 0.0) + seconds
    return total


def group_of(log, top):
    """(configuration and fault, bench) of one run's log, from its place under top."""
    parts = log.relative_to(top).parts
    if "spec" not in parts[:-1]:
        return None
    place = parts.index("spec")
    if place + 2 >= len(parts):
        return None
    return "/".join(parts[:place]), parts[place + 1]


def collect(top):
    """{(owner, bench): [seconds of each run]}, and the deck runs that carry no accounting."""
    if not top.is_dir():
        raise ReportError(f"{top}: no such folder")
    benches, silent = {}, []
    for log in sorted(top.rglob("run.log")):
        key = group_of(log, top)
        if key is None:
            continue
        seconds = run_seconds(log.read_text(errors="replace"), log)
        if seconds is None:
            # a command bench's own log holds no ngspice summary; its runs sit below it
            if (log.parent / "run.sp").is_file():
                silent.append(log)
            continue
        benches.setdefault(key, []).append(seconds)
    if not benches:
        raise ReportError(f"{top}: no run log carries ngspice's accounting")
    return benches, silent


def table(benches):
    """Rows of (owner, bench, runs, mean s, longest s, CPU minutes), the costliest first."""
    rows = [(owner, bench, len(runs), sum(runs) / len(runs), max(runs), sum(runs) / 60)
            for (owner, bench), runs in benches.items()]
    rows.sort(key=lambda row: row[5], reverse=True)
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="signoff's output, for example build/signoff")
    arguments = parser.parse_args()
    try:
        benches, silent = collect(arguments.folder)
    except (ReportError, OSError) as error:
        print(f"cpu_report: {error}", file=sys.stderr)
        return 1

    # print the costliest benches first
    rows = table(benches)
    print("| configuration | bench | runs | mean, s | longest, s | CPU, min |")
    print("|---|---|---|---|---|---|")
    for owner, bench, runs, mean, longest, minutes in rows:
        print(f"| {owner} | {bench} | {runs} | {mean:.1f} | {longest:.1f} | {minutes:.1f} |")
    print(f"cpu_report: {sum(row[5] for row in rows):.1f} CPU-minutes in ngspice over "
          f"{sum(row[2] for row in rows)} runs")
    for log in silent:
        print(f"cpu_report: no accounting in {log}")
    return 1 if silent else 0


if __name__ == "__main__":
    sys.exit(main())
