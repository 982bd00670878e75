import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

TARGET = 0.95
STEP = 0.0163           # relative trip step of one code
CODES = range(16)
MIDDLE = 8
SLOW = 1e-3 / 1e-6      # 1 mV/us across a trip
FAST = 20e-3 / 1e-6     # coarse approach
HOLD = 10e-6            # reference settles after the coarse approach
START = 50e-6           # power-up settles before the rising window
TOP = 1.6               # above any rising trip, so good is up at every code
WIDE = (0.70, 1.45)     # window for a first or missed trip, any corner
NEAR = 0.04             # half window around a predicted trip
SPAN = 0.30             # rising window above the falling trip
ERRORS = re.compile(r"error|timestep too small|aborted|singular matrix|fatal", re.I)
NODES = ("v(vdd)", "v(xdut.good)")     # saved and written by every run


class MeasureError(Exception):
    pass


class WindowMiss(MeasureError):
    pass


def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"garbled waveform {path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"garbled waveform {path}")
    return {name: data[:, i] for i, name in enumerate(names)}


def crossing(time, x, good, half, edge, start, stop):
    """x where good crosses half its supply, first time after start, before stop"""
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError("window outside the waveform")
    sign = 1 if edge == "rise" else -1
    level = sign * (good - half)
    first = int(np.argmax(inside))
    if level[first] > 0:
        raise WindowMiss(f"good already past its {edge} at the window's start")
    for i in range(first, len(time) - 1):
        if time[i] > stop:
            break
        if level[i] <= 0 < level[i + 1]:
            share = -level[i] / (level[i + 1] - level[i])
            return float(x[i] + share * (x[i + 1] - x[i]))
    raise WindowMiss(f"no {edge} of good in the window")


def trip(time, supply, good, edge, start, stop):
    """supply where good crosses half the supply, first time after start, before stop"""
    return crossing(time, supply, good, supply / 2, edge, start, stop)


def check_log(text):
    bad = [line for line in text.splitlines() if ERRORS.search(line)]
    if bad:
        raise MeasureError("ngspice: " + bad[0].strip())


def ports(netlist, cell):
    match = re.search(rf"^\s*\.subckt\s+{cell}\s+([^\n]*)$", netlist, re.I | re.M)
    if not match:
        raise MeasureError(f"no subcircuit {cell}")
    return [port.upper() for port in match.group(1).split() if "=" not in port]


def instance(name, cell, nets, netlist):
    """an instance connected by port name, since an extracted cell may order its ports anew"""
    nets = {key.upper(): value for key, value in nets.items()}
    missing = [port for port in ports(netlist, cell) if port not in nets]
    if missing:
        raise MeasureError(f"{cell}: no net for port {', '.join(missing)}")
    return f"{name} " + " ".join(nets[port] for port in ports(netlist, cell)) + f" {cell}"


def predict_code(code, trip_v, target=TARGET, step=STEP):
    guess = code + math.log(target / trip_v) / math.log1p(step)
    return min(max(round(guess), CODES[0]), CODES[-1])


def pick_code(trips, target=TARGET):
    if not trips:
        raise MeasureError("no candidate measured")
    return min(trips, key=lambda code: (abs(trips[code] - target), code))


def next_code(trips, target=TARGET):
    """neighbour of the best code toward the target, while not yet simulated"""
    best = pick_code(trips, target)
    neighbour = best - 1 if trips[best] > target else best + 1
    if neighbour in CODES and neighbour not in trips:
        return neighbour
    return None


def falling_ramp(high, low):
    """up to the top, fast down to high, settle, slow down to low"""
    t_high = 30e-6 + (TOP - high) / FAST
    t_low = t_high + HOLD + (high - low) / SLOW
    points = [(0, 0), (10e-6, TOP), (30e-6, TOP), (t_high, high), (t_high + HOLD, high), (t_low, low)]
    return points, {"fall": (t_high + HOLD, t_low)}


def hysteresis_ramp(rise_low, rise_high, high, low):
    """fast up to rise_low, settle, slow up to rise_high, fast down to high, settle, slow down to low"""
    t_start = 10e-6 + START
    t_rise = t_start + (rise_high - rise_low) / SLOW
    t_high = t_rise + (rise_high - high) / FAST
    t_low = t_high + HOLD + (high - low) / SLOW
    points = [(0, 0), (10e-6, rise_low), (t_start, rise_low), (t_rise, rise_high),
              (t_high, high), (t_high + HOLD, high), (t_low, low)]
    return points, {"rise": (t_start, t_rise), "fall": (t_high + HOLD, t_low)}


def deck(code, points, temp, root, header, netlist, nodes=NODES):
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    pins = "\n".join(f"rt{bit} t{bit} {'vdd' if code >> bit & 1 else '0'} 1k" for bit in range(4))
    stop = points[-1][0]
    saved = " ".join(nodes)
    return f"""* trim code {code}
.include {header}
.temp {temp}
.include {netlist}
.include {root}/ip/iw_por.sp
xdut vdd 0 t0 t1 t2 t3 0 rst_n iw_por
vsup vs 0 pwl({pwl})
rs vs vdd 10
cl rst_n 0 50f
{pins}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
tran 100n {stop:.6g} 0 100n
wrdata wave.txt {saved}
.endc
.end
"""


class Runner:
    def __init__(self, folder, root, header, netlist, nodes=NODES):
        self.folder, self.root = Path(folder), root
        self.header, self.netlist, self.nodes = header, netlist, tuple(nodes)
        self.count = 0
        self.signals = None     # the last run's waveform

    def trips(self, code, temp, points, windows):
        self.count += 1
        self.signals = None
        name = f"trim{self.count}_code{code}_t{temp}"
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        wave = folder / "wave.txt"
        wave.unlink(missing_ok=True)
        (folder / "run.sp").write_text(deck(code, points, temp, self.root, self.header, self.netlist, self.nodes))
        began = time.monotonic()
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                errors="replace")
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        if result.returncode != 0:
            raise MeasureError(f"ngspice exit {result.returncode} in {name}")
        check_log(log)
        if f"TEMP = {temp:.6f}" not in log:
            raise MeasureError(f"{name} did not run at {temp} C")
        self.signals = signals = read_waveform(wave)
        found = {edge: trip(signals["time"], signals["v(vdd)"], signals["v(xdut.good)"], edge, *span)
                 for edge, span in windows.items()}
        seconds = time.monotonic() - began
        print(f"* {name}: " + ", ".join(f"{e} {v * 1e3:.1f} mV" for e, v in found.items())
              + f", {seconds:.0f} s", file=sys.stderr)
        return found

    def falling(self, code, temp, guess):
        try:
            return self.trips(code, temp, *falling_ramp(guess + NEAR, guess - NEAR))["fall"]
        except WindowMiss as miss:
            print(f"* code {code}: {miss}, wide window", file=sys.stderr)
            return self.trips(code, temp, *falling_ramp(WIDE[1], WIDE[0]))["fall"]

    def hysteresis(self, code, temp, base):
        try:
            return self.trips(code, temp, *hysteresis_ramp(base - NEAR, base + SPAN, base + NEAR, base - NEAR))
        except WindowMiss as miss:
            print(f"* code {code}: {miss}, wide windows", file=sys.stderr)
            return self.trips(code, temp, *hysteresis_ramp(base - 0.1, base + 1.5 * SPAN, base + 0.15, base - 0.15))


def expected(trips, code):
    return trips[MIDDLE] * (1 + STEP) ** (code - MIDDLE)


def search(runner):
    trips = {MIDDLE: runner.trips(MIDDLE, 27, *falling_ramp(WIDE[1], WIDE[0]))["fall"]}
    code = predict_code(MIDDLE, trips[MIDDLE])
    while code is not None:
        if code not in trips:
            trips[code] = runner.falling(code, 27, expected(trips, code))
        code = next_code(trips)
    return pick_code(trips), trips


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    runner = Runner(folder, root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    code, trips = search(runner)

    for end in (CODES[0], CODES[-1]):
        if end not in trips:
            trips[end] = runner.falling(end, 27, expected(trips, end))

    base = trips[code]
    found = runner.hysteresis(code, temp, base)
    print(f"code = {code}")
    print(f"trip_code0_mv = {trips[CODES[0]] * 1e3:.2f}")
    print(f"trip_code15_mv = {trips[CODES[-1]] * 1e3:.2f}")
    print(f"trip_fall_mv = {found['fall'] * 1e3:.2f}")
    print(f"hyst_mv = {(found['rise'] - found['fall']) * 1e3:.2f}")
    print(f"drift_mv = {(found['fall'] - base) * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
