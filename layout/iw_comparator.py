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
    "xcu": ("cmim", 3, 3), "xmh": ("pmos", 0.15, 10), "xms": ("pmos", 0.3, 0.13),
    "xmin": ("nmos", 0.15, 0.13), "xmip": ("pmos", 0.15, 0.13),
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
# the hysteresis stack stands over xm5 (1.68 um of diffusion), 0.21 above it, and sets the row's
# height: its gate from GB to GT, the ntap 0.56 above its diffusion
GB = round(YP + 1.68 + 0.21 + 0.38, 3)
GT = GB + 10
YT = round(GT + 0.38 + 0.56 + 0.5, 3)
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
]
PORTS = {"INP": "l", "INM": "l", "NB": "l", "PB": "r", "EN": "l", "GOOD": "r", "HELD": "r"}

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

# hysteresis stack xmha..xmhe: five legs of one meander diffusion under one PB gate, over xm5: O1
# leaves leg e at the bottom straight onto xm5's gate line, so O1 gains no wire beside O2 and no
# track; HT leaves leg a at the top. legs e-d join at the top (H4), d-c at the bottom (H3), c-b
# top (H2), b-a bottom (H1)
_, w, l = SIZE["xmh"]
xa, gb, gt = COL[6] - 0.62, GB, GT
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
# O1: xm5's gate line continued up to leg e, where the old switch's drain sat
rect(M[1], xa, gates["xm5"][2], xa + 0.3, gb - 0.07)
# PB's port east, level with its contact, across xmeu's and xm8's columns where they carry no metal
rect(M[1], xe + 0.53, gb - 0.05, xe + 0.83, gb + 0.3)
BUS["east"] = {"PB": round(gb + 0.15, 3)}
via(xe + 0.68, BUS["east"]["PB"], 1, 2)
buses[("east", "PB")] = [xe + 0.68]

# the feed's switches, one diffusion VDD | xmsa (O2) | HT | xmsb (HB) | VDD across the top of the
# row between xmeu's and xm8's VDD drops, far from O1: HT is 3 um of Metal2 from leg a, O2 comes
# down from the cap's plate on Metal5, HB from the inverter east of the row
_, w, l = SIZE["xms"]
xw, yw = COL[7] + 0.6, round(GT - 0.66, 3)
sw = pcell("pmos", w=w, l=l)
for i in range(2):
    top.add(gdstk.Reference(sw, (xw + 0.51 * i, yw)))
for xc0, ydir in ((xw + 0.405, -1), (xw + 0.915, 1)):
    # gate neck to a contact 0.38 beyond the diffusion, as the vref's stubs
    yc0 = yw + 0.15 + ydir * 0.53
    rect(POLY, xc0 - 0.065, min(yc0, yw + 0.15), xc0 + 0.065, max(yc0, yw + 0.15))
    rect(POLY, xc0 - 0.15, yc0 - 0.15, xc0 + 0.15, yc0 + 0.15)
    rect(CONT, xc0 - 0.08, yc0 - 0.08, xc0 + 0.08, yc0 + 0.08)
    rect(M[1], xc0 - 0.13, yc0 - 0.13, xc0 + 0.13, yc0 + 0.13)
xo, yo = xw + 0.405, yw + 0.15 - 0.53      # xmsa's gate: O2
xb, yb = xw + 0.915, yw + 0.15 + 0.53      # xmsb's gate: HB
# sources to the VDD drops of xmeu (west) and xm8 (east)
rect(M[1], COL[7] + 0.15, yw, xw + 0.23, yw + 0.3)
rect(M[1], xw + 1.09, yw, COL[8] + 0.15, yw + 0.3)
# HT: leg a's contact down to the switches' level, Metal2 east over xmeu's drop to the shared drain
xh, yh = xw + 0.66, yw + 0.15
rect(M[1], xe, yh - 0.15, xe + 0.3, gt + 0.37)
rect(M[1], xh - 0.165, yh - 0.15, xh + 0.165, yh + 0.15)
via(xe + 0.15, yh, 1, 2)
via(xh, yh, 1, 2)
rect(M[2], xe, yh - 0.15, xh + 0.145, yh + 0.15)
# O2 from xmsa's gate down 0.5 um, then up to a Metal5 strap into the cap's bottom plate
rect(M[1], xo - 0.145, yo - 0.67, xo + 0.145, yo)
via(xo, yo - 0.47, 1, 5)
XC, YC = X0 + 20, YT - 4.6
rect(M[5], xo - 0.2, yo - 0.67, XC, yo - 0.27)

# HELD's inverter in a column east of the rows, so HELD and HB keep off the analog columns: xmin
# below the channel, xmip above it in a tongue of the row's well; HB runs up the column and over
# the row's top to xmsb, HELD leaves east
XI = X0 + 18.95
for name, yd in (("xmin", YE), ("xmip", YP)):
    kind, w, l = SIZE[name]
    top.add(gdstk.Reference(pcell(kind, w=w, l=l), (XI, yd), rotation=math.pi / 2, x_reflection=True))
    # gate: a 0.13 neck east to a contact 0.2 um clear of the diffusion
    yg = yd + 0.435
    rect(POLY, XI + 0.4, yg - 0.065, XI + 0.5, yg + 0.065)
    rect(POLY, XI + 0.48, yg - 0.15, XI + 0.78, yg + 0.15)
    rect(CONT, XI + 0.55, yg - 0.08, XI + 0.71, yg + 0.08)
    gates[name] = (XI, yd, yg)
rect(NWELL, X0 + 17.3, YP - 0.5, XI + 0.61, YP + 1.18)
# HELD joins the two gates; its port east at the level of D1's track, which ends at the input pair
_, yn, ygn = gates["xmin"]
_, yp, ygp = gates["xmip"]
rect(M[1], XI + 0.48, ygn - 0.15, XI + 0.78, ygp + 0.15)
BUS["east"]["HELD"] = BUS["mid"]["D1"]
via(XI + 0.63, BUS["east"]["HELD"], 1, 2)
buses[("east", "HELD")] = [XI + 0.63]
# HB: xmin's top to xmip's bottom, then Metal3 up the column and Metal2 west to xmsb's gate
rect(M[1], XI + 0.02, yn + 0.64, XI + 0.28, yp + 0.23)
via(XI + 0.15, yp + 0.05, 1, 3)
rect(M[3], XI, yp - 0.15, XI + 0.3, yb + 0.15)
via(XI + 0.15, yb, 2, 3)
rect(M[1], xb - 0.145, yb - 0.145, xb + 0.285, yb + 0.145)
via(xb, yb, 1, 2)
rect(M[2], xb - 0.13, yb - 0.15, XI + 0.3, yb + 0.15)
# xmin's source down to the ptap row, xmip's to the VDD drop
rect(M[1], XI + 0.02, 0.5, XI + 0.28, yn + 0.23)
xr = X0 + 18.2
rect(M[1], xr, yp + 0.64, XI + 0.28, yp + 0.8)

# series nodes between stacked devices
for pads in joins.values():
    (x, _, y0), (_, y1, _) = sorted(pads, key=lambda p: p[1])
    rect(M[1], x, y0 - 0.16, x + 0.3, y1 + 0.16)

# taps: ptap row for the substrate, ntap (1 um wide) row in the pmos well
top.add(gdstk.Reference(pcell("ptap1", w=21.4, l=1), (0.2, 0.0)))
top.add(gdstk.Reference(pcell("ntap1", w=24.0, l=1), (0.4, YT - 0.5)))
rect(NWELL, X0 - 1.2, YP - 0.5, X0 + 17.4, YT + 0.5)

# supply rails up to the channel buses
xl = X0 - 1.4
rect(M[1], xl, 0.5, xl + 0.3, BUS["mid"]["VSS"] + 0.145)
via(xl + 0.15, BUS["mid"]["VSS"], 1, 2)
buses[("mid", "VSS")].append(xl + 0.15)
rect(M[1], xr, BUS["mid"]["VDD"] - 0.145, xr + 0.3, YT)
via(xr + 0.15, BUS["mid"]["VDD"], 1, 2)
buses[("mid", "VDD")].append(xr + 0.15)

# mim cap: top plate VDD through the ntap row, bottom plate O2 from its bus
kind, w, l = SIZE["xcu"]
xc, yc, xs = XC, YC, X0 + 21.5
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
