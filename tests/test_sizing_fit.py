import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing import ekv, fit, kit, sweep
from sizing.kit import Corner

TYP = Corner("typ", "mos_tt", 27.0)
UT = ekv.thermal_voltage(TYP.temp)
KNOWN = {
    "n": dict(n=1.30, kp=300e-6, vt0=0.35, early=8.0),
    "p": dict(n=1.22, kp=90e-6, vt0=0.45, early=20.0),
}
CGG_PER_LENGTH = 8.5e-15


def current(kind, length, gate, source, drain, early):
    known = KNOWN[kind]
    early = known["early"] if early else np.inf
    return ekv.drain_current(gate, source, drain, known["n"], known["kp"], known["vt0"], UT, sweep.WIDTH, length, early)


def grid(start, stop, step):
    return np.round(np.arange(start, stop + step / 2, step), 9)


def write(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def tags():
    return [(kind, length, f"{kind}_{sweep.label(length)}") for kind in "np" for length in sweep.LENGTHS]


def synthetic(folder, p_sign=-1.0, early=True):
    # ekv curves in the layout of the ngspice sweep files, p mirrored
    folder.mkdir(parents=True, exist_ok=True)
    sign = {"n": 1.0, "p": p_sign}

    gate = grid(*sweep.GATE_SWEEP)
    drains = grid(*sweep.GDS_DRAINS)
    vg = np.tile(gate, len(drains))
    vd = np.repeat(drains, len(gate))
    names = ["v-sweep", "v(g)", "v(d)"]
    drain_columns, source_columns = [], []
    for kind, length, tag in tags():
        ids = current(kind, length, vg, 0.0, vd, early)
        drain_columns.append(sign[kind] * ids)
        source_columns.append(-sign[kind] * ids)
    names += [f"i(vd{tag})" for *_, tag in tags()] + [f"i(vs{tag})" for *_, tag in tags()]
    write(folder / "idvg.txt", names, [vg, vg, vd] + drain_columns + source_columns)

    source = grid(*sweep.SOURCE_SWEEP)
    columns = [sign[kind] * current(kind, length, sweep.VDD, source, sweep.VDD, early) for kind, length, _ in tags()]
    write(folder / "idvs.txt", ["v-sweep", "v(s)"] + [f"i(vd{tag})" for *_, tag in tags()], [source, source] + columns)

    drain = grid(*sweep.DRAIN_SWEEP)
    gates = grid(*sweep.DRAIN_GATES)
    vd = np.tile(drain, len(gates))
    vg = np.repeat(gates, len(drain))
    columns = [sign[kind] * current(kind, length, vg, 0.0, vd, early) for kind, length, _ in tags()]
    write(folder / "idvd.txt", ["v-sweep", "v(g)", "v(d)"] + [f"i(vd{tag})" for *_, tag in tags()], [vd, vg, vd] + columns)

    time = np.linspace(0, sweep.RAMP_TIME, 321)
    ramp = sweep.GATE_SWEEP[0] + (sweep.GATE_SWEEP[1] - sweep.GATE_SWEEP[0]) * time / sweep.RAMP_TIME
    slope = (sweep.GATE_SWEEP[1] - sweep.GATE_SWEEP[0]) / sweep.RAMP_TIME
    columns = [sign[kind] * CGG_PER_LENGTH * length * slope * np.ones_like(time) for kind, length, _ in tags()]
    write(folder / "cgg.txt", ["time", "v(g)"] + [f"i(vg{tag})" for *_, tag in tags()], [time, ramp] + columns)

    caps = [np.array([CGG_PER_LENGTH * length]) for _, length, _ in tags()]
    write(folder / "ac.txt", ["frequency"] + [f"cg{tag}" for *_, tag in tags()], [np.array([1e6])] + caps)
    return folder


def test_fit_recovers_n_kp(tmp_path):
    # no channel-length modulation: kp from the source sweep is exact
    _, fits, notes = fit.fit_corner(synthetic(tmp_path / "typ", early=False), TYP)
    assert notes == []
    for kind, known in KNOWN.items():
        for length in (1.0, 10.0):
            got = fits[kind][f"{length:g}"]
            assert got["n"] == pytest.approx(known["n"], rel=0.01)
            assert got["kp"] == pytest.approx(known["kp"], rel=0.02)
            assert got["is_square"] == pytest.approx(2 * known["n"] * known["kp"] * UT**2, rel=0.02)


def test_fit_recovers_early(tmp_path):
    _, fits, notes = fit.fit_corner(synthetic(tmp_path / "typ"), TYP)
    assert notes == []
    for kind, known in KNOWN.items():
        for length in (1.0, 10.0):
            got = fits[kind][f"{length:g}"]
            assert got["n"] == pytest.approx(known["n"], rel=0.01)
            assert got["va"] == pytest.approx(known["early"], rel=0.05)
            assert got["va_if"] == pytest.approx(fit.EARLY_INVERSION, rel=0.5)
            # 2 UT sqrt(IF) at IF near 10
            assert 0.08 < got["vdsat"] < 0.25
            assert got["cgg_ac"] == pytest.approx(CGG_PER_LENGTH * length)
            assert got["cgg_ramp"] == pytest.approx(CGG_PER_LENGTH * length, rel=1e-6)


def test_fit_rejects_swapped_sign(tmp_path):
    with pytest.raises(fit.FitError, match="leakage-free"):
        fit.fit_corner(synthetic(tmp_path / "typ", p_sign=1.0), TYP)


def test_missing_sweep_file(tmp_path):
    folder = synthetic(tmp_path / "typ")
    (folder / "idvs.txt").unlink()
    with pytest.raises(fit.FitError, match="missing sweep file .*idvs.txt"):
        fit.fit_corner(folder, TYP)


def test_unparsed_sweep_line(tmp_path):
    folder = synthetic(tmp_path / "typ")
    with (folder / "idvd.txt").open("a") as handle:
        handle.write("0.1 nan? 0.2\n")
    with pytest.raises(fit.FitError, match="idvd.txt"):
        fit.fit_corner(folder, TYP)


def test_cli_missing_sweep(tmp_path):
    result = subprocess.run([sys.executable, "-m", "sizing", "--skip-sweep", "--build", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing sweep file" in result.stderr


def test_unknown_kit():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.load("nokit")


def test_kit_not_under_pdk_root(tmp_path):
    with pytest.raises(kit.KitError, match="not found under PDK_ROOT"):
        kit.load("ihp-sg13g2", pdk_root=str(tmp_path))


def test_cli_unknown_kit():
    result = subprocess.run([sys.executable, "-m", "sizing", "--kit", "nokit"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown kit 'nokit'" in result.stderr


def test_deck_names_kit_models():
    process = kit.load("ihp-sg13g2")
    text = sweep.deck(process, process.corner("slow"))
    assert f".lib {process.models} mos_ss" in text
    assert ".temp 0" in text
    assert "set num_threads=1" in text
    assert text.count("sg13_lv_nmos") == len(sweep.LENGTHS)
    assert text.count("sg13_lv_pmos") == len(sweep.LENGTHS)


def test_ngspice_error_raises(tmp_path):
    process = kit.load("ihp-sg13g2")
    empty = tmp_path / "empty.lib"
    empty.write_text(".lib mos_tt\n.endl mos_tt\n")
    broken = kit.Kit(**dict(process.__dict__, models=empty))
    with pytest.raises(sweep.SweepError, match="ngspice failed for corner typ"):
        sweep.run(broken, TYP, tmp_path / "typ")
