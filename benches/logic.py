import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import strobe_spice  # noqa: E402

CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
BENCHES = {
    "failures": ["tests/logic/iw_analog_model.sv", "tests/logic/tb_strobe.sv"],
    "unknown_outputs": ["tests/logic/tb_reset.sv"],
}
TIMEOUT_S = 300


def figure(log, name):
    """The one value that a bench's log prints as 'name = N'."""
    values = re.findall(rf"^{name} = (\d+)\s*$", log, re.M)
    if len(values) != 1:
        raise ValueError(f"{len(values)} lines '{name} = N' in the log")
    return int(values[0])


def simulate(design, bench, work, name):
    vvp = work / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *design,
                    *[str(ROOT / path) for path in bench]],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                         timeout=TIMEOUT_S)
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"vvp {name} exited with {run.returncode}")
    return run.stdout


def main():
    for tool in ("iverilog", "vvp", "yosys", "make"):
        if not shutil.which(tool):
            print(f"{tool} missing", file=sys.stderr)
            return 1
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")) / "logic_bench"
    work.mkdir(parents=True, exist_ok=True)
    totals = dict.fromkeys(BENCHES, 0)
    try:
        cells = Path(os.environ["PDK_ROOT"], CELLS)
        gates = strobe_spice.synthesise(work / "synth")
        designs = {
            "rtl": [str(ROOT / "rtl/iw_strobe.sv")],
            "gates": [str(gates), str(cells / "sg13g2_stdcell.v"), str(cells / "sg13g2_udp.v")],
        }
        for level, design in designs.items():
            for name, bench in BENCHES.items():
                log = simulate(design, bench, work, f"{level}_{name}")
                value = figure(log, name)
                print(f"{level}: {name} {value}")
                totals[name] += value
    except subprocess.CalledProcessError as error:
        print(f"{error.cmd[0]} failed: {error.stderr or ''}"[:4000], file=sys.stderr)
        return 1
    except (KeyError, OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"logic bench did not run: {error}", file=sys.stderr)
        return 1
    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
