"""The distribution that the yield draws m, r and c from (the axes of model/process.py).

From the statistical die (make statistics, build/statistics/fit.json):

    r ~ N(0, s_r), c ~ N(0, s_c)    the kit's own statistical sigmas on the corner axes:
        s_r = k_r rsh_typ / ((rsh_wcs - rsh_bcs) / 6)     resistors_stat.lib, cornerRES.lib
        s_c = k_c carea_typ / ((carea_wcs - carea_bcs) / 6)  capacitors_stat.lib, cornerCAP.lib
    m ~ N(mu_m, s_m)    from the die's untrimmed trip T (code 8, 27 C), with the model's slopes at
        the typical point a = dT/dm, b = dT/dr, g = dT/dc (central differences over +-1) and its
        own mismatch sigma of T at tt, s_x:
            mu_m  = (mean T - T(0, 0, 0)) / a
            s_m^2 = (sigma_T^2 - (b s_r)^2 - (g s_c)^2 - s_x^2) / a^2
    The die with OK low or a trip not found fail that share of the samples, in place of the
    shares of the mismatch runs at ss, tt and ff (the die carry mismatch too).

Fallback, only without a fit (make model STATISTICS=): m, r, c ~ N(0, 1), each with the kit's
corner at 3 sigma, and the mismatch runs' shares; nothing measured then places the die on the
MOS line between ss and ff.
"""
import json
import math
import os
import re
from pathlib import Path

import numpy as np

from .trip import TRIM_TEMP, ModelError

UNTRIMMED_CODE = 8
GAUSS = r"gauss\(\s*{name}_norm\s*,\s*([0-9.eE+-]+)\s*,"
PASSIVES = {"r": ("resistors_stat.lib", "cornerRES.lib", "rsh_rhigh", ("res_typ", "res_bcs", "res_wcs")),
            "c": ("capacitors_stat.lib", "cornerCAP.lib", "cap_carea", ("cap_typ", "cap_bcs", "cap_wcs"))}


def models_dir():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


def product(text):
    """a kit value such as 1.1*1.5E-15"""
    try:
        return math.prod(float(part) for part in text.split("*"))
    except ValueError:
        raise ModelError(f"kit value {text!r} is not a product of numbers") from None


def section_value(text, section, name):
    """.param name = value inside .LIB section ... .ENDL"""
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".lib" and words[1:2] == [section]:
            inside = True
        elif inside and words[:1] and words[0].lower() == ".endl":
            break
        elif inside:
            found = re.match(rf"\s*\.param\s+{name}\s*=\s*(\S+)\s*$", line, re.I)
            if found:
                return product(found.group(1))
    raise ModelError(f"no {name} in section {section}")


def kit_sigma(axis, folder=None):
    """the kit's statistical sigma of a passive on the model's corner axis (bcs -3, wcs +3)"""
    folder = Path(folder or models_dir())
    stat, corner, name, (typ, bcs, wcs) = PASSIVES[axis]
    try:
        stat_text, corner_text = (folder / stat).read_text(), (folder / corner).read_text()
    except FileNotFoundError as error:
        raise ModelError(f"no kit file {error.filename}") from None
    found = re.search(GAUSS.format(name=name), stat_text)
    if not found:
        raise ModelError(f"no gauss({name}_norm, ...) in {stat}")
    relative = float(found.group(1))
    values = {key: section_value(corner_text, key, name) for key in (typ, bcs, wcs)}
    unit = (values[wcs] - values[bcs]) / 6
    if not unit > 0:
        raise ModelError(f"{corner}: {wcs} is not above {bcs}")
    return relative * values[typ] / unit


def read_fit(path):
    """the statistics summary's fit.json, checked"""
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ModelError(f"no statistics fit {path}: run make statistics first") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"garbled statistics fit {path}: {error}") from None
    try:
        untrimmed, die, blocked = record["untrimmed"], int(record["die"]), int(record["blocked"])
        mean, sigma = float(untrimmed["mean"]), float(untrimmed["sigma"])
        code, temp, counted = int(untrimmed["code"]), float(untrimmed["temp"]), int(untrimmed["die"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"garbled statistics fit {path}: {error!r}") from None
    if (code, temp) != (UNTRIMMED_CODE, TRIM_TEMP):
        raise ModelError(f"{path}: untrimmed trip at code {code}, {temp} C, not code 8, 27 C")
    if not (math.isfinite(mean) and math.isfinite(sigma) and sigma > 0 and 2 <= counted <= die and 0 <= blocked <= die):
        raise ModelError(f"garbled statistics fit {path}")
    return {"mean": mean, "sigma": sigma, "die": die, "measured": counted, "blocked": blocked,
            "command": record.get("command", "")}


def slope(process, axis, code=UNTRIMMED_CODE):
    """dT/d(axis) at the typical point, central difference over +-1"""
    at = lambda x: process.corner(*(x if i == axis else 0.0 for i in range(3))).falling(code, TRIM_TEMP)  # noqa: E731
    return (at(1.0) - at(-1.0)) / 2


def mismatch_sigma(corner, code=UNTRIMMED_CODE):
    """sigma of T from the corner's own mismatch of drop, edge and tap ratio, drawn independent"""
    steps = {"drop": 1e-4, "offset": 1e-4, "ratio": 1e-5}
    total = 0.0
    for key, step in steps.items():
        gain = (corner.falling(code, TRIM_TEMP, {key: step}) - corner.falling(code, TRIM_TEMP, {key: -step})) / (2 * step)
        total += (gain * corner.sigma[key]) ** 2
    return math.sqrt(total)


class Spread:
    """m, r, c ~ N(mean, sigma); blocked: share of samples that fail as the die with no trip did,
    or None for the mismatch runs' shares"""

    def __init__(self, mean, sigma, source, blocked=None, details=None):
        self.mean, self.sigma = np.array(mean, dtype=float), np.array(sigma, dtype=float)
        self.source, self.blocked, self.details = source, blocked, dict(details or {})

    def draw(self, rng):
        return self.mean + self.sigma * rng.standard_normal(3)

    def point(self, z):
        """(m, r, c) at z sigma on each axis"""
        return self.mean + self.sigma * np.asarray(z, dtype=float)

    def failure_at(self, process, m):
        if self.blocked is None:
            return dict(process.failure_at(m), no_trip=0.0)
        return {"no_regulation": 0.0, "no_edge": 0.0, "no_trip": self.blocked}

    def record(self):
        return {"source": self.source, "mean": [float(x) for x in self.mean], "sigma": [float(x) for x in self.sigma],
                "blocked": self.blocked, **self.details}


def corners():
    """the fallback: each variable N(0, 1), the kit's corner at 3 sigma"""
    return Spread([0.0, 0.0, 0.0], [1.0, 1.0, 1.0], "corners")


def from_statistics(process, path, folder=None):
    """m from the die's untrimmed trip, r and c from the kit's statistical sigmas"""
    die = read_fit(path)
    s_r, s_c = kit_sigma("r", folder), kit_sigma("c", folder)
    a, b, g = (slope(process, axis) for axis in range(3))
    if abs(a) < 1e-4:
        raise ModelError(f"the model's trip moves {a * 1e3:.3f} mV per unit of m: no MOS axis to map onto")
    typical = process.corner(0.0, 0.0, 0.0)
    s_x = mismatch_sigma(typical)
    rest = (b * s_r) ** 2 + (g * s_c) ** 2 + s_x ** 2
    if die["sigma"] ** 2 <= rest:
        raise ModelError(f"the die's untrimmed sigma ({die['sigma'] * 1e3:.2f} mV) is no wider than the model's "
                         f"mismatch and passives ({math.sqrt(rest) * 1e3:.2f} mV): no MOS spread to fit")
    s_m = math.sqrt(die["sigma"] ** 2 - rest) / abs(a)
    mu_m = (die["mean"] - typical.falling(UNTRIMMED_CODE, TRIM_TEMP)) / a
    details = {"fit": str(path), "die": die["die"], "die_measured": die["measured"], "die_blocked": die["blocked"],
               "die_mean": die["mean"], "die_sigma": die["sigma"], "model_typical": typical.falling(UNTRIMMED_CODE, TRIM_TEMP),
               "slope_m": a, "slope_r": b, "slope_c": g, "mismatch_sigma": s_x, "statistics_command": die["command"]}
    return Spread([mu_m, 0.0, 0.0], [s_m, s_r, s_c], "statistics", die["blocked"] / die["die"], details)
