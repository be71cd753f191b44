"""Flow metrics reading"""

import importlib.util
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.py"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def place(folder, route="flow_route.json", report="flow_report.json"):
    if route:
        shutil.copy(CASES / route, folder / "5_2_route.json")
    if report:
        shutil.copy(CASES / report, folder / "6_report.json")
    return folder


def edit_report(folder, key, value):
    path = folder / "6_report.json"
    metrics = json.loads(path.read_text())
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    path.write_text(json.dumps(metrics))


# check known figures

def test_known_metrics(tmp_path):
    result = flow_run.figures(place(tmp_path))
    assert result["violations"] == 7
    assert result["parts"] == {"DRC errors": 3, "antenna nets": 1, "unrouted nets": 0,
                               "max slew": 2, "max capacitance": 0, "max fanout": 1}
    assert result["setup_slack_ns"] == pytest.approx(33.4456)
    assert result["hold_slack_ns"] == pytest.approx(0.292276)


def test_slack_comes_from_its_own_corner(tmp_path):
    place(tmp_path)
    edit_report(tmp_path, "finish__timing__setup__ws__corner:fast", -5.0)
    edit_report(tmp_path, "finish__timing__hold__ws__corner:slow", -5.0)
    result = flow_run.figures(tmp_path)
    assert result["setup_slack_ns"] == pytest.approx(33.4456)
    assert result["hold_slack_ns"] == pytest.approx(0.292276)


# reject bad reports

def test_missing_report_fails(tmp_path):
    place(tmp_path, report=None)
    with pytest.raises(flow_run.FlowError, match="6_report.json: no such file"):
        flow_run.figures(tmp_path)


def test_garbled_value_fails(tmp_path):
    place(tmp_path, report="flow_garbled.json")
    with pytest.raises(flow_run.FlowError, match="'0.29O', not a number"):
        flow_run.figures(tmp_path)


@pytest.mark.parametrize("key, value, message", [
    ("finish__timing__setup__ws__corner:slow", None, "no metric finish__timing__setup__ws__corner:slow"),
    ("finish__timing__setup__ws__corner:slow", 1e30, "no path was timed"),
    ("finish__timing__drv__max_slew", -1, "not a count"),
    ("finish__timing__drv__max_cap", 1.5, "not a count"),
    ("finish__timing__drv__max_fanout", True, "not a number"),
])
def test_bad_metric_fails(tmp_path, key, value, message):
    place(tmp_path)
    edit_report(tmp_path, key, value)
    with pytest.raises(flow_run.FlowError, match=message):
        flow_run.figures(tmp_path)


def test_truncated_metrics_fail(tmp_path):
    place(tmp_path)
    path = tmp_path / "5_2_route.json"
    path.write_text(path.read_text()[:120])
    with pytest.raises(flow_run.FlowError, match="not valid JSON"):
        flow_run.figures(tmp_path)


def test_script_without_flow_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(tmp_path / "none"))
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "FLOW_HOME" in done.stderr
    assert "violations" not in done.stdout
