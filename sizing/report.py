import math

import numpy as np

from . import ekv
from .fit import channel_only
from .sweep import WIDTH

TABLE_LENGTHS = (0.13, 1.0, 10.0)
TABLE_INVERSIONS = (0.01, 0.1, 0.3, 1.0, 3.0, 10.0, 30.0, 100.0)
PREFIXES = ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))


def si(value, unit=""):
    if value is None or not math.isfinite(value):
        return "-"
    for scale, prefix in PREFIXES:
        if abs(value) >= scale:
            return f"{value / scale:.3g} {prefix}{unit}".strip()
    return f"{value:.3g} {unit}".strip()


def number(value, digits=3):
    if value is None or not math.isfinite(value):
        return "-"
    return f"{value:.{digits}g}"


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def at_inversion(curves, fit, inversion):
    specific = fit["is_square"] * WIDTH / curves.length
    clean = channel_only(curves)
    rising = clean & (curves.gm > 0)
    if rising.sum() < 3:
        return None
    start = np.argmax(rising)
    stop = start + np.argmin(rising[start:]) if not rising[start:].all() else len(rising)
    gate = curves.gate[start:stop]
    current = curves.current[start:stop]
    target = inversion * specific
    if target < current[0] or target > current[-1]:
        return None
    vg = float(np.interp(np.log(target), np.log(current), gate))
    gm = float(np.interp(vg, curves.gate, curves.gm))
    gds = float(np.interp(vg, curves.gate, curves.gds))
    cgg = float(np.interp(vg, curves.gate, curves.cgg))
    return {"vg": vg, "id": target, "gm_id": gm / target, "gm_gds": gm / gds if gds > 0 else math.nan, "ft": gm / (2 * math.pi * cgg), "cgg": cgg}


def device_table(curves, fit):
    header = ["IF", "region", "|VGS| V", "ID", "gm/ID meas", "gm/ID ekv", "gm/gds meas", "gm/gds ekv", "fT meas", "fT ekv"]
    rows = []
    for inversion in TABLE_INVERSIONS:
        point = at_inversion(curves, fit, inversion)
        predicted = float(ekv.gm_over_id(inversion, fit["n"], curves.ut))
        if point is None:
            rows.append([number(inversion), ekv.region(inversion), "-", "-", "-", number(predicted), "-", number(predicted * fit["va"]), "-", "-"])
            continue
        ft_ekv = predicted * point["id"] / (2 * math.pi * point["cgg"])
        rows.append([
            number(inversion), ekv.region(inversion), f"{point['vg']:.3f}", si(point["id"], "A"),
            number(point["gm_id"]), number(predicted),
            number(point["gm_gds"]), number(predicted * fit["va"]),
            si(point["ft"], "Hz"), si(ft_ekv, "Hz"),
        ])
    return markdown(header, rows)


def fit_table(fits):
    header = ["corner", "type", "L um", "n", "Kp uA/V2", "IS/sq nA", "VA V", "Vdsat V", "at IF", "Cgg fF (ac, ramp)"]
    rows = []
    for corner, summary in fits.items():
        for kind in ("n", "p"):
            for length, fit in summary[kind].items():
                rows.append([
                    corner, kind, length, f"{fit['n']:.3f}", f"{fit['kp'] * 1e6:.1f}", f"{fit['is_square'] * 1e9:.0f}",
                    f"{fit['va']:.2f}", f"{fit['vdsat']:.3f}", f"{fit['va_if']:.1f}",
                    f"{fit['cgg_ac'] * 1e15:.2f}, {fit['cgg_ramp'] * 1e15:.2f}",
                ])
    return markdown(header, rows)


def tables(curves_by_corner, fits):
    parts = ["# sizing tables", "", f"W = {WIDTH:g} um, VDS = 0.6 V, source and bulk at 0 (p mirrored); fT ekv uses the ekv gm with the measured Cgg; gm/gds ekv is ekv gm/ID times the fitted VA.", "", "## fits", "", fit_table(fits), ""]
    for corner, curves in curves_by_corner.items():
        for kind in ("n", "p"):
            for length in TABLE_LENGTHS:
                fit = fits[corner][kind][f"{length:g}"]
                parts += [f"## {kind} L={length:g} um, {corner} ({fits[corner]['section']}, {fits[corner]['temp']:g} C)", "", device_table(curves[(kind, length)], fit), ""]
    return "\n".join(parts)
