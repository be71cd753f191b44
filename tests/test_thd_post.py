"""THD post script"""

import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "thd_post.py"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("thd_post", SCRIPT)
thd_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(thd_post)


def tone(amplitude=0.3, harmonics=(), offset=0.0, phase=0.4):
    """64 samples of a bin-7 tone plus (order, dBc, sign) harmonics."""
    values = []
    for index in range(64):
        angle = 2 * math.pi * 7 * index / 64 + phase
        value = offset + amplitude * math.sin(angle)
        for order, level, sign in harmonics:
            value += sign * amplitude * 10 ** (level / 20) * math.sin(order * angle)
        values.append(value)
    return values


def write_record(folder, end, early=None):
    early = end if early is None else early
    lines = [" sample            vout_end          vout_200ns       "]
    lines += [f" {float(index):.10e}  {a:.10e}  {b:.10e} " for index, (a, b) in enumerate(zip(end, early))]
    (folder / "thd_samples.txt").write_text("\n".join(lines) + "\n")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


# check known answers

def test_third_harmonic_at_minus_60():
    result = thd_post.analyse(tone(harmonics=[(3, -60, 1)]))
    assert abs(result["thd"] + 60) < 0.05
    assert abs(result["hd3"] + 60) < 0.05
    assert abs(result["fundamental"] - 0.3) < 1e-9


def test_long_record_with_its_own_tone_bin():
    points, tone_bin = 1024, 111
    for sign in (1, -1):
        values = [0.3 * math.sin(2 * math.pi * tone_bin * index / points)
                  + sign * 0.3 * 10 ** (-100 / 20) * math.sin(6 * math.pi * tone_bin * index / points)
                  for index in range(points)]
        result = thd_post.analyse(values, tone_bin=tone_bin, harmonics=range(2, 10))
        assert abs(result["hd3"] + 100) < 0.05
        assert abs(result["thd"] + 100) < 0.05
        assert len(result["spectrum"]) == points // 2 + 1


def test_second_harmonic_in_either_phase():
    for sign in (1, -1):
        result = thd_post.analyse(tone(harmonics=[(2, -50, sign)]))
        assert abs(result["thd"] + 50) < 0.05
        assert abs(result["hd2"] + 50) < 0.05
        assert result["hd3"] < -200


def test_halved_fundamental_raises_thd_by_6db():
    full = thd_post.analyse(tone(harmonics=[(3, -60, 1)]))
    distortion = [a - b for a, b in zip(tone(harmonics=[(3, -60, 1)]), tone())]
    half = thd_post.analyse([a + b for a, b in zip(tone(amplitude=0.15), distortion)])
    assert abs(half["fundamental"] - 0.15) < 1e-9
    assert abs(half["thd"] - full["thd"] - 20 * math.log10(2)) < 0.05


def test_harmonics_add_in_power():
    result = thd_post.analyse(tone(harmonics=[(2, -70, 1), (3, -66, -1)]))
    expected = 10 * math.log10(10 ** -7 + 10 ** -6.6)
    assert abs(result["thd"] - expected) < 0.05


def test_folded_fifth_harmonic_counts():
    assert thd_post.folded_bin(5) == 29
    result = thd_post.analyse(tone(harmonics=[(5, -60, 1)]))
    assert abs(result["thd"] + 60) < 0.05


def test_offset_leaves_thd_alone():
    plain = thd_post.analyse(tone(harmonics=[(3, -60, 1)]))
    shifted = thd_post.analyse(tone(harmonics=[(3, -60, 1)], offset=0.6))
    assert abs(plain["thd"] - shifted["thd"]) < 1e-6


def test_script_prints_figures(tmp_path):
    write_record(tmp_path, tone(harmonics=[(3, -60, 1)]), tone(harmonics=[(3, -54, 1)]))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert abs(float(figures["thd_dbc"]) + 60) < 0.05
    assert abs(float(figures["thd_200ns_dbc"]) + 54) < 0.05
    assert abs(float(figures["fund_mv"]) - 300) < 0.01


# reject bad records

def test_missing_record_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert "thd_dbc" not in done.stdout


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


@pytest.mark.parametrize("case, message", [
    ("thd_short.txt", "63 samples"),
    ("thd_garbled.txt", "'oops' is not a number"),
    ("thd_nan.txt", "not finite"),
    ("thd_no_tone.txt", "no tone"),
    ("thd_wrong_bin.txt", "no tone"),
])
def test_bad_record_fails(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / "thd_samples.txt")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert "thd_dbc" not in done.stdout
