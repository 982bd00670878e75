"""One whole die from the kit's process statistics, trimmed as the product is; and the summary.

As a command bench (benches/statistics.toml, one run a die): the die's header from die.py,
the trim bench's search at 27 C (trim.search), then the picked code's falling trip at 0 and
70 C. Every run saves OK, which must be high at the ramp's top. Prints, and writes to die.txt:

    untrimmed_mv   falling trip at code 8, 27 C
    drop_mv        VDD - VREF where GOOD falls at code 8, 27 C
    code, trip_mv  the code picked at 27 C and its falling trip
    reach          1 if the picked code lies within 950 +- 30 mV (the search ends at the nearest)
    trip_0c_mv, trip_70c_mv   the picked code's falling trip at 0 and 70 C
    ok_27c, ok_0c, ok_70c     1 if OK was high at the top of every run at that temperature
    complete       1 if every trip above was found; else 0 and a line 'cause: ...'

    python3 benches/statistical.py --summary build/statistics [--expect 100]

reads every die's die.txt and prints the die out of the trim's reach, with OK low, with a trip
not found, or leaving 920-980 mV at 0 or 70 C, and the mean and sigma of the untrimmed trip;
it writes summary.md and fit.json (for the model) beside them. A die with no result, or a
result that does not parse, fails it.
"""
import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import die  # noqa: E402
import trim  # noqa: E402

NODES = ("v(vdd)", "v(xdut.good)", "v(xdut.ok)", "v(xdut.vref)")
TRIM_TEMP = 27
TEMPS = (0, 70)
WINDOW = 0.030          # trimmed falling trip, 0.95 V either side
ALWAYS = ("seed", "ok_27c", "ok_0c", "ok_70c", "complete")
TRIMMED = ("untrimmed_mv", "drop_mv", "code", "trip_mv", "reach", "trip_0c_mv", "trip_70c_mv")
FLAGS = ("ok_27c", "ok_0c", "ok_70c", "complete", "reach")
LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
SEED = re.compile(r"^\.option\b.*\bseed\s*=\s*(\d+)", re.I | re.M)
FOLDER = "spec/statistics"


class DieRunner(trim.Runner):
    """the trim bench's runner, which also reads OK and GOOD at the ramp's top of each run"""

    def __init__(self, *arguments):
        super().__init__(*arguments, nodes=NODES)
        self.runs = []

    def trips(self, code, temp, points, windows):
        record = {"code": code, "temp": temp}
        self.runs.append(record)
        try:
            found = super().trips(code, temp, points, windows)
        except trim.WindowMiss as miss:
            record.update(at_top(self.signals, points), miss=str(miss))
            raise
        record.update(at_top(self.signals, points), found=found)
        if code == trim.MIDDLE and temp == TRIM_TEMP and "fall" in windows:
            record["drop"] = drop_at_fall(self.signals, *windows["fall"])
        return found

    def ok(self, temp):
        """OK high at the top of every run at temp"""
        runs = [r for r in self.runs if r["temp"] == temp and "ok" in r]
        if not runs:
            raise trim.MeasureError(f"no run at {temp} C read OK")
        return int(all(r["ok"] for r in runs))

    def cause(self):
        """why the last run gave no trip"""
        last = self.runs[-1]
        where = f"code {last['code']}, {last['temp']} C"
        if not last.get("ok"):
            return f"OK low at the ramp's top ({where})"
        if not last.get("good"):
            return f"GOOD low at the ramp's top with OK high ({where})"
        return f"no falling trip of GOOD ({where}): {last.get('miss', 'window missed')}"


def top_time(points):
    """the end of the ramp's highest flat"""
    high = max(v for _, v in points)
    return max(t for t, v in points if v == high)


def at_top(signals, points):
    """OK and GOOD above half the supply at the end of the ramp's top"""
    if signals is None:
        raise trim.MeasureError("no waveform to read OK from")
    for node in NODES:
        if node not in signals:
            raise trim.MeasureError(f"no column {node} in the waveform")
    when = top_time(points)
    if not signals["time"][0] <= when <= signals["time"][-1]:
        raise trim.MeasureError("the ramp's top lies outside the waveform")
    value = {node: float(np.interp(when, signals["time"], signals[node])) for node in NODES}
    half = value["v(vdd)"] / 2
    return {"ok": value["v(xdut.ok)"] > half, "good": value["v(xdut.good)"] > half}


def drop_at_fall(signals, start, stop):
    """VDD - VREF where GOOD falls through half the supply"""
    supply = signals["v(vdd)"]
    return trim.crossing(signals["time"], supply - signals["v(xdut.vref)"], signals["v(xdut.good)"],
                         supply / 2, "fall", start, stop)


def measure(runner):
    """one die: figures and the cause of the first trip not found"""
    figures, cause = {}, None
    code = None
    try:
        code, trips = trim.search(runner)
    except trim.WindowMiss:
        cause = runner.cause()
    first = runner.runs[0] if runner.runs else {}
    if "found" in first:
        figures["untrimmed_mv"] = first["found"]["fall"] * 1e3
        figures["drop_mv"] = first["drop"] * 1e3
    if code is not None:
        figures.update(code=code, trip_mv=trips[code] * 1e3, reach=int(abs(trips[code] - trim.TARGET) <= WINDOW))
    for temp in TEMPS:
        try:
            if code is not None:
                figures[f"trip_{temp}c_mv"] = runner.falling(code, temp, trips[code]) * 1e3
            else:
                # no code picked: one wide run at code 8 reads OK at this temperature
                runner.trips(trim.MIDDLE, temp, *trim.falling_ramp(trim.WIDE[1], trim.WIDE[0]))
        except trim.WindowMiss:
            cause = cause or runner.cause()
    for temp in (TRIM_TEMP,) + TEMPS:
        figures[f"ok_{temp}c"] = runner.ok(temp)
    figures["complete"] = int(cause is None)
    return figures, cause


def die_seed(header):
    found = SEED.findall(header)
    if len(found) != 1:
        raise trim.MeasureError("the header sets no single seed, so the die can't be drawn again")
    return int(found[0])


def lines(figures, cause, seed):
    out = [f"seed = {seed}"]
    for name, value in figures.items():
        out.append(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    if cause:
        out.append(f"cause: {cause}")
    return out


def main():
    root = os.getcwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    seed = die_seed(header)
    if str(seed) != os.environ.get("SIGNOFF_SEED", str(seed)):
        raise trim.MeasureError(f"header seed {seed} is not the sample's {os.environ['SIGNOFF_SEED']}")
    library = folder / "die.lib"
    library.write_text(die.statistical_library())
    (folder / "die_header.spice").write_text(die.die_header(header, library))
    runner = DieRunner(folder, root, folder / "die_header.spice", os.environ["SIGNOFF_NETLIST"])
    figures, cause = measure(runner)
    text = lines(figures, cause, seed)
    for line in text[1:]:
        print(line)
    (folder / "die.txt").write_text("\n".join(text) + "\n")
    if cause:
        print(f"die {seed}: {cause}", file=sys.stderr)


# the summary

def read_die(path):
    """one die's figures: {'seed': , figures..., 'cause': text or None}"""
    path = Path(path)
    if not path.is_file():
        raise trim.MeasureError(f"no result {path}")
    result, cause = {}, None
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        if line.startswith("cause: "):
            cause = line[len("cause: "):].strip()
            continue
        match = LINE.match(line.strip())
        if not match:
            raise trim.MeasureError(f"garbled line in {path}: {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise trim.MeasureError(f"garbled value in {path}: {line!r}") from None
        if not math.isfinite(value):
            raise trim.MeasureError(f"{name} is {text} in {path}")
        if name in result:
            raise trim.MeasureError(f"{name} twice in {path}")
        result[name] = value
    missing = [name for name in ALWAYS if name not in result]
    if missing:
        raise trim.MeasureError(f"{path} lacks {', '.join(missing)}")
    for name in FLAGS:
        if name in result and result[name] not in (0.0, 1.0):
            raise trim.MeasureError(f"{name} = {result[name]} in {path}, not 0 or 1")
    if result["complete"]:
        missing = [name for name in TRIMMED if name not in result]
        if missing:
            raise trim.MeasureError(f"{path} is complete but lacks {', '.join(missing)}")
        if cause:
            raise trim.MeasureError(f"{path} is complete but gives a cause")
    elif not cause:
        raise trim.MeasureError(f"{path} is not complete and gives no cause")
    if "code" in result and result["code"] not in range(16):
        raise trim.MeasureError(f"code {result['code']} in {path}")
    result["seed"] = int(result["seed"])
    result["cause"] = cause
    return result


def read_all(folder, expect=None):
    """every die under folder/spec/statistics, in seed order"""
    runs = sorted(p for p in (Path(folder) / FOLDER).glob("*") if p.is_dir())
    if not runs:
        raise trim.MeasureError(f"no die in {Path(folder) / FOLDER}")
    if expect is not None and len(runs) != expect:
        raise trim.MeasureError(f"{len(runs)} die in {Path(folder) / FOLDER}, expected {expect}")
    dice = [read_die(run / "die.txt") for run in runs]
    seeds = [d["seed"] for d in dice]
    if len(set(seeds)) != len(seeds):
        raise trim.MeasureError("two die with one seed")
    return sorted(dice, key=lambda d: d["seed"])


def spread(values):
    """mean and sample sigma; two values at least"""
    if len(values) < 2:
        raise trim.MeasureError(f"{len(values)} die with a figure, fewer than 2 for a sigma")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def summarise(dice):
    """the lists and the spreads, from every die read"""
    low_ok = [d for d in dice if not all(d[f"ok_{t}c"] for t in (TRIM_TEMP,) + TEMPS)]
    lost = [d for d in dice if not d["complete"] and d not in low_ok]
    unreached = [d for d in dice if d.get("reach") == 0]
    drifted = [d for d in dice if any(f"trip_{t}c_mv" in d and abs(d[f"trip_{t}c_mv"] - 950) > 30 for t in TEMPS)]
    untrimmed = [d["untrimmed_mv"] * 1e-3 for d in dice if "untrimmed_mv" in d]
    drops = [d["drop_mv"] * 1e-3 for d in dice if "drop_mv" in d]
    failed = {d["seed"] for d in low_ok + lost + unreached + drifted}
    return {"die": len(dice), "seeds": [d["seed"] for d in dice], "low_ok": low_ok, "lost": lost,
            "unreached": unreached, "drifted": drifted, "failed": sorted(failed), "worst": worst(dice),
            "untrimmed": spread(untrimmed), "untrimmed_die": len(untrimmed),
            "drop": spread(drops), "drop_die": len(drops)}


def worst(dice):
    """(seed, temp, trip) farthest from 950 mV after trim at 0 or 70 C; ties to the lower seed,
    then the lower temperature; None with no such trip"""
    found = [(d["seed"], temp, d[f"trip_{temp}c_mv"]) for d in dice for temp in TEMPS if f"trip_{temp}c_mv" in d]
    if not found:
        return None
    return min(found, key=lambda f: (-abs(f[2] - trim.TARGET * 1e3), f[0], f[1]))


def fit(result, command):
    """what the model reads: the die's untrimmed trip and drop, and the die with no trip"""
    blocked = sorted({d["seed"] for d in result["low_ok"] + result["lost"]})
    return {"command": command, "die": result["die"], "seeds": result["seeds"],
            "untrimmed": {"mean": result["untrimmed"][0], "sigma": result["untrimmed"][1],
                          "die": result["untrimmed_die"], "code": trim.MIDDLE, "temp": TRIM_TEMP},
            "drop": {"mean": result["drop"][0], "sigma": result["drop"][1], "die": result["drop_die"]},
            "blocked": len(blocked), "blocked_seeds": blocked}


def row(d):
    parts = [f"seed {d['seed']}"]
    if "code" in d:
        parts.append(f"code {d['code']:.0f}, {d['trip_mv']:.1f} mV at 27 C")
    for temp in TEMPS:
        if f"trip_{temp}c_mv" in d:
            parts.append(f"{d[f'trip_{temp}c_mv']:.1f} mV at {temp} C")
    low = [f"{t} C" for t in (TRIM_TEMP,) + TEMPS if not d[f"ok_{t}c"]]
    if low:
        parts.append("OK low at " + ", ".join(low))
    if d["cause"]:
        parts.append(d["cause"])
    return "- " + "; ".join(parts)


def report(result, folder):
    mean, sigma = result["untrimmed"]
    drop_mean, drop_sigma = result["drop"]
    lines = [f"# Statistical die ({result['die']}, seeds {result['seeds'][0]}-{result['seeds'][-1]})", "",
             f"From {folder}/{FOLDER}/*/die.txt: the kit's mos_tt_stat, res_typ_stat and cap_typ_stat with",
             "mismatch, one seed a die, trimmed at 27 C by the trim bench's search; the picked code kept at 0",
             "and 70 C.", "",
             f"Untrimmed trip (code 8, 27 C), {result['untrimmed_die']} die: mean {mean * 1e3:.1f} mV, "
             f"sigma {sigma * 1e3:.2f} mV.",
             f"Drop where GOOD falls (code 8, 27 C), {result['drop_die']} die: mean {drop_mean * 1e3:.1f} mV, "
             f"sigma {drop_sigma * 1e3:.2f} mV.", ""]
    for key, title in (("unreached", "No code within 950 +- 30 mV at 27 C"), ("low_ok", "OK never rises"),
                       ("lost", "A trip not found, OK high"),
                       ("drifted", "Trimmed trip outside 920-980 mV at 0 or 70 C")):
        lines.append(f"{title}: {len(result[key])}")
        lines += [row(d) for d in result[key]]
    if result["worst"]:
        seed, temp, value = result["worst"]
        lines += ["", f"Farthest trimmed trip at 0 or 70 C: {value:.1f} mV (seed {seed}, {temp} C)."]
    lines += ["", f"{len(result['failed'])} of {result['die']} die fail"
              + (": seeds " + ", ".join(str(s) for s in result["failed"]) if result["failed"] else "") + "."]
    return "\n".join(lines) + "\n"


def summary(argv):
    parser = argparse.ArgumentParser(prog="python3 benches/statistical.py")
    parser.add_argument("--summary", type=Path, required=True)
    parser.add_argument("--expect", type=int)
    options = parser.parse_args(argv)
    dice = read_all(options.summary, options.expect)
    result = summarise(dice)
    text = report(result, options.summary)
    command = "python3 benches/statistical.py " + " ".join(argv)
    (options.summary / "summary.md").write_text(text)
    (options.summary / "fit.json").write_text(json.dumps(fit(result, command), indent=1) + "\n")
    print(text, end="")


if __name__ == "__main__":
    try:
        if "--summary" in sys.argv[1:]:
            summary(sys.argv[1:])
        else:
            main()
    except (trim.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"statistics failed: {error}", file=sys.stderr)
        sys.exit(1)
