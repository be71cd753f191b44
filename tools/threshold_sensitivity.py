"""Threshold-sensitivity sums on the amp bench"""

import math
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# threshold mismatch constants of the kit (sw_mm_vth0), mV um
MISMATCH_MV_UM = {"nfet_01v8": 3.356, "nfet_01v8_lvt": 5.456, "pfet_01v8": 5.856, "pfet_01v8_lvt": 10.89}
STEP_MV = 1.0
REPEAT_MV = 0.05


class SensitivityError(Exception):
    pass


def threshold_sigma_mv(kind, width, length):
    """Sigma of delvto as the kit draws it, for w and l in um."""
    if kind not in MISMATCH_MV_UM:
        raise SensitivityError(f"no mismatch constant for {kind}")
    if not (width > 0 and length > 0):
        raise SensitivityError(f"{kind} with w={width} and l={length} has no area")
    sigma = MISMATCH_MV_UM[kind] / math.sqrt(width * length)

    # Only the standard NMOS scales its drawn mismatch by the model's geometry terms.
    if kind == "nfet_01v8":
        sigma *= (0.064 / length + 0.992) * (0.245 / width + 0.965) * (0.056 / (width * length) + 0.999)
    return sigma


def devices(cells_text, cells):
    """(cell, instance, model, sigma of Vt in mV) of every MOS of the named cells."""
    found, cell = [], None
    for line in cells_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1] if words[1] in cells else None
            continue
        if words[0].lower() == ".ends":
            cell = None
            continue
        if cell is None or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
        kind = model.removeprefix("sky130_fd_pr__")
        if kind not in MISMATCH_MV_UM:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            width, length = float(params["w"]), float(params["l"])
        except (KeyError, ValueError):
            raise SensitivityError(f"{words[0]} in {cell} has no readable w and l") from None
        found.append((cell, words[0].lower(), kind, threshold_sigma_mv(kind, width, length)))
    if not found:
        raise SensitivityError(f"no MOS device of {', '.join(cells)} in the netlist")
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


def read_figure(text, name):
    """The one value printed as 'name = number', which must be finite."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise SensitivityError(f"{name} was printed {len(found)} times, not once")
    try:
        value = float(found[-1])
    except ValueError:
        raise SensitivityError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise SensitivityError(f"{name} = {found[-1]} is not a number")
    return value


def element_nodes(words):
    """Nodes of one top-level element, with instance.node names standing for their instance."""
    kind = words[0][0].lower()
    if kind == "x":
        nodes = [word for word in words[1:] if "=" not in word][:-1] + [words[0]]
    elif kind in "eg":
        nodes = words[1:5]
    elif kind == "b":
        nodes = words[1:3] + re.findall(r"v\(([^),]+)", " ".join(words[3:]), re.I)
    else:
        nodes = words[1:3]
    return [node.lower().split(".")[0] if "." in node else node.lower() for node in nodes]


def isolate(head, instances):
    """The deck head with only the top-level elements that connect to the given instances.

    Dot commands, comments and subcircuit definitions stay. Ground joins nothing.
    """
    lines = []
    for line in head.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # group the top-level elements by the nets they share
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    depth, elements = 0, []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] in "*.;":
            keyword = words[0].lower() if words else ""
            depth += (keyword == ".subckt") - (keyword == ".ends")
            continue
        if depth:
            continue
        nodes = [node for node in element_nodes(words) if node not in ("0", "gnd")]
        elements.append((index, nodes))
        for node in nodes[1:]:
            parent[root(node)] = root(nodes[0])
    wanted = {root(name.lower()) for name in instances if name.lower() in parent}
    if len(wanted) != 1 or any(name.lower() not in parent for name in instances):
        raise SensitivityError(f"{', '.join(instances)} are not one circuit of the deck")
    dropped = {index for index, nodes in elements if not nodes or root(nodes[0]) not in wanted}
    kept = []
    for index, line in enumerate(lines):
        if index in dropped:
            continue

        # ngspice stops on a nodeset whose node is gone once its value came from a parameter
        if line.lower().startswith(".nodeset"):
            guesses = re.findall(r"v\(([^)]+)\)\s*=\s*(\{[^}]*\}|[^\s{]+)", line, re.I)
            guesses = [f"v({node})={value}" for node, value in guesses
                       if node.lower().split(".")[0] in parent and root(node.lower().split(".")[0]) in wanted]
            if not guesses:
                continue
            line = ".nodeset " + " ".join(guesses)
        kept.append(line)
    return "\n".join(kept) + "\n"


def control(places, device_list, probe, setup=(), after=()):
    """ngspice control section: one operating point, then one for each threshold moved alone.

    probe is the node expression in volts whose change is printed in mV per mV.
    """
    # A vector made by let belongs to the plot of its analysis, so values kept across
    # analyses are variables. Each threshold returns to its own value, which is the
    # corner's shift and not zero away from tt.
    # Use dynamic gmin stepping. Spice3 stepping failed for some moved thresholds at ss_hot,
    # and the transient op that took over left every later point about 0.01 mV off.
    lines = [".control", "set num_threads=1", "option gminsteps=1", *setup, "op", f"let start = 1000*({probe})",
             'set base = "$&start"', "echo base = $base"]
    for cell, instance, kind, _sigma in device_list:
        probe_name = f"@m.{places[cell]}.{instance}.msky130_fd_pr__{kind}[delvto]"
        lines += [f"let nominal = {probe_name}", 'set nominal = "$&nominal"',
                  f"let moved = $nominal + {STEP_MV / 1000}", f"alter {probe_name} = $&moved", "op",
                  f"let slope = (1000*({probe}) - $base)/{STEP_MV}",
                  f"echo sens {cell}.{instance} = $&slope", f"alter {probe_name} = $nominal"]
    lines += ["op", f"let again = 1000*({probe}) - $base", "echo repeat = $&again", *after, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slopes(text, device_list, corner):
    """Rows of (name, mV per mV, sigma) from the run's printout, once its points are checked."""
    if "Transient op started" in text:
        raise SensitivityError(f"an operating point at {corner} fell back to a transient one, "
                               f"whose settling error is as large as a small slope")

    # An operating point that lands elsewhere after the steps makes every slope meaningless.
    moved = read_figure(text, "repeat")
    if abs(moved) > REPEAT_MV:
        raise SensitivityError(f"the operating point at {corner} moved {moved:.2f} mV with every "
                               f"threshold back in place, so it is not unique there and the slopes are not used")
    return [(f"{cell}.{instance}", read_figure(text, f"sens {cell}.{instance}"), sigma)
            for cell, instance, _kind, sigma in device_list]


def bench_run(tool, root, work, bench, corner):
    """Run one bench on the schematics through signoff; return its run folder."""
    print(f"{tool}: {bench} bench at {corner}", flush=True)
    result = subprocess.run(["signoff", "sim", "signoff/pausehold.toml", bench, "--corner", corner,
                             "--samples", "0", "--schematic", "-j", "1", "--out", str(work)],
                            cwd=root, capture_output=True, text=True)
    folder = work / "spec" / bench / corner
    if result.returncode != 0 or not (folder / "run.log").is_file():
        raise SensitivityError(f"the {bench} bench did not run at {corner}: "
                               f"{result.stdout[-400:]}{result.stderr[-400:]}")
    return folder


def step_thresholds(tool, folder, places, probe, setup=(), after=()):
    """Move every threshold of the places' cells in the bench's own circuit; return the devices and the log."""
    deck = (folder / "run.sp").read_text()
    device_list = devices((folder / "cells.spice").read_text(), places)
    # Solve only the rig of the moved devices, because the other rigs took four times the
    # iterations at ss_hot.
    head = isolate(deck[:deck.lower().index(".control")], [place.split(".")[0] for place in places.values()])
    (folder / "sensitivity.sp").write_text(head + control(places, device_list, probe, setup, after))
    shutil.copy(folder.parents[2] / "spice" / ".spiceinit", folder)
    print(f"{tool}: moving the threshold of {len(device_list)} devices by {STEP_MV} mV", flush=True)
    result = subprocess.run(["ngspice", "-b", "sensitivity.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "sensitivity.log").write_text(log)
    if result.returncode != 0:
        raise SensitivityError(f"ngspice failed; see {folder / 'sensitivity.log'}")
    return device_list, log


def share_table(shares, top):
    """Markdown rows of the devices that carry the spread, worst first."""
    lines = ["| device | mV per mV | sigma Vt, mV | part, mV | share of variance |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {slope:+.3f} | {sigma:.2f} | {part:.2f} | {100 * share:.1f} % |"
              for name, slope, sigma, part, share in shares[:top]]
    return "\n".join(lines)
