"""Slice model memory of the steps between samples and of the previous sample's cube"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import model  # noqa: E402
import thd_post  # noqa: E402

# Fast settling and no feed, so that the held output is the transfer and the memory alone
PARAMETERS = {"GAIN": 1.0, "CUBIC_PER_V2": 0.0, "OFFSET_V": 0.0, "TRIM_STEP_V": 1e-3,
              "HALF_STEP_V": 0.5e-3, "TAU_NS": 2.0, "SLEW_V_PER_NS": 10.0, "FEED_NS": 0.0,
              "FEED_NS_PER_V2": 0.0, "MEMORY": -0.02, "MEMORY_PER_V2": -0.5,
              "MEMORY_EARLIER": 3e-3, "MEMORY_CUBE_PER_V2": -0.05, "OCM_V": 0.6, "CM_GAIN": 0.0,
              "VICM_REF_V": 0.6}
LEVELS = [0.1, 0.3, -0.1, -0.1, 0.2, 0.25]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the model cannot be run")
    print("test_slice_memory: compiling the record bench", flush=True)
    return model.build_model(tmp_path_factory.mktemp("memory"), PARAMETERS)


def run_levels(binary, folder, levels, warmup):
    record_in = folder / "levels.txt"
    record_in.write_text("".join(f"{0.6 + level / 2:.9f} {0.6 - level / 2:.9f}\n"
                                 for level in levels))
    record_out = folder / "held.txt"
    print(f"test_slice_memory: running {len(levels)} samples, {warmup} to warm up", flush=True)
    model.run_model(binary, len(levels) - warmup, record_in, record_out, warmup=warmup)
    return thd_post.read_record(record_out, points=len(levels) - warmup)["vout_end"]


def expected(step, earlier_step, before):
    return ((PARAMETERS["MEMORY"] + PARAMETERS["MEMORY_PER_V2"] * step ** 2) * step
            + PARAMETERS["MEMORY_EARLIER"] * earlier_step
            + PARAMETERS["MEMORY_CUBE_PER_V2"] * before ** 3)


def test_held_output_carries_the_steps_from_the_previous_samples(binary, tmp_path):
    held = run_levels(binary, tmp_path, LEVELS, warmup=2)
    for place, value in enumerate(held, start=2):
        step = LEVELS[place] - LEVELS[place - 1]
        earlier_step = LEVELS[place - 1] - LEVELS[place - 2]
        assert value == pytest.approx(
            LEVELS[place] + expected(step, earlier_step, LEVELS[place - 1]), abs=2e-6), place


def test_a_repeated_level_keeps_only_the_cube_of_the_previous_sample(binary, tmp_path):
    held = run_levels(binary, tmp_path, [0.2, 0.2, 0.2, 0.2], warmup=2)
    cube = PARAMETERS["MEMORY_CUBE_PER_V2"] * 0.2 ** 3
    assert held == pytest.approx([0.2 + cube, 0.2 + cube], abs=2e-6)


def test_a_negative_warmup_is_refused(binary, tmp_path):
    record_in = tmp_path / "levels.txt"
    record_in.write_text("0.65 0.55\n0.65 0.55\n")
    with pytest.raises(model.BenchError, match="negative"):
        model.run_model(binary, 1, record_in, tmp_path / "held.txt", warmup=-1)
