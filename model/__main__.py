import argparse
import json
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import montecarlo
from .measure import MeasureError
from .trip import Corner, ModelError

CORNERS = ("typ", "slow", "fast")
FIGURE = re.compile(r"^(drop_mv|offset_mv|ratio_ppm) = ([-+0-9.eE]+)\s*$", re.M)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("action", choices=("fit-and-yield", "yield"))
    parser.add_argument("--config", default="model/benches.toml")
    parser.add_argument("--build", type=Path, default=Path("build/model"))
    parser.add_argument("--mismatch-samples", type=int, default=100)
    parser.add_argument("--samples", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--jobs", type=int, default=2)
    return parser.parse_args(argv)


def signoff(arguments, log):
    with open(log, "w") as out:
        result = subprocess.run(["signoff", "sim"] + arguments, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"signoff sim {' '.join(arguments)} failed, see {log}")


def fit_corner(options, corner):
    out = options.build / f"fit_{corner}"
    signoff([options.config, "model_blocks", "--corner", corner, "-j", "1", "--out", str(out)],
            options.build / f"fit_{corner}.log")
    found = sorted(out.glob("spec/model_blocks/*/fit.json"))
    if len(found) != 1:
        raise ModelError(f"{out}: {len(found)} fitted models, expected one")
    return Corner.load(found[0])


def read_samples(folder):
    """drop, offset and ratio of each mismatch sample, from each run's log"""
    logs = sorted(Path(folder).glob("spec/model_mismatch/*/run.log"))
    if not logs:
        raise MeasureError(f"no mismatch runs in {folder}")
    values = {"drop_mv": [], "offset_mv": [], "ratio_ppm": []}
    for log in logs:
        found = dict(FIGURE.findall(log.read_text(errors="replace")))
        if set(found) != set(values):
            raise MeasureError(f"{log}: missing {', '.join(sorted(set(values) - set(found)))}")
        for key in values:
            values[key].append(float(found[key]))
    return {key: np.array(v) for key, v in values.items()}


def sigma_from(values):
    if len(values["drop_mv"]) < 10:
        raise MeasureError("fewer than 10 mismatch samples")
    return {"drop": float(np.std(values["drop_mv"], ddof=1)) * 1e-3,
            "offset": float(np.std(values["offset_mv"], ddof=1)) * 1e-3,
            "ratio": float(np.std(values["ratio_ppm"], ddof=1)) * 1e-6}


def mismatch(options):
    out = options.build / "mismatch"
    signoff([options.config, "model_mismatch", "--corner", "typ", "--samples", str(options.mismatch_samples),
             "--seed", str(options.seed), "-j", str(options.jobs), "--out", str(out)], options.build / "mismatch.log")
    return sigma_from(read_samples(out)), len(read_samples(out)["drop_mv"])


def report(corners, sigma, count, rows, spread, options, seconds):
    result = montecarlo.summary(rows)
    mean, std = spread
    lines = [f"# Trip yield on the model ({options.samples} samples, seed {options.seed})", "",
             f"Figures from the model (`python3 -m model {options.action}`), fitted from schematic and extracted block",
             f"runs of `signoff sim {options.config} model_blocks` at typ, slow and fast, with mismatch sigmas from",
             f"`signoff sim {options.config} model_mismatch --corner typ --samples {count} --seed {options.seed}`.",
             "Each sample draws a process corner, a supply in 1.08-1.32 V, a temperature in 0-70 C, the",
             "mismatch of the drop, the comparator's offset and the tap ratio, and the trip noise (an estimate",
             "from .noise); it is trimmed at 27 C to the code nearest 0.95 V and used at its own temperature.",
             "The falling trip is itself a supply, so the drawn supply enters only the release check: a",
             "rising trip above it would never release. Mismatch sigmas are taken at typ for every corner,",
             "and drop, offset and ratio are drawn independent.", "",
             "| corner | code at 27 C | drop at 27 C | drop tc | offset at 27 C | noise on the trip |",
             "|---|---|---|---|---|---|"]
    for name in sorted(corners):
        c = corners[name]
        code = c.pick()
        tc = (c.drop_at(70, 0.95) - c.drop_at(0, 0.95)) / 70 / c.drop_at(27, 0.95) * 1e6
        lines.append(f"| {name} | {code} | {c.drop_at(27, 0.95) * 1e3:.1f} mV | {tc:.0f} ppm/K | "
                     f"{c.offset_at('fall', 27) * 1e3:+.2f} mV | {c.trip_noise(code, 27) * 1e6:.0f} uV rms |")
    lines += ["", f"Mismatch sigma (typ, {count} samples): drop {sigma['drop'] * 1e3:.2f} mV, comparator offset "
              f"{sigma['offset'] * 1e3:.2f} mV, tap ratio at code 8 {sigma['ratio'] * 1e6:.0f} ppm.", "",
              f"Untrimmed, code 8, typ 27 C, mismatch alone: mean {mean * 1e3:.1f} mV, sigma {std * 1e3:.2f} mV, "
              f"3 sigma {3 * std * 1e3:.1f} mV against 45 mV: {'met' if 3 * std <= 0.045 else 'NOT MET'}.", "",
              "| samples | trip after trim in 0.95 V +/- 30 mV | rising trip below the supply | hysteresis 60-140 mV | all three | falling trip, min-max |",
              "|---|---|---|---|---|---|"]
    for name, part in [("all", result["all"])] + sorted(result["corners"].items()):
        lines.append(f"| {name} ({part['samples']}) | {part['trip_yield'] * 100:.2f} % | {part['release_yield'] * 100:.2f} % | "
                     f"{part['hyst_yield'] * 100:.2f} % | {part['all_yield'] * 100:.2f} % | "
                     f"{part['fall_min'] * 1e3:.1f}-{part['fall_max'] * 1e3:.1f} mV |")
    failures = [r for r in rows if not (r["trip_ok"] and r["released"] and r["hyst_ok"])]
    lines += ["", f"Worst corner (falling trip farthest from 0.95 V): {result['worst']}.", "",
              f"Failures: {len(failures)} of {len(rows)}."]
    for r in failures[:20]:
        why = [w for w, ok in (("trip", r["trip_ok"]), ("release", r["released"]), ("hysteresis", r["hyst_ok"])) if not ok]
        lines.append(f"- {r['corner']}, {r['supply']:.3f} V, {r['temp']:.1f} C, code {r['code']}: falling "
                     f"{r['fall'] * 1e3:.1f} mV, rising {r['rise'] * 1e3:.1f} mV ({', '.join(why)})")
    if len(failures) > 20:
        lines.append(f"- and {len(failures) - 20} more")
    lines += ["", f"Wall time {seconds:.0f} s."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    began = time.monotonic()
    options.build.mkdir(parents=True, exist_ok=True)
    if options.action == "fit-and-yield":
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            corners = dict(zip(CORNERS, pool.map(lambda c: fit_corner(options, c), CORNERS)))
        sigma, count = mismatch(options)
        for corner in corners.values():
            corner.sigma = sigma
            corner.save(options.build / f"model_{corner.name}.json")
    else:
        corners = {name: Corner.load(options.build / f"model_{name}.json") for name in CORNERS}
        sigma = corners["typ"].sigma
        count = len(read_samples(options.build / "mismatch")["drop_mv"])
    rows = montecarlo.run(corners, options.samples, options.seed)
    spread = montecarlo.untrimmed(corners["typ"], options.samples, options.seed)
    text = report(corners, sigma, count, rows, spread, options, time.monotonic() - began)
    (options.build / "yield.md").write_text(text)
    failures = sum(not (r["trip_ok"] and r["released"] and r["hyst_ok"]) for r in rows)
    record = {"command": f"python3 -m model {options.action} --config {options.config} --jobs {options.jobs}",
              "samples": options.samples, "seed": options.seed, "mismatch_samples": count,
              "sigma": sigma, "untrimmed": {"mean": spread[0], "sigma": spread[1]},
              "summary": montecarlo.summary(rows), "failures": failures}
    (options.build / "yield.json").write_text(json.dumps(record, indent=1) + "\n")
    print(text)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ModelError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
