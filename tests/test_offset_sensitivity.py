"""Raw-offset sensitivity sums"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import offset_sensitivity  # noqa: E402
import threshold_sensitivity as sensitivity  # noqa: E402

DEVICES = [("ph_ota", "xm1", "pfet_01v8_lvt", 2.0), ("ph_ota", "xm2", "pfet_01v8_lvt", 2.0),
           ("ph_bias", "xmn3", "nfet_01v8", 4.0)]


def case(name):
    return (CASES / f"offset_sensitivity_{name}.log").read_text()


def test_the_factor_is_the_held_step_over_the_reset_step():
    assert offset_sensitivity.held_factor(2.0, 1.0) == pytest.approx(2.0)
    assert offset_sensitivity.held_factor(1.0848, 1.0885) == pytest.approx(0.996601, abs=1e-6)
    assert offset_sensitivity.held_factor(-0.5, -1.0) == pytest.approx(0.5)


@pytest.mark.parametrize("held, reset", [(-1.0848, 1.0885), (1.0848, -1.0885), (1.0, 0.0), (float("nan"), 1.0)])
def test_a_step_of_the_wrong_sign_or_none_fails(held, reset):
    with pytest.raises(sensitivity.SensitivityError):
        offset_sensitivity.held_factor(held, reset)


def test_the_sum_scales_with_the_factor():
    total, shares = sensitivity.contributions(offset_sensitivity.held_rows([("a", 0.5, 4.0), ("b", -2.0, 1.5)], 2.0))
    assert total == pytest.approx(2 * math.sqrt(13))
    assert [row[0] for row in shares] == ["b", "a"]
    assert shares[0][1] == pytest.approx(-4.0)
    assert shares[0][3] == pytest.approx(6.0)
    assert shares[0][4] == pytest.approx(9 / 13)
    assert shares[1][4] == pytest.approx(4 / 13)


def test_the_worst_comes_first_in_either_order():
    rows = [("pair", -0.9, 1.72), ("sink", 1.93, 0.28)]
    first = sensitivity.contributions(offset_sensitivity.held_rows(rows, 0.997))
    second = sensitivity.contributions(offset_sensitivity.held_rows(rows[::-1], 0.997))
    assert [row[0] for row in first[1]] == ["pair", "sink"]
    assert [row[0] for row in second[1]] == ["pair", "sink"]
    assert first[0] == pytest.approx(second[0])


def test_a_known_log_gives_each_slope_and_the_reset_step():
    text = case("known")
    rows = sensitivity.slopes(text, DEVICES, "tt")
    assert rows == [("ph_ota.xm1", pytest.approx(-0.90842), 2.0), ("ph_ota.xm2", pytest.approx(0.90842), 2.0),
                    ("ph_bias.xmn3", pytest.approx(0.0125), 4.0)]
    assert sensitivity.read_figure(text, "reset_lsb_mv") == pytest.approx(1.0885)
    total, _shares = sensitivity.contributions(rows)
    assert total == pytest.approx(math.sqrt(2 * (0.90842 * 2) ** 2 + 0.05 ** 2))


def test_a_garbled_sensitivity_fails():
    with pytest.raises(sensitivity.SensitivityError, match="xm2"):
        sensitivity.slopes(case("garbled"), DEVICES, "tt")


def test_a_missing_sensitivity_fails():
    with pytest.raises(sensitivity.SensitivityError, match="xmn3"):
        sensitivity.slopes(case("missing"), DEVICES, "tt")


def test_an_operating_point_that_moved_is_refused():
    with pytest.raises(sensitivity.SensitivityError, match="not unique"):
        sensitivity.slopes(case("moved"), DEVICES, "ss_cold")


@pytest.mark.parametrize("text", ["lsb_mv = 1.08\nlsb_mv = 1.09\n", "lsb_mv = nan\n", "lsb_mv = \n", ""])
def test_a_figure_printed_twice_badly_or_not_at_all_fails(text):
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.read_figure(text, "lsb_mv")


def test_each_threshold_returns_to_its_own_value():
    text = sensitivity.control(offset_sensitivity.PLACES, DEVICES[:1], "v(outpr) - v(outnr)")
    probe = "@m.xampr.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto]"
    assert f"let nominal = {probe}" in text
    assert f"alter {probe} = $nominal" in text
    assert f"alter {probe}=0" not in text and f"alter {probe} = 0" not in text


def test_a_point_from_the_transient_fallback_is_refused():
    with pytest.raises(sensitivity.SensitivityError, match="transient"):
        sensitivity.slopes(case("transient_op"), DEVICES, "ss_hot")


def test_only_the_reset_rig_is_kept():
    head = sensitivity.isolate((CASES / "offset_sensitivity_rigs.sp").read_text(), ["xampr"])
    elements = [line.split()[0] for line in head.splitlines() if line[:1].isalpha()]
    assert elements == ["R1", "R2", "Vddr", "xampr", "Vth", "Rth", "Er", "Rr"]
    assert "xampr vddr 0 ar br  outpr outnr pair" in head
    assert ".nodeset v(outpr)={guess}\n.nodeset v(xampr.outp)=0.5\n" in head
    assert ".param vdd=1.2 guess=0.3" in head and ".option itl1=500" in head


def test_rigs_that_do_not_connect_fail():
    with pytest.raises(sensitivity.SensitivityError, match="not one circuit"):
        sensitivity.isolate((CASES / "offset_sensitivity_rigs.sp").read_text(), ["xampr", "xamph"])
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.isolate((CASES / "offset_sensitivity_rigs.sp").read_text(), ["xampq"])
