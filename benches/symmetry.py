#!/usr/bin/env python3
"""Matching of the drawn amplifier"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CELL = "ph_amp"
GROUND = "vss"

# Paired nets, p side first
# The reset plates are nets of ph_amp itself, so the extracted netlist names them rp and rn.
PAIRS = (
    ("outp", "outn"),
    ("xota_xp", "xota_xn"),
    ("fp", "fn"),
    ("xota_lp", "xota_ln"),
    ("xota_zp", "xota_zn"),
    ("rp", "rn"),
    ("inp", "inn"),
)

# Twins of the trim DAC's steering gates: b drives the fp-side switch and c the fn-side one,
# so a coupling from fp to b mirrors one from fn to c. Their totals differ by design, since b
# also drives the inverter that makes c, so they are not compared as pairs.
TWINS = tuple((f"xdac_b{bit}", f"xdac_c{bit}") for bit in ("0", "1", "2", "3", "4", "h"))

# Clock lines and the nets they must stay off
# The CMFB's own clock nets are the nodes of its clock inverters, window delay and NAND gate in
# circuits/ph_cmfb.sp.
CLOCKS = ("p1", "p2", "xcmfb_p1b", "xcmfb_p1c", "xcmfb_dm", "xcmfb_dl", "xcmfb_dlb", "xcmfb_dlc",
          "xcmfb_late", "xcmfb_na1", "xcmfb_p1d", "xcmfb_ref")
QUIET_NODES = ("fp", "fn", "inp", "inn")

REQUIRED = tuple(net for pair in PAIRS for net in pair) + ("p1",)

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?(f)?", re.IGNORECASE)
FEMTO = 1e-15


class NetlistError(Exception):
    pass


@dataclass
class Netlist:
    nets: set
    capacitors: dict
    count: int


@dataclass
class Comparison:
    """One figure of a pair: its totals, or one coupling against its mirror."""
    pair: tuple
    p_value: float
    n_value: float
    p_other: str = None
    n_other: str = None

    @property
    def difference(self):
        return abs(self.p_value - self.n_value)

    def describe(self):
        p, n = self.pair
        if self.p_other is None:
            return (f"worst pair {p} and {n}, total capacitance {self.p_value / FEMTO:.4f} fF on {p} "
                    f"against {self.n_value / FEMTO:.4f} fF on {n}")
        return (f"worst pair {p} and {n}, coupling {p} to {self.p_other} {self.p_value / FEMTO:.4f} fF "
                f"against {n} to {self.n_other} {self.n_value / FEMTO:.4f} fF")


@dataclass
class Coupling:
    clock: str
    node: str
    value: float

    def describe(self):
        if self.clock is None:
            return "no clock line couples to a folding or summing node"
        return f"worst clock coupling {self.clock} to {self.node}, {self.value / FEMTO:.4f} fF"


def parse_value(word):
    """Farads from a SPICE number with an optional scale and unit (2.2f, 2.2fF, 2.20527e-15)."""
    match = VALUE.fullmatch(word)
    if not match:
        raise ValueError(f"{word!r} is not a capacitance")
    value = float(match[1])
    if match[2]:
        value *= SCALES[match[2].lower()]
    if value < 0:
        raise ValueError(f"{word!r} is negative")
    return value


def logical_lines(text):
    """(line number, fields) of each line, with + continuations joined and comments left out."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1][1].extend(stripped[1:].split())
            continue
        lines.append((number, stripped.split()))
    return lines


def element_nets(fields):
    kind = fields[0][0].lower()
    positional = [word for word in fields[1:] if "=" not in word]
    if kind in "xm":
        return positional[:-1]
    return positional[:2]


def read_netlist(path, cell=CELL):
    """Nets and capacitors of one subcircuit of a flat netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot be read ({error})") from None

    # Find the cell's own lines
    bodies, body, start = [], None, None
    for number, fields in logical_lines(text):
        directive = fields[0].lower()
        if directive == ".subckt":
            if body is not None:
                raise NetlistError(f"{path}, line {number}: a .subckt inside {cell}, which must be flat")
            if len(fields) > 1 and fields[1].lower() == cell:
                body, start = [], number
        elif directive == ".ends" and body is not None:
            bodies.append(body)
            body = None
        elif body is not None:
            body.append((number, fields))
    if body is not None:
        raise NetlistError(f"{path}: the subcircuit {cell} of line {start} has no .ends")
    if not bodies:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    if len(bodies) > 1:
        raise NetlistError(f"{path}: {len(bodies)} subcircuits named {cell}")

    # Collect nets and sum capacitors between each two nets
    nets, capacitors, count = set(), {}, 0
    for number, fields in bodies[0]:
        if fields[0].startswith("."):
            continue
        ends = [GROUND if net == "0" else net.lower() for net in element_nets(fields)]
        nets.update(ends)
        if fields[0][0].lower() != "c":
            continue
        if len(fields) != 4:
            raise NetlistError(f"{path}, line {number}: {' '.join(fields)!r} is not a capacitor "
                               "of the form Cname node node value")
        try:
            value = parse_value(fields[3])
        except ValueError as error:
            raise NetlistError(f"{path}, line {number}: {error}") from None
        count += 1
        if ends[0] != ends[1]:
            key = tuple(sorted(ends))
            capacitors[key] = capacitors.get(key, 0.0) + value
    return Netlist(nets, capacitors, count)


def read_capacitors(path, cell=CELL):
    """{(net, net): farads}, the nets of each key in sorted order."""
    return read_netlist(path, cell).capacitors


def coupling(capacitors, first, second):
    return capacitors.get(tuple(sorted((first, second))), 0.0)


def totals(capacitors):
    result = {}
    for ends, value in capacitors.items():
        for net in ends:
            result[net] = result.get(net, 0.0) + value
    return result


def missing_nets(nets, names=REQUIRED):
    return [name for name in names if name not in nets]


def pair_comparisons(capacitors, pairs=PAIRS, twins=TWINS):
    """Every figure of every pair, in a fixed order: totals first, then couplings by net."""
    mirror = {}
    for p, n in tuple(pairs) + tuple(twins):
        mirror[p], mirror[n] = n, p
    neighbours = {}
    for first, second in capacitors:
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    total = totals(capacitors)

    comparisons = []
    for p, n in pairs:
        comparisons.append(Comparison((p, n), total.get(p, 0.0), total.get(n, 0.0)))
        others = neighbours.get(p, set()) | {mirror.get(net, net) for net in neighbours.get(n, set())}
        for other in sorted(others - {p, n}):
            mirrored = mirror.get(other, other)
            comparisons.append(Comparison((p, n), coupling(capacitors, p, other), coupling(capacitors, n, mirrored),
                                          other, mirrored))
    return comparisons


def pair_difference(capacitors, pairs=PAIRS, twins=TWINS):
    """The comparison with the largest difference; the first of equals."""
    return max(pair_comparisons(capacitors, pairs, twins), key=lambda comparison: comparison.difference)


def clock_coupling(capacitors, clocks=CLOCKS, nodes=QUIET_NODES):
    worst = Coupling(None, None, 0.0)
    for clock in clocks:
        for node in nodes:
            value = coupling(capacitors, clock, node)
            if value > worst.value:
                worst = Coupling(clock, node, value)
    return worst


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("symmetry: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2

    # Read the extracted cell
    print(f"symmetry: reading {CELL} from {path}")
    try:
        netlist = read_netlist(path)
    except NetlistError as error:
        print(f"symmetry: {error}", file=sys.stderr)
        return 1
    capacitors = netlist.capacitors
    print(f"symmetry: read {netlist.count} capacitors between {len(capacitors)} pairs of nets, "
          f"{sum(capacitors.values()) / FEMTO:.1f} fF in all, on {len(netlist.nets)} nets")

    # Check the named nets
    missing = missing_nets(netlist.nets)
    if missing:
        # Name the likely cause ahead of the error, because signoff quotes the last line only
        if any(net.startswith("net_") for net in netlist.nets):
            print("symmetry: inner nets that LVS cannot match to the schematic keep generated names (net_...), "
                  "so check that the layout matches the schematic", file=sys.stderr)
        print(f"symmetry: {CELL} has no net {', '.join(missing)}", file=sys.stderr)
        return 1
    absent = missing_nets(netlist.nets, CLOCKS)
    if absent:
        print(f"symmetry: clock nets not in the netlist, left out: {', '.join(absent)}")

    # Report the worst figures
    worst = pair_difference(capacitors)
    print(worst.describe())
    print(f"pair_diff_ff = {worst.difference / FEMTO:.4f}")
    clock = clock_coupling(capacitors)
    print(clock.describe())
    print(f"clock_coupling_ff = {clock.value / FEMTO:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
