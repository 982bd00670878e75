"""Writes ip/iw_divider.sp: the rhigh string, its trim tree, its hysteresis and enable switches.

The comparator trips where VDD - VREF, a fixed drop, equals VDD - VTAP, so the trip is
DROP / (1 - r). The tap ratios follow from the drop and the trip steps; run `python3 ip/gen_divider.py`
after changing any figure below, and commit both files.
"""
import math
from pathlib import Path

DROP = 0.407            # centres the nine corner combinations of the 0.5 um sink on the 16 codes
TRIP_MID = 0.95         # untrimmed design point, midway between codes 7 and 8
STEP = 0.0163           # relative trip step, 15.5 mV at 0.95 V
HYST = 1.075            # rising over falling trip by the string; the drop's supply sensitivity adds ~3 mV
TOTAL = 20e6            # string resistance with the hysteresis segment in
SHEET = 1360.0          # rhigh, ohm per square, typ
WIDTH = 0.5             # drawn width, um
WEFF = WIDTH - 0.04     # the model's effective width
PIECE = 120.0           # longest piece, um
TAU = 5.5e-6            # compensation time constant, s
C_DENSITY = 1.5e-15     # cap_cmim, F per um2
CG_LENGTH = 0.095e-15   # rhigh to substrate, F per um of a 0.5 um line
CG_PIECE = 0.107e-15    # rhigh to substrate, F per piece (heads)


def falling_ratios():
    # trip = DROP / (1 - r) while HYS shorts the hysteresis segment
    return [1.0 - DROP / (TRIP_MID * math.exp((code - 7.5) * STEP)) for code in range(16)]


def hysteresis_fraction():
    # shorting h of the string divides 1 - r by 1 - h at every code
    return 1.0 - 1.0 / HYST


def segments():
    hyst = hysteresis_fraction()
    levels = [ratio * (1.0 - hyst) + hyst for ratio in reversed(falling_ratios())]
    names = ["VDD"] + [f"TAP{code}" for code in reversed(range(16))] + ["NH", "SB"]
    levels = [1.0] + levels + [hyst, 0.0]
    return [(names[i], names[i + 1], TOTAL * (levels[i] - levels[i + 1]))
            for i in range(len(names) - 1)]


def length_um(resistance):
    return resistance / SHEET * WEFF


def string_lines():
    lines = []
    for top, bottom, resistance in segments():
        length = length_um(resistance)
        pieces = max(1, math.ceil(length / PIECE))
        piece = round(length / pieces, 2)
        nodes = [top] + [f"{top}_{bottom}_{i}" for i in range(1, pieces)] + [bottom]
        label = f"* {top} to {bottom}, {resistance / 1e3:.0f} kohm"
        lines.append(label)
        for i in range(pieces):
            lines.append(f"xr_{top}_{bottom}_{i} {nodes[i]} {nodes[i + 1]} VSS rhigh "
                         f"w={WIDTH}u l={piece}u b=0")
    return lines


def substrate_cap(resistance):
    """rhigh's own capacitance to the substrate, from an ac run of the kit's model"""
    length = length_um(resistance)
    pieces = max(1, math.ceil(length / PIECE))
    return CG_LENGTH * length + CG_PIECE * pieces


def compensation_lines():
    # a string with distributed substrate capacitance Cg acts, to first order, as its
    # resistor with Cg/2 to ground at each end and -Cg/6 across it; the caps across the
    # segments are sized so that the capacitive division equals the resistive one
    parts = segments()
    top = parts[0][2]
    middle = sum(r for a, b, r in parts[1:16])
    bottom = parts[16][2]
    hyst = parts[17][2]
    ground = {name: substrate_cap(r) for name, r in
              (("top", top), ("middle", middle), ("bottom", bottom), ("hyst", hyst))}
    tap15 = (middle + bottom) / (top + middle + bottom)
    tap0 = bottom / (top + middle + bottom)
    at15 = ground["top"] / 2 + ground["middle"] / 2
    at0 = ground["middle"] / 2 + ground["bottom"] / 2
    series_middle = TAU / middle
    series_bottom = (tap15 - tap0) * series_middle / tap0 - at0
    series_top = ((tap15 - tap0) * series_middle + tap15 * at15) / (1 - tap15)
    # with HYS low the hysteresis segment is in: its cap keeps NH on the string's ratio
    total = top + middle + bottom + hyst
    rise0, rise_h = (bottom + hyst) / total, hyst / total
    at_h = ground["bottom"] / 2 + ground["hyst"] / 2
    series_hyst = (rise0 - rise_h) * series_bottom / rise_h - at_h
    lines = ["* compensation, ratio-matched with rhigh's own substrate capacitance taken in"]
    for name, plus, minus, series, part in (("xct", "VDD", "TAP15", series_top, "top"),
                                            ("xcm", "TAP15", "TAP0", series_middle, "middle"),
                                            ("xcb", "TAP0", "NH", series_bottom, "bottom"),
                                            ("xch", "NH", "VSS", series_hyst, "hyst")):
        farads = series + ground[part] / 6
        side = math.sqrt(farads / C_DENSITY)
        lines.append(f"{name} {plus} {minus} cap_cmim w={side:.2f}u l={side:.2f}u")
    return lines


def tree_lines():
    lines = ["* trim inverters"]
    for bit in range(4):
        lines.append(f"xmi{bit}n T{bit}B T{bit} VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1")
        lines.append(f"xmi{bit}p T{bit}B T{bit} VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1")
    lines.append("* transmission-gate tree, short channels for low leakage at 70 C")
    inputs = [f"TAP{code}" for code in range(16)]
    for bit in range(4):
        outputs = [f"L{bit}_{j}" if bit < 3 else "VTAP" for j in range(len(inputs) // 2)]
        for j, out in enumerate(outputs):
            low, high = inputs[2 * j], inputs[2 * j + 1]
            lines.append(f"xt{bit}_{j}n0 {low} T{bit}B {out} VSS sg13_lv_nmos w=0.3u l=0.13u ng=1")
            lines.append(f"xt{bit}_{j}p0 {low} T{bit} {out} VDD sg13_lv_pmos w=0.3u l=0.13u ng=1")
            lines.append(f"xt{bit}_{j}n1 {high} T{bit} {out} VSS sg13_lv_nmos w=0.3u l=0.13u ng=1")
            lines.append(f"xt{bit}_{j}p1 {high} T{bit}B {out} VDD sg13_lv_pmos w=0.3u l=0.13u ng=1")
        inputs = outputs
    return lines


def switch_lines():
    return ["* hysteresis: HYS shorts the bottom segment, which lowers every tap",
            "xmh NH HYS SB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1",
            "* enable at the string's vss end, so an unsettled string reads bad (taps high);",
            "* about 4 kohm on, trimmed out with the rest of the bottom",
            "xme SB EN VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1"]


def netlist():
    body = ["* rhigh divider, 16 geometric taps, trim tree, hysteresis segment and enable switch",
            "* generated by ip/gen_divider.py; edit the generator, not this file",
            ".subckt iw_divider VDD VSS T0 T1 T2 T3 HYS EN VTAP"]
    for part in (string_lines(), compensation_lines(), tree_lines(), switch_lines()):
        body += [""] + part
    body += [".ends iw_divider", ""]
    return "\n".join(body)


if __name__ == "__main__":
    Path(__file__).with_name("iw_divider.sp").write_text(netlist())
