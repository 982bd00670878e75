import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import die  # noqa: E402
import statistical as stats  # noqa: E402
import trim  # noqa: E402
from trim import MeasureError  # noqa: E402



class Die:
    """a die's behaviour: falling trip (V) at code and temperature, OK at each temperature"""

    def __init__(self, middle=0.90, step=0.0163, drift=None, ok=None, good=True, drop=0.42):
        self.middle, self.step, self.drop, self.good = middle, step, drop, good
        self.drift = drift or {0: 0.005, 27: 0.0, 70: -0.008}
        self.ok = ok or {0: True, 27: True, 70: True}

    def fall(self, code, temp):
        return self.middle * (1 + self.step) ** (code - 8) + self.drift[temp]


def simulate(self, code, temp, points, windows):
    """trim.Runner.trips without ngspice: the die's waveforms on the bench's ramp"""
    self.count += 1
    self.signals = None
    die_ = self.die
    times, volts = zip(*points)
    time = np.arange(0, times[-1], 100e-9)
    supply = np.interp(time, times, volts)
    ok = supply * die_.ok[temp]
    level = die_.fall(code, temp)
    good = supply * 0.5 * (1 + np.tanh((supply - level) / 2e-4)) * die_.ok[temp] * die_.good
    self.signals = {"time": time, "v(vdd)": supply, "v(xdut.good)": good, "v(xdut.ok)": ok,
                    "v(xdut.vref)": supply - die_.drop}
    return {edge: trim.trip(time, supply, good, edge, *span) for edge, span in windows.items()}


@pytest.fixture
def runner(monkeypatch, tmp_path):
    monkeypatch.setattr(trim.Runner, "trips", simulate)

    def make(behaviour):
        run = stats.DieRunner(tmp_path, str(ROOT), "header.spice", "cells.spice")
        run.die = behaviour
        return run
    return make


def nearest(d):
    return min(range(16), key=lambda c: (abs(d.fall(c, 27) - 0.95), c))


def test_known_die(runner):
    d = Die()
    figures, cause = stats.measure(runner(d))
    code = nearest(d)
    assert cause is None and figures["complete"] == 1
    assert figures["untrimmed_mv"] == pytest.approx(900.0, abs=0.05)
    assert figures["drop_mv"] == pytest.approx(420.0, abs=1e-6)
    assert figures["code"] == code == 11
    assert figures["trip_mv"] == pytest.approx(d.fall(code, 27) * 1e3, abs=0.05)
    assert figures["reach"] == 1
    assert figures["trip_0c_mv"] == pytest.approx(d.fall(code, 0) * 1e3, abs=0.05)
    assert figures["trip_70c_mv"] == pytest.approx(d.fall(code, 70) * 1e3, abs=0.05)
    assert (figures["ok_27c"], figures["ok_0c"], figures["ok_70c"]) == (1, 1, 1)


def test_die_out_of_reach(runner):
    # code 15 at 0.75 x 1.0163^7 = 838 mV: the search ends at code 15, outside the window
    figures, cause = stats.measure(runner(Die(middle=0.75)))
    assert figures["code"] == 15 and figures["reach"] == 0
    assert figures["complete"] == 1 and cause is None


def test_ok_low_at_70c_is_a_recorded_failure(runner):
    figures, cause = stats.measure(runner(Die(ok={0: True, 27: True, 70: False})))
    assert figures["ok_70c"] == 0 and figures["ok_0c"] == 1 and figures["ok_27c"] == 1
    assert figures["complete"] == 0 and "trip_70c_mv" not in figures
    assert "OK low" in cause and "70 C" in cause
    assert "trip_0c_mv" in figures and figures["reach"] == 1


def test_ok_never_rising_is_a_recorded_failure(runner):
    figures, cause = stats.measure(runner(Die(ok={0: False, 27: False, 70: False})))
    assert (figures["ok_27c"], figures["ok_0c"], figures["ok_70c"]) == (0, 0, 0)
    assert figures["complete"] == 0 and "OK low" in cause and "27 C" in cause
    assert "untrimmed_mv" not in figures and "code" not in figures


def test_good_never_rising_with_ok_high(runner):
    figures, cause = stats.measure(runner(Die(good=False)))
    assert figures["ok_27c"] == 1 and figures["complete"] == 0
    assert cause.startswith("GOOD low")


def test_die_lines_parse_back(runner, tmp_path):
    figures, cause = stats.measure(runner(Die(ok={0: True, 27: True, 70: False})))
    path = tmp_path / "die.txt"
    path.write_text("\n".join(stats.lines(figures, cause, 10007)) + "\n")
    read = stats.read_die(path)
    assert read["seed"] == 10007 and read["cause"] == cause and read["ok_70c"] == 0


def test_top_is_read_at_the_end_of_the_flat():
    points, _ = trim.falling_ramp(1.0, 0.9)
    assert stats.top_time(points) == pytest.approx(30e-6)
    wave = {"time": np.array([0, 30e-6, 60e-6]), "v(vdd)": np.array([0, 1.6, 1.0]),
            "v(xdut.good)": np.array([0, 1.6, 0]), "v(xdut.ok)": np.array([0, 0.7, 1.0]),
            "v(xdut.vref)": np.zeros(3)}
    # OK at 0.7 V of 1.6 V is low, though it is high later
    assert stats.at_top(wave, points) == {"ok": False, "good": True}
    del wave["v(xdut.ok)"]
    with pytest.raises(MeasureError, match="no column"):
        stats.at_top(wave, points)
    with pytest.raises(MeasureError, match="no waveform"):
        stats.at_top(None, points)


def test_header_seed():
    header = (CASES / "statistics_header.spice").read_text()
    assert stats.die_seed(header) == 10001
    with pytest.raises(MeasureError, match="no single seed"):
        stats.die_seed(header.replace("seed=10001 ", ""))


def test_die_header_swaps_the_three_sections(tmp_path):
    header = (CASES / "statistics_header.spice").read_text()
    text = die.die_header(header, tmp_path / "die.lib")
    assert f".include {tmp_path / 'die.lib'}" in text
    assert "cornerMOSlv.lib" not in text and "cornerRES.lib" not in text and "cornerCAP.lib" not in text
    assert "cornerMOShv.lib mos_tt_mismatch" in text and ".option seed=10001" in text
    with pytest.raises(ValueError, match="around typical"):
        die.die_header(header.replace("cornerRES.lib res_typ_mismatch", "cornerRES.lib res_wcs"), "die.lib")
    with pytest.raises(ValueError, match="lacks cornerCAP.lib"):
        die.die_header("\n".join(line for line in header.splitlines() if "cornerCAP" not in line), "die.lib")


def test_statistical_library_from_a_kit_folder(tmp_path):
    for name, (section, swaps) in die.SECTIONS.items():
        model = next(iter(swaps))
        (tmp_path / name).write_text(f".lib other\n.include nothing.lib\n.endl\n.LIB {section}\n.param x = 1\n"
                                     f".include stat.lib\n.include {model}\n.ENDL\n")
    text = die.statistical_library(tmp_path)
    assert "nothing.lib" not in text and text.count(".param x = 1") == 3
    assert f".include {tmp_path / 'sg13g2_moslv_mod_mismatch.lib'}" in text
    assert f".include {tmp_path / 'resistors_mod_mismatch.lib'}" in text
    assert f".include {tmp_path / 'capacitors_mod.lib'}" not in text
    (tmp_path / "cornerCAP.lib").write_text(".lib cap_typ\n.endl\n")
    with pytest.raises(ValueError, match="no section cap_typ_stat"):
        die.statistical_library(tmp_path)


def test_summary_known_answer():
    dice = stats.read_all(CASES / "statistics", expect=3)
    result = stats.summarise(dice)
    assert result["untrimmed"][0] * 1e3 == pytest.approx(966.667, abs=1e-3)
    assert result["untrimmed"][1] * 1e3 == pytest.approx(np.sqrt(2800 / 3), abs=1e-6)
    assert result["drop"] == pytest.approx((0.430, 0.010))
    assert [d["seed"] for d in result["low_ok"]] == [10003]
    assert [d["seed"] for d in result["drifted"]] == [10002]
    assert result["unreached"] == [] and result["lost"] == []
    assert result["failed"] == [10002, 10003]
    assert result["worst"] == (10002, 70, 984.5)
    record = stats.fit(result, "test")
    assert record["blocked"] == 1 and record["blocked_seeds"] == [10003]


def test_worst_in_both_orders():
    a = {"seed": 1, "trip_0c_mv": 931.0, "trip_70c_mv": 960.0}
    b = {"seed": 2, "trip_0c_mv": 975.0, "trip_70c_mv": 950.0}
    assert stats.worst([a, b]) == stats.worst([b, a]) == (2, 0, 975.0)
    # equal distance either side: the lower seed
    c = {"seed": 3, "trip_0c_mv": 925.0}
    assert stats.worst([b, c, dict(a, trip_0c_mv=975.0)]) == stats.worst([dict(a, trip_0c_mv=975.0), c, b]) == (1, 0, 975.0)
    assert stats.worst([{"seed": 4}]) is None


def copy_case(tmp_path):
    for run in (CASES / "statistics" / stats.FOLDER).iterdir():
        target = tmp_path / stats.FOLDER / run.name
        target.mkdir(parents=True)
        (target / "die.txt").write_text((run / "die.txt").read_text())
    return tmp_path


def summary(folder, *extra):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "statistical.py"), "--summary", str(folder), *extra],
                          cwd=ROOT, capture_output=True, text=True)


def test_summary_writes_the_fit(tmp_path):
    result = summary(copy_case(tmp_path), "--expect", "3")
    assert result.returncode == 0, result.stderr
    record = json.loads((tmp_path / "fit.json").read_text())
    assert record["untrimmed"]["mean"] == pytest.approx(0.966667, abs=1e-6)
    assert record["die"] == 3 and record["blocked"] == 1
    assert "2 of 3 die fail" in result.stdout


def test_missing_die_fails_the_summary(tmp_path):
    folder = copy_case(tmp_path)
    (folder / stats.FOLDER / "tt_sample_10002" / "die.txt").unlink()
    result = summary(folder)
    assert result.returncode != 0 and "no result" in result.stderr
    assert not (folder / "fit.json").exists()


def test_fewer_die_than_drawn_fails_the_summary(tmp_path):
    result = summary(copy_case(tmp_path), "--expect", "100")
    assert result.returncode != 0 and "expected 100" in result.stderr
    assert summary(tmp_path / "none").returncode != 0


def test_garbled_die_fails():
    with pytest.raises(MeasureError, match="garbled"):
        stats.read_die(CASES / "statistics_garbled.txt")


@pytest.mark.parametrize("text, message", [
    ("seed = 1\nok_27c = 1\nok_0c = 1\nok_70c = 1\ncomplete = 1\n", "complete but lacks"),
    ("seed = 1\nok_27c = 1\nok_0c = 1\nok_70c = 0\ncomplete = 0\n", "no cause"),
    ("seed = 1\nok_27c = 1\nok_0c = 1\ncomplete = 0\ncause: x\n", "lacks ok_70c"),
    ("seed = 1\nok_27c = 0.5\nok_0c = 1\nok_70c = 1\ncomplete = 0\ncause: x\n", "not 0 or 1"),
    ("seed = 1\nok_27c = 1\nok_27c = 1\nok_0c = 1\nok_70c = 1\ncomplete = 0\ncause: x\n", "twice"),
    ("seed = 1\nok_27c = 1\nok_0c = 1\nok_70c = 1\ncomplete = 0\ncause: x\nuntrimmed_mv = nan\n", "is nan"),
])
def test_incomplete_die_files_fail(tmp_path, text, message):
    path = tmp_path / "die.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        stats.read_die(path)


def test_script_fails_on_ngspice_error(tmp_path):
    tool = tmp_path / "ngspice"
    tool.write_text(f"#!/bin/sh\ncat {CASES / 'trim_error.log'}\n")
    tool.chmod(0o755)
    env = dict(os.environ, PATH=str(tmp_path) + os.pathsep + os.environ["PATH"], SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_SEED="10001", SIGNOFF_HEADER=str(CASES / "statistics_header.spice"),
               SIGNOFF_NETLIST="cells.spice")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "statistical.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout and not (tmp_path / "die.txt").exists()
