#!/usr/bin/env python3
"""Slice model fitted to the transistors, against their THD"""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import cm_post  # noqa: E402
import thd_post  # noqa: E402
from fit import FitError, fit_held, fit_line, fit_settle, fit_trim  # noqa: E402

# Cells that sign-off supplies in its netlist; the decks' own copies are dropped
LISTED = {"ph_bias", "ph_amp", "ph_sampler", "ph_cmp", "sky130_fd_sc_hd__inv_1",
          "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__and2_1"}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Rising step of the settle bench: p2 rises 239 ns into the sample at 5 us
SETTLE_HOLD_NS = (5240.0, 7240.0)
VICM_LEVELS = (0.45, 0.6, 0.75)

# The model bench's own tolerance for the 64-point records, whatever the thd bench uses for
# its rows: at tt the harmonics are near 1 uV, and Gear at this setting holds them within
# 0.4 dB of a run at reltol 1e-6.
RECORD_OPTIONS = ".options reltol=1e-5 vntol=1e-8 method=gear klu"

# The held-tone record doubles the bench's CPU time, so it runs only when asked for, as the
# model records do
RECORDS = ("thd", "thd_held") if os.environ.get("MODEL_HELD_TONE") == "1" else ("thd",)

# Instants into each period of the records at which the live input is read near the end of
# hold, whose difference gives its rate of change there
LIVE_NS = (480.0, 490.0)
FIRST_SAMPLE = 2

# Samples that the model's memory looks back over, the step before the last and the one before
MEMORY_DEPTH = 2

RUN_LIMIT_S = 1800
# signoff already runs one bench a core, so the bench runs its simulations one at a time
# unless told otherwise
WORKERS = int(os.environ.get("MODEL_WORKERS", "1"))

MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)

# Appended to each record's deck, whose transient is tran1: the live input near the end of
# each hold, for the model
LIVE_CONTROL = f"""
.control
setplot tran1
linearize v(vinp) v(vinn)
set live = $curplot
let live_dt = time[1] - time[0]
let live_p = v(vinp)
let live_n = v(vinn)
let late_at = vector({{points}})
let end_at = vector({{points}})
let late_p = vector({{points}})
let late_n = vector({{points}})
let end_p = vector({{points}})
let end_n = vector({{points}})
let n = 0
repeat {{points}}
  let k = n + {FIRST_SAMPLE}
  let late = floor((k*500n + {LIVE_NS[0]:.0f}n)/live_dt + 0.5)
  let last = floor((k*500n + {LIVE_NS[1]:.0f}n)/live_dt + 0.5)
  let late_at[n] = 1e9*(time[late] - k*500n)
  let end_at[n] = 1e9*(time[last] - k*500n)
  let late_p[n] = live_p[late]
  let late_n[n] = live_n[late]
  let end_p[n] = live_p[last]
  let end_n[n] = live_n[last]
  let n = n + 1
end
setplot new
let sample = vector({{points}})
let late_ns = {{$live}}.late_at
let end_ns = {{$live}}.end_at
let latep = {{$live}}.late_p
let laten = {{$live}}.late_n
let endp = {{$live}}.end_p
let endn = {{$live}}.end_n
set wr_singlescale
set wr_vecnames
wrdata thd_live.txt late_ns end_ns latep laten endp endn
rusage time
.endc
"""


class BenchError(Exception):
    pass


def expand(path, seen=()):
    """Deck text with every .include inlined, as sign-off assembles its runs."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    if not path.is_file():
        raise BenchError(f"{path}: no such deck")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            child = (path.parent / words[1].strip("\"'")).resolve()
            lines.extend(expand(child, seen + (path,)))
        else:
            lines.append(line)
    return lines


def drop_listed(lines):
    """Remove the subcircuits that sign-off's netlist supplies, and the deck's .end."""
    kept = []
    skipping = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1] in LISTED:
            skipping = True
        elif skipping and keyword == ".ends":
            skipping = False
        elif not skipping and keyword != ".end":
            kept.append(line)
    if skipping:
        raise BenchError("a listed subcircuit has no .ends")
    return kept


def set_options(name, lines, options):
    """Put options in place of every .options line of a deck, which must have one."""
    places = [index for index, line in enumerate(lines)
              if line.split() and line.split()[0].lower() in (".options", ".option")]
    if not places:
        raise BenchError(f"{name}: no .options line to replace with {options!r}")
    kept = [line for index, line in enumerate(lines) if index not in places[1:]]
    kept[places[0]] = options
    return kept


def end_with_rusage(name, lines):
    """Print ngspice's analysis time once at the deck's end, in place of the end of each block.

    The count runs on across control blocks and restarts only at a reset, so a block added
    after the deck's own would count the deck's analyses twice."""
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends:
        raise BenchError(f"{name}: no .endc")
    closing = set()
    for end in ends:
        before = [index for index in range(end) if lines[index].strip()]
        if before and lines[before[-1]].strip().lower() == "rusage time":
            closing.add(before[-1])
    kept = [line for index, line in enumerate(lines) if index not in closing]
    last = max(index for index, line in enumerate(kept) if line.strip().lower() == ".endc")
    return kept[:last] + ["rusage time"] + kept[last:]


def deck(name, replace=None, options=None, tail=""):
    """Runnable deck for one bench file, on sign-off's header and netlist."""
    lines = expand(ROOT / "benches" / name)
    title, body = lines[0], drop_listed(lines[1:])
    if options:
        body = set_options(name, body, options)
    body = end_with_rusage(name, body + tail.splitlines())
    text = "\n".join(body)
    for old, new in (replace or {}).items():
        if old not in text:
            raise BenchError(f"{name}: cannot find {old!r} to replace")
        text = text.replace(old, new)
    return "\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        text,
        ".end",
        "",
    ])


def analysis_seconds(log, source):
    """ngspice's analysis time of one run, from the last rusage line of its log."""
    times = ANALYSIS_TIME.findall(log)
    if not times:
        raise BenchError(f"{source}: the log gives no analysis time")
    return float(times[-1])


def simulate(folder, text):
    """Run one deck in its own folder and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    print(f"model: simulating {folder.name}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{folder.name}: ngspice ran over {RUN_LIMIT_S} s") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise BenchError(f"{folder.name}: ngspice failed, see {folder / 'run.log'}")
    print(f"model: {folder.name} done", flush=True)
    return log


def measures(log, names, source):
    values = {}
    for line in log.splitlines():
        match = MEASURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{source}: no value of {', '.join(missing)}")
    return {name: values[name] for name in names}


def read_table(path, columns):
    """Columns of a wrdata file with a header line, as lists of floats."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or any(name not in lines[0] for name in columns):
        raise BenchError(f"{path}: the header lacks one of {' '.join(columns)}")
    places = [lines[0].index(name) for name in columns]
    table = {name: [] for name in columns}
    for number, row in enumerate(lines[1:], start=2):
        try:
            for name, place in zip(columns, places):
                table[name].append(float(row[place]))
        except (IndexError, ValueError):
            raise BenchError(f"{path}, line {number}: cannot read {' '.join(row)!r}") from None
    return table


def run_transistors(work):
    """Simulate every curve that the fit needs, and the THD records, at this corner."""
    live = LIVE_CONTROL.replace("{points}", str(thd_post.POINTS))
    jobs = {name: deck(f"{name}.sp", options=RECORD_OPTIONS, tail=live) for name in RECORDS}
    jobs["transfer"] = deck("transfer.sp")
    for vicm in VICM_LEVELS:
        jobs[f"cm_{vicm:.2f}"] = deck("cm.sp", {".param vicm=0.6 ramp_check=1":
                                                f".param vicm={vicm} ramp_check=0"})
    jobs["span"] = deck("span.sp")
    jobs["settle"] = deck("settle.sp")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(simulate, work / name, text) for name, text in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def fit_all(work, logs):
    points = read_table(work / "transfer" / "transfer_points.txt",
                        ("vin", "vprev", "vearlier", "vlive", "rate", "vout"))
    curve = fit_held(points["vin"], points["vprev"], points["vearlier"], points["vlive"],
                     [1e-9 * rate for rate in points["rate"]], points["vout"])

    span = measures(logs["span"], ("os16", "os0", "os31", "os16h"), "span")
    trim = fit_trim(span["os16"], span["os0"], span["os31"], span["os16h"])

    wave = read_table(work / "settle" / "settle_wave.txt", ("time", "vd"))
    start, stop = (edge * 1e-9 for edge in SETTLE_HOLD_NS)
    hold = [(1e9 * time - SETTLE_HOLD_NS[0], value)
            for time, value in zip(wave["time"], wave["vd"]) if start <= time <= stop]
    if len(hold) < 10 or hold[-1][0] < 0.99 * (SETTLE_HOLD_NS[1] - SETTLE_HOLD_NS[0]):
        raise BenchError("settle: the record does not cover the hold phase")
    settle = fit_settle([time for time, _ in hold], [value for _, value in hold], hold[-1][1])

    # the cm bench's short run, one side's held samples taken to their steady state
    common = []
    for vicm in VICM_LEVELS:
        held, _target = cm_post.read_record(work / f"cm_{vicm:.2f}" / cm_post.RECORD)
        common.append(cm_post.steady(cm_post.sides(held)[1])[0])
    cm_gain, cm_intercept = fit_line(list(VICM_LEVELS), common)

    return {
        "GAIN": curve["gain"],
        "CUBIC_PER_V2": curve["cubic_per_v2"],
        "OFFSET_V": curve["offset_v"],
        "TRIM_STEP_V": trim["trim_step_v"],
        "HALF_STEP_V": trim["half_step_v"],
        "TAU_NS": settle["tau_ns"],
        "SLEW_V_PER_NS": settle["slew_v_per_ns"],
        "FEED_NS": curve["feed_ns"],
        "FEED_NS_PER_V2": curve["feed_ns_per_v2"],
        "MEMORY": curve["memory"],
        "MEMORY_PER_V2": curve["memory_per_v2"],
        "MEMORY_EARLIER": curve["memory_earlier"],
        "MEMORY_CUBE_PER_V2": curve["memory_cube_per_v2"],
        "OCM_V": cm_intercept + cm_gain * 0.6,
        "CM_GAIN": cm_gain,
        "VICM_REF_V": 0.6,
    }, curve


def write_parameters(path, parameters):
    lines = ["// Slice model parameters, written by benches/model.py from this corner's fit"]
    lines += [f"localparam real {name} = {value:.12e};" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


def build_model(work, parameters):
    """Compile the record bench with the fitted parameters in Icarus."""
    write_parameters(work / "model_params.svh", parameters)
    binary = work / "tb_record.vvp"
    compile_line = ["iverilog", "-g2012", "-Wall", "-I", str(work), "-o", str(binary),
                    str(ROOT / "model" / "tb_record.sv"), str(ROOT / "model" / "ph_slice_fitted.sv"),
                    str(ROOT / "model" / "ph_slice_model.sv")]
    result = subprocess.run(compile_line, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


def run_model(binary, samples, record_in, record_out, moving=False, warmup=0):
    """Run the model over a record of sampled inputs, and of live ones when moving.

    The first warmup samples of the input only set the model's memory and are not written."""
    result = subprocess.run(["vvp", "-n", str(binary), f"+samples={samples}", f"+in={record_in}",
                             f"+out={record_out}", f"+moving={int(moving)}",
                             f"+warmup={warmup}"],
                            capture_output=True, text=True, timeout=600)
    print(result.stdout, end="")
    if result.returncode != 0 or "fatal" in result.stdout.lower() + result.stderr.lower():
        raise BenchError(f"the model run failed:\n{result.stdout}{result.stderr}")


def model_inputs(folder):
    """Sampled and live inputs of one record, as a list of lines of six numbers for the model."""
    sampled = read_table(folder / "thd_inputs.txt", ("vinp", "vinn"))
    live = read_table(folder / "thd_live.txt",
                      ("late_ns", "end_ns", "latep", "laten", "endp", "endn"))
    for table, name in ((sampled, "thd_inputs.txt"), (live, "thd_live.txt")):
        count = len(next(iter(table.values())))
        if count != thd_post.POINTS:
            raise BenchError(f"{folder.name}: {name} holds {count} samples, "
                             f"expected {thd_post.POINTS}")

    # A time grid that misses the live instants would shift them, so check where they fell
    for column, wanted in zip(("late_ns", "end_ns"), LIVE_NS):
        worst = max(abs(value - wanted) for value in live[column])
        if worst > 0.01:
            raise BenchError(f"{folder.name}: a live input was read {worst:.3f} ns off "
                             f"{wanted:.0f} ns into its period")
    return [f"{p:.12e} {n:.12e} {lp:.12e} {ln:.12e} {ep:.12e} {en:.12e}\n"
            for p, n, lp, ln, ep, en in zip(sampled["vinp"], sampled["vinn"], live["latep"],
                                            live["laten"], live["endp"], live["endn"])]


def compare(work, name, binary):
    """THD of one transistor record and of the model run on its sampled and live inputs."""
    transistor = thd_post.analyse(thd_post.read_record(work / name / thd_post.RECORD)["vout_end"])
    # Lead with the record's last two samples, which come just before its first in a coherent
    # tone, so that the first samples' steps are the tone's own
    lines = model_inputs(work / name)
    record_in = work / f"{name}_record_in.txt"
    record_in.write_text("".join(lines[-MEMORY_DEPTH:] + lines))
    record_out = work / f"{name}_model_samples.txt"
    run_model(binary, thd_post.POINTS, record_in, record_out, moving=True,
              warmup=MEMORY_DEPTH)
    return transistor, thd_post.analyse(thd_post.read_record(record_out)["vout_end"])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.environ.get("SIGNOFF_HEADER") or not os.environ.get("SIGNOFF_NETLIST"):
        print("model: run through signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER and "
              "SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"model: {tool} is not on PATH", file=sys.stderr)
            return 2
    work = Path(folder)
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    try:
        logs = run_transistors(work)
        cpu_s = sum(analysis_seconds(log, name) for name, log in logs.items())
        parameters, curve = fit_all(work, logs)
        print(f"model: fitted at {corner}")
        for name, value in parameters.items():
            print(f"model:   {name} = {value:.6g}")

        # Compare with the transistors on the same 64-point records
        binary = build_model(work, parameters)
        results = {name: compare(work, name, binary) for name in RECORDS}
    except (BenchError, FitError, thd_post.RecordError, cm_post.RecordError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    deltas = {name: abs(model["thd"] - transistor["thd"])
              for name, (transistor, model) in results.items()}
    if not all(math.isfinite(delta) for delta in deltas.values()):
        print("model: a THD difference is not finite", file=sys.stderr)
        return 1
    print(f"gain = {parameters['GAIN']:.6f}")
    print(f"cubic_per_v2 = {parameters['CUBIC_PER_V2']:.4e}")
    print(f"quadratic_per_v = {curve['quadratic_per_v']:.4e}")
    print(f"fit_residual_uv = {1e6 * curve['residual_v']:.3f}")
    print(f"feed_ns = {parameters['FEED_NS']:.4f}")
    print(f"feed_ns_per_v2 = {parameters['FEED_NS_PER_V2']:.4f}")
    print(f"memory = {parameters['MEMORY']:.5f}")
    print(f"memory_per_v2 = {parameters['MEMORY_PER_V2']:.5f}")
    print(f"memory_earlier = {parameters['MEMORY_EARLIER']:.5f}")
    print(f"memory_cube_per_v2 = {parameters['MEMORY_CUBE_PER_V2']:.4e}")
    print(f"trim_step_mv = {1e3 * parameters['TRIM_STEP_V']:.4f}")
    print(f"half_step_mv = {1e3 * parameters['HALF_STEP_V']:.4f}")
    print(f"tau_ns = {parameters['TAU_NS']:.3f}")
    print(f"slew_v_us = {1e3 * parameters['SLEW_V_PER_NS']:.3f}")
    print(f"cm_gain = {parameters['CM_GAIN']:.5f}")
    for name, (transistor, model) in results.items():
        suffix = "" if name == "thd" else "_held"
        for source, result in (("transistor", transistor), ("model", model)):
            for figure in ("thd", "hd2", "hd3"):
                print(f"{figure}{suffix}_{source}_dbc = {result[figure]:.3f}")
        if suffix:
            print(f"thd{suffix}_delta_db = {deltas[name]:.3f}")
    print(f"cpu_s = {cpu_s:.0f}")
    print(f"thd_delta_db = {deltas['thd']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
