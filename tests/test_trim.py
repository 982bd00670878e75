import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from trim import MeasureError  # noqa: E402


def logistic_ramp(start, stop, level, width=0.01, points=2001):
    """supply ramp, 1 mV/us, with good through half the supply at a known level"""
    supply = np.linspace(start, stop, points)
    time = np.linspace(0, abs(stop - start) / 1e3, points)
    good = supply / (1 + np.exp(-(supply - level) / width))
    return time, supply, good


def test_case_file_crossing():
    wave = trim.read_waveform(CASES / "trim_wave.txt")
    found = trim.trip(wave["time"], wave["v(vdd)"], wave["v(xdut.good)"], "fall", 0, 1e-4)
    # between (0.96, 0.96) and (0.95, 0.001): half supply at 0.48 / 0.954 of the step
    assert found == pytest.approx(0.954969, abs=2e-6)


def test_falling_known_answer():
    time, supply, good = logistic_ramp(1.1, 0.8, 0.95)
    found = trim.trip(time, supply, good, "fall", 0, time[-1])
    # a quarter or the whole supply would read 11 mV or more away
    assert found == pytest.approx(0.95, abs=0.5e-3)


def test_rising_known_answer():
    time, supply, good = logistic_ramp(0.9, 1.2, 1.03)
    assert trim.trip(time, supply, good, "rise", 0, time[-1]) == pytest.approx(1.03, abs=0.5e-3)


def test_hysteresis_sign():
    t1, s1, g1 = logistic_ramp(0.9, 1.2, 1.03)
    t2, s2, g2 = logistic_ramp(1.2, 0.8, 0.95)
    time = np.concatenate([t1, t1[-1] + 1e-6 + t2])
    supply, good = np.concatenate([s1, s2]), np.concatenate([g1, g2])
    middle = t1[-1] + 0.5e-6
    rise = trim.trip(time, supply, good, "rise", 0, middle)
    fall = trim.trip(time, supply, good, "fall", middle, time[-1])
    assert (rise - fall) * 1e3 == pytest.approx(80, abs=1)
    with pytest.raises(MeasureError):
        trim.trip(time, supply, good, "fall", 0, time[-1])


def test_swapped_edge_fails():
    time, supply, good = logistic_ramp(1.1, 0.8, 0.95)
    with pytest.raises(MeasureError):
        trim.trip(time, supply, good, "rise", 0, time[-1])


def test_good_low_at_start_fails():
    time, supply, good = logistic_ramp(1.1, 0.8, 0.95)
    late = time[np.argmax(supply < 0.9)]
    with pytest.raises(MeasureError):
        trim.trip(time, supply, good, "fall", late, time[-1])


def test_no_crossing_in_window_fails():
    time, supply, good = logistic_ramp(1.1, 0.8, 0.95)
    early = time[np.argmax(supply < 1.0)]
    with pytest.raises(MeasureError):
        trim.trip(time, supply, good, "fall", 0, early)
    with pytest.raises(MeasureError):
        trim.trip(time, supply, good, "fall", time[-1] + 1, time[-1] + 2)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        trim.read_waveform(tmp_path / "wave.txt")


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        trim.read_waveform(CASES / "trim_garbled.txt")


def test_short_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(vdd) v(xdut.good)\n 0 1.0\n")
    with pytest.raises(MeasureError):
        trim.read_waveform(path)


def test_ngspice_log():
    trim.check_log((CASES / "trim_clean.log").read_text())
    with pytest.raises(MeasureError):
        trim.check_log((CASES / "trim_error.log").read_text())
    with pytest.raises(MeasureError):
        trim.check_log("Error on line 263 or its substitute:\n")


def test_pick_nearest_both_orders():
    assert trim.pick_code({7: 0.9344, 8: 0.9508}) == 8
    assert trim.pick_code({8: 0.9508, 7: 0.9344}) == 8
    assert trim.pick_code({7: 0.9455, 8: 0.9620}) == 7
    assert trim.pick_code({8: 0.9620, 7: 0.9455}) == 7
    assert trim.pick_code({3: 0.90, 9: 0.96, 12: 1.01}) == 9
    assert trim.pick_code({12: 1.01, 9: 0.96, 3: 0.90}) == 9


def test_pick_tie_is_stable():
    assert trim.pick_code({7: 0.94, 8: 0.96}) == trim.pick_code({8: 0.96, 7: 0.94})


def test_pick_nothing_fails():
    with pytest.raises(MeasureError):
        trim.pick_code({})


def test_predict_direction():
    assert trim.predict_code(8, 0.9508) == 8
    assert trim.predict_code(8, 0.90) == 11
    assert trim.predict_code(8, 1.00) == 5
    assert trim.predict_code(8, 0.70) == 15
    assert trim.predict_code(8, 1.30) == 0


def test_next_code():
    assert trim.next_code({8: 0.9508}) == 7
    assert trim.next_code({8: 0.9400}) == 9
    assert trim.next_code({8: 0.9508, 7: 0.9344}) is None
    assert trim.next_code({15: 0.93}) is None
    assert trim.next_code({0: 0.97}) is None


def test_ramps_slow_across_windows():
    for points, windows in (trim.falling_ramp(1.0, 0.9), trim.hysteresis_ramp(0.9, 1.15, 1.0, 0.9)):
        times = np.array([p[0] for p in points])
        volts = np.array([p[1] for p in points])
        for start, stop in windows.values():
            grid = np.linspace(start, stop, 200)
            slope = np.diff(np.interp(grid, times, volts)) / np.diff(grid)
            assert np.all(np.abs(slope) <= 1e3 * 1.0001)
    _, windows = trim.hysteresis_ramp(0.9, 1.15, 1.0, 0.9)
    assert windows["rise"][1] < windows["fall"][0]


class Model(trim.Runner):
    """a die whose step is 1.75 % a code, missing a window as ngspice would"""

    def __init__(self, middle, step=0.0175):
        self.middle, self.step, self.calls, self.misses = middle, step, [], 0

    def trips(self, code, temp, points, windows):
        fall = self.middle * (1 + self.step) ** (code - 8)
        value = {"fall": fall, "rise": fall + 0.08}
        times, volts = zip(*points)
        for edge, (start, stop) in windows.items():
            ends = np.interp([start, stop], times, volts)
            if not min(ends) < value[edge] < max(ends):
                self.misses += 1
                raise trim.WindowMiss(edge)
        self.calls.append(code)
        return {edge: value[edge] for edge in windows}


def nearest(middle, step):
    return min(range(16), key=lambda c: abs(middle * (1 + step) ** (c - 8) - 0.95))


@pytest.mark.parametrize("middle", [0.7940, 0.8800, 0.9508, 0.9620, 1.0300, 1.1800])
def test_search_picks_nearest(middle):
    model = Model(middle)
    code, trips = trim.search(model)
    assert code == nearest(middle, 0.0175)
    assert sorted(set(model.calls)) == sorted(trips)
    assert trips[code] == pytest.approx(middle * 1.0175 ** (code - 8))


def test_search_recovers_a_missed_window():
    model = Model(0.80, step=0.03)
    code, trips = trim.search(model)
    assert code == nearest(0.80, 0.03)
    assert model.misses > 0
    assert code in model.calls


def test_hysteresis_of_model():
    model = Model(0.95)
    found = model.hysteresis(8, 70, 0.95)
    assert (found["rise"] - found["fall"]) * 1e3 == pytest.approx(80)
    model = Model(0.95 + 0.06)
    found = model.hysteresis(8, 70, 0.95)
    assert found["fall"] == pytest.approx(1.01)


def fake_ngspice(folder, body):
    tool = folder / "ngspice"
    tool.write_text("#!/bin/sh\n" + body)
    tool.chmod(0o755)
    return str(folder) + os.pathsep + os.environ["PATH"]


def run_script(tmp_path, body):
    env = dict(os.environ, PATH=fake_ngspice(tmp_path, body), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_TEMP="27", SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_script_fails_on_ngspice_error(tmp_path):
    result = run_script(tmp_path, f"cat {CASES / 'trim_error.log'}\n")
    assert result.returncode != 0
    assert "trip_fall_mv" not in result.stdout


def test_script_fails_without_waveform(tmp_path):
    result = run_script(tmp_path, f"cat {CASES / 'trim_clean.log'}\n")
    assert result.returncode != 0
    assert "no waveform" in result.stderr
    assert "trip_fall_mv" not in result.stdout


def test_script_fails_on_exit_code(tmp_path):
    result = run_script(tmp_path, "exit 1\n")
    assert result.returncode != 0
    assert "=" not in result.stdout
