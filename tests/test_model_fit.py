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


# Held points of the transfer walk

NODES = [0.3 * math.cos(math.pi * (index + 0.5) / 8) for index in range(8)]
WALK = [3, 2, 2, 2, 2, 3, 2, 0, 1, 3, 1, 3, 1, 0, 0, 2, 4, 5, 4, 5, 5, 6, 4, 6, 7, 7, 7, 7, 6,
        6, 4, 2]
KNOWN = {"offset_v": 1.2e-3, "gain": 0.9985, "quadratic_per_v": 3e-4, "cubic_per_v2": -2.5e-3,
         "feed_ns": -1.8, "feed_ns_per_v2": 4.7, "memory": -0.019, "memory_per_v2": -0.03,
         "memory_earlier": 2e-4, "memory_cube_per_v2": -1.7e-3}


def walk_points(known=KNOWN, period_ns=500.0):
    """Points of a walk through the nodes on straight lines, held by a known equation."""
    levels = [NODES[WALK[0]]] + [NODES[index] for index in WALK]
    points = {"levels": [], "previous": [], "earlier": [], "live": [], "rates": [],
              "outputs": []}
    for place in range(2, len(levels) - 1):
        earlier, previous, level, following = levels[place - 2:place + 2]
        rate = (following - level) / period_ns
        live = level + rate * 262.0
        step = level - previous
        output = (known["offset_v"] + known["gain"] * level + known["quadratic_per_v"] * level ** 2
                  + known["cubic_per_v2"] * level ** 3
                  + (known["feed_ns"] + known["feed_ns_per_v2"] * live ** 2) * rate
                  + (known["memory"] + known["memory_per_v2"] * step ** 2) * step
                  + known["memory_earlier"] * (previous - earlier)
                  + known["memory_cube_per_v2"] * previous ** 3)
        for name, value in zip(points, (level, previous, earlier, live, rate, output)):
            points[name].append(value)
    return points


def test_held_fit_recovers_every_coefficient():
    result = fit.fit_held(**walk_points())
    for name, value in KNOWN.items():
        assert result[name] == pytest.approx(value, rel=1e-6), name
    assert result["residual_v"] < 1e-12


def test_held_fit_keeps_the_memory_signs_apart_from_the_feed():
    swapped = dict(KNOWN, memory=0.019, memory_per_v2=0.03, memory_earlier=-2e-4,
                   memory_cube_per_v2=1.7e-3)
    result = fit.fit_held(**walk_points(swapped))
    assert result["memory"] == pytest.approx(0.019, rel=1e-6)
    assert result["memory_per_v2"] == pytest.approx(0.03, rel=1e-6)
    assert result["memory_earlier"] == pytest.approx(-2e-4, rel=1e-6)
    assert result["memory_cube_per_v2"] == pytest.approx(1.7e-3, rel=1e-6)
    assert result["feed_ns"] == pytest.approx(-1.8, rel=1e-6)
    assert result["cubic_per_v2"] == pytest.approx(-2.5e-3, rel=1e-6)


@pytest.mark.parametrize("change", ["nan", "short", "still", "no_steps", "no_earlier_steps",
                                    "few_levels"])
def test_held_fit_refuses_a_garbled_walk(change):
    points = walk_points()
    if change == "nan":
        points["outputs"][4] = float("nan")
    elif change == "short":
        points["outputs"] = points["outputs"][:-1]
    elif change == "still":
        points["rates"] = [0.0] * len(points["rates"])
    elif change == "no_steps":
        points["previous"] = list(points["levels"])
    elif change == "no_earlier_steps":
        points["earlier"] = list(points["previous"])
    else:
        points = {name: values[:8] for name, values in points.items()}
    with pytest.raises(fit.FitError):
        fit.fit_held(**points)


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
    lines = model.model_inputs(tmp_path / "thd")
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
