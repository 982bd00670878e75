"""Yield of the trip on the model. Each sample draws

    m, r, c ~ N(mean, sigma)          MOS, rhigh and cap_cmim (model/process.py), from the
                                      statistical die and the kit's sigmas (model/spread.py)
    VDD ~ U(1.08, 1.32 V), T ~ U(0, 70 C)
    dD, dOS, dr ~ N(0, sigma(m))      its own mismatch of drop, comparator edge and tap ratio

and is trimmed as the product is: the trim bench's search (benches/trim.py) on the sample's own
falling trips at 27 C, trip(code) = (D - OS) / (1 - r(code)), each seen with one draw of noise.
It fails, by its first cause:

    reference not in regulation, no comparator edge
                              as a share of the mismatch runs at its m, which gave no figures
    no trip on a die          as the share of statistical die with OK low or a trip not found,
                              in place of the two above when the die set the spread
    out of reach low / high   no code within 0.95 V +/- 30 mV at 27 C
    temperature drift         the trimmed code's trip at T leaves the window
    noise                     ... only with the noise of its use
    not released              rising trip at T at or above VDD
    hysteresis                rising minus falling trip outside 60-140 mV
"""
import sys
from pathlib import Path

import numpy as np

from .spread import corners
from .trip import CODES, TARGET, TRIM_TEMP, ModelError, worst

sys.path.append(str(Path(__file__).resolve().parents[1] / "benches"))
import trim  # noqa: E402

SUPPLY = (1.08, 1.32)
TEMPERATURE = (0.0, 70.0)
WINDOW = 0.030          # trimmed falling trip, 0.95 V either side
UNTRIMMED_3SIGMA = 0.045
UNTRIMMED_CODE = 8
HYSTERESIS = (0.060, 0.140)
CAUSES = ("reference not in regulation", "no comparator edge", "no trip on a die", "out of reach low",
          "out of reach high", "temperature drift", "noise", "not released", "hysteresis")
BANDS = (("ss side (m < -1.5)", -np.inf, -1.5), ("middle", -1.5, 1.5), ("ff side (m > 1.5)", 1.5, np.inf))


def draw_shift(rng, sigma, noise=0.0):
    """one sample's mismatch: drop, comparator offset and tap ratio, each one draw"""
    return {"drop": rng.normal(0, sigma["drop"]), "offset": rng.normal(0, sigma["offset"]) + rng.normal(0, noise),
            "ratio": rng.normal(0, sigma["ratio"])}


class Tester:
    """the trim bench's runner, with the sample's model trips at 27 C in place of simulations"""

    def __init__(self, corner, shift):
        self.corner, self.shift, self.count = corner, shift, 0

    def trips(self, code, temp, points, windows):
        return {"fall": self.falling(code, temp, None)}

    def falling(self, code, temp, guess):
        self.count += 1
        return self.corner.falling(code, temp, self.shift)


def trim_code(corner, shift):
    """the code that the trim bench picks from the sample's own trips at 27 C"""
    code, _ = trim.search(Tester(corner, shift))
    return code


def assess(corner, supply, temp, at_trim, at_use, blocked=None):
    """one sample trimmed at 27 C and used at (supply, temp): its code, trips and faults; blocked
    names a fault that its mismatch runs showed, which comes first"""
    reach = [corner.falling(code, TRIM_TEMP, at_trim) for code in CODES]
    code = trim_code(corner, at_trim)
    drifted = corner.falling(code, temp, at_trim)
    fall = corner.falling(code, temp, at_use)
    rise = corner.rising(code, temp, at_use)
    faults = [blocked] if blocked else []
    reached = True
    if max(reach) < TARGET - WINDOW:
        faults.append("out of reach low")
        reached = False
    if min(reach) > TARGET + WINDOW:
        faults.append("out of reach high")
        reached = False
    if reached and abs(drifted - TARGET) > WINDOW:
        faults.append("temperature drift")
    elif reached and abs(fall - TARGET) > WINDOW:
        faults.append("noise")
    if rise >= supply:
        faults.append("not released")
    if not HYSTERESIS[0] <= rise - fall <= HYSTERESIS[1]:
        faults.append("hysteresis")
    return {"supply": supply, "temp": temp, "code": code, "trim": reach[code], "reach": (min(reach), max(reach)),
            "fall": fall, "rise": rise, "faults": faults, "cause": faults[0] if faults else None,
            "trip_ok": abs(fall - TARGET) <= WINDOW, "released": rise < supply,
            "hyst_ok": HYSTERESIS[0] <= rise - fall <= HYSTERESIS[1]}


def reachable(corner):
    """some code's falling trip at 27 C lies within 0.95 V +/- 30 mV"""
    return any(abs(corner.falling(code, TRIM_TEMP) - TARGET) <= WINDOW for code in CODES)


def reach_edge(process, spread=None, directions=72, limit=6.0):
    """least rho at which (m, r) lies rho sigma of the spread from its mean along (cos a, sin a),
    c at its mean, no mismatch, and leaves the trim's reach: (rho, m, r), or None inside rho <= limit"""
    spread = spread or corners()
    edge = None
    for a in np.linspace(0, 2 * np.pi, directions, endpoint=False):
        unit = np.array([np.cos(a), np.sin(a)])
        inside = lambda rho: reachable(process.corner(*spread.point([*(rho * unit), 0.0])))  # noqa: E731
        grid = np.arange(0.1, limit + 1e-9, 0.1)
        outside = next((rho for rho in grid if not inside(rho)), None)
        if outside is None:
            continue
        low, high = outside - 0.1, outside
        for _ in range(20):
            middle = (low + high) / 2
            low, high = (middle, high) if inside(middle) else (low, middle)
        if edge is None or high < edge[0]:
            m, r, _ = spread.point([*(high * unit), 0.0])
            edge = (float(high), float(m), float(r))
    return edge


def run(process, samples=2000, seed=7, spread=None):
    """samples drawn from one seeded generator, in a fixed order of draws; spread: model/spread.py,
    the kit's corners at 3 sigma when None"""
    spread = spread or corners()
    rng = np.random.default_rng(seed)
    rows = []
    for _ in range(samples):
        m, r, c = spread.draw(rng)
        supply = rng.uniform(*SUPPLY)
        temp = rng.uniform(*TEMPERATURE)
        corner = process.corner(m, r, c)
        shift = draw_shift(rng, corner.sigma)
        # the tester and the use each see their own noise
        at_trim = dict(shift, offset=shift["offset"] + rng.normal(0, corner.noise))
        at_use = dict(shift, offset=shift["offset"] + rng.normal(0, corner.noise))
        share, blocked = rng.uniform(), None
        rates = spread.failure_at(process, m)
        if share < rates["no_regulation"]:
            blocked = "reference not in regulation"
        elif share < rates["no_regulation"] + rates["no_edge"]:
            blocked = "no comparator edge"
        elif share < rates["no_regulation"] + rates["no_edge"] + rates["no_trip"]:
            blocked = "no trip on a die"
        row = assess(corner, supply, temp, at_trim, at_use, blocked)
        row.update(mos=float(m), rhigh=float(r), cap=float(c))
        rows.append(row)
    return rows


def untrimmed(corner, samples=2000, seed=7):
    """code 8 at 27 C over mismatch alone, as the untrimmed row"""
    rng = np.random.default_rng(seed)
    trips = np.array([corner.falling(UNTRIMMED_CODE, TRIM_TEMP, draw_shift(rng, corner.sigma))
                      for _ in range(samples)])
    return float(trips.mean()), float(trips.std(ddof=1))


def untrimmed_spread(process, spread, samples=2000, seed=7):
    """code 8 at 27 C over the drawn process and mismatch, as the statistical die measure it"""
    rng = np.random.default_rng(seed)
    trips = []
    for _ in range(samples):
        corner = process.corner(*spread.draw(rng))
        trips.append(corner.falling(UNTRIMMED_CODE, TRIM_TEMP, draw_shift(rng, corner.sigma)))
    return float(np.mean(trips)), float(np.std(trips, ddof=1))


def summary(rows):
    """yields, failures by first cause and by any cause, picked codes, and the MOS bands"""
    if not rows:
        raise ModelError("no sample")

    def part(selected):
        count = len(selected)
        falls = [r["fall"] for r in selected]
        if not count:
            return {"samples": 0}
        return {"samples": count,
                "trip_yield": sum(r["trip_ok"] for r in selected) / count,
                "release_yield": sum(r["released"] for r in selected) / count,
                "hyst_yield": sum(r["hyst_ok"] for r in selected) / count,
                "all_yield": sum(not r["faults"] for r in selected) / count,
                "failures": sum(bool(r["faults"]) for r in selected),
                "fall_min": min(falls), "fall_max": max(falls),
                "farthest": max(falls, key=lambda f: abs(f - TARGET))}
    bands = {name: part([r for r in rows if "mos" in r and low <= r["mos"] < high]) for name, low, high in BANDS}
    drawn = {name: b["farthest"] for name, b in bands.items() if b["samples"]}
    return {"all": part(rows), "corners": bands, "worst": worst(drawn, TARGET) if drawn else None,
            "first_cause": {cause: sum(r["cause"] == cause for r in rows) for cause in CAUSES},
            "any_cause": {cause: sum(cause in r["faults"] for r in rows) for cause in CAUSES},
            "codes": [sum(r["code"] == code for r in rows) for code in CODES]}
