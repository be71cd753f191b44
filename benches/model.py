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

import thd_post  # noqa: E402
from fit import FitError, fit_line, fit_settle, fit_transfer, fit_trim  # noqa: E402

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

# The curve has fifth-order content near full scale, so the cubic is fitted over the
# THD record's own swing (0.3 V differential peak) and the full-scale fit is printed apart.
RECORD_PEAK_V = 0.3
RUN_LIMIT_S = 1800
WORKERS = 4

MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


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


def deck(name, replace=None):
    """Runnable deck for one bench file, on sign-off's header and netlist."""
    lines = expand(ROOT / "benches" / name)
    title, body = lines[0], drop_listed(lines[1:])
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
    """Simulate every curve that the fit needs, and the THD record, at this corner."""
    jobs = {
        "transfer": deck("transfer.sp"),
        "span": deck("span.sp"),
        "settle": deck("settle.sp"),
        "thd": deck("thd.sp"),
        "thd_held": deck("thd_held.sp"),
    }
    for vicm in VICM_LEVELS:
        jobs[f"cm_{vicm:.2f}"] = deck("cm.sp", {".param vicm=0.6 ramp_check=1":
                                                f".param vicm={vicm} ramp_check=0"})
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(simulate, work / name, text) for name, text in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def fit_all(work, logs):
    transfer = read_table(work / "transfer" / "transfer_points.txt", ("vin", "vout"))
    inner = [(level, held) for level, held in zip(transfer["vin"], transfer["vout"])
             if abs(level) <= 1.02 * RECORD_PEAK_V]
    curve = fit_transfer([level for level, _ in inner], [held for _, held in inner])
    curve["fullscale"] = fit_transfer(transfer["vin"], transfer["vout"])

    span = measures(logs["span"], ("os16", "os0", "os31", "os16h"), "span")
    trim = fit_trim(span["os16"], span["os0"], span["os31"], span["os16h"])

    wave = read_table(work / "settle" / "settle_wave.txt", ("time", "vd"))
    start, stop = (edge * 1e-9 for edge in SETTLE_HOLD_NS)
    hold = [(1e9 * time - SETTLE_HOLD_NS[0], value)
            for time, value in zip(wave["time"], wave["vd"]) if start <= time <= stop]
    if len(hold) < 10 or hold[-1][0] < 0.99 * (SETTLE_HOLD_NS[1] - SETTLE_HOLD_NS[0]):
        raise BenchError("settle: the record does not cover the hold phase")
    settle = fit_settle([time for time, _ in hold], [value for _, value in hold], hold[-1][1])

    common = [measures(logs[f"cm_{vicm:.2f}"], ("cm_end_b",), f"cm at {vicm} V")["cm_end_b"]
              for vicm in VICM_LEVELS]
    cm_gain, cm_intercept = fit_line(list(VICM_LEVELS), common)

    return {
        "GAIN": curve["gain"],
        "CUBIC_PER_V2": curve["cubic_per_v2"],
        "OFFSET_V": curve["offset_v"],
        "TRIM_STEP_V": trim["trim_step_v"],
        "HALF_STEP_V": trim["half_step_v"],
        "TAU_NS": settle["tau_ns"],
        "SLEW_V_PER_NS": settle["slew_v_per_ns"],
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


def run_model(binary, samples, record_in, record_out):
    """Run the model over a record of sampled inputs."""
    result = subprocess.run(["vvp", "-n", str(binary), f"+samples={samples}", f"+in={record_in}",
                             f"+out={record_out}"], capture_output=True, text=True, timeout=600)
    print(result.stdout, end="")
    if result.returncode != 0 or "fatal" in result.stdout.lower() + result.stderr.lower():
        raise BenchError(f"the model run failed:\n{result.stdout}{result.stderr}")


def compare(work, name, binary):
    """THD of one transistor record and of the model run on its sampled inputs."""
    transistor = thd_post.analyse(thd_post.read_record(work / name / thd_post.RECORD)["vout_end"])
    inputs = read_table(work / name / "thd_inputs.txt", ("vinp", "vinn"))
    if len(inputs["vinp"]) != thd_post.POINTS:
        raise BenchError(f"{name}: thd_inputs.txt holds {len(inputs['vinp'])} samples, "
                         f"expected {thd_post.POINTS}")
    record_in = work / f"{name}_record_in.txt"
    record_in.write_text("".join(f"{p:.12e} {n:.12e}\n"
                                 for p, n in zip(inputs["vinp"], inputs["vinn"])))
    record_out = work / f"{name}_model_samples.txt"
    run_model(binary, thd_post.POINTS, record_in, record_out)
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
        parameters, curve = fit_all(work, logs)
        print(f"model: fitted at {corner}")
        for name, value in parameters.items():
            print(f"model:   {name} = {value:.6g}")

        # Compare with the transistors on the same 64-point records
        binary = build_model(work, parameters)
        transistor, model = compare(work, "thd", binary)
        held_transistor, held_model = compare(work, "thd_held", binary)
    except (BenchError, FitError, thd_post.RecordError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    delta = abs(model["thd"] - transistor["thd"])
    held_delta = abs(held_model["thd"] - held_transistor["thd"])
    if not (math.isfinite(delta) and math.isfinite(held_delta)):
        print("model: the THD difference is not finite", file=sys.stderr)
        return 1
    print(f"gain = {parameters['GAIN']:.6f}")
    print(f"cubic_per_v2 = {parameters['CUBIC_PER_V2']:.4e}")
    print(f"cubic_fullscale_per_v2 = {curve['fullscale']['cubic_per_v2']:.4e}")
    print(f"quadratic_per_v = {curve['quadratic_per_v']:.4e}")
    print(f"fit_residual_uv = {1e6 * curve['residual_v']:.3f}")
    print(f"trim_step_mv = {1e3 * parameters['TRIM_STEP_V']:.4f}")
    print(f"half_step_mv = {1e3 * parameters['HALF_STEP_V']:.4f}")
    print(f"tau_ns = {parameters['TAU_NS']:.3f}")
    print(f"slew_v_us = {1e3 * parameters['SLEW_V_PER_NS']:.3f}")
    print(f"cm_gain = {parameters['CM_GAIN']:.5f}")
    print(f"thd_transistor_dbc = {transistor['thd']:.3f}")
    print(f"hd3_transistor_dbc = {transistor['hd3']:.3f}")
    print(f"thd_model_dbc = {model['thd']:.3f}")
    print(f"hd3_model_dbc = {model['hd3']:.3f}")
    print(f"thd_held_transistor_dbc = {held_transistor['thd']:.3f}")
    print(f"thd_held_model_dbc = {held_model['thd']:.3f}")
    print(f"thd_held_delta_db = {held_delta:.3f}")
    print(f"thd_delta_db = {delta:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
