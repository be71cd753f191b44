"""Held common mode extrapolated to its steady state"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cm_post  # noqa: E402


def settling(final_a, final_b, start_a, start_b, ratio, count=8):
    """Held samples: two start-up samples, then sides a and b alternating, each geometric."""
    held = [0.3, 0.4]
    for index in range(count):
        step = index // 2
        if index % 2 == 0:
            held.append(final_a + (start_a - final_a) * ratio ** step)
        else:
            held.append(final_b + (start_b - final_b) * ratio ** step)
    return held


def write(path, held, target=0.6):
    """A record of the end sample alone."""
    write_window(path, {cm_post.END_NS: held}, target)


def write_window(path, window, target=0.6):
    """A record in the deck's order: each period's instants in turn."""
    instants = sorted(window)
    count = len(window[instants[0]])
    rows = [" ".join(cm_post.COLUMNS)]
    for period in range(count):
        for instant in instants:
            rows.append(f"{len(rows) - 1} {instant}e-9 {window[instant][period]:.12e} {target}")
    path.write_text("\n".join(rows) + "\n")


def test_a_geometric_settling_extrapolates_to_its_end():
    held = settling(0.627, 0.6237, 0.611, 0.6165, 0.5)
    result = cm_post.figures(held, 0.6)
    assert result["ocm_err_mv"] == pytest.approx(27.0, abs=1e-6)
    assert result["ocm_signed_mv"] == pytest.approx((27.0 + 23.7) / 2, abs=1e-6)
    assert result["ocm_settling_ratio"] == pytest.approx(0.5)
    assert result["ocm_extrapolated_mv"] == pytest.approx(16 * 0.5 ** 3, abs=1e-6)


def test_settling_from_above_and_below_target():
    held = settling(0.58, 0.61, 0.56, 0.63, 0.4)
    result = cm_post.figures(held, 0.6)
    assert result["ocm_err_mv"] == pytest.approx(20.0, abs=1e-6)
    assert result["ocm_signed_mv"] == pytest.approx(-5.0, abs=1e-6)


def test_the_worse_side_is_taken_in_either_order():
    first = cm_post.figures(settling(0.63, 0.61, 0.62, 0.6, 0.5), 0.6)
    second = cm_post.figures(settling(0.61, 0.63, 0.6, 0.62, 0.5), 0.6)
    assert first["ocm_err_mv"] == pytest.approx(30.0, abs=1e-6)
    assert second["ocm_err_mv"] == pytest.approx(30.0, abs=1e-6)


def test_a_settled_record_stands_as_it_is():
    held = [0.3, 0.4] + [0.62, 0.58] * 4
    held[-2] += 2e-6
    result = cm_post.figures(held, 0.6)
    assert result["ocm_settling_ratio"] == 0
    assert result["ocm_err_mv"] == pytest.approx(20.002, abs=1e-6)


def test_an_overshoot_under_the_settled_step_stands_as_it_is():
    # each side steps up 0.6 mV and then back by 0.25 mV, under the 0.3 mV settled step
    held = [0.3, 0.4, 0.6100, 0.5900, 0.6106, 0.5906, 0.61035, 0.59035]
    result = cm_post.figures(held, 0.6)
    assert result["ocm_settling_ratio"] == 0
    assert result["ocm_err_mv"] == pytest.approx(10.35, abs=1e-6)


def test_an_overshoot_over_the_settled_step_fails():
    held = [0.3, 0.4, 0.6100, 0.5900, 0.6106, 0.5906, 0.6102, 0.5902]
    with pytest.raises(cm_post.RecordError):
        cm_post.figures(held, 0.6)


@pytest.mark.parametrize("ratio", [0.9, -0.5, 1.2])
def test_no_geometric_settling_fails(ratio):
    held = settling(0.627, 0.6237, 0.611, 0.6165, ratio)
    with pytest.raises(cm_post.RecordError):
        cm_post.figures(held, 0.6)


def test_the_record_is_read_back(tmp_path):
    held = settling(0.627, 0.6237, 0.611, 0.6165, 0.5)
    path = tmp_path / "cm_held.txt"
    write(path, held, target=0.55)
    values, target = cm_post.read_record(path)
    assert target == 0.55
    assert values == pytest.approx(held)


HEADER = "sample instant held target\n"
ROWS = "".join(f"{index} 490e-9 0.6 0.6\n" for index in range(7))


@pytest.mark.parametrize("text", [
    "",
    "sample held target\n" + "".join(f"{index} 0.6 0.6\n" for index in range(8)),
    HEADER + "".join(f"{index} 490e-9 0.6 0.6\n" for index in range(5)),
    HEADER + ROWS + "7 490e-9 oops 0.6\n",
    HEADER + ROWS + "9 490e-9 0.6 0.6\n",
    HEADER + ROWS + "7 490e-9 nan 0.6\n",
    HEADER + "".join(f"{index} 480e-9 0.6 0.6\n" for index in range(8)),
    HEADER + ROWS + "7 490e-9 0.6 0.6\n8 480e-9 0.6 0.6\n",
])
def test_a_garbled_record_fails(tmp_path, text):
    path = tmp_path / "cm_held.txt"
    path.write_text(text)
    with pytest.raises(cm_post.RecordError):
        cm_post.read_record(path)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(cm_post.RecordError):
        cm_post.read_record(tmp_path / "cm_held.txt")


def test_a_small_wander_stands_as_it_is():
    held = [0.3, 0.4, 0.5630, 0.5667, 0.56311, 0.56662, 0.56304, 0.56672]
    result = cm_post.figures(held, 0.55)
    assert result["ocm_settling_ratio"] == 0
    assert result["ocm_err_mv"] == pytest.approx(16.72, abs=1e-6)


def window_of(finals, ratio=0.5, start_offset=-0.02):
    """Read-window instants, each settling geometrically to its own final level."""
    return {instant: settling(final, final, final + start_offset, final + start_offset, ratio)
            for instant, final in zip(range(440, 500, 10), finals)}


def test_the_window_takes_its_worst_instant_extrapolated():
    window = window_of([0.629, 0.634, 0.638, 0.641, 0.643, 0.644])
    result = cm_post.window_figures(window, 0.6)
    assert result["ocm_hold_mv"] == pytest.approx(44.0, abs=1e-6)
    assert result["ocm_hold_signed_mv"] == pytest.approx(44.0, abs=1e-6)


def test_the_window_keeps_the_sign_of_its_worst_instant_in_either_order():
    low_first = cm_post.window_figures(window_of([0.57, 0.59, 0.6, 0.61, 0.62, 0.625]), 0.6)
    high_first = cm_post.window_figures(window_of([0.625, 0.62, 0.61, 0.6, 0.59, 0.57]), 0.6)
    for result in (low_first, high_first):
        assert result["ocm_hold_mv"] == pytest.approx(30.0, abs=1e-6)
        assert result["ocm_hold_signed_mv"] == pytest.approx(-30.0, abs=1e-6)


def test_the_window_is_read_back(tmp_path):
    window = window_of([0.629, 0.634, 0.638, 0.641, 0.643, 0.644])
    path = tmp_path / cm_post.RECORD
    write_window(path, window, target=0.55)
    values, target = cm_post.read_window(path)
    assert target == 0.55
    assert sorted(values) == sorted(window)
    for instant, levels in window.items():
        assert values[instant] == pytest.approx(levels)
    held, _ = cm_post.read_record(path)
    assert held == pytest.approx(window[cm_post.END_NS])
