"""Process as three continuous variables, each N(0, 1) with the kit's corner at 3 sigma:

    m   global MOS variation, ss at -3, tt at 0, ff at +3
    r   rhigh's sheet resistance, bcs (1020 ohm/sq) at -3, 1360 at 0, wcs (1700) at +3
    c   cap_cmim's area capacitance, bcs (0.9 x 1.5 fF/um2) at -3, wcs (1.1 x) at +3

The kit's rhigh and cap corners are one sheet value each, so r and c are those values scaled.
Its ss and ff move a dozen PSP parameters together, so m is the one variable along that line.
Every figure f of a fitted corner (the drop and its slopes, the comparator's edges, every tap
ratio, the noise) is interpolated, not the device parameters:

    f(m, r, c) = B(m, r) + G(c) - G(r)

B is quadratic in m and in r with every cross term (m r, m2 r, m r2, m2 r2), exact through the
nine block runs at MOS x passives, where rhigh and cap_cmim sit at the same corner; G is the
quadratic in c through the three tt runs with cap_cmim alone at bcs, typical and wcs, so that
cap_cmim's own part is taken out of B and added back at c. Mismatch sigma follows m piecewise
linearly through its runs at ss, tt and ff (typical passives), held beyond 3 sigma, as does the
share of those runs whose reference was not in regulation or whose comparator gave no edge.
"""
import json
from dataclasses import asdict

import numpy as np

from .trip import Corner, ModelError

NODES = (-3.0, 0.0, 3.0)
MOS = {"ss": -3.0, "tt": 0.0, "ff": 3.0}
PASSIVE = {"bcs": -3.0, "typ": 0.0, "wcs": 3.0}

# block runs: name -> (m, r, c), the configuration's corner names
GRID = {f"{mos}_{passive}": (m, p, p) for mos, m in MOS.items() for passive, p in PASSIVE.items()}
CAP_ALONE = {"tt_cap_bcs": (0.0, 0.0, -3.0), "tt_typ": (0.0, 0.0, 0.0), "tt_cap_wcs": (0.0, 0.0, 3.0)}
RUNS = dict(GRID, **CAP_ALONE)
MISMATCH = {"ss_typ": -3.0, "tt_typ": 0.0, "ff_typ": 3.0}
SIGMAS = ("drop", "offset", "ratio")
COUNTS = ("runs", "no_regulation", "no_edge")


def lagrange(x):
    """w_i(x) of the quadratic through the nodes -3, 0, 3: f(x) = sum w_i f(x_i)"""
    a, b, c = NODES
    return np.array([(x - b) * (x - c) / ((a - b) * (a - c)),
                     (x - a) * (x - c) / ((b - a) * (b - c)),
                     (x - a) * (x - b) / ((c - a) * (c - b))])


def temperatures(corners):
    """tap-ratio temperatures that every run holds"""
    common = None
    for corner in corners:
        for table in (corner.ratio_fall, corner.ratio_rise):
            temps = {float(t) for t in table}
            common = temps if common is None else common & temps
    if not common:
        raise ModelError("the block runs share no tap-ratio temperature")
    return sorted(common)


def flatten(corner, temps):
    """a corner's figures as one vector, in a fixed order"""
    fall = {float(t): v for t, v in corner.ratio_fall.items()}
    rise = {float(t): v for t, v in corner.ratio_rise.items()}
    values = list(corner.drop) + [corner.drop_supply] + list(corner.offset_fall) + list(corner.offset_rise)
    for temp in temps:
        if len(fall[temp]) != 16 or len(rise[temp]) != 16:
            raise ModelError(f"{corner.name}: {len(fall[temp])} tap ratios at {temp} C, expected 16")
        values += list(fall[temp]) + list(rise[temp])
    return np.array(values + [corner.noise], dtype=float)


def unflatten(vector, temps, name):
    v = [float(x) for x in vector]
    fall, rise, at = {}, {}, 10
    for temp in temps:
        fall[temp], rise[temp] = v[at:at + 16], v[at + 16:at + 32]
        at += 32
    return Corner(name=name, drop=v[0:3], drop_supply=v[3], offset_fall=v[4:7], offset_rise=v[7:10],
                  ratio_fall=fall, ratio_rise=rise, noise=v[at])


class Process:
    """the fitted figures at the block runs and the mismatch sigmas at ss, tt and ff"""

    def __init__(self, fits, sigmas):
        missing = sorted(set(RUNS) - set(fits))
        if missing:
            raise ModelError(f"no block run at {', '.join(missing)}")
        missing = sorted(set(MISMATCH) - set(sigmas))
        if missing:
            raise ModelError(f"no mismatch sigma at {', '.join(missing)}")
        for name, sigma in sigmas.items():
            for key in SIGMAS:
                if key not in sigma or not sigma[key] > 0:
                    raise ModelError(f"{name}: no mismatch sigma of {key}")
            for key in COUNTS:
                if key not in sigma:
                    raise ModelError(f"{name}: no count of {key} in its mismatch runs")
            if not sigma["runs"] > 0:
                raise ModelError(f"{name}: no mismatch runs")
        self.fits, self.sigmas = dict(fits), dict(sigmas)
        self.temps = temperatures(self.fits[name] for name in RUNS)
        vector = {name: flatten(self.fits[name], self.temps) for name in RUNS}
        self.grid = np.array([[vector[f"{mos}_{passive}"] for passive in PASSIVE] for mos in MOS])
        self.cap = np.array([vector[name] for name in CAP_ALONE])

    def figures(self, m, r, c):
        """f = B(m, r) + G(c) - G(r), each a quadratic through its runs"""
        wm, wr, wc = lagrange(m), lagrange(r), lagrange(c)
        base = np.einsum("i,j,ijk->k", wm, wr, self.grid)
        return base + (wc - wr) @ self.cap

    def sigma_at(self, m):
        """mismatch sigma at m: linear between ss, tt and ff, held beyond them"""
        nodes = sorted(MISMATCH.items(), key=lambda item: item[1])
        at = [x for _, x in nodes]
        return {key: float(np.interp(m, at, [self.sigmas[name][key] for name, _ in nodes])) for key in SIGMAS}

    def failure_at(self, m):
        """share of mismatch runs at m with the reference not in regulation, or with no comparator
        edge: n / runs at ss, tt and ff, linear between them, held beyond them"""
        nodes = sorted(MISMATCH.items(), key=lambda item: item[1])
        at = [x for _, x in nodes]
        return {key: float(np.interp(m, at, [self.sigmas[name][key] / self.sigmas[name]["runs"]
                                             for name, _ in nodes])) for key in ("no_regulation", "no_edge")}

    def corner(self, m, r, c, name=None):
        """the fitted corner at (m, r, c), with its mismatch sigma"""
        corner = unflatten(self.figures(m, r, c), self.temps, name or f"m{m:+.2f} r{r:+.2f} c{c:+.2f}")
        corner.sigma = self.sigma_at(m)
        return corner

    def drop_terms(self):
        """the drop at 27 C as a polynomial in m and r, V: {'1': , 'm': , 'r': , 'mr': , ...}"""
        grid = self.grid[:, :, 0]
        powers = [(i, j) for i in range(3) for j in range(3)]
        rows = [[x ** i * y ** j for i, j in powers] for x in NODES for y in NODES]
        coefficients = np.linalg.solve(np.array(rows), grid.reshape(-1))
        label = lambda i, j: ("m" * i + "r" * j).replace("mm", "m2").replace("rr", "r2") or "1"  # noqa: E731
        return {label(i, j): float(k) for (i, j), k in zip(powers, coefficients)}

    def save(self, path):
        record = {"fits": {name: asdict(corner) for name, corner in self.fits.items()}, "sigmas": self.sigmas}
        with open(path, "w") as out:
            json.dump(record, out, indent=1)

    @classmethod
    def load(cls, path):
        try:
            with open(path) as source:
                record = json.load(source)
            fits = {name: Corner(**data) for name, data in record["fits"].items()}
            return cls(fits, record["sigmas"])
        except FileNotFoundError:
            raise ModelError(f"no fitted process {path}") from None
        except (json.JSONDecodeError, TypeError, KeyError, AttributeError) as error:
            raise ModelError(f"garbled fitted process {path}: {error}") from None
