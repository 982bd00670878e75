import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("gen_datasheet", ROOT / "doc" / "gen_datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def test_values_known():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert values["trip_fall"]["slow"] == (958.9, "mV", "extracted")
    assert values["release"]["slow tramp=10u"][2] == "schematic"


def test_values_garbled_and_missing():
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(CASES / "no_such_values.csv")


def test_figures_from_log():
    found = datasheet.read_figures(CASES / "datasheet_run.log")
    assert found["t_release_us"] == pytest.approx(19.1093)
    assert found["period_us"] == pytest.approx(1012.5)
    assert "strobe" not in found


def test_spec_line_least_and_greatest_in_both_orders():
    row = {"name": "release", "min": 5, "max": 50, "unit": "us"}
    forward = {"release": {"typ tramp=10u": (20.4, "us", "extracted"), "slow tramp=10u": (35.5, "us", "extracted"),
                           "fast tramp=10u": (9.3, "us", "extracted")}}
    backward = {"release": dict(reversed(list(forward["release"].items())))}
    for values in (forward, backward):
        line = datasheet.spec_lines([row], values, [])[2]
        assert line == "| release, tramp=10u | 5 to 50 | us | 9.3 | 20.4 | 35.5 | extracted | met |"


def test_spec_line_missed_and_pending():
    row = {"name": "trip_fall", "min": 920, "max": 980, "unit": "mV"}
    values = {"trip_fall": {"typ": (942.9, "mV", "extracted"), "fast": (897.2, "mV", "extracted")}}
    assert datasheet.spec_lines([row], values, [])[2].endswith("| missed |")
    assert datasheet.spec_lines([row], values, ["por:spec:trip_fall"])[2].endswith("| missed, pending |")
    assert datasheet.spec_lines([row], {}, ["por:spec:trip_fall"])[2].endswith("| pending |")


def test_process_source_of_the_yield():
    assert "corners" in datasheet.process_source({"process": {"source": "corners"}})
    text = datasheet.process_source({"process": {"source": "statistics", "die": 100, "mean": [0.1, 0, 0],
                                                 "sigma": [0.8, 1.0, 0.99]}})
    assert "100 statistical die" in text and "sigma 0.80" in text
    for garbled in ({"process": {"source": "guess"}}, {"process": {"source": "statistics", "die": 3}}):
        with pytest.raises(datasheet.DatasheetError, match="garbled"):
            datasheet.process_source(garbled)


def test_statistics_summary_read_and_refused(tmp_path):
    folder = tmp_path / "statistics"
    with pytest.raises(datasheet.DatasheetError, match="missing statistical die"):
        datasheet.read_statistics(tmp_path)
    folder.mkdir()
    (folder / "summary.md").write_text((ROOT / "tests/cases/statistics_summary.md").read_text())
    title, lines = datasheet.read_statistics(tmp_path)
    assert title == "Statistical die (3, seeds 10001-10003)"
    assert lines[-1] == "1 of 3 die fail: seeds 10002."
    (folder / "summary.md").write_text("\n".join((ROOT / "tests/cases/statistics_summary.md").read_text().splitlines()[:-1]))
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.read_statistics(tmp_path)



def test_mismatch_run_read_absent_and_refused(tmp_path):
    assert datasheet.read_mismatch(tmp_path) is None
    folder = tmp_path / "mismatch" / "spec"
    folder.mkdir(parents=True)
    head = "row,where,value,unit,netlist\n"
    (folder / "values.csv").write_text(head + 'untrimmed_spread,"typ, sigma of 200 samples",9.63,mV,schematic\n')
    assert datasheet.read_mismatch(tmp_path) == ("sigma of 200 samples", 9.63, "schematic")
    for body in ('hysteresis,typ,80.0,mV,schematic\n', 'untrimmed_spread,"typ, sigma of 200 samples",9.63,us,schematic\n'):
        (folder / "values.csv").write_text(head + body)
        with pytest.raises(datasheet.DatasheetError, match="garbled mismatch"):
            datasheet.read_mismatch(tmp_path)
