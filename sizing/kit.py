import os
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temp: float


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    models: Path
    spiceinit: Path
    nmos: str
    pmos: str
    length_range: tuple
    width_range: tuple
    corners: tuple

    def model(self, kind):
        return {"n": self.nmos, "p": self.pmos}[kind]

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise KitError(f"unknown corner '{name}', known: {', '.join(c.name for c in self.corners)}")


KNOWN = {
    "ihp-sg13g2": dict(
        models="libs.tech/ngspice/models/cornerMOSlv.lib",
        spiceinit="libs.tech/ngspice/.spiceinit",
        nmos="sg13_lv_nmos",
        pmos="sg13_lv_pmos",
        length_range=(0.13, 10.0),
        width_range=(0.15, 10.0),
        corners=(
            Corner("typ", "mos_tt", 27.0),
            Corner("slow", "mos_ss", 0.0),
            Corner("fast", "mos_ff", 70.0),
        ),
    ),
}


def load(name, pdk_root=None):
    if name not in KNOWN:
        raise KitError(f"unknown kit '{name}', known: {', '.join(sorted(KNOWN))}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit '{name}' not found under PDK_ROOT ({root})")
    spec = KNOWN[name]
    kit = Kit(
        name=name,
        root=root,
        models=root / spec["models"],
        spiceinit=root / spec["spiceinit"],
        nmos=spec["nmos"],
        pmos=spec["pmos"],
        length_range=spec["length_range"],
        width_range=spec["width_range"],
        corners=spec["corners"],
    )
    for path in (kit.models, kit.spiceinit):
        if not path.is_file():
            raise KitError(f"kit '{name}' is missing {path}")
    return kit
