"""Symmetry bench"""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "symmetry.py"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("symmetry", SCRIPT)
symmetry = importlib.util.module_from_spec(spec)
spec.loader.exec_module(symmetry)

FF = 1e-15

# Every named net on a device, and a small capacitor on fp alone
BASE = """* symmetric ph_amp
.subckt ph_amp vdd vss inp inn outp outn p1 p2
X0 fp inp vtail vtail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X1 fn inn vtail vtail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X2 xota_xp vbnc fp vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
X3 xota_xn vbnc fn vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
X4 xota_xp vbpc xota_lp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X5 xota_xn vbpc xota_ln vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X6 xota_zp outp vss sky130_fd_pr__res_high_po_0p35 l=3.7
X7 xota_zn outn vss sky130_fd_pr__res_high_po_0p35 l=3.7
X8 rp p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X9 rn p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Cw0 fp vss 0.3f
{lines}
.ends ph_amp
"""


def write_netlist(folder, *lines):
    path = folder / "ph_amp.spice"
    path.write_text(BASE.format(lines="\n".join(f"Cx{index} {line}" for index, line in enumerate(lines))))
    return path


def run_script(path):
    environment = dict(os.environ, SIGNOFF_NETLIST=str(path))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# read values and nets

@pytest.mark.parametrize("word, farads", [
    ("2.20527e-15", 2.20527e-15),
    ("2.2f", 2.2e-15),
    ("2.2fF", 2.2e-15),
    ("0.5F", 0.5e-15),
    ("1e-3p", 1e-15),
    (".5p", 0.5e-12),
    ("3", 3.0),
    ("1meg", 1e6),
])
def test_values(word, farads):
    assert symmetry.parse_value(word) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("word", ["2.2x", "oops", "1e", "2,2f", "--1f", "nan", "inf", "-1f", "f", "2.2fFF"])
def test_bad_values(word):
    with pytest.raises(ValueError):
        symmetry.parse_value(word)


def test_known_capacitors():
    capacitors = symmetry.read_capacitors(CASES / "symmetry_known.sp")
    assert len(capacitors) == 22
    assert capacitors[("fn", "vss")] == pytest.approx(10 * FF)
    assert capacitors[("outn", "vss")] == pytest.approx(4.7 * FF)
    assert capacitors[("rp", "xota_xn")] == pytest.approx(1.2 * FF)
    assert capacitors[("inn", "xcmfb_p1c")] == pytest.approx(0.3 * FF)
    assert capacitors[("vdd", "xota_ln")] == pytest.approx(1 * FF)
    assert sum(capacitors.values()) == pytest.approx(54.8 * FF)


def test_continued_lines_and_other_cells():
    netlist = symmetry.read_netlist(CASES / "symmetry_known.sp")
    assert netlist.count == 22
    assert {"xota_lp", "xota_ln", "vbpc", "vtail", "xota_zp"} <= netlist.nets
    assert "sky130_fd_pr__pfet_01v8_lvt" not in netlist.nets
    assert "p2" not in netlist.nets
    assert symmetry.totals(netlist.capacitors)["fp"] == pytest.approx(14.75 * FF)


def test_parallel_capacitors_add(tmp_path):
    capacitors = symmetry.read_capacitors(write_netlist(tmp_path, "outp vss 1f", "vss outp 0.5f", "outp 0 0.25f"))
    assert capacitors[("outp", "vss")] == pytest.approx(1.75 * FF)


# check known answers

def test_known_pair_figure():
    worst = symmetry.pair_difference(symmetry.read_capacitors(CASES / "symmetry_known.sp"))
    assert worst.difference == pytest.approx(1.0 * FF)
    assert worst.pair == ("xota_xp", "xota_xn")
    assert (worst.p_other, worst.n_other) == ("rn", "rp")
    assert worst.p_value == pytest.approx(0.2 * FF)
    assert worst.n_value == pytest.approx(1.2 * FF)


def test_known_figures_of_each_pair():
    comparisons = symmetry.pair_comparisons(symmetry.read_capacitors(CASES / "symmetry_known.sp"))
    worst = {}
    for comparison in comparisons:
        worst[comparison.pair] = max(worst.get(comparison.pair, 0.0), comparison.difference)
    expected = {("outp", "outn"): 0, ("xota_xp", "xota_xn"): 1.0, ("fp", "fn"): 0.2, ("xota_lp", "xota_ln"): 0,
                ("xota_zp", "xota_zn"): 0, ("rp", "rn"): 1.0, ("inp", "inn"): 0.3}
    assert worst == pytest.approx({pair: value * FF for pair, value in expected.items()}, abs=1e-21)


def test_coupling_inside_a_pair_is_skipped():
    comparisons = symmetry.pair_comparisons(symmetry.read_capacitors(CASES / "symmetry_known.sp"))
    fold = [comparison for comparison in comparisons if comparison.pair == ("fp", "fn")]
    assert [comparison.p_other for comparison in fold] == [None, "inp", "p1", "vss"]
    assert [comparison.n_other for comparison in fold] == [None, "inn", "p1", "vss"]


def test_steering_gates_are_mirrored_as_twins(tmp_path):
    # fp to b4 against fn to c4 is a mirrored pair of couplings; fp to b4 against fn to b4 is not
    lines = ("fp xdac_b4 0.3f", "fn xdac_c4 0.3f", "fp vss 1f", "fn vss 1.3f", "xdac_b4 vss 0.6f")
    worst = symmetry.pair_difference(symmetry.read_capacitors(write_netlist(tmp_path, *lines)))
    assert worst.difference == pytest.approx(0.0, abs=1e-21)
    skewed = ("fp xdac_b4 0.3f", "fn xdac_c4 0.1f", "fp vss 1f", "fn vss 1.4f")
    worst = symmetry.pair_difference(symmetry.read_capacitors(write_netlist(tmp_path, *skewed)))
    assert (worst.p_other, worst.n_other) == ("xdac_b4", "xdac_c4")
    assert worst.difference == pytest.approx(0.2 * FF)


def test_twins_are_not_compared_as_pairs(tmp_path):
    lines = ("xdac_b0 vss 2f", "xdac_c0 vss 1f")
    comparisons = symmetry.pair_comparisons(symmetry.read_capacitors(write_netlist(tmp_path, *lines)))
    assert all(comparison.pair != ("xdac_b0", "xdac_c0") for comparison in comparisons)


def test_known_clock_figure():
    worst = symmetry.clock_coupling(symmetry.read_capacitors(CASES / "symmetry_known.sp"))
    assert (worst.clock, worst.node) == ("p1", "fn")
    assert worst.value == pytest.approx(0.45 * FF)


def test_no_clock_coupling(tmp_path):
    worst = symmetry.clock_coupling(symmetry.read_capacitors(write_netlist(tmp_path, "p1 vss 5f", "xcmfb_ref outp 1f")))
    assert worst.value == 0
    assert "no clock line" in worst.describe()


@pytest.mark.parametrize("lines, pair, others, figure, sign", [
    (["outp vss 0.5f", "outp vdd 0.5f"], ("outp", "outn"), (None, None), 1.0, 1),
    (["xota_ln vss 0.5f", "xota_ln vdd 0.5f"], ("xota_lp", "xota_ln"), (None, None), 1.0, -1),
    (["inp vdd 0.8f", "inn vss 0.8f"], ("inp", "inn"), ("vdd", "vdd"), 0.8, 1),
    (["xota_zn vdd 0.8f", "xota_zp vss 0.8f"], ("xota_zp", "xota_zn"), ("vdd", "vdd"), 0.8, -1),
    (["fp inn 0.9f", "inp vss 0.9f", "fn vdd 0.9f"], ("fp", "fn"), ("inn", "inp"), 0.9, 1),
    (["xota_xn rp 1.4f", "xota_xp rn 0.5f", "xota_xp vss 0.9f"], ("xota_xp", "xota_xn"), ("rn", "rp"), 0.9, -1),
])
def test_worst_pair_either_side(tmp_path, lines, pair, others, figure, sign):
    worst = symmetry.pair_difference(symmetry.read_capacitors(write_netlist(tmp_path, *lines)))
    assert worst.pair == pair
    assert (worst.p_other, worst.n_other) == others
    assert worst.difference == pytest.approx(figure * FF)
    assert (worst.p_value - worst.n_value) * sign > 0


@pytest.mark.parametrize("lines, clock, node", [
    (["p1 fp 0.2f", "p1 fn 0.3f"], "p1", "fn"),
    (["p1 fp 0.3f", "p1 fn 0.2f"], "p1", "fp"),
    (["p1 inn 0.2f", "xcmfb_late inp 0.4f", "xcmfb_na1 outp 3f"], "xcmfb_late", "inp"),
    (["xcmfb_p1d fn 0.1f", "p2 inn 0.15f"], "p2", "inn"),
])
def test_worst_clock_line(tmp_path, lines, clock, node):
    worst = symmetry.clock_coupling(symmetry.read_capacitors(write_netlist(tmp_path, *lines)))
    assert (worst.clock, worst.node) == (clock, node)


def test_clock_nets_follow_the_schematic():
    text = (ROOT / "circuits" / "ph_cmfb.sp").read_text()
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    supplies = {"vdd", "vss"}
    driven = {"p1", "p2"}
    while True:
        # a MOS drain whose gate is driven and source driven or a supply, or the far end of a
        # resistor from a driven net
        found = {fields[1] for fields in devices if "res" not in fields[4]
                 and fields[2] in driven and fields[3] in driven | supplies}
        found |= {fields[2] for fields in devices if "res" in fields[4] and fields[1] in driven}
        found -= supplies
        if found <= driven:
            break
        driven |= found
    listed = {net.removeprefix("xcmfb_") for net in symmetry.CLOCKS if net.startswith("xcmfb_")}
    assert listed == driven - {"p1", "p2"}


def test_pair_nets_follow_the_schematic():
    def nets(name):
        lines = (ROOT / "circuits" / f"{name}.sp").read_text().lower().splitlines()
        ports = next(line.split()[2:] for line in lines if line.startswith(".subckt"))
        inner = {word for line in lines if line.startswith("x") for word in line.split()[1:-1] if "=" not in word}
        return set(ports), inner

    amp_ports, amp_inner = nets("ph_amp")
    ota_ports, ota_inner = nets("ph_ota")
    named = amp_ports | amp_inner | {"xota_" + net for net in ota_inner - ota_ports}
    assert set(symmetry.REQUIRED) <= named
    assert {"xota_rp", "xota_fp", "xota_inp"}.isdisjoint(named)


# run the bench

def test_script_prints_figures():
    done = run_script(CASES / "symmetry_known.sp")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"pair_diff_ff", "clock_coupling_ff"}
    assert found["pair_diff_ff"] == pytest.approx(1.0, abs=1e-4)
    assert found["clock_coupling_ff"] == pytest.approx(0.45, abs=1e-4)
    lines = done.stdout.splitlines()
    assert "read 22 capacitors" in done.stdout
    assert "xota_xp to rn" in lines[lines.index("pair_diff_ff = 1.0000") - 1]
    assert "p1 to fn" in lines[lines.index("clock_coupling_ff = 0.4500") - 1]


def test_absent_clock_nets_are_named():
    done = run_script(CASES / "symmetry_known.sp")
    assert "left out: p2" in done.stdout


# reject bad netlists

def test_missing_net_fails():
    done = run_script(CASES / "symmetry_missing_net.sp")
    assert done.returncode != 0
    assert "no net xota_ln" in done.stderr
    assert "pair_diff_ff" not in done.stdout


def test_missing_clock_fails(tmp_path):
    path = write_netlist(tmp_path)
    path.write_text(path.read_text().replace("rp p1 outp", "rp vbn outp").replace("rn p1 outn", "rn vbn outn"))
    done = run_script(path)
    assert done.returncode != 0
    assert "no net p1" in done.stderr


def test_unmatched_layout_is_named(tmp_path):
    path = write_netlist(tmp_path)
    path.write_text(path.read_text().replace("xota_zp", "net_n4_65_123_13"))
    done = run_script(path)
    assert done.returncode != 0
    assert "no net xota_zp" in done.stderr
    assert "check that the layout matches the schematic" in done.stderr


def test_garbled_value_fails():
    done = run_script(CASES / "symmetry_garbled.sp")
    assert done.returncode != 0
    assert "line 7: '1,5f' is not a capacitance" in done.stderr
    assert "pair_diff_ff" not in done.stdout


@pytest.mark.parametrize("line", ["fp vss", "fp vss 1f m=2", "fp vss 1.5ff0", "fp vss -2f"])
def test_bad_capacitor_line_fails(tmp_path, line):
    done = run_script(write_netlist(tmp_path, line))
    assert done.returncode != 0
    assert "ph_amp.spice, line 14" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run_script(tmp_path / "none.spice")
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "ph_amp.spice"
    path.write_bytes(b".subckt ph_amp a b\n\xff\xfe\n.ends\n")
    done = run_script(path)
    assert done.returncode != 0
    assert "cannot be read" in done.stderr


def test_unset_netlist_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_NETLIST" in done.stderr


@pytest.mark.parametrize("text, message", [
    (".subckt ph_bias a b\nC0 a b 1f\n.ends ph_bias\n", "no subcircuit ph_amp"),
    (".subckt ph_amp a b\nC0 a b 1f\n", "has no .ends"),
    (".subckt ph_amp a b\n.ends\n.subckt ph_amp a b\n.ends\n", "2 subcircuits named ph_amp"),
    (".subckt ph_amp a b\n.subckt inner a\n.ends\n.ends\n", "must be flat"),
])
def test_bad_subcircuit_fails(tmp_path, text, message):
    path = tmp_path / "ph_amp.spice"
    path.write_text(text)
    done = run_script(path)
    assert done.returncode != 0
    assert message in done.stderr
