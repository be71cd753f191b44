"""Results table margins"""

import sys

import pytest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import results  # noqa: E402


def test_margin_of_a_maximum_and_a_minimum():
    assert results.margin("at most 10", "1.45", "mV") == "+8.55 mV"
    assert results.margin("at least 55", "76.6", "deg") == "+21.6 deg"
    assert results.margin("at most -60", "-71.8", "dBc") == "+11.8 dBc"


def test_a_missed_row_has_a_negative_margin():
    assert results.margin("at most 30", "72.1", "mV") == "-42.1 mV"
    assert results.margin("at least 12", "2.05", "mV") == "-9.95 mV"


def test_no_margin_without_a_limit_or_a_figure():
    assert results.margin("no limit", "1.07", "mV") == ""
    assert results.margin("at most 3", "none", "dB") == ""
    assert results.margin("at most ten", "1", "mV") == ""


# pick the largest magnitude of a printed row

def write_values(folder, rows):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},mV,schematic\n"
                                                               for row, where, value in rows))
    return path


def test_largest_magnitude_last_or_first(tmp_path):
    rows = [("offset_raw", "tt sample 1", "1.07"), ("offset_raw", "tt sample 2", "-13.5"),
            ("offset_trimmed", "tt sample 1", "40")]
    path = write_values(tmp_path, rows)
    assert results.largest(path, "offset_raw") == ("-13.5", "tt sample 2, largest of 2")
    path = write_values(tmp_path, list(reversed(rows)))
    assert results.largest(path, "offset_raw") == ("-13.5", "tt sample 2, largest of 2")


def test_largest_needs_the_row_and_numbers(tmp_path):
    path = write_values(tmp_path, [("offset_raw", "tt sample 1", "1.07")])
    with pytest.raises(SystemExit):
        results.largest(path, "offset_missing")
    path = write_values(tmp_path, [("offset_raw", "tt sample 1", "one")])
    with pytest.raises(SystemExit):
        results.largest(path, "offset_raw")
    with pytest.raises(SystemExit):
        results.largest(tmp_path / "absent.csv", "offset_raw")


def test_netlists_of_a_command_bench_follow_its_cells():
    drawn = ["ph_amp", "ph_sampler"]
    symmetry = {"name": "symmetry", "command": "python3 benches/symmetry.py", "cell": ["ph_amp"]}
    assert results.netlists_of(symmetry, drawn) == "extracted ph_amp"
    mixed = {"name": "other", "command": "python3 other.py", "cell": ["ph_bias", "ph_sampler"]}
    assert results.netlists_of(mixed, drawn) == "extracted ph_sampler, the rest schematic"
    logic = {"name": "plain", "command": "python3 plain.py", "cell": "ph_cmp"}
    assert results.netlists_of(logic, drawn) == "schematic"
    assert results.netlists_of({"name": "model", "command": "x"}, drawn).startswith("model fitted")


def test_netlists_of_a_deck_bench_follow_its_includes(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\n.include lib.sp\n")
    (tmp_path / "lib.sp").write_text("Xdut a b ph_sampler\n")
    bench = {"name": "feedthrough", "deck": str(deck)}
    assert results.netlists_of(bench, ["ph_amp", "ph_sampler"]) == "extracted ph_sampler, the rest schematic"
    assert results.netlists_of(bench, ["ph_amp"]) == "schematic"


def test_a_schematic_copy_of_the_slice_does_not_count_as_the_slice(tmp_path):
    deck = tmp_path / "amp.sp"
    deck.write_text("* amp\nXamp a b ph_amp\n.include $ROOT/build/bench/pausehold_sch.sp\nXs c d ph_amp_sch\n")
    bench = {"name": "amp", "deck": str(deck)}
    assert results.netlists_of(bench, ["ph_amp", "ph_sampler"]) == "extracted ph_amp, the rest schematic"
    deck.write_text("* stability\nXdut a b pausehold_loop\n")
    assert results.netlists_of(bench, ["ph_amp", "ph_sampler"]) == "extracted ph_amp, ph_sampler, the rest schematic"
