import argparse
import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import montecarlo
from .measure import MeasureError
from .process import MISMATCH, RUNS, Process
from .spread import corners, from_statistics, read_fit
from .trip import CODES, TARGET, TRIM_TEMP, Corner, ModelError

FIGURE = re.compile(r"^(drop_mv|offset_mv|ratio_ppm) = ([-+0-9.eE]+)\s*$", re.M)
FLAG = re.compile(r"^(regulated|edge_found) = ([01])\s*$", re.M)
# the sign-off's corners, for the datasheet: (m, r, c)
LOCKED = {"typ": (0.0, 0.0, 0.0), "slow": (-3.0, 3.0, 3.0), "fast": (3.0, -3.0, -3.0)}


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("action", choices=("fit-and-yield", "yield"))
    parser.add_argument("--config", default="model/benches.toml")
    parser.add_argument("--build", type=Path, default=Path("build/model"))
    parser.add_argument("--mismatch-samples", type=int, default=100)
    parser.add_argument("--samples", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--statistics", type=Path, help="fit.json of make statistics: m, r and c drawn from "
                        "the die and the kit's sigmas; without it, the kit's corners at 3 sigma")
    return parser.parse_args(argv)


def signoff(arguments, log):
    with open(log, "w") as out:
        result = subprocess.run(["signoff", "sim"] + arguments, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"signoff sim {' '.join(arguments)} failed, see {log}")


def fit_runs(options):
    """the block bench at every run of the process fit, two corners at a time"""
    out = options.build / "fit"
    signoff([options.config, "model_blocks", "--corner", ",".join(RUNS), "-j", str(options.jobs),
             "--out", str(out)], options.build / "fit.log")
    return {name: Corner.load(out / "spec" / "model_blocks" / name / "fit.json") for name in RUNS}


def read_samples(folder, corner=None):
    """drop, offset and ratio of each mismatch sample, from each run's log, and the count of runs
    whose reference was not in regulation or whose comparator showed no edge"""
    pattern = f"{corner}_sample_*/run.log" if corner else "*/run.log"
    logs = sorted(Path(folder).glob(f"spec/model_mismatch/{pattern}"))
    if not logs:
        raise MeasureError(f"no mismatch runs in {folder}" + (f" at {corner}" if corner else ""))
    values = {"drop_mv": [], "offset_mv": [], "ratio_ppm": []}
    flags = {"no_regulation": 0, "no_edge": 0, "runs": len(logs)}
    for log in logs:
        text = log.read_text(errors="replace")
        found = dict(FIGURE.findall(text))
        flag = dict(FLAG.findall(text))
        if flag.get("regulated") == "0" or flag.get("edge_found") == "0":
            flags["no_regulation"] += flag.get("regulated") == "0"
            flags["no_edge"] += flag.get("regulated") != "0" and flag.get("edge_found") == "0"
            continue
        if set(found) != set(values):
            raise MeasureError(f"{log}: missing {', '.join(sorted(set(values) - set(found)))}")
        for key in values:
            values[key].append(float(found[key]))
    return values, flags


def sigma_from(values, flags):
    """sample standard deviations, V and ratio, with the share of runs that gave no figures"""
    if len(values["drop_mv"]) < 10:
        raise MeasureError(f"{len(values['drop_mv'])} mismatch samples with figures, fewer than 10")
    std = {key: float(np.std(v, ddof=1)) for key, v in values.items()}
    return {"drop": std["drop_mv"] * 1e-3, "offset": std["offset_mv"] * 1e-3, "ratio": std["ratio_ppm"] * 1e-6,
            "samples": len(values["drop_mv"]), **flags}


def mismatch(options):
    """each MOS corner's own mismatch, the kit's mismatch models, fixed seeds"""
    out = options.build / "mismatch"
    signoff([options.config, "model_mismatch", "--corner", ",".join(MISMATCH), "--samples",
             str(options.mismatch_samples), "--seed", str(options.seed), "-j", str(options.jobs),
             "--out", str(out)], options.build / "mismatch.log")
    return {name: sigma_from(*read_samples(out, name)) for name in MISMATCH}


def ngspice_runs(build):
    """one run.sp a simulation: four a block run, one a mismatch sample"""
    return (len(list(Path(build).glob("fit/spec/model_blocks/*/*/run.sp")))
            + len(list(Path(build).glob("mismatch/spec/model_mismatch/*/run.sp"))))


def netlists(build):
    """which cells the block runs simulated as schematics, from signoff's own line in the fit log"""
    try:
        found = re.search(r"Schematic of ([^;\n]+)", (Path(build) / "fit.log").read_text())
    except FileNotFoundError:
        return "No fit log, so the netlists used are not known."
    if not found:
        return "Every cell of the block runs was simulated extracted."
    return f"Schematic: {found.group(1).strip()}; every other cell extracted from its layout."


def command(options):
    line = f"python3 -m model {options.action} --config {options.config} --jobs {options.jobs}"
    if options.build != Path("build/model"):
        line += f" --build {options.build}"
    for key, default in (("samples", 2000), ("seed", 7), ("mismatch_samples", 100)):
        if getattr(options, key) != default:
            line += f" --{key.replace('_', '-')} {getattr(options, key)}"
    if options.statistics:
        line += f" --statistics {options.statistics}"
    return line


def fit_table(process):
    lines = ["| run | m, r, c | D at 27 C | dD/dT | dD/dVDD | edge at 27 C | r(0), r(8), r(15) | "
             "trip, code 0 | trip, code 15 | code | noise |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, (m, r, c) in RUNS.items():
        corner = process.fits[name]
        slope = (corner.drop_at(70, 0.95) - corner.drop_at(0, 0.95)) / 70
        ratios = corner.ratios("fall", TRIM_TEMP)
        code = corner.pick()
        lines.append(f"| {name} | {m:+.0f}, {r:+.0f}, {c:+.0f} | {corner.drop_at(27, 0.95) * 1e3:.1f} mV | "
                     f"{slope * 1e6:+.0f} uV/K | {corner.drop_supply * 1e3:.1f} mV/V | "
                     f"{corner.offset_at('fall', 27) * 1e3:+.2f} mV | "
                     f"{ratios[0]:.4f}, {ratios[8]:.4f}, {ratios[15]:.4f} | "
                     f"{corner.falling(0, 27) * 1e3:.1f} mV | {corner.falling(15, 27) * 1e3:.1f} mV | {code} | "
                     f"{corner.trip_noise(code, 27) * 1e6:.0f} uV |")
    return lines


def process_text(spread):
    """the report's words on the process variables"""
    if spread.source == "corners":
        return ["Three variables, each N(0, 1) with the kit's corner at 3 sigma: m, the MOS corner (ss -3, ff +3);",
                "r, rhigh's sheet resistance (bcs 1020 ohm/sq at -3, wcs 1700 at +3); c, cap_cmim's area",
                "capacitance (bcs 0.9, wcs 1.1 of typical). This is the fallback, with no statistics fit",
                "(--statistics): nothing measured places the die on the MOS line between ss and ff."]
    d = spread.details
    (mu_m, _, _), (s_m, s_r, s_c) = spread.mean, spread.sigma
    return [f"Drawn from the statistical die of `{d['statistics_command']}` ({d['fit']}): {d['die']} die,",
            f"{d['die_measured']} with an untrimmed trip (code 8, 27 C), mean {d['die_mean'] * 1e3:.1f} mV, "
            f"sigma {d['die_sigma'] * 1e3:.2f} mV.",
            "On the model's axes (m: ss -3, ff +3; r: rhigh bcs 1020 ohm/sq at -3, wcs 1700 at +3; c: cap_cmim",
            "bcs 0.9, wcs 1.1 of typical): r ~ N(0, s_r) and c ~ N(0, s_c) with the kit's statistical sigmas",
            f"(resistors_stat.lib, capacitors_stat.lib), s_r = {s_r:.4f}, s_c = {s_c:.4f}; m ~ N(mu_m, s_m) from the die:",
            f"the model's trip at code 8, 27 C moves {d['slope_m'] * 1e3:+.2f} mV per unit of m, "
            f"{d['slope_r'] * 1e3:+.2f} of r, {d['slope_c'] * 1e3:+.2f} of c,",
            f"its own mismatch gives {d['mismatch_sigma'] * 1e3:.2f} mV, and its typical trip is "
            f"{d['model_typical'] * 1e3:.1f} mV, so",
            f"mu_m = (mean - typical) / slope_m = {mu_m:+.3f} and s_m = sqrt(sigma^2 - passives^2 - mismatch^2) "
            f"/ |slope_m| = {s_m:.3f}.",
            f"The {d['die_blocked']} of {d['die']} die with OK low or a trip not found fail "
            f"{spread.blocked * 100:.1f} % of the samples (cause 'no trip on a die'), in place of the",
            "mismatch runs' shares."]


def report(process, rows, spread, untrimmed, options, seconds, simulations):
    result = montecarlo.summary(rows)
    whole = result["all"]
    mean, std = untrimmed
    terms = process.drop_terms()
    lines = [f"# Trip yield on the model ({options.samples} samples, seed {options.seed})", "",
             f"Command: `{command(options)}`. Figures from the model, fitted from block runs of",
             f"`signoff sim {options.config} model_blocks` at the corners below and mismatch runs of",
             f"`signoff sim {options.config} model_mismatch --corner {','.join(MISMATCH)} --samples "
             f"{options.mismatch_samples} --seed {options.seed}`. {netlists(options.build)}", "",
             "## Process variables", ""] + process_text(spread) + [
             "The kit makes its rhigh and cap corners by one sheet",
             "value each and its MOS corners by a dozen PSP parameters moved together, so each variable is",
             "that one line. Each fitted figure f (drop, its temperature and supply slopes, the comparator's",
             "edges, all 32 tap ratios at 0, 27 and 70 C, the trip noise) is interpolated as",
             "f(m, r, c) = B(m, r) + G(c) - G(r): B quadratic in m and in r with all cross terms, exact through",
             "the nine runs at MOS x passives (rhigh and cap_cmim at the same corner); G quadratic in c",
             "through the tt runs with cap_cmim alone at bcs, typical and wcs. Beyond 3 sigma the quadratics",
             "extrapolate. Temperature: each run's own 0/27/70 C curve; supply: each run's drop slope.", "",
             "## Fitted figures", "",
             "D = VDD - VREF at VDD = 0.95 V; edge = INM - INP where GOOD falls; r(code) the falling tap",
             "ratio at 27 C; trips at 27 C from the model with no mismatch; code the pick with no mismatch.", ""]
    lines += fit_table(process)
    missed = [name for name in RUNS if not montecarlo.reachable(process.fits[name])]
    edge = montecarlo.reach_edge(process, spread)
    lines += ["", "Runs that no code brings within 0.95 V +/- 30 mV at 27 C, no mismatch: "
              + (", ".join(missed) if missed else "none") + ". "
              + (f"The trim's reach ends at {edge[0]:.2f} sigma of the drawn process, first at m {edge[1]:+.2f}, "
                 f"r {edge[2]:+.2f} (c at its mean, no mismatch); a half-plane at that distance holds "
                 f"{0.5 * math.erfc(edge[0] / math.sqrt(2)) * 100:.3f} % of the draws." if edge else "No process point within 6 sigma "
                 "leaves the trim's reach (c = 0, no mismatch).")]
    lines += ["", "The drop at 27 C as the polynomial through the nine runs, per unit of m and r (mV): " +
              ", ".join(f"{key} {value * 1e3:+.2f}" for key, value in terms.items()) + ".",
              "", "## Mismatch", "",
              "| MOS corner | runs | reference not in regulation | no comparator edge | sigma D | sigma edge | "
              "sigma r(8) |", "|---|---|---|---|---|---|---|"]
    for name in MISMATCH:
        sigma = process.sigmas[name]
        lines.append(f"| {name} | {sigma['runs']} | {sigma['no_regulation']} | {sigma['no_edge']} | "
                     f"{sigma['drop'] * 1e3:.2f} mV | {sigma['offset'] * 1e3:.2f} mV | {sigma['ratio'] * 1e6:.0f} ppm |")
    lines += ["", "Sigma comes from the runs with figures. A run whose reference is not in regulation 10 us after",
              "the supply reached 0.95 V, or whose comparator gave no falling edge, prints none; that share of",
              "runs fails as many samples at that MOS corner. Sigma and the share follow m linearly between",
              "the three runs, held beyond them; D, edge and r are drawn independent (separate devices).", "",
              f"Untrimmed, code 8, tt 27 C, mismatch alone: mean {mean * 1e3:.1f} mV, sigma {std * 1e3:.2f} mV, "
              f"3 sigma {3 * std * 1e3:.1f} mV against 45 mV: {'met' if 3 * std <= 0.045 else 'NOT MET'}."]
    if spread.source == "statistics":
        drawn = montecarlo.untrimmed_spread(process, spread, options.samples, options.seed)
        lines += ["", f"Untrimmed, code 8, 27 C, over the drawn process and mismatch: mean {drawn[0] * 1e3:.1f} mV, "
                  f"sigma {drawn[1] * 1e3:.2f} mV; the die: {spread.details['die_mean'] * 1e3:.1f} and "
                  f"{spread.details['die_sigma'] * 1e3:.2f} mV."]
    lines += ["",
              "## Yield", "",
              "Each sample draws m, r and c, a supply in 1.08-1.32 V, a temperature in 0-70 C, its own mismatch",
              "and the trip noise (an estimate from .noise, one draw at trim and one in use). It is trimmed by the",
              "trim bench's search on its own falling trips at 27 C and used at its supply and temperature.", "",
              f"Samples {whole['samples']}, seed {options.seed}: {whole['failures']} fail "
              f"({whole['all_yield'] * 100:.2f} % pass)" + (
                  f"; with none failing, the failure rate lies below {300 / whole['samples']:.2f} % "
                  "at 95 % confidence" if not whole["failures"] else "") + ". Trimmed falling trips "
              f"{whole['fall_min'] * 1e3:.1f}-{whole['fall_max'] * 1e3:.1f} mV.", "",
              "| cause | first cause | any cause |", "|---|---|---|"]
    for cause in montecarlo.CAUSES:
        lines.append(f"| {cause} | {result['first_cause'][cause]} | {result['any_cause'][cause]} |")
    lines += ["", "| code | " + " | ".join(str(code) for code in CODES) + " |",
              "|---" * (len(CODES) + 1) + "|",
              "| samples | " + " | ".join(str(n) for n in result["codes"]) + " |", "",
              "| MOS band | samples | failures | falling trip, min-max |", "|---|---|---|---|"]
    for name, part in result["corners"].items():
        if part["samples"]:
            lines.append(f"| {name} | {part['samples']} | {part['failures']} | "
                         f"{part['fall_min'] * 1e3:.1f}-{part['fall_max'] * 1e3:.1f} mV |")
    failures = [r for r in rows if r["faults"]]
    lines += ["", f"Failing samples ({len(failures)}), the first 20:"]
    for r in failures[:20]:
        lines.append(f"- m {r['mos']:+.2f}, r {r['rhigh']:+.2f}, c {r['cap']:+.2f}, {r['supply']:.3f} V, "
                     f"{r['temp']:.1f} C, code {r['code']}: reach {r['reach'][0] * 1e3:.1f}-{r['reach'][1] * 1e3:.1f} mV, "
                     f"falling {r['fall'] * 1e3:.1f} mV, rising {r['rise'] * 1e3:.1f} mV ({', '.join(r['faults'])})")
    if options.action == "yield":
        lines += ["", f"Wall time {seconds:.0f} s for the draw on the stored fit, whose {simulations} ngspice runs "
                  "were not rerun."]
    else:
        lines += ["", f"Wall time {seconds:.0f} s, {simulations} ngspice runs."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    began = time.monotonic()
    if options.statistics:
        read_fit(options.statistics)    # before the block runs, so that a missing fit stops them
    options.build.mkdir(parents=True, exist_ok=True)
    if options.action == "fit-and-yield":
        fits = fit_runs(options)
        sigmas = mismatch(options)
        process = Process(fits, sigmas)
        process.save(options.build / "process.json")
    else:
        process = Process.load(options.build / "process.json")
    for name, point in LOCKED.items():
        process.corner(*point, name=name).save(options.build / f"model_{name}.json")
    spread = from_statistics(process, options.statistics) if options.statistics else corners()
    rows = montecarlo.run(process, options.samples, options.seed, spread)
    untrimmed = montecarlo.untrimmed(process.corner(0.0, 0.0, 0.0), options.samples, options.seed)
    simulations = ngspice_runs(options.build)
    text = report(process, rows, spread, untrimmed, options, time.monotonic() - began, simulations)
    (options.build / "yield.md").write_text(text)
    result = montecarlo.summary(rows)
    record = {"command": command(options), "samples": options.samples, "seed": options.seed,
              "mismatch_samples": process.sigmas["tt_typ"]["samples"],
              "sigma": process.sigmas, "untrimmed": {"mean": untrimmed[0], "sigma": untrimmed[1]},
              "process": dict(spread.record(), text=" ".join(process_text(spread))),
              "summary": result, "failures": result["all"]["failures"], "ngspice_runs": simulations,
              "target": TARGET}
    (options.build / "yield.json").write_text(json.dumps(record, indent=1) + "\n")
    print(text)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ModelError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
