import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

LENGTHS = (0.13, 0.25, 0.5, 1.0, 2.0, 5.0, 10.0)
WIDTH = 1.0
VDD = 1.2

GATE_SWEEP = (-0.4, 1.2, 0.005)
GDS_DRAINS = (0.58, 0.62, 0.02)
SOURCE_SWEEP = (0.0, 1.2, 0.005)
DRAIN_SWEEP = (0.0, 1.2, 0.005)
DRAIN_GATES = (0.2, 1.2, 0.025)
RAMP_TIME = 160e-9
RAMP_STEP = 0.5e-9
AC_GATE = 0.6
AC_FREQUENCY = 1e6

FILES = ("idvg.txt", "idvs.txt", "idvd.txt", "cgg.txt", "ac.txt")
DONE = "sizing sweep done"
MAX_PROCESSES = 2


class SweepError(Exception):
    pass


def label(length):
    return f"{length:g}".replace(".", "p")


def length_of(text):
    return float(text.replace("p", "."))


def deck(kit, corner):
    lines = [
        f"* sizing sweep {kit.name} {corner.name}",
        f".lib {kit.models} {corner.section}",
        f".temp {corner.temp:g}",
        ".options abstol=1e-14",
        "",
        "* n bias; p mirrored",
        f"vg g 0 dc {AC_GATE} ac 1 pwl(0 {GATE_SWEEP[0]} {RAMP_TIME:g} {GATE_SWEEP[1]})",
        "vd d 0 0.6",
        "vs s 0 0",
        "egp gp 0 g 0 -1",
        "edp dp 0 d 0 -1",
        "esp sp 0 s 0 -1",
        "",
    ]
    for kind, gate, drain, source in (("n", "g", "d", "s"), ("p", "gp", "dp", "sp")):
        for length in LENGTHS:
            tag = f"{kind}_{label(length)}"
            lines += [
                f"vd{tag} {drain} d{tag} 0",
                f"vg{tag} {gate} g{tag} 0",
                f"vs{tag} {source} s{tag} 0",
                f"xm{tag} d{tag} g{tag} s{tag} 0 {kit.model(kind)} w={WIDTH:g}u l={length:g}u ng=1",
            ]
    tags = [f"{kind}_{label(length)}" for kind in "np" for length in LENGTHS]
    drains = " ".join(f"i(vd{tag})" for tag in tags)
    sources = " ".join(f"i(vs{tag})" for tag in tags)
    gates = " ".join(f"i(vg{tag})" for tag in tags)
    caps = " ".join(f"cg{tag}" for tag in tags)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "",
        "* gm/id, n, gds",
        "dc vg {} {} {} vd {} {} {}".format(*GATE_SWEEP, *GDS_DRAINS),
        f"wrdata idvg.txt v(g) v(d) {drains} {sources}",
        "",
        "* cgg check",
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
    ]
    for tag in tags:
        sign = "" if tag.startswith("n") else "-"
        lines.append(f"let cg{tag} = {sign}imag(i(vg{tag}))/(2*pi*frequency)")
    lines += [
        f"wrdata ac.txt {caps}",
        "",
        "* cgg from gate ramp",
        f"alter vg dc={GATE_SWEEP[0]}",
        f"tran {RAMP_STEP:g} {RAMP_TIME:g} 0 {RAMP_STEP:g}",
        f"wrdata cgg.txt v(g) {gates}",
        "",
        "* kp, source swept",
        f"alter vg dc={VDD}",
        f"alter vd dc={VDD}",
        "dc vs {} {} {}".format(*SOURCE_SWEEP),
        f"wrdata idvs.txt v(s) {drains}",
        "",
        "* early voltage",
        "alter vd dc=0.6",
        "dc vd {} {} {} vg {} {} {}".format(*DRAIN_SWEEP, *DRAIN_GATES),
        f"wrdata idvd.txt v(g) v(d) {drains}",
        "",
        f"echo {DONE}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def prepare(kit, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in FILES:
        (folder / name).unlink(missing_ok=True)
    spiceinit = kit.spiceinit.read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    (folder / "sweep.sp").write_text(deck(kit, corner))


def run(kit, corner, folder, ngspice="ngspice"):
    if shutil.which(ngspice) is None:
        raise SweepError(f"ngspice not found ({ngspice})")
    prepare(kit, corner, folder)
    environment = dict(os.environ, PDK=kit.name, PDK_ROOT=str(kit.root.parent))
    result = subprocess.run(
        [ngspice, "-b", "sweep.sp"],
        cwd=folder,
        env=environment,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
    )
    log = result.stdout + result.stderr
    (folder / "sweep.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors or DONE not in log:
        detail = "; ".join(errors[:5]) or f"exit {result.returncode}"
        raise SweepError(f"ngspice failed for corner {corner.name}: {detail} (see {folder / 'sweep.log'})")
    for name in FILES:
        if not (folder / name).is_file():
            raise SweepError(f"ngspice wrote no {folder / name}")


def run_all(kit, corners, build):
    with ThreadPoolExecutor(max_workers=MAX_PROCESSES) as pool:
        jobs = [pool.submit(run, kit, corner, build / corner.name) for corner in corners]
        for job in jobs:
            job.result()
