import math
import os
import shutil
import subprocess
import sys
import tempfile

import gdstk

# sizes from ip/iw_comparator.sp: pcell, w, l (um); dummies match their pair
SIZE = {
    "xm1": ("nmos", 0.6, 10), "xm2": ("nmos", 0.6, 10), "xdn": ("nmos", 0.6, 10),
    "xm3": ("pmos", 0.15, 10), "xm4": ("pmos", 0.15, 10), "xdp": ("pmos", 0.15, 10),
    "xmt1": ("nmos", 1.5, 10), "xme": ("nmos", 1, 0.13), "xm6a": ("nmos", 1, 10),
    "xm5": ("pmos", 0.3, 1), "xmeu": ("pmos", 0.15, 10), "xm7": ("nmos", 0.3, 0.13), "xm8": ("pmos", 0.3, 0.13),
    "xcu": ("cmim", 3, 3), "xmh": ("pmos", 0.15, 10), "xmhs": ("pmos", 0.3, 0.13),
}

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M = [None, (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
V = [None, (19, 0), (29, 0), (49, 0), (66, 0)]
TV1, TM1 = (125, 0), (126, 0)

# column x; rows: nmos base, pmos base; channel buses (y), rails at ptap and ntap
X0 = 2.0
COL = [X0 + 2 * i for i in range(6)] + [X0 + 12, X0 + 14.6, X0 + 16.7]
YN = 4.8
YE = YN + 10.68 + 0.6
MID = "VSS TAIL EN D1 VDD O2 O1 GOOD".split()  # o1 away from d1 and en, no track beside it
YP = round(YE + 0.81 + 0.7 * (len(MID) + 1), 3)
YT = YP + 11.8
BUS = {
    "bot": {"VSS": 0.5, "NB": 1.7, "M2": 2.3, "M1": 2.9, "INM": 3.5, "INP": 4.1},
    "mid": {n: round(YE + 0.81 + 0.7 * (i + 1), 3) for i, n in enumerate(MID)},
    "top": {"VDD": YT},
}
RAIL = {("bot", "VSS"), ("top", "VDD")}

# name, column, row, bottom, gate, top, gate tab end (b/t; s: bottom, strapped in the row)
DEV = [
    ("xdn1", 0, "n", "VSS", "VSS", "VSS", "b"),
    ("xm1a", 1, "n", "M1", "INP", "D1", "b"),
    ("xm2a", 2, "n", "M2", "INM", "O1", "b"),
    ("xm2b", 3, "n", "M2", "INM", "TAIL", "b"),
    ("xm1b", 4, "n", "M1", "INP", "TAIL", "b"),
    ("xdn2", 5, "n", "VSS", "VSS", "VSS", "b"),
    ("xmt1", 6, "n", "VSS", "NB", "TS", "b"),
    ("xme1", 6, "e", "TS", "EN", "TAIL", "t"),
    ("xm6a", 7, "n", "VSS", "NB", "S6", "b"),
    ("xme2", 7, "e", "S6", "EN", "O2", "t"),
    ("xm7", 8, "n", "VSS", "O2", "GOOD", "t"),
    ("xdp1", 0, "p", "VDD", "VDD", "VDD", "t"),
    ("xm3a", 1, "p", "D1", "D1", "VDD", "b"),
    ("xm4a", 2, "p", "O1", "D1", "VDD", "s"),
    ("xm4b", 3, "p", "O1", "D1", "VDD", "s"),
    ("xm3b", 4, "p", "D1", "D1", "VDD", "b"),
    ("xdp2", 5, "p", "VDD", "VDD", "VDD", "t"),
    ("xm5", 6, "p", "O2", "O1", "VDD", "b"),
    ("xmeu", 7, "p", "O2", "EN", "VDD", "b"),
    ("xm8", 8, "p", "GOOD", "O2", "VDD", "b"),
    # hysteresis switch at (x, y) above xm5, its drain on xm5's O1 gate line; gate tab east (r)
    ("xmhs", (COL[6] - 0.62, YP + 1.56), "p", "O1", "O2", "H5", "r"),
]
PORTS = {"INP": "l", "INM": "l", "NB": "l", "PB": "r", "EN": "l", "GOOD": "r"}

GEN = """
import pya
ly = pya.Layout()
ly.technology_name = "sg13g2"
top = ly.create_cell("top")
c = ly.create_cell(pcell, "SG13_dev", dict(p.split("=") for p in params.split(";")))
top.insert(pya.CellInstArray(c.cell_index(), pya.Trans()))
ly.write(out)
"""

tmp = tempfile.mkdtemp(prefix="iw_comparator_")
gen = os.path.join(tmp, "gen.py")
with open(gen, "w") as f:
    f.write(GEN)
# the kit's pcell library writes its modules under fixed names in the temp folder, which two
# builds at once shared and deleted under each other
env = dict(os.environ, TMPDIR=tmp,
           KLAYOUT_PATH=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout"))
cells = {}


def pcell(kind, **p):
    key = (kind + "_" + "_".join(f"{k}{v}" for k, v in p.items())).replace(".", "p")
    if key not in cells:
        out = os.path.join(tmp, key + ".gds")
        params = ";".join(f"{k}={v}u" for k, v in p.items())
        subprocess.run(["klayout", "-zz", "-rd", f"pcell={kind}", "-rd", f"params={params}",
                        "-rd", f"out={out}", "-r", gen], check=True, env=env)
        c = next(c for c in gdstk.read_gds(out).cells if c.name not in ("top", "$$$CONTEXT_INFO$$$"))
        c.name = key
        c.remove(*c.labels)
        cells[key] = c
    return cells[key]


top = gdstk.Cell("iw_comparator")
vias, buses, joins, straps, gates = set(), {}, {}, {}, {}


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via(x, y, lo, hi):
    for k in range(lo, hi):
        if (x, y, k) not in vias:
            vias.add((x, y, k))
            rect(V[k], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if k > lo:
            rect(M[k], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def line(x, ylo, yhi, net, ch):
    # vertical metal1 from a pad to its bus; a via up to the bus unless a tap rail
    y = BUS[ch][net]
    rect(M[1], x, min(ylo, y - 0.145), x + 0.3, max(yhi, y + 0.145))
    if (ch, net) not in RAIL:
        via(x + 0.15, y, 1, 2)
        buses.setdefault((ch, net), []).append(x + 0.15)


def bbox(cell, layer):
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    lo = [round(min(b[0][i] for b in boxes), 3) for i in (0, 1)]
    hi = [round(max(b[1][i] for b in boxes), 3) for i in (0, 1)]
    return lo + hi


def mos(name, c, row, bot, gate, tp, end):
    kind, w, l = SIZE.get(name) or SIZE[name[:-1]]
    x, y = c if isinstance(c, tuple) else (COL[c], {"n": YN, "e": YE, "p": YP}[row])
    cell = pcell(kind, w=w, l=l)
    # a narrow pcell is a dogbone: longer, its gate further in
    _, _, h, _ = bbox(cell, (1, 0))
    g0, pe, _, _ = bbox(cell, POLY)
    top.add(gdstk.Reference(cell, (x, y), rotation=math.pi / 2, x_reflection=True))
    down, up = ("bot", "mid") if row in "ne" else ("mid", "top")
    d = min(0.2, l / 2)
    yg = y + g0 + (d if end in "bsr" else l - d)
    if end == "r":
        rect(POLY, x + 0.48, yg - 0.15, x + 1.47, yg + 0.15)
        rect(CONT, x + 1.22, yg - 0.08, x + 1.38, yg + 0.08)
    else:
        rect(POLY, x - 0.62, yg - 0.15, x + pe + 0.08, yg + 0.15)
        rect(CONT, x - 0.55, yg - 0.08, x - 0.39, yg + 0.08)
    straps.setdefault((row, gate), []).append((x, yg, end))
    gates[name] = (x, y, yg)
    if end in "bt":
        line(x - 0.62, yg - 0.2, yg + 0.2, gate, down if end == "b" else up)
    for net, ylo, yhi, ch in ((bot, y + 0.07, y + 0.23, down), (tp, y + h - 0.23, y + h - 0.07, up)):
        if net in BUS[ch]:
            line(x, ylo, yhi, net, ch)
        else:
            joins.setdefault(net, []).append((x, ylo, yhi))


for dev in DEV:
    mos(*dev)

# mirror gates joined over the row, so no d1 drop runs beside o1's
for tabs in straps.values():
    if any(e == "s" for _, _, e in tabs):
        xs, ys = zip(*[(x, y) for x, y, e in tabs if e in "bs"])
        rect(M[1], min(xs) - 0.62, ys[0] - 0.15, max(xs) - 0.32, ys[0] + 0.2)

# the switch's gate tab runs east under xm5's VDD drop to a Metal1 drop onto xm5's O2 drain pad,
# so no O2 wire runs beside an O1 one
xg, _, yg = gates["xmhs"]
x5, y5, _ = gates["xm5"]
rect(M[1], xg + 1.15, y5 + 0.07, xg + 1.45, yg + 0.15)
rect(M[1], x5, y5 + 0.07, xg + 1.45, y5 + 0.37)

# hysteresis stack xmha..xmhe: five legs of one meander diffusion under one PB gate, in a well of
# its own east of the nmos row, so no new column; VDD enters leg a at the bottom, H5 leaves leg e
# at the top, below the channel. legs a-b join at the top (H1), b-c at the bottom (H2), c-d top
# (H3), d-e bottom (H4)
_, w, l = SIZE["xmh"]
xa, gt, xr = X0 + 18.8, BUS["mid"]["VDD"] - 0.4, X0 + 18.2
gb = gt - l
legs = [round(xa + (w + 0.21) * i, 3) for i in range(5)]
xe = legs[-1]
for i, xg in enumerate(legs):
    rect(ACTIV, xg, gb - (0.37 if i == 0 else 0.38), xg + w, gt + (0.37 if i == 4 else 0.38))
    if i < 4:
        yj = gt + 0.23 if i % 2 == 0 else gb - 0.38
        rect(ACTIV, xg, yj, legs[i + 1] + w, yj + 0.15)
# contact ends widened outward only, as the pcell's dogbone, 0.21 from the next leg
for x0, y0 in ((xa - 0.15, gb - 0.37), (xe, gt + 0.07)):
    rect(ACTIV, x0, y0, x0 + 0.3, y0 + 0.3)
    rect(CONT, x0 + 0.07, y0 + 0.07, x0 + 0.23, y0 + 0.23)
    rect(M[1], x0, y0, x0 + 0.3, y0 + 0.3)
rect(POLY, xa - 0.18, gb, xe + w + 0.18, gt)
rect(POLY, xe + 0.3, gb, xe + 0.83, gb + 0.3)
rect(CONT, xe + 0.6, gb + 0.07, xe + 0.76, gb + 0.23)
rect(PSD, xa - 0.45, gb - 0.68, xe + 0.6, gt + 0.68)
top.add(gdstk.Reference(pcell("ntap1", w=1.2, l=1), (xr - 0.1, gb - 2.0)))
rect(NWELL, xr - 0.34, gb - 2.24, xe + 0.61, gt + 0.7)
# VDD: the rail's drop continued down to the ntap and leg a; PB's port east, level with its contact
rect(M[1], xr, gb - 0.37, xa + 0.15, gb - 0.07)
rect(M[1], xe + 0.53, gb - 0.05, xe + 0.83, gb + 0.3)
BUS["east"] = {"PB": round(gb + 0.15, 3)}
via(xe + 0.68, BUS["east"]["PB"], 1, 2)
buses[("east", "PB")] = [xe + 0.68]
# H5 from leg e up through the channel and over the pmos row to the switch's source, on Metal2
(xh, yh0, yh1), = joins.pop("H5")
yh = round((yh0 + yh1) / 2, 3)
rect(M[1], xh, yh - 0.15, xh + 0.3, yh + 0.15)
rect(M[1], xe, gt + 0.07, xe + 0.3, yh + 0.15)
via(xh + 0.15, yh, 1, 2)
via(xe + 0.15, yh, 1, 2)
rect(M[2], xh, yh - 0.15, xe + 0.3, yh + 0.15)

# series nodes between stacked devices
for pads in joins.values():
    (x, _, y0), (_, y1, _) = sorted(pads, key=lambda p: p[1])
    rect(M[1], x, y0 - 0.16, x + 0.3, y1 + 0.16)

# taps: ptap row for the substrate, ntap (1 um wide) row in the pmos well
top.add(gdstk.Reference(pcell("ptap1", w=19.8, l=1), (0.2, 0.0)))
top.add(gdstk.Reference(pcell("ntap1", w=24.0, l=1), (0.4, YT - 0.5)))
rect(NWELL, X0 - 1.2, YP - 0.5, X0 + 17.4, YT + 0.5)

# supply rails up to the channel buses
xl = X0 - 1.4
rect(M[1], xl, 0.5, xl + 0.3, BUS["mid"]["VSS"] + 0.145)
via(xl + 0.15, BUS["mid"]["VSS"], 1, 2)
buses[("mid", "VSS")].append(xl + 0.15)
rect(M[1], xr, gb - 1.97, xr + 0.3, YT)
via(xr + 0.15, BUS["mid"]["VDD"], 1, 2)
buses[("mid", "VDD")].append(xr + 0.15)

# mim cap: top plate VDD through the ntap row, bottom plate O2 from its bus
kind, w, l = SIZE["xcu"]
xc, yc, xs = X0 + 20, YT - 4.6, X0 + 21.5
top.add(gdstk.Reference(pcell(kind, w=w, l=l), (xc, yc)))
buses[("mid", "O2")].append(xs)
via(xs, BUS["mid"]["O2"], 2, 3)
rect(M[3], xs - 0.15, BUS["mid"]["O2"] - 0.145, xs + 0.15, yc - 1.4 + 0.145)
via(xs, yc - 1.4, 3, 5)
rect(M[5], xs - 0.3, yc - 1.7, xs + 0.3, yc - 0.5)
via(xs, YT, 1, 5)
rect(M[5], xs - 0.31, YT - 0.31, xs + 0.31, YT + 0.31)
rect(TV1, xs - 0.21, YT - 0.21, xs + 0.21, YT + 0.21)
rect(TM1, xc + 0.24, yc + 2.5, xc + 2.76, YT + 0.63)

# metal2 buses, ports out to the cell's edge
xmax = xs + 1.0
for (ch, net), xv in buses.items():
    x0, x1 = min(xv) - 0.145, max(xv) + 0.145
    side = PORTS.get(net) if net not in ("VSS", "VDD") else None
    x0 = 0.0 if side == "l" else x0
    x1 = xmax if side == "r" else x1
    rect(M[2], x0, BUS[ch][net] - 0.15, x1, BUS[ch][net] + 0.15)

# port labels on metal2 (text and pin)
LABEL = dict({n: (0.3 if s == "l" else xmax - 0.3, next(BUS[c][n] for c in ("bot", "mid", "east") if n in BUS[c]))
              for n, s in PORTS.items()}, VSS=(xl + 0.15, BUS["mid"]["VSS"]), VDD=(xr + 0.15, BUS["mid"]["VDD"]))
for net, (x, y) in LABEL.items():
    rect((10, 2), x - 0.14, y - 0.14, x + 0.14, y + 0.14)
    top.add(gdstk.Label(net, (x, y), layer=10, texttype=25))

lib = gdstk.Library()
lib.add(top, *top.dependencies(True))
os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
lib.write_gds(sys.argv[1])
shutil.rmtree(tmp)
