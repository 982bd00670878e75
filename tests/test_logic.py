import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "flow"))
import logic  # noqa: E402
import reports  # noqa: E402
import strobe_spice  # noqa: E402


def test_bench_figure_known_log():
    log = (CASES / "logic_bench.log").read_text()
    assert logic.figure(log, "failures") == 3


def test_bench_figure_garbled_log():
    with pytest.raises(ValueError):
        logic.figure((CASES / "logic_bench_garbled.log").read_text(), "failures")


def test_bench_figure_missing_line():
    with pytest.raises(ValueError):
        logic.figure((CASES / "logic_bench.log").read_text(), "unknown_outputs")


def test_bench_figure_twice():
    with pytest.raises(ValueError):
        logic.figure("failures = 0\nfailures = 2\n", "failures")


def test_worst_slack_known_report():
    setup, hold = reports.worst_slacks(CASES / "logic_flow_slack.rpt")
    assert setup == pytest.approx(999.2349)
    assert hold == pytest.approx(19.8397)


def test_worst_slack_either_order(tmp_path):
    text = (CASES / "logic_flow_slack.rpt").read_text().splitlines()
    swapped = tmp_path / "swapped.rpt"
    swapped.write_text("\n".join(text[2:] + text[:2]) + "\n")
    assert reports.worst_slacks(swapped) == reports.worst_slacks(CASES / "logic_flow_slack.rpt")


def test_worst_slack_garbled_report():
    with pytest.raises(ValueError):
        reports.worst_slacks(CASES / "logic_flow_slack_garbled.rpt")


def test_worst_slack_needs_both_corners():
    with pytest.raises(ValueError):
        reports.worst_slacks(CASES / "logic_flow_slack_one_corner.rpt")


def test_flow_reports_missing(tmp_path, capsys):
    assert reports.main(tmp_path) != 0
    assert "route_violations" not in capsys.readouterr().out


def test_route_violations(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": 2}')
    assert reports.route_violations(metrics) == 2
    metrics.write_text('{"detailedroute__route__wirelength": 2}')
    with pytest.raises(KeyError):
        reports.route_violations(metrics)


def test_committed_netlist_is_current(tmp_path):
    """A stale ip/iw_strobe.sp fails: the RTL through the flow's yosys step, written again."""
    assert os.environ.get("FLOW_HOME") and shutil.which("yosys"), "needs FLOW_HOME and yosys"
    fresh = tmp_path / "iw_strobe.sp"
    strobe_spice.write_spice(strobe_spice.synthesise(tmp_path / "synth"), fresh)
    committed = (ROOT / "ip/iw_strobe.sp").read_text().splitlines()
    regenerated = fresh.read_text().splitlines()
    assert sorted(committed[1:]) == sorted(regenerated[1:])
