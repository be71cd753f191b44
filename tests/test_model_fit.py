"""Model fit and deck assembly tests"""

import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import fit  # noqa: E402
import model  # noqa: E402

LEVELS = [0.075 * step for step in range(-8, 9)]


def settling_record(start, final, slew, tau, length=2000.0, step=1.0):
    """Hold-phase waveform of the slice model's own equation."""
    change = final - start
    size = abs(change)
    sign = 1.0 if change > 0 else -1.0
    ramp_end = max(0.0, (size - slew * tau) / slew)
    times, values = [], []
    time = 0.0
    while time <= length:
        if size <= slew * tau:
            value = final - change * math.exp(-time / tau)
        elif time < ramp_end:
            value = start + sign * slew * time
        else:
            value = final - sign * slew * tau * math.exp(-(time - ramp_end) / tau)
        times.append(time)
        values.append(value)
        time += step
    return times, values


# Transfer curve

@pytest.mark.parametrize("cubic", [-2.5e-4, 2.5e-4])
def test_transfer_recovers_a_known_cubic(cubic):
    outputs = [1.2e-3 + 0.9985 * level + cubic * level ** 3 for level in LEVELS]
    result = fit.fit_transfer(LEVELS, outputs)
    assert result["cubic_per_v2"] == pytest.approx(cubic, rel=0.02)
    assert result["gain"] == pytest.approx(0.9985, rel=1e-6)
    assert result["offset_v"] == pytest.approx(1.2e-3, rel=1e-4)
    assert abs(result["quadratic_per_v"]) < 1e-9


def test_transfer_sees_a_quadratic_apart():
    outputs = [0.5 * level + 3e-4 * level ** 2 for level in LEVELS]
    result = fit.fit_transfer(LEVELS, outputs)
    assert result["quadratic_per_v"] == pytest.approx(3e-4, rel=0.02)
    assert abs(result["cubic_per_v2"]) < 1e-9


@pytest.mark.parametrize("outputs", [
    [float("nan")] + [level for level in LEVELS[1:]],
    [level for level in LEVELS[:-1]],
])
def test_transfer_refuses_a_garbled_curve(outputs):
    with pytest.raises(fit.FitError):
        fit.fit_transfer(LEVELS, outputs)


def test_transfer_refuses_too_few_levels():
    with pytest.raises(fit.FitError):
        fit.fit_transfer([0.1, 0.1, 0.2, 0.2, 0.3, 0.3], [0.1, 0.1, 0.2, 0.2, 0.3, 0.3])


# Feed of a moving input

NODES = [0.3 * math.cos(math.pi * (index + 0.5) / 8) for index in range(8)]


def feed_points(feed, feed_per_v2, rate=4e-4):
    levels, rates, errors = [], [], []
    for level in NODES:
        for slope in (-rate, rate, 0.0):
            levels.append(level)
            rates.append(slope)
            errors.append((feed + feed_per_v2 * level ** 2) * slope)
    return levels, rates, errors


@pytest.mark.parametrize("feed,feed_per_v2", [(-0.13, -0.2), (0.13, 0.2), (-0.3, 0.05)])
def test_feed_recovers_known_coefficients(feed, feed_per_v2):
    result = fit.fit_feed(*feed_points(feed, feed_per_v2))
    assert result["feed_ns"] == pytest.approx(feed, rel=1e-6)
    assert result["feed_ns_per_v2"] == pytest.approx(feed_per_v2, rel=1e-6)
    assert result["residual_v"] < 1e-12


def test_feed_leaves_the_still_points_out():
    levels, rates, errors = feed_points(-0.13, -0.2)
    errors = [error + (5e-6 if rate == 0.0 else 0.0) for rate, error in zip(rates, errors)]
    result = fit.fit_feed(levels, rates, errors)
    assert result["feed_ns_per_v2"] == pytest.approx(-0.2, rel=1e-6)


@pytest.mark.parametrize("change", ["nan", "short", "still", "one_level"])
def test_feed_refuses_a_garbled_set(change):
    levels, rates, errors = feed_points(-0.13, -0.2)
    if change == "nan":
        errors[4] = float("nan")
    elif change == "short":
        errors = errors[:-1]
    elif change == "still":
        rates = [0.0] * len(rates)
    else:
        levels = [0.2] * len(levels)
    with pytest.raises(fit.FitError):
        fit.fit_feed(levels, rates, errors)


# Settling

@pytest.mark.parametrize("start,final", [(0.0, 0.6), (0.0, -0.6), (0.01, 0.2)])
def test_settle_recovers_slew_and_time_constant(start, final):
    times, values = settling_record(start, final, slew=0.015, tau=18.0)
    result = fit.fit_settle(times, values, values[-1])
    assert result["tau_ns"] == pytest.approx(18.0, rel=0.03)
    if abs(final - start) > 0.015 * 18.0:
        assert result["slew_v_per_ns"] == pytest.approx(0.015, rel=0.03)


def test_settle_refuses_a_record_without_a_step():
    times = [float(index) for index in range(100)]
    with pytest.raises(fit.FitError):
        fit.fit_settle(times, [0.2] * 100, 0.2)


def test_settle_refuses_times_out_of_order():
    times, values = settling_record(0.0, 0.6, slew=0.015, tau=18.0)
    times[50], times[51] = times[51], times[50]
    with pytest.raises(fit.FitError):
        fit.fit_settle(times, values, values[-1])


# Trim and common mode

def test_trim_step_and_half_unit():
    result = fit.fit_trim(code16_v=0.4e-3, code0_v=16.4e-3, code31_v=-15.1e-3, half_v=0.9e-3)
    assert result["trim_step_v"] == pytest.approx(1.0161e-3, rel=1e-3)
    assert result["half_step_v"] == pytest.approx(0.5e-3, rel=1e-6)
    swapped = fit.fit_trim(code16_v=0.4e-3, code0_v=-15.1e-3, code31_v=16.4e-3, half_v=-0.1e-3)
    assert swapped["trim_step_v"] == pytest.approx(-1.0161e-3, rel=1e-3)
    assert swapped["half_step_v"] == pytest.approx(-0.5e-3, rel=1e-6)


def test_trim_refuses_a_missing_value():
    with pytest.raises(fit.FitError):
        fit.fit_trim(0.0, float("nan"), -15e-3, 0.5e-3)


@pytest.mark.parametrize("slope", [0.04, -0.04])
def test_line_recovers_its_slope(slope):
    inputs = [0.45, 0.6, 0.75]
    found, intercept = fit.fit_line(inputs, [0.6 + slope * (value - 0.6) for value in inputs])
    assert found == pytest.approx(slope, rel=1e-9)
    assert intercept + 0.6 * found == pytest.approx(0.6, rel=1e-9)


# Deck assembly and log reading

def test_deck_drops_the_listed_cells_and_keeps_its_own():
    lines = model.drop_listed(model.expand(CASES / "model_deck_top.sp"))
    text = "\n".join(lines)
    assert ".subckt own_load" in text
    assert "ph_bias vdd vss" not in text
    assert "R1 vdd out" not in text
    assert "X1 vdd 0 out ph_bias" in text
    assert ".end" not in [line.strip() for line in lines]


def test_deck_refuses_a_missing_or_looping_include(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text("* broken\n.include nowhere.sp\n")
    with pytest.raises(model.BenchError):
        model.expand(broken)
    with pytest.raises(model.BenchError):
        model.expand(CASES / "model_deck_loop.sp")


def test_options_replace_every_options_line():
    lines = ["* deck", ".options reltol=5e-5 klu", "R1 a 0 1k", ".OPTION trtol=1", ".end"]
    result = model.set_options("case", lines, ".options reltol=1e-5 method=gear")
    assert result == ["* deck", ".options reltol=1e-5 method=gear", "R1 a 0 1k", ".end"]
    with pytest.raises(model.BenchError):
        model.set_options("case", ["* deck", "R1 a 0 1k"], ".options reltol=1e-5")


def test_rusage_ends_the_last_control_section_once():
    lines = [".control", "tran 1n 1u", ".endc", ".control", "echo done", ".endc"]
    once = model.end_with_rusage("case", lines)
    assert once[-2:] == ["rusage time", ".endc"]
    assert once.count("rusage time") == 1
    assert model.end_with_rusage("case", once) == once
    with pytest.raises(model.BenchError):
        model.end_with_rusage("case", ["tran 1n 1u"])


def test_a_deck_that_prints_its_own_time_prints_it_once_with_a_block_added():
    # ngspice's count runs on across control blocks, so two prints would count it twice
    lines = [".control", "tran 1n 1u", "rusage time", ".endc", ".control", "linearize v(a)",
             "rusage time", ".endc"]
    once = model.end_with_rusage("case", lines)
    assert once == [".control", "tran 1n 1u", ".endc", ".control", "linearize v(a)",
                    "rusage time", ".endc"]
    reset = [".control", "tran 1n 1u", "rusage time", "reset", "tran 1n 1u", ".endc"]
    assert model.end_with_rusage("case", reset) == reset[:5] + ["rusage time", ".endc"]


def test_analysis_time_is_the_last_one_printed():
    log = ("Total analysis time (seconds) = 12.5\nnoise\n"
           "Total analysis time (seconds) = 245.126\n")
    assert model.analysis_seconds(log, "case") == pytest.approx(245.126)
    with pytest.raises(model.BenchError):
        model.analysis_seconds("No. of Data Rows : 14497\n", "case")


def write_record_inputs(folder, end_ns=490.0, count=64):
    folder.mkdir()
    sampled = ["sample vinp vinn"] + [f"{index} {0.6 + 1e-3 * index} {0.6 - 1e-3 * index}"
                                      for index in range(count)]
    live = ["sample late_ns end_ns latep laten endp endn"] + [
        f"{index} 480 {end_ns} {0.61 + 1e-3 * index} {0.59} {0.62 + 1e-3 * index} 0.58"
        for index in range(count)]
    (folder / "thd_inputs.txt").write_text("\n".join(sampled) + "\n")
    (folder / "thd_live.txt").write_text("\n".join(live) + "\n")


def test_record_inputs_join_sampled_and_live(tmp_path):
    write_record_inputs(tmp_path / "thd")
    lines = model.model_inputs(tmp_path / "thd").splitlines()
    assert len(lines) == 64
    assert [float(field) for field in lines[3].split()] == pytest.approx(
        [0.603, 0.597, 0.613, 0.59, 0.623, 0.58])


@pytest.mark.parametrize("end_ns,count", [(495.0, 64), (490.0, 63)])
def test_record_inputs_refuse_a_wrong_instant_or_count(tmp_path, end_ns, count):
    write_record_inputs(tmp_path / "thd", end_ns=end_ns, count=count)
    with pytest.raises(model.BenchError):
        model.model_inputs(tmp_path / "thd")


def test_measures_read_and_miss():
    log = "os16                =  1.250000e-03\nos0 = 1.7e-02 at= 4.49e-06\nnoise line\n"
    assert model.measures(log, ["os16", "os0"], "case") == {"os16": 1.25e-3, "os0": 1.7e-2}
    with pytest.raises(model.BenchError):
        model.measures(log, ["os31"], "case")
