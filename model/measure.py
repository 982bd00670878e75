"""Figures of the block runs: settled levels, comparator edges, tap ratios, noise."""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.append(str(Path(__file__).resolve().parents[1] / "benches"))
from trim import MeasureError, WindowMiss, check_log, crossing, instance, read_waveform, trip  # noqa: E402,F401


def column(wave, name, path="sweep"):
    if name not in wave:
        raise MeasureError(f"{path}: no column {name}")
    return wave[name]


def settled(time, value, start, stop):
    """mean over a window, which must lie inside the run"""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"window {start:g}-{stop:g} s outside the run")
    return float(np.mean(value[inside]))


def comparator_edges(wave, start, turn, path="sweep"):
    """INM - INP where GOOD falls on the way up and rises on the way down; the rising edge must
    lie below the falling one, or the sweep's direction or sign is wrong"""
    time = column(wave, "time", path)
    x = column(wave, "v(inm)", path) - column(wave, "v(inp)", path)
    good = column(wave, "v(good)", path)
    half = column(wave, "v(vdd)", path) / 2
    fall = crossing(time, x, good, half, "fall", start, turn)
    rise = crossing(time, x, good, half, "rise", turn, time[-1])
    if rise > fall:
        raise MeasureError(f"{path}: comparator hysteresis of the wrong sign "
                           f"(falls at {fall * 1e3:.3f} mV, rises at {rise * 1e3:.3f} mV)")
    return fall, rise


def fit_temperature(temps, values):
    """value at 27 C, slope and curvature about 27 C, exact through three runs"""
    if len(temps) < 3 or len(set(temps)) < 3:
        raise MeasureError("the temperature fit needs three temperatures")
    dt = np.array(temps, dtype=float) - 27.0
    curve, slope, at27 = np.polyfit(dt, np.array(values, dtype=float), 2)
    return [float(at27), float(slope), float(curve)]


def fit_supply(supplies, values):
    """slope of a value against the supply, least squares"""
    if len(supplies) < 2:
        raise MeasureError("the supply fit needs two supplies")
    slope, _ = np.polyfit(np.array(supplies, dtype=float), np.array(values, dtype=float), 1)
    return float(slope)


def tap_ratios(wave, prefix, path="taps"):
    """v(tapN) / v(vdd) for the 16 taps, each averaged over the sweep's supplies"""
    supply = column(wave, "v(vdd)", path)
    return [float(np.mean(column(wave, f"v({prefix}.tap{code})", path) / supply)) for code in range(16)]


def integrate(frequency, density, low, high):
    """integral of a density squared from low to high, trapezoids on the log grid"""
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 2:
        raise MeasureError(f"noise band {low:g}-{high:g} Hz outside the analysis")
    f = frequency[inside]
    power = density[inside] ** 2
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(f)))


def bandwidth(frequency, gain):
    """first frequency where the gain is 3 dB below its low-frequency value"""
    if gain[0] <= 0 or not np.all(np.isfinite(gain)):
        raise MeasureError("no gain in the noise run")
    below = np.nonzero(gain < gain[0] / math.sqrt(2))[0]
    if not below.size:
        raise MeasureError("the comparator's gain does not roll off inside the noise run")
    i = below[0]
    # log interpolation between the two points around the corner
    g0, g1 = math.log(gain[i - 1]), math.log(gain[i])
    target = math.log(gain[0] / math.sqrt(2))
    share = (target - g0) / (g1 - g0)
    return float(math.exp(math.log(frequency[i - 1]) + share * math.log(frequency[i] / frequency[i - 1])))
