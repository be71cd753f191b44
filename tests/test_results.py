"""Results table margins"""

import sys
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
