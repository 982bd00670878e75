import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from model import Corner, ModelError  # noqa: E402
from model.trip import quadratic  # noqa: E402
from model.measure import (MeasureError, WindowMiss, bandwidth, check_log, column, instance,  # noqa: E402
                           comparator_edges, fit_supply, fit_temperature, integrate, read_waveform,
                           settled, tap_ratios, trip)

TEMPS = (0, 27, 70)             # the drop's and the offset's temperature curve
LEVELS = (1.00, 0.95, 0.90)     # supplies of the drop's supply slope, around the trip
HOLD = 20e-6                    # each supply level, the last half averaged
SWEEP = 15e-3                   # comparator input sweep, either side of INP
SWEEP_RATE = 0.25e-3 / 1e-6     # 0.25 mV/us: 0.15 mV of delay error at 0.6 us
FALL_RATE = 0.25e-3 / 1e-6      # the whole circuit's slow segment, as brownout
APPROACH = 5e-3 / 1e-6          # coarse approach, as the trim pick
NEAR = 0.03                     # slow segment either side of the predicted trip
EDGE_BACKOFF = 0.5e-3   # V, noise operating point inside the high state
NOISE_LOW = 1.0                 # Hz, about a second of observation
NOISE_HIGH = 1e8


def code_pins(code, high):
    return {f"T{bit}": high if code >> bit & 1 else "0" for bit in range(4)}


class Bench:
    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist_path = os.environ["SIGNOFF_NETLIST"]
        self.netlist = Path(self.netlist_path).read_text()
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "corner")

    def run(self, name, body, control, temps=()):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.glob("*.txt"):
            old.unlink()
        deck = (f"* model: {name}\n.include {self.header}\n.include {self.netlist_path}\n{body}\n"
                f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n{control}\n.endc\n.end\n")
        (folder / "run.sp").write_text(deck)
        began = time.monotonic()
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                errors="replace")
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        if result.returncode != 0:
            raise MeasureError(f"ngspice exit {result.returncode} in {name}")
        check_log(log)
        for temp in temps:
            if f"TEMP = {temp:.6f}" not in log:
                raise MeasureError(f"{name} did not run at {temp} C")
        print(f"* {name}: {time.monotonic() - began:.0f} s", file=sys.stderr)
        return folder

    def temperature_runs(self, analyses, temps):
        """one reset and run per temperature; the header's own temperature comes back at reset"""
        lines = []
        for temp in temps:
            lines += ["reset", f"option temp={temp}"] + [line.format(temp=temp) for line in analyses(temp)]
        return "\n".join(lines)

    def drop(self):
        """VDD - VREF of bias and reference, loaded by a comparator input, at three supplies"""
        body = "\n".join([
            instance("xbias", "iw_ibias", dict(VDD="vdd", VSS="0", NB="nb", PB="pb", BOK="bok"), self.netlist),
            instance("xref", "iw_vref", dict(VDD="vdd", VSS="0", NB="nb", PB="pb", BOK="bok", VREF="vref", OK="ok"),
                     self.netlist),
            instance("xcmp", "iw_comparator", dict(VDD="vdd", VSS="0", INP="vref", INM="inm", NB="nb", PB="pb",
                                                   EN="vdd", GOOD="good", HELD="good"), self.netlist),
            "cgood good 0 5f",
            "* inm at half the supply through 5 Mohm, a tap's source resistance",
            "rta vdd inm 10meg", "rtb inm 0 10meg",
            self.staircase(), "rs vs vdd 10"])
        stop = 60e-6 + HOLD * len(LEVELS)
        control = self.temperature_runs(lambda t: [
            "save v(vdd) v(vref) v(ok)", f"tran 100n {stop:.6g} 0 200n",
            "wrdata drop_{temp}.txt v(vdd) v(vref) v(ok)"], TEMPS)
        folder = self.run("drop", body, control, TEMPS)
        at, slopes = [], []
        for temp in TEMPS:
            path = folder / f"drop_{temp}.txt"
            wave = read_waveform(path)
            t, vdd, vref, ok = (column(wave, n, path) for n in ("time", "v(vdd)", "v(vref)", "v(ok)"))
            drops = []
            for i, level in enumerate(LEVELS):
                end = 60e-6 + HOLD * (i + 1)
                if settled(t, ok, end - HOLD / 2, end) < 0.9 * level:
                    raise MeasureError(f"{path}: ok low at {level} V")
                drops.append(settled(t, vdd - vref, end - HOLD / 2, end))
            slope = fit_supply(LEVELS, drops)
            slopes.append(slope)
            at.append(drops[LEVELS.index(0.95)])
            print(f"* drop at {temp} C: " + ", ".join(f"{v:.3f} V {d * 1e3:.2f} mV" for v, d in zip(LEVELS, drops)),
                  file=sys.stderr)
        return fit_temperature(TEMPS, at), sum(slopes) / len(slopes)

    def staircase(self):
        points = [(0, 0), (10e-6, self.vdd), (60e-6, self.vdd)]
        for i, level in enumerate(LEVELS):
            start = 60e-6 + HOLD * i
            points += [(start + 1e-6, level), (start + HOLD, level)]
        return "vsup vs 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"

    def taps(self):
        """the 16 tap ratios r(code) = VTAP / VDD from one operating point, HYS = 1 and HYS = 0, at 0, 27 and
        70 C and the corner's own temperature"""
        both = dict(VDD="vdd", VSS="0", EN="vdd", **code_pins(8, "vdd"))
        body = "\n".join([
            instance("xdh", "iw_divider", dict(both, HYS="vdd", VTAP="vth"), self.netlist),
            instance("xdl", "iw_divider", dict(both, HYS="0", VTAP="vtl"), self.netlist),
            "* the comparator's input gate on each tap",
            "ch vth 0 1f", "cl vtl 0 1f",
            "vsup vs 0 0.95", "rs vs vdd 10"])
        vectors = " ".join(["v(vdd)", "v(vth)", "v(vtl)"] + [f"v(x{d}.tap{c})" for d in ("dh", "dl") for c in range(16)])
        temps = sorted({float(t) for t in TEMPS} | {self.temp})
        control = self.temperature_runs(lambda t: ["dc vsup 0.9 1.0 0.05", "wrdata taps_{temp}.txt " + vectors], temps)
        folder = self.run("taps", body, control, temps)
        fall, rise = {}, {}
        for temp in temps:
            path = folder / f"taps_{temp}.txt"
            wave = read_waveform(path)
            fall[temp], rise[temp] = tap_ratios(wave, "xdh", path), tap_ratios(wave, "xdl", path)
            # code 8 through the tree against its tap: the tree's leakage drop
            tree = column(wave, "v(vth)", path) - column(wave, "v(xdh.tap8)", path)
            print(f"* taps at {temp} C: fall {fall[temp][0]:.5f}..{fall[temp][15]:.5f}, "
                  f"rise {rise[temp][0]:.5f}..{rise[temp][15]:.5f}, tree {abs(tree).max() * 1e6:.1f} uV",
                  file=sys.stderr)
        return fall, rise

    def comparator(self, drop):
        """INM swept up through INP and back at 0.25 mV/us, INP at the reference's level at 0.95 V"""
        body = "\n".join([
            instance("xbias", "iw_ibias", dict(VDD="vdd", VSS="0", NB="nb", PB="pb", BOK="bok"), self.netlist),
            instance("xcmp", "iw_comparator", dict(VDD="vdd", VSS="0", INP="inp", INM="inm", NB="nb", PB="pb",
                                                   EN="vdd", GOOD="good", HELD="good"), self.netlist),
            "* the timer's input: wire and a nand-sized pair",
            "cw good 0 4f",
            "xln gb good 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1",
            "xlp gb good vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1",
            "vsup vs 0 pwl(0 0 10u 0.95)", "rs vs vdd 10",
            "* both inputs through 1 meg, as from the reference and the tap",
            "vp sp 0 pwl(0 0 10u 0.5)", "rp sp inp 1meg",
            "vm sm 0 pwl(0 0 10u 0.5)", "rm sm inm 1meg"])
        start = 40e-6
        turn = start + 2 * SWEEP / SWEEP_RATE
        stop = turn + 2 * SWEEP / SWEEP_RATE

        def analyses(temp):
            level = 0.95 - quadratic(drop, temp)
            low, high = level - SWEEP, level + SWEEP
            return [f"alter @vp[pwl] = [ 0 0 10u {level:.6g} ]",
                    f"alter @vm[pwl] = [ 0 0 10u {low:.6g} {start:.6g} {low:.6g} {turn:.6g} {high:.6g} "
                    f"{stop:.6g} {low:.6g} ]",
                    "save v(vdd) v(inp) v(inm) v(good)", f"tran 50n {stop:.6g} 0 50n",
                    "wrdata cmp_{temp}.txt v(vdd) v(inp) v(inm) v(good)"]
        folder = self.run("comparator", body, self.temperature_runs(analyses, TEMPS), TEMPS)
        falls, rises = [], []
        for temp in TEMPS:
            path = folder / f"cmp_{temp}.txt"
            fall, rise = comparator_edges(read_waveform(path), start, turn, path)
            falls.append(fall)
            rises.append(rise)
            print(f"* comparator at {temp} C: falls at {fall * 1e3:+.3f} mV, rises at {rise * 1e3:+.3f} mV",
                  file=sys.stderr)
        return fit_temperature(TEMPS, falls), fit_temperature(TEMPS, rises)

    def noise(self, model, code, trip_v):
        """.noise of reference and tap at the trip, and of the comparator at its falling edge"""
        drop = model.drop_at(self.temp, trip_v)
        level = trip_v - drop
        edge = model.offset_at("fall", self.temp)
        body = "\n".join([
            "* reference and tap at the trip, as in the circuit",
            instance("xba", "iw_ibias", dict(VDD="va", VSS="0", NB="nba", PB="pba", BOK="boka"), self.netlist),
            instance("xra", "iw_vref", dict(VDD="va", VSS="0", NB="nba", PB="pba", BOK="boka", VREF="vref", OK="oka"),
                     self.netlist),
            instance("xda", "iw_divider", dict(VDD="va", VSS="0", EN="va", HYS="va", VTAP="vtap",
                                               **code_pins(code, "va")), self.netlist),
            instance("xca", "iw_comparator", dict(VDD="va", VSS="0", INP="vref", INM="vtap", NB="nba", PB="pba",
                                                  EN="va", GOOD="gooda", HELD="gooda"), self.netlist),
            f"vsa sa 0 dc {trip_v + 0.002:.6g} ac 1", "rsa sa va 10",
            "* comparator held at its falling edge",
            instance("xbb", "iw_ibias", dict(VDD="vb", VSS="0", NB="nbb", PB="pbb", BOK="bokb"), self.netlist),
            instance("xcb", "iw_comparator", dict(VDD="vb", VSS="0", INP="inp", INM="inm", NB="nbb", PB="pbb",
                                                  EN="vb", GOOD="goodb", HELD="goodb"), self.netlist),
            "vsb sb 0 0.95", "rsb sb vb 10",
            "* half a mV inside the high state, on the branch where GOOD is still high: with the",
            "* comparator's hysteresis the edge itself is a fold of its dc curve, where the",
            "* operating point is singular",
            f"vp inp 0 {level:.6g}", f"vm inm 0 dc {level + edge - EDGE_BACKOFF:.6g} ac 1",
            ".nodeset v(xcb.o2)=0 v(goodb)=0.95"])
        control = "\n".join([
            "op", "print v(oka) v(va) v(vref) v(nba) v(xcb.o1) v(goodb)",
            f"noise v(vref,vtap) vsa dec 20 {NOISE_LOW:g} {NOISE_HIGH:g}",
            "setplot noise1", "wrdata noise_ref.txt onoise_spectrum",
            f"noise v(xcb.o1) vm dec 20 {NOISE_LOW:g} {NOISE_HIGH:g}",
            "setplot noise3", "wrdata noise_cmp.txt onoise_spectrum inoise_spectrum"])
        folder = self.run("noise", body, control)
        log = (folder / "run.log").read_text()
        values = dict(re.findall(r"^v\((\w+)\)\s*=\s*([-+0-9.eE]+)", log, re.M))
        try:
            ok, supply, vref = float(values["oka"]), float(values["va"]), float(values["vref"])
        except KeyError:
            raise MeasureError(f"{folder}: no operating point in the log") from None
        if ok < 0.9 * supply or abs(supply - vref - drop) > 0.02:
            raise MeasureError(f"{folder}: reference not in regulation at the operating point "
                               f"(ok {ok:.3f} V, drop {(supply - vref) * 1e3:.1f} mV)")
        ref = read_waveform(folder / "noise_ref.txt")
        cmp = read_waveform(folder / "noise_cmp.txt")
        frequency = column(cmp, "frequency", "noise_cmp")
        gain = column(cmp, "onoise_spectrum", "noise_cmp") / column(cmp, "inoise_spectrum", "noise_cmp")
        if gain[0] < 10:
            raise MeasureError(f"{folder}: comparator gain {gain[0]:.1f} at its edge: not at its threshold")
        band = bandwidth(frequency, gain)
        ref_power = integrate(column(ref, "frequency", "noise_ref"), column(ref, "onoise_spectrum", "noise_ref"),
                              NOISE_LOW, band)
        cmp_power = integrate(frequency, column(cmp, "inoise_spectrum", "noise_cmp"), NOISE_LOW, band)
        print(f"* noise: comparator gain {gain[0]:.0f}, bandwidth {band / 1e3:.1f} kHz, reference and tap "
              f"{ref_power ** 0.5 * 1e6:.1f} uV, comparator {cmp_power ** 0.5 * 1e6:.1f} uV rms", file=sys.stderr)
        return (ref_power + cmp_power) ** 0.5, band

    def circuit(self, code, guess):
        """the whole circuit's falling trip at the code: up to the corner's supply, a coarse approach,
        then the slow segment through the predicted trip"""
        try:
            return self.falling(code, guess + NEAR, guess - NEAR, FALL_RATE)
        except WindowMiss as miss:
            print(f"* circuit: {miss}, wide window at 1 mV/us", file=sys.stderr)
            return self.falling(code, self.vdd - 0.01, 0.75, 1e-3 / 1e-6)

    def falling(self, code, high, low, rate):
        high = min(high, self.vdd - 0.005)
        t_high = 60e-6 + (self.vdd - high) / APPROACH
        t_slow = t_high + 10e-6
        t_low = t_slow + (high - low) / rate
        points = [(0, 0), (10e-6, self.vdd), (60e-6, self.vdd), (t_high, high), (t_slow, high), (t_low, low)]
        pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
        pins = code_pins(code, "vdd")
        top = ROOT / "ip" / "iw_por.sp"
        body = "\n".join([
            f".include {top}",
            "* always-on mode",
            instance("xdut", "iw_por", dict(VDD="vdd", VSS="0", MODE="0", RST_N="rst_n",
                                            **{f"T{b}": f"t{b}" for b in range(4)}), top.read_text()),
            f"vsup vs 0 pwl({pwl})", "rs vs vdd 10", "cl rst_n 0 50f"]
            + [f"rt{b} t{b} {pins[f'T{b}']} 1k" for b in range(4)])
        control = "\n".join(["save v(vdd) v(xdut.good)", f"tran 100n {t_low:.6g} 0 100n",
                             "wrdata wave.txt v(vdd) v(xdut.good)"])
        folder = self.run(f"circuit_{rate * 1e-3:g}", body, control, [self.temp])
        wave = read_waveform(folder / "wave.txt")
        return trip(wave["time"], wave["v(vdd)"], wave["v(xdut.good)"], "fall", t_slow, t_low)


def fit(bench):
    drop, drop_supply = bench.drop()
    fall, rise = bench.taps()
    offset_fall, offset_rise = bench.comparator(drop)
    return Corner(name=bench.corner, drop=drop, drop_supply=drop_supply, offset_fall=offset_fall,
                  offset_rise=offset_rise, ratio_fall=fall, ratio_rise=rise)


def main():
    bench = Bench()
    blocks_only = "--blocks" in sys.argv[1:]
    model = fit(bench)
    code = model.pick()
    trip_model = model.falling(code, bench.temp)
    model.noise, band = bench.noise(model, code, trip_model)
    model.save(bench.folder / "fit.json")

    drop27 = model.drop_at(27, 0.95)
    drop_tc = (model.drop_at(70, 0.95) - model.drop_at(0, 0.95)) / 70 / drop27 * 1e6
    print(f"code = {code}")
    print(f"trip_model_mv = {trip_model * 1e3:.2f}")
    print(f"hyst_model_mv = {(model.rising(code, bench.temp) - trip_model) * 1e3:.2f}")
    print(f"drop_mv = {model.drop_at(bench.temp, 0.95) * 1e3:.2f}")
    print(f"drop_tc_ppm = {drop_tc:.1f}")
    print(f"drop_supply_mv_v = {model.drop_supply * 1e3:.2f}")
    print(f"offset_mv = {model.offset_at('fall', bench.temp) * 1e3:.3f}")
    print(f"comparator_hyst_mv = {(model.offset_at('fall', bench.temp) - model.offset_at('rise', bench.temp)) * 1e3:.3f}")
    print(f"ratio_fall = {model.ratios('fall', bench.temp)[code]:.5f}")
    print(f"noise_uv = {model.trip_noise(code, bench.temp) * 1e6:.1f}")
    print(f"noise_band_khz = {band / 1e3:.2f}")
    if blocks_only:
        return
    trip_sim = bench.circuit(code, trip_model)
    print(f"trip_sim_mv = {trip_sim * 1e3:.2f}")
    print(f"trip_err_mv = {(trip_model - trip_sim) * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ModelError, KeyError, OSError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
