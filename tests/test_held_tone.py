"""Held-tone deck generator"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import held_tone  # noqa: E402


def test_committed_deck_matches_its_generator(tmp_path):
    target = tmp_path / "thd_held.sp"
    assert held_tone.main(target) == 0
    assert target.read_text() == (ROOT / "benches" / "thd_held.sp").read_text()


def test_staircase_holds_the_tone_at_each_sampling_instant():
    text = held_tone.staircase(1).replace("\n+ ", " ")
    values = text[len("PWL("):-1].split()
    first = float(values[1])
    assert math.isclose(first, 0.6 + 0.15 * math.sin(2 * math.pi * 218.75e3 * 230e-9), abs_tol=1e-9)
    assert values[2] == "520n" and values[4] == "525n"
    fifth = 0.6 + 0.15 * math.sin(2 * math.pi * 218.75e3 * (4 * 500e-9 + 230e-9))
    assert math.isclose(float(values[4 * 4 + 1]), fifth, abs_tol=1e-9)
    negative = held_tone.staircase(-1).replace("\n+ ", " ")[len("PWL("):-1].split()
    assert math.isclose(float(negative[1]) - 0.6, -(first - 0.6), abs_tol=1e-9)
