import os
import subprocess
import sys
import tempfile

import gdstk

# sizes from ip/iw_vref.sp, um. left and right: the diffusion nets as drawn;
# a net ending in "." is joined beside its device only, one ending in ">" leaves
# its column east on metal2; abut shares the left column; align starts a device
# at another's x. the ok detector's logic sits at the east end of rows C and D,
# its gates stacked in columns, so its nets stay off the analog tracks
DEVICES = [
    # name   type  w     l     row  left     gate    right   abut  align
    ("xmdp1", "p", 0.8, 10.0, "B", "VDD", "VDD", "VDD", False, None),
    ("xmra", "p", 0.8, 10.0, "B", "VREF", "VREF", "R1", False, None),
    ("xmrb", "p", 0.8, 10.0, "B", "R1", "VREF", "VDD", True, None),
    ("xmdp2", "p", 0.8, 10.0, "B", "VDD", "VDD", "VDD", True, None),
    # the NB copy's diode, moved off the sink's row: NO stays on the ch1 track
    ("xmqb", "n", 2.0, 10.0, "D", "VSS", "NO", "Q1", False, None),
    ("xmqa", "n", 2.0, 10.0, "D", "Q1", "NO", "NO", True, None),
    ("xmva", "n", 0.15, 10.0, "D", "VC", "VC", "VA", False, None),
    ("xmvb", "n", 0.15, 10.0, "D", "VA", "VC", "VB", False, None),
    ("xmvc", "n", 0.15, 10.0, "D", "VB", "VC", "VD", False, None),
    ("xmvd", "n", 0.15, 10.0, "D", "VD", "VC", "VSS", False, None),
    # the ok pull-down's 1/40 stack in one diffusion, VSS to OZ, where the single device stood
    ("xmo5d", "n", 1.0, 10.0, "D", "VSS", "NB", "O53", False, None),
    ("xmo5c", "n", 1.0, 10.0, "D", "O53", "NB", "O52", True, None),
    ("xmo5b", "n", 1.0, 10.0, "D", "O52", "NB", "O51", True, None),
    ("xmo5a", "n", 1.0, 10.0, "D", "O51", "NB", "OZ", True, None),
    ("xmo6", "n", 0.15, 1.0, "D", "OZB", "OZ", "ON", False, None),
    ("xmo7", "n", 0.15, 1.0, "D", "ON", "BOK", "VSS", False, None),
    ("xmo10", "n", 0.15, 1.0, "D", "VSS", "OZB", "OK", False, None),
    ("xmcl", "n", 0.3, 0.13, "D", "VSS", "OZB", "VREF>", False, None),
    ("xmv1", "p", 0.25, 10.0, "C", "VDD", "PB", "VC", False, None),
    ("xmq1", "p", 1.0, 10.0, "C", "VDD", "PB", "NO", False, None),
    ("xmo1", "p", 0.5, 10.0, "C", "VDD", "PB", "OB", False, None),
    ("xmta", "p", 0.15, 10.0, "C", "OB", "NO", "OC", False, None),
    # over the pull-down's west end: OZ's track starts east of NO's last gate
    ("xmtb", "p", 0.15, 10.0, "C", "OC", "NO", "OZ", False, "xmo5d"),
    ("xmo8", "p", 0.15, 1.0, "C", "VDD", "OZ", "OZB", False, "xmo6"),
    ("xmo9", "p", 0.15, 1.0, "C", "OZB", "BOK", "VDD", False, "xmo7"),
    ("xmo11", "p", 0.15, 1.0, "C", "VDD", "OZB", "OK", False, "xmo10"),
    ("xmc", "n", 3.0, 1.0, "E", "VREF", "VC", "RX", False, None),
    # the sink's four stacks in one diffusion, VSS S RX S VSS ..., between its dummies
    ("xmdn1", "n", 0.5, 10.0, "E", "VSS", "VSS", "VSS", False, None),
    ("xms1b", "n", 0.5, 10.0, "E", "VSS", "NB", "S1", True, None),
    ("xms1a", "n", 0.5, 10.0, "E", "S1", "NB", "RX", True, None),
    ("xms2a", "n", 0.5, 10.0, "E", "RX", "NB", "S2", True, None),
    ("xms2b", "n", 0.5, 10.0, "E", "S2", "NB", "VSS", True, None),
    ("xms3b", "n", 0.5, 10.0, "E", "VSS", "NB", "S3", True, None),
    ("xms3a", "n", 0.5, 10.0, "E", "S3", "NB", "RX", True, None),
    ("xms4a", "n", 0.5, 10.0, "E", "RX", "NB", "S4", True, None),
    ("xms4b", "n", 0.5, 10.0, "E", "S4", "NB", "VSS", True, None),
    ("xmdn2", "n", 0.5, 10.0, "E", "VSS", "VSS", "VSS", True, None),
]

# rows top to bottom: channel side, channel, rail; placed in the order of ORDER
ROWS = {"B": (+1, "ch0", "VDD"), "C": (-1, "ch1", "VDD"),
        "D": (+1, "ch1", "VSS"), "E": (-1, "ch2", "VSS")}
ORDER = ["B", "D", "C", "E"]
# metal2 track levels, top to bottom; nets on one level don't overlap in x.
# analog west, logic east of the NO and NB ends; BOK only where its gates stack
TRACKS = {
    "ch0": [["VREF"]],
    "ch1": [["PB", "OZB"], ["NO", "OZ"], ["VC", "OK"], ["NB", "BOK"]],
    "ch2": [["VREF", "RX"], ["VC", "NB"]],
}
# metal3 risers: net, x (east or west of the rows, east of some rows only, or over a
# device's gate), tracks joined. VREF's east riser stands at the logic's end, not the sink's
RISERS = [
    ("VREF", "west", ["ch0", "ch2"]),
    ("VREF", "east:BCD", ["ch0", "xD"]),
    ("VC", "xmc", ["ch1", "ch2"]),
    ("NB", "xmo5d", ["ch1", "ch2"]),
]
PORTS = {"VREF": "ch2", "NB": "ch2", "PB": "ch1", "BOK": "ch1", "OK": "ch1"}

GAP = 0.5       # activ to activ in a row
PITCH = 1.0     # track pitch, wide for little coupling
CLEAR = 1.1     # row to first track
TAP = 1.0       # tap strips, and their distance to the rows

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = 1, 5, 6, 8, 19, 10, 29, 30
PSD, NWELL, TEXT = 14, 31, 25
VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1 = 49, 50, 66, 67, 125, 126

PCELL = """
import klayout.db as db
ly = db.Layout()
ly.technology_name = "sg13g2"
params = {"w": w, "l": l}
if kind in ("nmos", "pmos"):
    params["ng"] = "1"
cell = ly.create_cell(kind, "SG13_dev", params)
if cell is None:
    raise SystemExit("no pcell " + kind)
top = ly.create_cell(name)
top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
top.flatten(True)
ly.write(out)
"""


def pcell(kind, w, l, name, folder):
    out = os.path.join(folder, name + ".gds")
    script = os.path.join(folder, "pcell.py")
    if not os.path.isfile(script):
        with open(script, "w") as handle:
            handle.write(PCELL)
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = os.path.join(env.get("PDK_ROOT", "/opt/pdk"),
                                       "ihp-sg13g2/libs.tech/klayout")
    # the kit's pcell library writes its modules under fixed names in the temp folder,
    # which two builds at once shared and deleted under each other
    env["TMPDIR"] = folder
    subprocess.run(["klayout", "-zz", "-rd", f"kind={kind}", "-rd", f"w={w:g}u",
                    "-rd", f"l={l:g}u", "-rd", f"name={name}", "-rd", f"out={out}",
                    "-r", script], check=True, env=env, stdout=subprocess.DEVNULL)
    cell = next(c for c in gdstk.read_gds(out).cells if c.name == name)
    # the pcell's texts would name nets
    cell.remove(*cell.labels)
    return cell


def rect(cell, layer, x0, y0, x1, y1, datatype=0):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer, datatype=datatype))


def square(cell, layer, x, y, side):
    rect(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def extent(cell, layer):
    boxes = [p.bounding_box() for p in cell.polygons if p.layer == layer and p.datatype == 0]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def columns(cell):
    boxes = sorted((p.bounding_box() for p in cell.polygons
                    if p.layer == METAL1 and p.datatype == 0), key=lambda b: b[0][0])
    return [(b[0][0], b[0][1], b[1][0], b[1][1]) for b in (boxes[0], boxes[-1])]


def via1(cell, x, y):
    square(cell, METAL1, x, y, 0.29)
    square(cell, VIA1, x, y, 0.19)
    square(cell, METAL2, x, y, 0.29)


def via2(cell, x, y):
    square(cell, METAL2, x, y, 0.29)
    square(cell, VIA2, x, y, 0.19)
    square(cell, METAL3, x, y, 0.29)


def stack(cell, x, y):
    # metal1 to metal5, 0.4 um pads between
    for cut, metal in ((VIA1, METAL2), (VIA2, METAL3), (VIA3, METAL4), (VIA4, METAL5)):
        square(cell, cut, x, y, 0.19)
        square(cell, metal, x, y, 0.4)


def build(out, folder):
    lib = gdstk.Library("iw_vref")
    top = lib.new_cell("iw_vref")
    cells = {}
    for _, kind, w, l, *_ in DEVICES:
        if (kind, w, l) not in cells:
            name = f"iw_vref_{kind}mos_{w:g}_{l:g}".replace(".", "p")
            cells[kind, w, l] = pcell(kind + "mos", w, l, name, folder)
            lib.add(cells[kind, w, l])

    # heights, top to bottom from the ch0 track
    tall = {r: max(extent(cells[k, w, l], ACTIV)[3] for _, k, w, l, row, *_ in DEVICES
                   if row == r) for r in ROWS}
    # each band: a row, its tap strip, the facing row, then that row's channel below it
    y = {("ch0", "VREF"): 0.0}
    edge = 0.0
    for upper, strip, lower, channel in (("B", "ntap", "C", "ch1"), ("D", "ptap", "E", "ch2")):
        y[upper] = edge - CLEAR - tall[upper]
        y[strip] = y[upper] - TAP - TAP
        y[lower] = y[strip] - TAP - tall[lower]
        for i, nets in enumerate(TRACKS[channel]):
            for net in nets:
                y[channel, net] = y[lower] - CLEAR - i * PITCH
        edge = y[lower] - CLEAR - (len(TRACKS[channel]) - 1) * PITCH

    # devices, left to right in each row
    pins = []
    active = []
    gates = {}
    starts = {}
    row_end = {}
    for row in ORDER:
        x = 0.0
        last = None
        for name, kind, w, l, r, left, gate, right, abut, align in DEVICES:
            if r != row:
                continue
            cell = cells[kind, w, l]
            ax0, ay0, ax1, ay1 = extent(cell, ACTIV)
            lcol, rcol = columns(cell)
            if last and abut:
                x = last["rcol"][0] - lcol[0]
            elif last:
                x = last["x1"] + GAP - ax0
            if align:
                if starts[align] < x - 1e-6:
                    raise SystemExit(f"{name} can't align with {align}")
                x = starts[align]
            starts[name] = x
            y0 = y[row]
            top.add(gdstk.Reference(cell, (x, y0)))
            active.append((kind, x + ax0, y0 + ay0, x + ax1, y0 + ay1))
            row_end[row] = max(row_end.get(row, x + ax1), x + ax1)
            lcol = (x + lcol[0], y0 + lcol[1], x + lcol[2], y0 + lcol[3])
            rcol = (x + rcol[0], y0 + rcol[1], x + rcol[2], y0 + rcol[3])
            px0, py0, px1, py1 = extent(cell, GATPOLY)
            gates[name] = x + (px0 + px1) / 2
            pins.append((row, left, lcol))
            pins.append((row, right, rcol))
            pins.append((row, gate, ("gate", x + px0, y0 + py0, x + px1, y0 + py1,
                                     y0 + ay0, y0 + ay1)))
            if last and not abut and last["net"] == left.rstrip("."):
                rect(top, METAL1, last["rcol"][0], max(last["rcol"][1], lcol[1]),
                     lcol[2], min(last["rcol"][3], lcol[3]))
            last = {"rcol": rcol, "x1": x + ax1, "net": right}

    xs = [a[1] for a in active] + [a[3] for a in active]
    x_min, x_max = min(xs), max(xs)

    # substrate and well ties under the rails
    span = x_max - x_min
    for kind, level in (("ntap1", y["ntap"]), ("ptap1", y["ptap"])):
        cell = pcell(kind, span, TAP, f"iw_vref_{kind}", folder)
        lib.add(cell)
        top.add(gdstk.Reference(cell, (x_min, level)))
        mx0, my0, mx1, my1 = extent(cell, METAL1)
        rect(top, METAL1, x_min + mx0, level + my0, x_min + mx1, level + my1)
    rail = {"VDD": y["ntap"] + TAP / 2, "VSS": y["ptap"] + TAP / 2}

    pmos = [a for a in active if a[0] == "p"]
    rect(top, NWELL, x_min - 0.6, min(a[2] for a in pmos) - 0.6,
         x_max + 0.6, max(a[4] for a in pmos) + 0.6)
    for row in ("B", "C"):
        inrow = [a for a in pmos if abs(a[2] - y[row]) < 1e-6]
        rect(top, PSD, min(a[1] for a in inrow) - 0.18, y[row] - 0.3,
             max(a[3] for a in inrow) + 0.18, max(a[4] for a in inrow) + 0.3)

    # stubs: to the rail, or to the net's track with a via1
    reach = {}
    for row, net, pin in pins:
        side, ch, rail_net = ROWS[row]
        if net.endswith(">"):
            x0, y0, x1, y1 = pin
            net = net[:-1]
            y["x" + row, net] = (y0 + y1) / 2
            via1(top, (x0 + x1) / 2, (y0 + y1) / 2)
            # metal1 area: grown away from the gate
            grow = -0.15 if side > 0 else 0.15
            rect(top, METAL1, (x0 + x1) / 2 - 0.145, (y0 + y1) / 2,
                 (x0 + x1) / 2 + 0.145, (y0 if side > 0 else y1) + grow)
            reach.setdefault(("x" + row, net), []).append((x0 + x1) / 2)
            continue
        if net.endswith(".") or ((ch, net) not in y and net != rail_net):
            # a narrow column shared inside a stack only: metal1 area grown toward the channel
            x0, y0, x1, y1 = pin[-4:]
            alone = all(abs(p[1] - pin[1]) < 1e-6 for _, n, p in pins if n == net)
            if alone and pin[0] != "gate" and (x1 - x0) * (y1 - y0) < 0.09:
                tall_m1 = 0.1 / (x1 - x0)
                rect(top, METAL1, x0, y0 if side > 0 else y1, x1,
                     y0 + tall_m1 if side > 0 else y1 - tall_m1)
            continue
        toward = -side if net == rail_net else side
        target = rail[net] if net == rail_net else y[ch, net]
        if pin[0] == "gate":
            _, px0, py0, px1, py1, ay0, ay1 = pin
            cx = (px0 + px1) / 2
            cy = ay1 + 0.38 if toward > 0 else ay0 - 0.38
            neck = min(0.3, px1 - px0)
            rect(top, GATPOLY, cx - neck / 2, py1 if toward > 0 else py0, cx + neck / 2, cy)
            square(top, GATPOLY, cx, cy, 0.3)
            square(top, CONT, cx, cy, 0.16)
            square(top, METAL1, cx, cy, 0.26)
            rect(top, METAL1, cx - 0.1, cy, cx + 0.1, target)
        else:
            x0, y0, x1, y1 = pin
            cx = (x0 + x1) / 2
            rect(top, METAL1, x0, y1 if toward > 0 else y0, x1, target)
        if net != rail_net:
            via1(top, cx, target)
            reach.setdefault((ch, net), []).append(cx)

    # RX's clamp and slew cap on the sink's east RX column (xms3a | xms4a): the clamp's drain stands
    # on the column, above the sink, and the cap's plate drops onto it, so RX gains about 3 um of
    # wire and no track. the cap sits over the ptap strip and the ok pull-down, clear of the sink's
    # gates (their matching) and of the channel's tracks; its top plate climbs to VDD on TopMetal1
    sink = cells["n", 0.5, 10.0]
    rx = starts["xms4a"] + columns(sink)[0][0]
    cr = cells["n", 0.3, 0.13]
    cx, cy = rx - 0.58, y["E"] + extent(sink, ACTIV)[3] + 0.6
    top.add(gdstk.Reference(cr, (cx, cy)))
    # RX: the column up to the clamp's drain and on to the cap's via
    rect(top, METAL1, rx - 0.06, y["E"] + extent(sink, ACTIV)[3] - 0.05, rx + 0.23, cy + 1.0)
    stack(top, rx + 0.085, cy + 0.8)
    # VSS: the clamp's source, west, up to the strip's rail
    rect(top, METAL1, cx, cy, cx + 0.3, rail["VSS"])
    # OZB: the gate's stub up and west under the source's metal1 to a contact clear of it and of
    # the RX column, a metal3 riser to OZB's track, which reaches west to it
    gx, gy = cx - 0.35, cy + 0.3 + 0.38
    rect(top, GATPOLY, cx + 0.34, cy + 0.48, cx + 0.47, gy + 0.15)
    rect(top, GATPOLY, gx, gy - 0.15, cx + 0.47, gy + 0.15)
    square(top, GATPOLY, gx, gy, 0.3)
    square(top, CONT, gx, gy, 0.16)
    rect(top, METAL1, gx - 0.145, gy - 0.18, gx + 0.145, gy + 0.18)
    square(top, VIA1, gx, gy, 0.19)
    via2(top, gx, gy)
    rect(top, METAL2, gx - 0.145, gy - 0.25, gx + 0.145, gy + 0.25)
    rect(top, METAL3, gx - 0.15, gy - 0.145, gx + 0.15, y["ch1", "OZB"] + 0.15)
    via2(top, gx, y["ch1", "OZB"])
    reach["ch1", "OZB"].append(gx)
    # the cap east of RX's via, on a short metal5 tongue, 1 um clear of OZB's riser
    cf = pcell("cmim", 6.0, 6.0, "iw_vref_cmim_6_6", folder)
    lib.add(cf)
    fx, fy = rx + 1.0, cy + 1.0
    top.add(gdstk.Reference(cf, (fx, fy)))
    rect(top, METAL5, rx - 0.115, cy + 0.6, fx - 0.5, cy + 1.0)
    # VDD: a 2 um TopMetal1 strap from the top plate to a via stack on the ntap strip
    tx, ty = fx + 3.0, rail["VDD"]
    rect(top, TOPMETAL1, tx - 1.0, fy + 5.0, tx + 1.0, ty + 0.21 + 0.43)
    rect(top, METAL1, tx - 0.2, ty - 0.2, tx + 0.2, ty + 0.2)
    stack(top, tx, ty)
    square(top, METAL5, tx, ty, 0.62)
    square(top, TOPVIA1, tx, ty, 0.42)

    # metal3 risers, and the tracks out to them
    for net, where, joined in RISERS:
        rx = {"west": x_min - 1.5, "east": x_max + 1.0}.get(where) or gates.get(where)
        if where.startswith("east:"):
            rx = max(row_end[r] for r in where[5:]) + 1.0
        ends = [y[ch, net] for ch in joined if (ch, net) in reach]
        for ch in joined:
            if (ch, net) in reach:
                via2(top, rx, y[ch, net])
                reach[ch, net].append(rx)
        rect(top, METAL3, rx - 0.15, min(ends) - 0.2, rx + 0.15, max(ends) + 0.2)
    for (ch, net), xs in reach.items():
        # metal2 area: 0.5 um long at least
        grow = max(0.2, 0.25 - (max(xs) - min(xs)) / 2)
        rect(top, METAL2, min(xs) - grow, y[ch, net] - 0.15, max(xs) + grow, y[ch, net] + 0.15)

    # ports
    for net, ch in PORTS.items():
        top.add(gdstk.Label(net, (min(reach[ch, net]), y[ch, net]), layer=METAL2, texttype=TEXT))
    top.add(gdstk.Label("VDD", (x_min + 1.0, rail["VDD"]), layer=METAL1, texttype=TEXT))
    top.add(gdstk.Label("VSS", (x_min + 1.0, rail["VSS"]), layer=METAL1, texttype=TEXT))

    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    lib.write_gds(out)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: iw_vref.py OUT.gds")
    with tempfile.TemporaryDirectory(prefix="iw_vref_") as folder:
        build(sys.argv[1], folder)
