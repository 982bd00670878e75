"""falling trip = (drop(T, V) - offset(T)) / (1 - r_fall(code)); rising trip with r_rise and the
comparator's rising edge. V is the trip itself, so each trip is a fixed point in the supply."""
import json
import math
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parents[1] / "benches"))
import trim  # noqa: E402

TARGET = 0.95           # trimmed falling trip
TRIM_TEMP = 27.0        # the part is trimmed at 27 C
V_REF = 0.95            # supply at which drop and offset are quoted
CODES = range(16)


class ModelError(Exception):
    pass


def quadratic(coefficients, temp):
    """value at 27 C, slope and curvature about 27 C"""
    at27, slope, curve = coefficients
    dt = temp - TRIM_TEMP
    return at27 + slope * dt + curve * dt * dt


@dataclass
class Corner:
    name: str
    drop: list                  # V, V/K, V/K2 about 27 C, at V_REF
    drop_supply: float          # dV(drop) / dV(supply)
    offset_fall: list           # INM - INP where GOOD falls, V, about 27 C
    offset_rise: list           # INM - INP where GOOD rises again, V, about 27 C
    ratio_fall: dict            # temp -> 16 tap ratios, HYS = 1 (segment shorted)
    ratio_rise: dict            # temp -> 16 tap ratios, HYS = 0 (segment in)
    noise: float = 0.0          # rms input-referred noise of reference, tap and comparator, V
    sigma: dict = field(default_factory=dict)   # drop, offset, ratio: mismatch sigma

    def ratios(self, edge, temp):
        """r(code) at temp, linear between the fitted temperatures, held beyond them"""
        table = self.ratio_fall if edge == "fall" else self.ratio_rise
        temps = sorted(float(t) for t in table)
        if not temps:
            raise ModelError(f"{self.name}: no {edge} tap ratios")
        rows = {float(t): v for t, v in table.items()}
        if len(temps) == 1 or temp <= temps[0]:
            return list(rows[temps[0]])
        if temp >= temps[-1]:
            return list(rows[temps[-1]])
        upper = next(t for t in temps if t >= temp)
        lower = max(t for t in temps if t <= temp)
        if upper == lower:
            return list(rows[lower])
        share = (temp - lower) / (upper - lower)
        return [a + share * (b - a) for a, b in zip(rows[lower], rows[upper])]

    def drop_at(self, temp, supply):
        """D(T, V) = D27 + a (T - 27) + b (T - 27)^2 + dD/dV (V - 0.95)"""
        return quadratic(self.drop, temp) + self.drop_supply * (supply - V_REF)

    def offset_at(self, edge, temp):
        """OS(T) = OS27 + a (T - 27) + b (T - 27)^2, the comparator's edge on INM - INP"""
        return quadratic(self.offset_fall if edge == "fall" else self.offset_rise, temp)

    def falling(self, code, temp, shift=None):
        """V = (D(T, V) + dD - OS_fall(T) - dOS) / (1 - r_fall(code, T) - dr)"""
        shift = shift or {}
        ratio = self.ratios("fall", temp)[code] + shift.get("ratio", 0.0)
        return falling_trip(lambda v: self.drop_at(temp, v) + shift.get("drop", 0.0),
                            ratio, self.offset_at("fall", temp) + shift.get("offset", 0.0))

    def rising(self, code, temp, shift=None):
        """V = (D(T, V) + dD - OS_rise(T) - dOS) / (1 - r_rise(code, T) - dr)"""
        shift = shift or {}
        ratio = self.ratios("rise", temp)[code] + shift.get("ratio_rise", shift.get("ratio", 0.0))
        return rising_trip(lambda v: self.drop_at(temp, v) + shift.get("drop", 0.0),
                           ratio, self.offset_at("rise", temp) + shift.get("offset", 0.0))

    def pick(self, shift=None):
        """the code whose falling trip at 27 C is nearest the target, as the part is trimmed"""
        return pick_code({code: self.falling(code, TRIM_TEMP, shift) for code in CODES})

    def trip_noise(self, code, temp):
        """rms noise of the falling trip, referred to the supply"""
        return self.noise / (1.0 - self.ratios("fall", temp)[code])

    def save(self, path):
        with open(path, "w") as out:
            json.dump(asdict(self), out, indent=1)

    @classmethod
    def load(cls, path):
        try:
            with open(path) as source:
                data = json.load(source)
            return cls(**data)
        except FileNotFoundError:
            raise ModelError(f"no fitted model {path}") from None
        except (json.JSONDecodeError, TypeError) as error:
            raise ModelError(f"garbled fitted model {path}: {error}") from None


def supply_fixed_point(drop, ratio, offset, iterations=50):
    """V = (drop(V) - offset) / (1 - r)"""
    if not 0.0 < ratio < 1.0:
        raise ModelError(f"tap ratio {ratio} outside 0..1")
    supply = V_REF
    for _ in range(iterations):
        following = (drop(supply) - offset) / (1.0 - ratio)
        if abs(following - supply) < 1e-9:
            return following
        supply = following
    raise ModelError("trip does not settle: the drop's supply slope is near 1 - r")


def falling_trip(drop, ratio_fall, offset_fall):
    """GOOD falls where VTAP - VREF reaches the comparator's falling offset"""
    return supply_fixed_point(drop, ratio_fall, offset_fall)


def rising_trip(drop, ratio_rise, offset_rise):
    """GOOD rises where VTAP - VREF drops below the comparator's rising edge, segment in"""
    return supply_fixed_point(drop, ratio_rise, offset_rise)


def pick_code(trips, target=TARGET):
    """the trim bench's pick: nearest the target, the lower code on a tie"""
    if not trips:
        raise ModelError("no code to pick from")
    return trim.pick_code(trips, target)


def worst(values, target):
    """the corner whose value lies farthest from the target, the first name on a tie"""
    if not values:
        raise ModelError("no corner values")
    for name, value in values.items():
        if value is None or not math.isfinite(value):
            raise ModelError(f"corner {name}: no value")
    return min(values, key=lambda name: (-round(abs(values[name] - target), 9), name))
