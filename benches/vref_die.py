"""The reference on a die of the kit's process statistics: drop, OK and the sink's current.

A command bench of benches/vref_die.toml. In a mismatch sample (the header loads the kit's
mismatch sections) the run is one die: die.py swaps the typical MOS, rhigh and cap_cmim sections
for their statistical ones with mismatch, and the header's `.option seed` is the die's seed. A
corner run simulates the kit's corner as the header gives it. iw_ibias biases iw_vref, whose
VREF drives a comparator input against a tap-like INM; the supply ramps from 0 V to the
corner's vdd in 10 us through 10 ohm and holds. Prints ok (1 when OK stays high over the
settled window, else 0: a dead die), and with OK high drop_mv (VDD - VREF, mean of 60-100 us);
sink_na and nb_na (the sink cascode's and the NB diode's current) and their ratio on the
schematic, where the device names are the netlist's.

    python3 benches/vref_die.py                           as the bench, under signoff sim
    python3 benches/vref_die.py --summary RUN [LOW HIGH]  the die of a run's spec folder
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import die  # noqa: E402
from trim import MeasureError, instance  # noqa: E402

RAMP = 10e-6            # supply from 0 V to vdd
STOP = 100e-6
SETTLED = (60e-6, 100e-6)
OK_HIGH = 0.9           # OK above this share of the supply over the whole settled window
# the drops that the 16 codes bring to a 0.95 V trip, by the divider's tap ratios
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "ip"))
import gen_divider  # noqa: E402

REACH = tuple(gen_divider.DROP * math.exp(side * 7.5 * gen_divider.STEP) * 1e3 for side in (-1, 1))
ERRORS = re.compile(r"error|timestep too small|aborted|singular matrix|fatal", re.I)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def schematic_sink(netlist):
    """the sink's cascode and the NB diode carry their schematic names"""
    vref = re.search(r"^\s*\.subckt\s+iw_vref\b(.*?)^\s*\.ends", netlist, re.I | re.M | re.S)
    return bool(vref and re.search(r"^\s*xmc\s", vref.group(1), re.I | re.M))


def is_sample(header):
    return re.search(r"^\.lib\s+\S*cornerMOSlv\.lib\s+mos_tt_mismatch\s*$", header, re.I | re.M)


def deck(header, netlist_path, netlist, probe):
    cells = "\n".join([
        instance("xbias", "iw_ibias", {"VDD": "vdd", "VSS": "0", "NB": "nb", "PB": "pb", "BOK": "bok"}, netlist),
        instance("xdut", "iw_vref", {"VDD": "vdd", "VSS": "0", "NB": "nb", "PB": "pb", "BOK": "bok",
                                     "VREF": "vref", "OK": "ok"}, netlist),
        instance("xcmp", "iw_comparator", {"VDD": "vdd", "VSS": "0", "INP": "vref", "INM": "inm",
                                           "NB": "nb", "PB": "pb", "EN": "vdd", "GOOD": "good", "HELD": "good"}, netlist),
    ])
    sink = "@n.xdut.xmc.nsg13_lv_nmos[ids]"
    nb = "@n.xbias.xmona.nsg13_lv_nmos[ids]"
    probes = f"{sink} {nb}" if probe else ""
    currents = f"""meas tran isink avg {sink} from={SETTLED[0]} to={SETTLED[1]}
meas tran inb avg {nb} from={SETTLED[0]} to={SETTLED[1]}
let sink_na = isink * 1e9
let nb_na = inb * 1e9
let sink_ratio = isink / inb
echo "sink_na = $&sink_na"
echo "nb_na = $&nb_na"
echo "sink_ratio = $&sink_ratio"
""" if probe else ""
    return f"""* the reference on one die: drop, OK and the sink's current
.include {header}
.include {netlist_path}
{cells}
cgood good 0 5f
* inm at a tap's level and source resistance, 0.55 of the supply through 4.95 Mohm
rta vdd inm 9meg
rtb inm 0 11meg
vsup vs 0 pwl(0 0 {RAMP} {{vdd}} {STOP} {{vdd}})
rs vs vdd 10
.control
set num_threads=1
save v(vdd) v(vref) v(ok) {probes}
tran 100n {STOP} 0 200n
let drop = v(vdd) - v(vref)
let drop_avg = -1
let ok_low = -1
let vdd_avg = -1
meas tran drop_avg avg drop from={SETTLED[0]} to={SETTLED[1]}
meas tran ok_low min v(ok) from={SETTLED[0]} to={SETTLED[1]}
meas tran vdd_avg avg v(vdd) from={SETTLED[0]} to={SETTLED[1]}
let ok = 0
if ok_low > {OK_HIGH} * vdd_avg
  let ok = 1
  let drop_mv = drop_avg * 1e3
  echo "drop_mv = $&drop_mv"
end
echo "ok = $&ok"
{currents}.endc
.end
"""


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    netlist = netlist_path.read_text()
    text = header.read_text()
    if is_sample(text):
        library = folder / "die.lib"
        library.write_text(die.statistical_library())
        header = folder / "die.spice"
        header.write_text(die.die_header(text, library))
    probe = schematic_sink(netlist)
    if not probe:
        print("* extracted iw_vref: no sink current (its devices are renumbered)", file=sys.stderr)
    (folder / "run.sp").write_text(deck(header, netlist_path, netlist, probe))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, errors="replace")
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines() if ERRORS.search(line)]
    if result.returncode != 0 or bad:
        raise RuntimeError(bad[0].strip() if bad else f"ngspice exit {result.returncode}")
    figures = [line for line in log.splitlines() if FIGURE.match(line.strip())
               and line.split("=")[0].strip() in ("drop_mv", "ok", "sink_na", "nb_na", "sink_ratio")]
    if not any(line.startswith("ok") for line in figures):
        raise RuntimeError("no ok figure in the log")
    print("\n".join(figures))


def figures(folder):
    found = {}
    for line in (folder / "command.log").read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def summary(run, low=REACH[0], high=REACH[1]):
    """the die of one signoff sim run (its spec folder), their statistics and the ones out of reach"""
    folders = sorted(Path(run).glob("**/*_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    die_figures = [(int(p.name.rsplit("_", 1)[1]), figures(p)) for p in folders]
    if not die_figures:
        raise SystemExit(f"no die under {run}")
    drops = [f["drop_mv"] for _, f in die_figures if f.get("ok") == 1]
    dead = [seed for seed, f in die_figures if f.get("ok") != 1]
    out = [seed for seed, f in die_figures if f.get("ok") == 1 and not low <= f["drop_mv"] <= high]
    mean = sum(drops) / len(drops)
    sigma = math.sqrt(sum((d - mean) ** 2 for d in drops) / (len(drops) - 1))
    print(f"die: {len(die_figures)}, alive: {len(drops)}, dead (seeds): {dead or 'none'}")
    print(f"drop: mean {mean:.1f} mV, sigma {sigma:.2f} mV, min {min(drops):.1f} mV, max {max(drops):.1f} mV")
    sinks = [f["sink_ratio"] for _, f in die_figures if "sink_ratio" in f and f.get("ok") == 1]
    if sinks:
        print(f"sink over NB unit: {min(sinks):.3f} to {max(sinks):.3f}")
    print(f"outside {low:.1f} to {high:.1f} mV (seeds): "
          + (", ".join(f"{seed} ({dict(die_figures)[seed]['drop_mv']:.1f} mV)" for seed in out) or "none"))


if __name__ == "__main__":
    if sys.argv[1:2] == ["--summary"]:
        summary(sys.argv[2], *map(float, sys.argv[3:5]))
        sys.exit(0)
    try:
        bench()
    except (MeasureError, RuntimeError, OSError, ValueError) as error:
        print(f"reference die failed: {error}", file=sys.stderr)
        sys.exit(1)
