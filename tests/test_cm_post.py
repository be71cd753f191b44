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
    rows = ["sample held target"] + [f"{index} {value:.12e} {target}" for index, value in enumerate(held)]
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


@pytest.mark.parametrize("text", [
    "",
    "sample level target\n0 0.6 0.6\n",
    "sample held target\n" + "".join(f"{index} 0.6 0.6\n" for index in range(5)),
    "sample held target\n" + "".join(f"{index} 0.6 0.6\n" for index in range(7)) + "7 oops 0.6\n",
    "sample held target\n" + "".join(f"{index} 0.6 0.6\n" for index in range(7)) + "9 0.6 0.6\n",
    "sample held target\n" + "".join(f"{index} 0.6 0.6\n" for index in range(7)) + "7 nan 0.6\n",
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
