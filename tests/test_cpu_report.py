"""CPU report from ngspice's accounting"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import cpu_report  # noqa: E402


def write_run(top, relative, text, deck=True):
    folder = top / relative
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    if deck:
        (folder / "run.sp").write_text("* deck\n")


def account(*seconds):
    return "".join(f"Total analysis time (seconds) = {value}\n" for value in seconds)


def test_segments_of_one_run_add_up():
    text = "ocm_err_mv = 3\n" + account(12.5) + "reset\n" + account(30.25)
    assert cpu_report.run_seconds(text, "log") == pytest.approx(42.75)


def test_a_log_without_accounting_reads_none():
    assert cpu_report.run_seconds("thd_dbc = -70\n", "log") is None


@pytest.mark.parametrize("line", ["Total analysis time (seconds) = fast\n",
                                  "Total analysis time (seconds) = -3\n",
                                  "Total analysis time (seconds) = 12 s\n",
                                  "Total analysis time (seconds) = nan\n"])
def test_a_garbled_count_fails(line):
    with pytest.raises(cpu_report.ReportError):
        cpu_report.run_seconds(line, "log")


def test_runs_are_grouped_by_bench_and_fault(tmp_path):
    write_run(tmp_path, "pausehold/spec/cm/tt_vicm_0.45", account(20))
    write_run(tmp_path, "pausehold/spec/cm/tt_vicm_0.6", account(10, 30))
    write_run(tmp_path, "pausehold/spec/thd/tt", account(120))
    write_run(tmp_path, "pausehold/faults/fault_circuit/spec/settle/tt", account(40))
    benches, silent = cpu_report.collect(tmp_path)
    assert silent == []
    assert benches[("pausehold", "cm")] == pytest.approx([20, 40])
    assert benches[("pausehold", "thd")] == pytest.approx([120])
    assert benches[("pausehold/faults/fault_circuit", "settle")] == pytest.approx([40])


def test_the_costliest_bench_comes_first_in_either_order():
    first = cpu_report.table({("a", "small"): [30.0], ("a", "large"): [60.0, 90.0]})
    second = cpu_report.table({("a", "large"): [60.0, 90.0], ("a", "small"): [30.0]})
    for rows in (first, second):
        assert [row[1] for row in rows] == ["large", "small"]
        assert rows[0][2:] == pytest.approx((2, 75.0, 90.0, 2.5))
        assert rows[1][5] == pytest.approx(0.5)


def test_a_deck_run_without_accounting_is_listed(tmp_path):
    write_run(tmp_path, "pausehold/spec/cm/tt", account(20))
    write_run(tmp_path, "pausehold/spec/settle/tt", "err_pct = 0.05\n")
    write_run(tmp_path, "pausehold/spec/model/tt", "model: fitted\n", deck=False)
    benches, silent = cpu_report.collect(tmp_path)
    assert list(benches) == [("pausehold", "cm")]
    assert [log.parent.name for log in silent] == ["tt"]
    assert silent[0].parent.parent.name == "settle"


def test_no_accounting_at_all_fails(tmp_path):
    write_run(tmp_path, "pausehold/spec/settle/tt", "err_pct = 0.05\n")
    with pytest.raises(cpu_report.ReportError):
        cpu_report.collect(tmp_path)
    with pytest.raises(cpu_report.ReportError):
        cpu_report.collect(tmp_path / "missing")
