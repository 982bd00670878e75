import argparse
import json
import sys
import time
from pathlib import Path

from . import devices, fit, kit, report, sweep
from .devices import DeviceError
from .fit import FitError
from .kit import KitError
from .netlist import NetlistError
from .sweep import SweepError

HERE = Path(__file__).resolve().parent


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m sizing", description="ekv all-region sizing from ngspice sweeps")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--corner", action="append", choices=("typ", "slow", "fast"), help="sweep and fit only these corners (repeatable; default all)")
    parser.add_argument("--skip-sweep", action="store_true", help="fit the sweep files already in the build folder")
    parser.add_argument("--build", type=Path, default=Path("build/sizing"))
    parser.add_argument("--devices", type=Path, default=HERE / "devices.toml")
    parser.add_argument("--check", nargs="+", type=Path, metavar="NETLIST", help="check these netlists (e.g. ip/*.sp) against the device choices")
    return parser.parse_args(argv)


def run(options):
    start = time.perf_counter()
    process = kit.load(options.kit)
    corners = [process.corner(name) for name in (options.corner or [corner.name for corner in process.corners])]

    if not options.skip_sweep:
        sweep.run_all(process, corners, options.build)

    curves, fits, notes = {}, {}, []
    for corner in corners:
        curves[corner.name], fits[corner.name], corner_notes = fit.fit_corner(options.build / corner.name, corner)
        notes += corner_notes
    result = {"kit": process.name, "width_um": sweep.WIDTH, "vdd": sweep.VDD, "corners": fits, "notes": notes}
    (options.build / "fits.json").write_text(json.dumps(result, indent=1) + "\n")

    text = report.tables(curves, fits)
    (options.build / "tables.md").write_text(text + "\n")
    print(text)
    print("## kit notes\n")
    print("\n".join(notes) if notes else "none")
    print()

    if "typ" not in fits:
        raise DeviceError("device sizing needs the typ corner")
    sized = devices.size_all(devices.load_choices(options.devices), result, process)
    parts = []
    for cell, entries in sized.items():
        parts += [f"## {cell}", "", devices.cell_table(entries), ""]
    (options.build / "devices.md").write_text("\n".join(parts))
    print("\n".join(parts))
    errors = [f"{entry.cell} {entry.name}: {error}" for entries in sized.values() for entry in entries for error in entry.errors]

    if options.check:
        netlists = [path for path in options.check if path.is_file()]
        missing = [path for path in options.check if not path.is_file()]
        if missing or not netlists:
            raise NetlistError(f"no such netlist: {', '.join(map(str, missing)) or 'none given'}")
        checked, problems = devices.check(netlists, sized, process)
        print(f"## check: {len(checked)} devices in {len(netlists)} netlists\n")
        print("\n".join(problems) if problems else "all devices match their entries")
        errors += problems

    print(f"\nsizing: {len(errors)} errors, {time.perf_counter() - start:.1f} s")
    return 1 if errors else 0


def main(argv=None):
    options = arguments(argv)
    try:
        return run(options)
    except (KitError, SweepError, FitError, DeviceError, NetlistError) as problem:
        print(f"sizing: error: {problem}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
