"""Trim logic bench counts"""

import importlib.util
import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "logic.py"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def read_case(name):
    return (CASES / name).read_text()


# read known counts

def test_search_log_gives_its_count():
    assert logic.read_counts(read_case("logic_search_known.log"), ["failures"]) == {"failures": 3}


def test_reset_log_gives_both_counts():
    counts = logic.read_counts(read_case("logic_reset_known.log"), ["x_outputs", "failures"])
    assert counts == {"x_outputs": 2, "failures": 1}


def test_progress_lines_are_not_counts():
    assert logic.is_count_line("failures = 3\n")
    for line in read_case("logic_search_known.log").splitlines():
        if "failures =" not in line:
            assert not logic.is_count_line(line), line


# reject bad logs

def test_missing_count_fails():
    with pytest.raises(logic.BenchError, match="no 'failures = N' line"):
        logic.read_count(read_case("logic_search_no_count.log"), "failures")


def test_garbled_count_fails():
    with pytest.raises(logic.BenchError, match="'failures = 3O' is not a count"):
        logic.read_count(read_case("logic_search_garbled.log"), "failures")


def test_repeated_count_fails():
    with pytest.raises(logic.BenchError, match="2 'x_outputs = N' lines"):
        logic.read_count(read_case("logic_reset_twice.log"), "x_outputs")


@pytest.mark.parametrize("line", ["failures = -1", "failures = 2.5", "failures = ", "failures = 1e3"])
def test_count_must_be_a_whole_number(line):
    with pytest.raises(logic.BenchError, match="is not a count"):
        logic.read_count(line + "\n", "failures")


# run the script on a log without its count

def test_script_fails_without_count(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    simulator = {
        "iverilog": '#!/bin/sh\nwhile [ "$1" != "-o" ]; do shift; done\ntouch "$2"\n',
        "vvp": f"#!/bin/sh\nhead -13 {CASES / 'logic_search_known.log'}\n",
    }
    for name, text in simulator.items():
        path = tools / name
        path.write_text(text)
        path.chmod(path.stat().st_mode | stat.S_IXUSR)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"),
                       PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no 'failures = N' line" in done.stderr
    assert "failures =" not in done.stdout
    assert "x_outputs =" not in done.stdout
