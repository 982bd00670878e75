import fnmatch
import json
import math
import string
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ekv
from .netlist import parse
from .report import markdown, number, si

KEYS = {"type", "id", "if", "l", "serves", "stack", "w"}
REQUIRED = ("type", "l", "serves")
WIDTH_STEP = 0.01
TOLERANCE = 0.01


class DeviceError(Exception):
    pass


def is_pattern(name):
    return any(mark in name for mark in "*?[")


@dataclass
class Sized:
    cell: str
    name: str
    kind: str
    current: float
    inversion: float
    length: float
    stack: int
    serves: str
    n: float
    width: float
    width_raw: float
    errors: list
    ut: float

    @property
    def fixed(self):
        return self.inversion is None

    def instances(self):
        if is_pattern(self.name):
            return []
        if self.stack == 1:
            return [self.name]
        return [self.name + letter for letter in string.ascii_lowercase[: self.stack]]

    def matches(self, instance):
        return is_pattern(self.name) and fnmatch.fnmatchcase(instance, self.name)

    @property
    def gm_id(self):
        return float(ekv.gm_over_id(self.inversion, self.n, self.ut))


def load_fits(path):
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"missing {path}: run `make sizing` (python3 -m sizing) first")
    return json.loads(path.read_text())


def load_choices(path):
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"missing device choices {path}")
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    choices = {}
    for cell, devices in data.items():
        if not isinstance(devices, dict):
            raise DeviceError(f"{path}: [{cell}] is not a table of devices")
        choices[cell.lower()] = {}
        for name, entry in devices.items():
            choices[cell.lower()][name.lower()] = entry
            if not isinstance(entry, dict):
                raise DeviceError(f"{path}: {cell}.{name} is not a table")
            unknown = set(entry) - KEYS
            missing = [key for key in REQUIRED if key not in entry]
            if unknown or missing:
                raise DeviceError(f"{path}: {cell}.{name}: unknown keys {sorted(unknown)}, missing {missing}")
            fixed = "w" in entry
            if fixed == ("id" in entry or "if" in entry) or (not fixed and not {"id", "if"} <= set(entry)):
                raise DeviceError(f"{path}: {cell}.{name}: give either id and if, or a fixed w for a switch or gate")
            if entry["type"] not in ("n", "p"):
                raise DeviceError(f"{path}: {cell}.{name}: type must be n or p")
    return choices


def interpolate(fits, kind, length, key):
    table = fits[kind]
    lengths = np.array([float(text) for text in table])
    order = np.argsort(lengths)
    values = np.array([table[text][key] for text in table])[order]
    return float(np.interp(math.log(length), np.log(lengths[order]), values))


def size(cell, name, entry, fits, kit):
    typ = fits["corners"]["typ"]
    ut = typ["ut"]
    kind = entry["type"]
    length = float(entry["l"])
    stack = int(entry.get("stack", 1))
    errors = []
    low, high = kit.length_range
    if not low <= length <= high:
        errors.append(f"L {length:g} um outside {low:g}-{high:g} um")
    if stack < 1:
        raise DeviceError(f"{cell}.{name}: stack must be at least 1")
    if "w" in entry:
        width = float(entry["w"])
        low, high = kit.width_range
        if not low <= width <= high:
            errors.append(f"W {width:g} um outside {low:g}-{high:g} um")
        n = interpolate(typ, kind, min(max(length, kit.length_range[0]), kit.length_range[1]), "n")
        return Sized(cell, name, kind, None, None, length, stack, entry["serves"], n, width, width, errors, ut)
    current = float(entry["id"])
    inversion = float(entry["if"])
    if current <= 0 or inversion <= 0:
        raise DeviceError(f"{cell}.{name}: id and if must be positive")
    fit_length = min(max(length, low), high)
    n = interpolate(typ, kind, fit_length, "n")
    kp = interpolate(typ, kind, fit_length, "kp")
    width_raw = ekv.width_for(current, inversion, stack * length, n, kp, ut)
    low, high = kit.width_range
    if not low <= round(width_raw, 2) <= high:
        errors.append(f"W {width_raw:.3g} um outside {low:g}-{high:g} um")
    width = min(max(round(width_raw / WIDTH_STEP) * WIDTH_STEP, low), high)
    return Sized(cell, name, kind, current, inversion, length, stack, entry["serves"], n, round(width, 2), width_raw, errors, ut)


def size_all(choices, fits, kit):
    return {cell: [size(cell, name, entry, fits, kit) for name, entry in devices.items()] for cell, devices in choices.items()}


def cell_table(devices):
    header = ["device", "type", "ID", "IF", "region", "gm/ID 1/V", "W um", "L um", "serves"]
    rows = []
    for device in devices:
        name = device.name if device.stack == 1 else f"{device.name}[a-{string.ascii_lowercase[device.stack - 1]}]"
        length = f"{device.length:g}" if device.stack == 1 else f"{device.stack}x{device.length:g}"
        serves = device.serves + "".join(f" ERROR: {error}" for error in device.errors)
        if device.fixed:
            rows.append([name, device.kind, "-", "-", "switch", "-", f"{device.width:.2f}", length, serves])
            continue
        rows.append([name, device.kind, si(device.current, "A"), number(device.inversion), ekv.region(device.inversion),
                     f"{device.gm_id:.1f}", f"{device.width:.2f}", length, serves])
    return markdown(header, rows)


def close(actual, wanted):
    return abs(actual - wanted) <= max(TOLERANCE, TOLERANCE * abs(wanted)) + 1e-9


def check(netlists, sized, kit):
    # netlist devices against their sizing entries
    models = {kit.nmos: "n", kit.pmos: "p"}
    problems = []
    devices = [device for path in netlists for device in parse(path, models)]
    expected = {}
    for cell, entries in sized.items():
        for entry in entries:
            for instance in entry.instances():
                expected[(cell, instance)] = entry
    seen = set()
    matched = set()
    for device in devices:
        key = (device.cell, device.name)
        entry = expected.get(key)
        if entry is None:
            entry = next((item for item in sized.get(device.cell, []) if item.matches(device.name)), None)
            if entry is not None:
                matched.add((device.cell, entry.name))
        if entry is None:
            problems.append(f"{device.where}: {device.cell} {device.name} has no entry in the device choices")
            continue
        seen.add(key)
        if models[device.model] != entry.kind:
            problems.append(f"{device.where}: {device.name} is {device.model}, its entry says type {entry.kind}")
        if not close(device.width, entry.width):
            problems.append(f"{device.where}: {device.name} w={device.width:g}u, sizing gives {entry.width:.2f}u")
        if not close(device.length, entry.length):
            problems.append(f"{device.where}: {device.name} l={device.length:g}u, sizing gives {entry.length:g}u")
        for low, high, value, what in ((*kit.width_range, device.width, "w"), (*kit.length_range, device.length, "l")):
            if not low <= value <= high:
                problems.append(f"{device.where}: {device.name} {what}={value:g}u outside the model range {low:g}-{high:g}u")
        problems += [f"{device.where}: {device.name}: {error}" for error in entry.errors]
    cells = {device.cell for device in devices}
    for (cell, instance), entry in expected.items():
        if cell in cells and (cell, instance) not in seen:
            problems.append(f"{cell} {instance}: entry with no device in the netlists")
    for cell, entries in sized.items():
        for entry in entries:
            if cell in cells and is_pattern(entry.name) and (cell, entry.name) not in matched:
                problems.append(f"{cell} {entry.name}: pattern with no device in the netlists")
    return devices, problems
