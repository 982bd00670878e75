"""Writes doc/datasheet.md and its curves (doc/*.png) from the sign-off runs and the model.

    python3 doc/gen_datasheet.py [--build build] [--out doc]

Reads build/signoff/{por,iw_vref,iw_comparator}/ (spec/values.csv, report.json and the benches'
run logs), build/statistics/summary.md and build/model/ (model_<corner>.json, yield.json). A missing or garbled input stops
it with an error, so the datasheet is never written from part of its sources.
"""
import argparse
import csv
import datetime
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.trip import Corner, ModelError  # noqa: E402

CORNERS = ("typ", "slow", "fast")
CORNER_TEMP = {"typ": 27, "slow": 0, "fast": 70}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
SOURCE = {"layout": "extracted", "schematic": "schematic", "configured": "logic and flow"}
CONFIGS = ("por", "iw_vref", "iw_comparator")
# benches of the whole circuit: signoff calls their netlist schematic, though the drawn core in it
# is extracted
WHOLE = {"trim", "ramp", "brownout", "iq", "untrimmed", "dips", "function", "startup", "slowramp",
         "strobe", "strobe_trip", "strobe_park", "model"}


class DatasheetError(Exception):
    pass


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"missing configuration {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"garbled configuration {path}: {error}") from None


def rows_of(config):
    """every [[spec]] row of a configuration, its included files first"""
    data = read_toml(ROOT / config)
    include = data.get("include", [])
    rows = []
    for path in [include] if isinstance(include, str) else include:
        rows += read_toml(ROOT / path).get("spec", [])
    return rows + data.get("spec", [])


def read_values(path):
    """values.csv of a sign-off run: {row: {where: (value, unit, source)}}"""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing sign-off values {path}: run signoff first")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"garbled sign-off values {path}: header {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"garbled sign-off values {path}: {line}") from None
            if line["netlist"] not in SOURCE:
                raise DatasheetError(f"garbled sign-off values {path}: netlist {line['netlist']}")
            values.setdefault(line["row"], {})[line["where"]] = (value, line["unit"], SOURCE[line["netlist"]])
    if not values:
        raise DatasheetError(f"no values in {path}")
    return values


def read_figures(log):
    """every 'name = number' line of a run log"""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def bench_figures(run, bench, corner, names):
    """figures that a bench printed at one corner (no 'at' point), each of the names required"""
    folder = Path(run) / "spec" / bench / corner
    logs = [folder / "run.log", folder / "command.log"]
    found = {}
    for log in logs:
        if log.is_file():
            found.update(read_figures(log))
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{bench} at {corner}: no {', '.join(missing)} in {folder}")
    return found


def read_report(run):
    path = Path(run) / "report.json"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"missing sign-off report {path}: run signoff first") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"garbled sign-off report {path}: {error}") from None
    for key in ("name", "verdict", "version", "figures"):
        if key not in data:
            raise DatasheetError(f"garbled sign-off report {path}: no {key}")
    return data


def read_model(build):
    corners = {}
    for name in CORNERS:
        path = Path(build) / "model" / f"model_{name}.json"
        if not path.is_file():
            raise DatasheetError(f"missing model {path}: run make model first")
        try:
            corners[name] = Corner.load(path)
        except (ModelError, KeyError, ValueError) as error:
            raise DatasheetError(f"garbled model {path}: {error}") from None
    path = Path(build) / "model" / "yield.json"
    try:
        result = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"missing yield estimate {path}: run make model first") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"garbled yield estimate {path}: {error}") from None
    for key in ("command", "samples", "seed", "summary", "untrimmed", "sigma", "failures", "process"):
        if key not in result:
            raise DatasheetError(f"garbled yield estimate {path}: no {key}")
    return corners, result


def process_source(yields):
    """where the yield's process spread came from"""
    process = yields["process"]
    if not isinstance(process, dict) or process.get("source") not in ("statistics", "corners"):
        raise DatasheetError("garbled yield estimate: no process source")
    if process["source"] == "corners":
        return "the kit's corners at 3 sigma (no statistics fit)"
    try:
        return (f"{process['die']} statistical die (m: mean {process['mean'][0]:+.2f}, sigma {process['sigma'][0]:.2f} "
                f"on the corner axis) and the kit's sigmas of rhigh and cap_cmim")
    except (KeyError, IndexError, TypeError, ValueError):
        raise DatasheetError("garbled yield estimate: process spread") from None


def read_mismatch(build):
    """the untrimmed row of make mismatch, or None where build/mismatch holds no run"""
    path = Path(build) / "mismatch" / "spec" / "values.csv"
    if not path.is_file():
        return None
    rows = read_values(path).get("untrimmed_spread")
    if not rows or len(rows) != 1:
        raise DatasheetError(f"garbled mismatch run {path}: one untrimmed_spread figure expected")
    (where, (value, unit, source)), = rows.items()
    if unit != "mV" or not re.fullmatch(r"typ, sigma of \d+ samples", where):
        raise DatasheetError(f"garbled mismatch run {path}: {where}, {unit}")
    return where.split(", ", 1)[1], value, source


def read_statistics(build):
    """make statistics' summary of the whole die: its lines from the untrimmed spread to the count"""
    path = Path(build) / "statistics" / "summary.md"
    if not path.is_file():
        raise DatasheetError(f"missing statistical die {path}: run make statistics first")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# Statistical die (") or not re.search(r"\d+ of \d+ die fail", lines[-1]):
        raise DatasheetError(f"garbled statistical die {path}")
    body = []
    for line in lines[1:]:
        if re.fullmatch(r"[A-Z][^:]*: \d+", line):
            line = "- " + line
        elif line.startswith("- "):
            line = "  " + line
        if line.strip() or (body and body[-1].strip()):
            body.append(line)
    return lines[0][2:], body


def number(value, digits=3):
    """a figure with three significant digits, small values kept readable"""
    if value is None:
        return "–"
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    text = f"{value:.{digits}g}"
    if "e" in text:
        text = f"{value:.2e}"
    return text


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"≥ {number(low)}"
    elif high is not None:
        text = f"≤ {number(high)}"
    else:
        text = "–"
    return text


def within(row, value):
    low, high = row.get("min"), row.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def spec_lines(rows, values, pending):
    """a line a row and 'at' point: least, typ and greatest over the corners, and the netlist"""
    lines = ["| row | limit | unit | least | typ | greatest | from | state |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        unit = row.get("unit", "")
        listed = any(key.split(":")[-1] == name for key in pending)
        points = {}
        for where, entry in values.get(name, {}).items():
            corner, _, point = where.partition(" ")
            points.setdefault(point, {})[corner.rstrip(",")] = entry
        if not points:
            lines.append(f"| {name} | {limit_text(row)} | {unit} | – | – | – | – | "
                         f"{'pending' if listed else 'no figure'} |")
            continue
        for point, corners in sorted(points.items()):
            numbers = [entry[0] for entry in corners.values()]
            typ = corners.get("typ", (None,))[0]
            sources = ", ".join(sorted({entry[2] for entry in corners.values()}))
            if sources == "schematic" and row["figure"].split(".")[0] in WHOLE:
                sources = "core extracted"
            state = "met" if all(within(row, v) for v in numbers) else "missed"
            if state == "missed" and listed:
                state = "missed, pending"
            if row.get("stretch"):
                state += " (stretch)"
            label = f"{name}, {point}" if point else name
            lines.append(f"| {label} | {limit_text(row)} | {unit} | {number(min(numbers))} | "
                         f"{number(typ)} | {number(max(numbers))} | {sources} | {state} |")
    return lines


def pending_keys(path):
    if not Path(path).is_file():
        raise DatasheetError(f"missing {path}")
    return [line.split()[0] for line in Path(path).read_text().splitlines() if line.strip()]


def commit():
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError("git describe failed: the datasheet names its commit") from None


def plots(out, model, trims, strobe, iq_always):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"typ": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
    size = (5.0, 3.2)

    # trip against temperature, each corner at its own code
    figure, axes = plt.subplots(figsize=size)
    temps = list(range(0, 71, 5))
    for name, corner in model.items():
        code = corner.pick()
        axes.plot(temps, [corner.falling(code, t) * 1e3 for t in temps], color=colours[name],
                  label=f"{name}, code {code} (model)")
        points = trims[name]["temps"]
        axes.plot(list(points), [v for v in points.values()], "o", color=colours[name])
    axes.axhspan(920, 980, color="0.92", zorder=0)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("falling trip (mV)")
    axes.legend(fontsize=7)
    axes.set_title("falling trip after trim; dots: transistors", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "trip_temperature.png", dpi=90)
    plt.close(figure)

    # trip against code at 27 C
    figure, axes = plt.subplots(figsize=size)
    codes = list(range(16))
    for name, corner in model.items():
        axes.plot(codes, [corner.falling(c, 27) * 1e3 for c in codes], color=colours[name],
                  label=f"{name} (model)")
        points = trims[name]["codes"]
        axes.plot(list(points), [v for v in points.values()], "o", color=colours[name])
    axes.axhline(950, color="0.5", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("falling trip at 27 C (mV)")
    axes.legend(fontsize=7)
    axes.set_title("trim reach; dots: transistors", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "trip_code.png", dpi=90)
    plt.close(figure)

    # release delay and current over the corners
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0))
    x = range(len(CORNERS))
    for offset, key, label in ((-0.2, "code0", "code 0"), (0.2, "code15", "code 15")):
        left.bar([i + offset for i in x], [trims[c]["release"][key] for c in CORNERS], width=0.4, label=label)
    left.axhspan(5, 50, color="0.92", zorder=0)
    left.set_xticks(list(x), CORNERS)
    left.set_ylabel("release after 1.15 V (us)")
    left.legend(fontsize=7)
    right.bar([i - 0.2 for i in x], [iq_always.get(c, 0) for c in CORNERS], width=0.4, label="always-on, 1.2 V")
    right.bar([i + 0.2 for i in x], [strobe[c]["iq_na"] for c in CORNERS], width=0.4, label="strobed, corner supply")
    right.set_xticks(list(x), CORNERS)
    right.set_ylabel("supply current (nA)")
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "corners.png", dpi=90)
    plt.close(figure)


def trim_points(run):
    """transistor trips of the trim bench: per code at 27 C, per temperature at the picked code"""
    points = {}
    for name in CORNERS:
        base = bench_figures(run, "trim", name, ["code", "trip_fall_mv", "trip_code0_mv", "trip_code15_mv"])
        code = int(base["code"])
        codes = {0: base["trip_code0_mv"], 15: base["trip_code15_mv"]}
        temps = {CORNER_TEMP[name]: base["trip_fall_mv"]}
        for folder in sorted((Path(run) / "spec" / "trim").glob(f"{name}_temp_*")):
            found = bench_figures(run, "trim", folder.name, ["trip_fall_mv"])
            temps[float(folder.name.split("_temp_")[1])] = found["trip_fall_mv"]
        found = bench_figures(run, "ramp", f"{name}_tramp_10u", ["release_code0_us", "release_code15_us"])
        ramp = {"code0": found["release_code0_us"], "code15": found["release_code15_us"]}
        points[name] = {"code": code, "codes": codes, "temps": temps, "release": ramp}
    return points


def compose(build, out, source_commit):
    run = Path(build) / "signoff" / "por"
    reports = {name: read_report(Path(build) / "signoff" / name) for name in CONFIGS}
    values = read_values(run / "spec" / "values.csv")
    cells = {name: read_values(Path(build) / "signoff" / name / "spec" / "values.csv")
             for name in CONFIGS[1:]}
    pending = pending_keys(ROOT / "signoff" / "pending")
    rows = rows_of("signoff/por.toml")
    model, yields = read_model(build)
    statistics = read_statistics(build)
    mismatch = read_mismatch(build)
    trims = trim_points(run)
    strobe = {c: bench_figures(run, "strobe", c, ["iq_na", "period_us", "window_us", "sag_latency_us",
                                                  "logic_leak_mode0_na", "logic_leak_mode1_na"])
              for c in CORNERS}
    osc = {c: bench_figures(run, "iw_osc", c, ["iq_na", "idle_pa", "period_us", "window_us"]) for c in CORNERS}
    models = {c: bench_figures(run, "model", c, ["trip_err_mv", "trip_model_mv", "trip_sim_mv", "code"])
              for c in CORNERS}
    iq_always = {corner: entry[0] for row in ("iq", "iq_fast")
                 for corner, entry in values.get(row, {}).items()}
    plots(out, model, trims, strobe, iq_always)

    date = datetime.date.today().isoformat()
    lines = [
        "<!-- generated by doc/gen_datasheet.py from the sign-off runs and the model; do not edit -->",
        "# iw_por datasheet", "",
        "iw_por is a nanopower power-on reset and brown-out monitor for a 1.2 V core domain in IHP SG13G2.",
        "RST_N is held low while the supply ramps, released a bounded delay after the supply passes the",
        "rising trip, and asserted when the supply falls through the falling trip of 0.95 V, which four",
        "static trim pins set in steps of about 16 mV. In the strobed mode (MODE = 1) the divider and the",
        "comparator are switched on for a short window once per oscillator period, and the power-on reset",
        "path (bias, reference, OK and timer) stays on.", "",
        f"Every figure below names where it comes from: **core extracted** (the whole circuit, with the",
        f"reference and the comparator extracted from their drawn layouts and the other cells as",
        f"schematics with estimated wire loads; the sign-off's own table calls this schematic),",
        f"**extracted** (a drawn cell alone), **schematic**, **logic and flow**, or **model**. The runs:",
        f"`make layout && signoff run",
        f"signoff/por.toml` (signoff {reports['por']['version']}, verdict {reports['por']['verdict']}),",
        f"`signoff run signoff/iw_vref.toml` and `signoff/iw_comparator.toml`, and `make model`, on commit",
        f"{source_commit}, collected {date}.", "",
        "## Pins", "",
        "| pin | direction | function |", "|---|---|---|",
        "| VDD | supply | 1.08–1.32 V core supply, monitored |",
        "| VSS | supply | ground |",
        "| T0–T3 | input, static | trim code (T3 the most significant bit); code 0 gives the lowest trip |",
        "| MODE | input, static | 0: always-on; 1: strobed brown-out detection; read only while RST_N = 0 |",
        "| RST_N | output | reset, active low, drives 50 fF |", "",
        "## Operating conditions", "",
        "| condition | min | typ | max |", "|---|---|---|---|",
        "| supply | 1.08 V | 1.2 V | 1.32 V |",
        "| temperature | 0 C | 27 C | 70 C |",
        "| RST_N load | | 50 fF | |", "",
        "The corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, slow passives) and fast (ff,",
        "1.32 V, 70 C, fast passives). The trim code is found at 27 C for each process corner and kept",
        "over supply and temperature.", "",
        "## Characteristics", "",
        "Least, typical and greatest over the corners that each row names, from the sign-off run; rows",
        "with an 'at' point (ramp time, temperature) have a line each.", ""]
    lines += spec_lines(rows, values, pending)
    lines += ["", "The drawn cells' own rows (extracted):", "",
              "| cell | row | typ | slow | fast | unit |", "|---|---|---|---|---|---|"]
    for cell, found in cells.items():
        for name, wheres in found.items():
            unit = next(iter(wheres.values()))[1]
            lines.append(f"| {cell} | {name} | " + " | ".join(number(wheres.get(c, (None,))[0]) for c in CORNERS)
                         + f" | {unit} |")
    lines += ["", "## Strobed brown-out mode", "",
              "Whole circuit with the synthesised logic as transistors (strobe bench), and iw_osc biased by",
              "iw_ibias (iw_osc bench); each at the corner's own supply and temperature unless noted.", "",
              "| figure | typ | slow | fast | from |", "|---|---|---|---|---|"]
    table = [("period (us)", strobe, "period_us", "core extracted"),
             ("window (us)", strobe, "window_us", "core extracted"),
             ("latency of a 1 mV/us sag from 0.98 V (us)", strobe, "sag_latency_us", "core extracted"),
             ("mean supply current over a period, MODE = 1 (nA)", strobe, "iq_na", "core extracted"),
             ("logic leakage, MODE = 0, released (nA)", strobe, "logic_leak_mode0_na", "schematic"),
             ("logic leakage, MODE = 1, off phase (nA)", strobe, "logic_leak_mode1_na", "schematic"),
             ("iw_osc running (nA)", osc, "iq_na", "schematic"), ("iw_osc stopped (pA)", osc, "idle_pa", "schematic")]
    for label, source, key, origin in table:
        lines.append(f"| {label} | " + " | ".join(number(source[c][key]) for c in CORNERS) + f" | {origin} |")
    always = " / ".join(f"{c} {number(v)} nA" for c, v in iq_always.items())
    lines += ["", f"The always-on current at 1.2 V, MODE = 0, logic leakage included (iq bench, core extracted): {always}.",
              "The strobed latency is at most one period plus one window; the always-on assert row is the",
              "MODE = 0 figure.", "",
              "## Trim", "",
              "Falling trip at 27 C for every code, from the model at each corner's own process point; the codes that the",
              "trim bench measured on transistors are in brackets.", "",
              "| code | typ | slow | fast |", "|---|---|---|---|"]
    for code in range(16):
        cells_text = []
        for name in CORNERS:
            text = f"{model[name].falling(code, 27) * 1e3:.1f}"
            if code in trims[name]["codes"]:
                text += f" ({trims[name]['codes'][code]:.1f})"
            if code == trims[name]["code"]:
                text = f"**{text}**"
            cells_text.append(text)
        lines.append(f"| {code} | " + " | ".join(cells_text) + " |")
    lines += ["", "Bold: the code picked at 27 C. Values in mV.", "",
              "## Model and yield", "",
              "The model (`model/`) takes the reference's drop and its temperature curve, the tap ratios and",
              "the comparator's edges from block runs at each corner, the mismatch from block mismatch runs",
              "and the trip noise from `.noise` (an estimate: ngspice has no periodic noise analysis). Its",
              "falling trip against the transistors' at the same code (model bench):", "",
              "| corner | code | model (mV) | transistors (mV) | difference (mV) |", "|---|---|---|---|---|"]
    for name in CORNERS:
        m = models[name]
        lines.append(f"| {name} | {int(m['code'])} | {m['trip_model_mv']:.1f} | {m['trip_sim_mv']:.1f} | "
                     f"{m['trip_err_mv']:+.2f} |")
    summary = yields["summary"]["all"]
    causes = yields["summary"].get("first_cause")
    if not isinstance(causes, dict):
        raise DatasheetError("garbled yield estimate: no failures by first cause")
    cause_text = ", ".join(f"{cause} {count}" for cause, count in causes.items() if count) or "none"
    lines += ["", f"Yield estimate on the model, `{yields['command']}` ({yields['samples']} samples, seed",
              f"{yields['seed']}; process as three continuous variables, the MOS corner and rhigh's and",
              f"cap_cmim's sheet values, drawn from {process_source(yields)}; each MOS corner's own",
              f"mismatch from {yields['mismatch_samples']} samples at ss, tt and ff): trip after trim within",
              f"0.95 V ± 30 mV {summary['trip_yield'] * 100:.2f} %, hysteresis 60–140 mV "
              f"{summary['hyst_yield'] * 100:.2f} %, rising trip below the drawn supply "
              f"{summary['release_yield'] * 100:.2f} %, trips after trim from {summary['fall_min'] * 1e3:.1f} to "
              f"{summary['fall_max'] * 1e3:.1f} mV, {yields['failures']} failing samples (by first cause: "
              f"{cause_text}). Untrimmed (code 8, typ,",
              f"27 C, mismatch alone): sigma {yields['untrimmed']['sigma'] * 1e3:.2f} mV.", "",
              ("`make mismatch` (the untrimmed row at typ, code 8, seed 7 of the Makefile's target): "
               f"{mismatch[0]}, {mismatch[1]:.2f} mV ({'core extracted' if mismatch[2] == 'schematic' else mismatch[2]})."
               if mismatch else "`make mismatch` (the untrimmed row on 200 samples) was not run for this page."), "",
              "## Whole die", "",
              "`make statistics` (`signoff sim benches/statistics.toml statistics --samples 100 --seed 1 -j 6`,",
              "then `python3 benches/statistical.py --summary build/statistics --expect 100`) draws whole die",
              "from the kit's process-statistics sections for MOS, rhigh and cap_cmim with mismatch, one seed a",
              "die, trims each on the **core extracted** circuit at 27 C and keeps the code at 0 and 70 C.",
              f"{statistics[0]}:", ""] + statistics[1] + ["",
              "## Curves", "",
              "![falling trip against temperature](trip_temperature.png)", "",
              "![falling trip against code](trip_code.png)", "",
              "![release delay and supply current over the corners](corners.png)", "",
              "## Layout", "",
              "![iw_vref](iw_vref.png)", "", "![iw_comparator](iw_comparator.png)", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="writes doc/datasheet.md and its curves")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--commit", help="the commit whose runs fill --build (default: this tree's)")
    args = parser.parse_args(argv)
    try:
        text = compose(args.build, args.out, args.commit or commit())
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    (args.out / "datasheet.md").write_text(text)
    print(f"wrote {args.out / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
