"""Yield of the trip on the model: process corner, supply, temperature, mismatch and noise drawn
per sample, the part trimmed at 27 C and used at its own supply and temperature."""
import numpy as np

from .trip import TARGET, TRIM_TEMP, ModelError, worst

SUPPLY = (1.08, 1.32)
TEMPERATURE = (0.0, 70.0)
WINDOW = 0.030          # trimmed falling trip, 0.95 V either side
UNTRIMMED_3SIGMA = 0.045
UNTRIMMED_CODE = 8
HYSTERESIS = (0.060, 0.140)


def draw_shift(rng, sigma, noise=0.0):
    """one sample's mismatch: drop, comparator offset and tap ratio, each one draw"""
    return {"drop": rng.normal(0, sigma["drop"]), "offset": rng.normal(0, sigma["offset"]) + rng.normal(0, noise),
            "ratio": rng.normal(0, sigma["ratio"])}


def run(corners, samples=2000, seed=7):
    if not corners:
        raise ModelError("no fitted corner")
    for corner in corners.values():
        for key in ("drop", "offset", "ratio"):
            if key not in corner.sigma:
                raise ModelError(f"{corner.name}: no mismatch sigma of {key}")
    rng = np.random.default_rng(seed)
    names = sorted(corners)
    rows = []
    for _ in range(samples):
        name = names[rng.integers(len(names))]
        corner = corners[name]
        supply = rng.uniform(*SUPPLY)
        temp = rng.uniform(*TEMPERATURE)
        shift = draw_shift(rng, corner.sigma)
        # the tester and the use each see their own noise
        at_trim = dict(shift, offset=shift["offset"] + rng.normal(0, corner.noise))
        at_use = dict(shift, offset=shift["offset"] + rng.normal(0, corner.noise))
        code = corner.pick(at_trim)
        fall = corner.falling(code, temp, at_use)
        rise = corner.rising(code, temp, at_use)
        rows.append({"corner": name, "supply": supply, "temp": temp, "code": code, "fall": fall, "rise": rise,
                     "trip_ok": abs(fall - TARGET) <= WINDOW, "released": rise < supply,
                     "hyst_ok": HYSTERESIS[0] <= rise - fall <= HYSTERESIS[1]})
    return rows


def untrimmed(corner, samples=2000, seed=7):
    """code 8 at 27 C over mismatch alone, as the untrimmed row"""
    rng = np.random.default_rng(seed)
    trips = np.array([corner.falling(UNTRIMMED_CODE, TRIM_TEMP, draw_shift(rng, corner.sigma))
                      for _ in range(samples)])
    return float(trips.mean()), float(trips.std(ddof=1))


def summary(rows):
    """yields over all samples and per corner, and the corner whose trips lie farthest from the target"""
    def part(selected):
        count = len(selected)
        if not count:
            raise ModelError("no sample in a corner")
        falls = [r["fall"] for r in selected]
        return {"samples": count,
                "trip_yield": sum(r["trip_ok"] for r in selected) / count,
                "release_yield": sum(r["released"] for r in selected) / count,
                "hyst_yield": sum(r["hyst_ok"] for r in selected) / count,
                "all_yield": sum(r["trip_ok"] and r["released"] and r["hyst_ok"] for r in selected) / count,
                "fall_min": min(falls), "fall_max": max(falls),
                "farthest": max(falls, key=lambda f: abs(f - TARGET))}
    corners = sorted({r["corner"] for r in rows})
    parts = {name: part([r for r in rows if r["corner"] == name]) for name in corners}
    return {"all": part(rows), "corners": parts,
            "worst": worst({name: parts[name]["farthest"] for name in corners}, TARGET)}
