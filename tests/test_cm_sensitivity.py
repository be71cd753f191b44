"""Threshold-sensitivity sums and netlist reading"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import cm_sensitivity  # noqa: E402
import threshold_sensitivity as sensitivity  # noqa: E402

CELLS = """\
.subckt ph_ota vdd vss inp inn
XMT vtail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=53.2 l=2 nf=8
XMS1 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=35.4 l=4 nf=4
XCC1 xp zp sky130_fd_pr__cap_mim_m3_1 w=17 l=17
.ends
.subckt ph_cmp vdd vss
XMA a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends
.subckt ph_cmfb vdd vss
XMRF1 vdd vcmfb rf1 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=2.5
.ends
"""


def test_two_devices_add_in_quadrature():
    total, shares = sensitivity.contributions([("a", 0.5, 4.0), ("b", -2.0, 1.5)])
    assert total == pytest.approx(math.sqrt(13))
    assert [row[0] for row in shares] == ["b", "a"]
    assert shares[0][3] == pytest.approx(3.0)
    assert shares[0][4] == pytest.approx(9 / 13)
    assert shares[1][4] == pytest.approx(4 / 13)


def test_the_worst_comes_first_in_either_order():
    first = sensitivity.contributions([("small", 0.1, 2.0), ("large", -1.0, 2.0)])
    second = sensitivity.contributions([("large", -1.0, 2.0), ("small", 0.1, 2.0)])
    assert [row[0] for row in first[1]] == ["large", "small"]
    assert [row[0] for row in second[1]] == ["large", "small"]
    assert first[0] == pytest.approx(second[0])


def test_a_sign_does_not_cancel_a_share():
    total, _shares = sensitivity.contributions([("up", 1.0, 3.0), ("down", -1.0, 3.0)])
    assert total == pytest.approx(3 * math.sqrt(2))


@pytest.mark.parametrize("rows", [[], [("a", float("nan"), 1.0)], [("a", 1.0, -2.0)], [("a", 1.0, float("inf"))]])
def test_bad_rows_fail(rows):
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.contributions(rows)


def test_devices_of_the_listed_cells_only():
    found = sensitivity.devices(CELLS, cm_sensitivity.PLACES)
    assert found == [
        ("ph_ota", "xmt", "pfet_01v8_lvt", pytest.approx(10.89 / math.sqrt(106.4))),
        ("ph_ota", "xms1", "nfet_01v8", pytest.approx(0.2762, rel=1e-3)),
        ("ph_cmfb", "xmrf1", "nfet_01v8_lvt", pytest.approx(5.456 / math.sqrt(3.125))),
    ]


def test_a_device_without_a_length_fails():
    with pytest.raises(sensitivity.SensitivityError, match="XMT"):
        sensitivity.devices(".subckt ph_ota a b\nXMT d g s b sky130_fd_pr__pfet_01v8_lvt w=53.2\n.ends\n",
                            cm_sensitivity.PLACES)


def test_a_netlist_without_the_cells_fails():
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.devices(".subckt other a b\nXM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n",
                            cm_sensitivity.PLACES)


def test_the_standard_nmos_carries_the_geometry_terms():
    # 3.356/sqrt(0.6) times 1.41867, 1.02625 and 1.09233
    assert sensitivity.threshold_sigma_mv("nfet_01v8", 4, 0.15) == pytest.approx(6.8905, rel=1e-4)
    assert sensitivity.threshold_sigma_mv("pfet_01v8_lvt", 4, 0.15) == pytest.approx(14.059, rel=1e-4)


@pytest.mark.parametrize("kind, width, length", [("nokit_fet", 1, 1), ("nfet_01v8", 0, 1), ("pfet_01v8", 1, -1)])
def test_an_unknown_model_or_empty_device_fails(kind, width, length):
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.threshold_sigma_mv(kind, width, length)
