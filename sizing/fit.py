from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ekv
from .sweep import AC_GATE, FILES, GDS_DRAINS, LENGTHS, VDD, WIDTH, label

SATURATION_DRAIN = 0.6
EARLY_INVERSION = 10.0
CGG_AGREEMENT = 0.05
LEAK_AGREEMENT = 0.02
NEGATIVE_GDS = 1e-4
KINDS = ("n", "p")
DRAIN_SIGN = {"n": 1.0, "p": -1.0}


class FitError(Exception):
    pass


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"missing sweep file {path}: run the sweep first (python3 -m sizing)")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise FitError(f"sweep file {path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as problem:
        raise FitError(f"unparsed line in {path}: {problem}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise FitError(f"sweep file {path}: {data.shape} values for {len(names)} columns")
    table = {}
    for index, name in enumerate(names):
        table.setdefault(name, data[:, index])
    return table


def column(table, name, path):
    if name not in table:
        raise FitError(f"sweep file {path} has no column {name}")
    return table[name]


@dataclass
class Curves:
    kind: str
    length: float
    ut: float
    gate: np.ndarray
    current: np.ndarray
    drain_side: np.ndarray
    gm: np.ndarray
    gds: np.ndarray
    source: np.ndarray
    source_current: np.ndarray
    drain: np.ndarray
    drain_gates: np.ndarray
    drain_current: np.ndarray
    cgg: np.ndarray
    cgg_ac: float


def split(values, key):
    levels = np.unique(np.round(key, 9))
    return levels, [values[np.isclose(key, level, atol=1e-9)] for level in levels]


def load_corner(folder, temp):
    folder = Path(folder)
    paths = {name: folder / name for name in FILES}
    tables = {name: read_table(path) for name, path in paths.items()}
    ut = ekv.thermal_voltage(temp)
    curves = {}
    for kind in KINDS:
        sign = DRAIN_SIGN[kind]
        for length in LENGTHS:
            tag = f"{kind}_{label(length)}"

            table, path = tables["idvg.txt"], paths["idvg.txt"]
            gate = column(table, "v(g)", path)
            drain = column(table, "v(d)", path)
            drain_current = sign * column(table, f"i(vd{tag})", path)
            channel = -sign * column(table, f"i(vs{tag})", path)
            middle = np.isclose(drain, SATURATION_DRAIN)
            low = np.isclose(drain, GDS_DRAINS[0])
            high = np.isclose(drain, GDS_DRAINS[1])
            if not (middle.sum() == low.sum() == high.sum() > 10):
                raise FitError(f"{path}: expected gate sweeps at drain {GDS_DRAINS[0]}, {SATURATION_DRAIN}, {GDS_DRAINS[1]} V")
            gate_grid = gate[middle]
            current = channel[middle]
            gm = np.gradient(current, gate_grid)
            gds = (drain_current[high] - drain_current[low]) / (GDS_DRAINS[1] - GDS_DRAINS[0])

            table, path = tables["idvs.txt"], paths["idvs.txt"]
            source = column(table, "v(s)", path)
            source_current = sign * column(table, f"i(vd{tag})", path)

            table, path = tables["idvd.txt"], paths["idvd.txt"]
            steps = column(table, "v(g)", path)
            drain_gates, groups = split(np.arange(len(steps)), steps)
            if len({len(group) for group in groups}) != 1:
                raise FitError(f"{path}: drain sweeps of unequal length")
            drain_sweep = column(table, "v(d)", path)[groups[0]]
            drain_currents = np.array([sign * column(table, f"i(vd{tag})", path)[group] for group in groups])

            table, path = tables["cgg.txt"], paths["cgg.txt"]
            ramp_gate = column(table, "v(g)", path)
            time = column(table, "time", path)
            gate_charge_current = DRAIN_SIGN[kind] * column(table, f"i(vg{tag})", path)
            slope = np.gradient(ramp_gate, time)
            valid = (time > 0) & (slope > 0)
            cgg = np.interp(gate_grid, ramp_gate[valid], gate_charge_current[valid] / slope[valid])

            table, path = tables["ac.txt"], paths["ac.txt"]
            cgg_ac = float(column(table, f"cg{tag}", path)[0])

            curves[(kind, length)] = Curves(
                kind, length, ut, gate_grid, current, drain_current[middle], gm, gds,
                source, source_current, drain_sweep, drain_gates, drain_currents, cgg, cgg_ac,
            )
    return curves


def channel_only(curves):
    # source and drain currents agree: no junction or gate leakage
    return (curves.current > 0) & (np.abs(curves.drain_side - curves.current) <= LEAK_AGREEMENT * curves.current)


def slope_factor(curves):
    clean = channel_only(curves)
    if clean.sum() < 10:
        raise FitError(f"{curves.kind} L={curves.length:g}: too few leakage-free points in the gate sweep")
    gm_id = np.gradient(np.log(curves.current[clean]), curves.gate[clean])
    peak = float(gm_id.max())
    if peak <= 0:
        raise FitError(f"{curves.kind} L={curves.length:g}: gm/ID never positive")
    return 1.0 / (curves.ut * peak)


def transconductance_parameter(curves, n):
    root = np.sqrt(np.clip(curves.source_current, 0.0, None))
    slope = -np.gradient(root, curves.source)
    peak = float(slope.max())
    if peak <= 0:
        raise FitError(f"{curves.kind} L={curves.length:g}: sqrt(ID) does not fall with the source")
    return 2.0 / n * peak**2 * curves.length / WIDTH


def saturation_voltage(drain, current):
    third = np.gradient(np.gradient(np.gradient(current, drain), drain), drain)
    inside = (drain > drain[3]) & (drain < drain[-4])
    return float(drain[inside][np.argmax(third[inside])])


def early_voltage(drain, current, vdsat):
    window = drain >= 1.5 * vdsat
    if window.sum() < 5:
        raise FitError(f"no drain points between 1.5 Vdsat ({1.5 * vdsat:.3f} V) and {VDD} V")
    slope, intercept = np.polyfit(drain[window], current[window], 1)
    if slope <= 0:
        raise FitError(f"non-positive output conductance ({slope:.3g} S) above 1.5 Vdsat")
    return float(intercept / slope)


def fit_device(curves):
    n = slope_factor(curves)
    kp = transconductance_parameter(curves, n)
    square = ekv.specific_current_square(n, kp, curves.ut)
    specific = square * WIDTH / curves.length
    at_drain = np.argmin(np.abs(curves.drain - SATURATION_DRAIN))
    inversion = curves.drain_current[:, at_drain] / specific
    pick = int(np.argmin(np.abs(np.log(np.clip(inversion, 1e-30, None) / EARLY_INVERSION))))
    current = curves.drain_current[pick]
    vdsat = saturation_voltage(curves.drain, current)
    early = early_voltage(curves.drain, current, vdsat)
    leaky = curves.gate[~channel_only(curves)]
    return {
        "n": n,
        "kp": kp,
        "is_square": square,
        "va": early,
        "vdsat": vdsat,
        "va_vgs": float(curves.drain_gates[pick]),
        "va_if": float(inversion[pick]),
        "leak_vgs": float(leaky.max()) if leaky.size else None,
        "cgg_ac": curves.cgg_ac,
        "cgg_ramp": float(np.interp(AC_GATE, curves.gate, curves.cgg)),
    }


def anomalies(curves):
    notes = []
    name = f"{curves.kind} L={curves.length:g}"
    saturated = curves.drain >= 0.3
    for gate, current in zip(curves.drain_gates, curves.drain_current):
        gds = np.gradient(current, curves.drain)
        if np.any(gds[saturated] < -NEGATIVE_GDS * current[saturated]):
            worst = curves.drain[saturated][np.argmin(gds[saturated])]
            notes.append(f"{name}: negative gds at VG={gate:.3f} V, VD={worst:.3f} V")
            break
    if np.any(curves.gm[channel_only(curves)] < 0):
        notes.append(f"{name}: negative gm in the leakage-free gate sweep")
    if np.any(curves.cgg <= 0):
        notes.append(f"{name}: non-positive Cgg in the gate ramp")
    mismatch = abs(curves.cgg_ac / np.interp(AC_GATE, curves.gate, curves.cgg) - 1)
    if mismatch > CGG_AGREEMENT:
        notes.append(f"{name}: Cgg from ramp and ac differ by {100 * mismatch:.1f} %")
    return notes


def fit_corner(folder, corner):
    curves = load_corner(folder, corner.temp)
    fits = {kind: {} for kind in KINDS}
    notes = []
    for (kind, length), device in curves.items():
        fits[kind][f"{length:g}"] = fit_device(device)
        notes += [f"{corner.name} {note}" for note in anomalies(device)]
    summary = {"section": corner.section, "temp": corner.temp, "ut": ekv.thermal_voltage(corner.temp)}
    return curves, dict(summary, **fits), notes
