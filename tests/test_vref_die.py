import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import die  # noqa: E402
import vref_die as die_bench  # noqa: E402

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"


def header(section):
    return "\n".join([
        "* typ sample 10001",
        f".lib {MODELS}/cornerMOSlv.lib mos_tt{section}",
        f".lib {MODELS}/cornerMOShv.lib mos_tt{section}",
        f".lib {MODELS}/cornerRES.lib res_typ{section}",
        f".lib {MODELS}/cornerCAP.lib cap_typ{section}",
        ".option seed=10001 reltol=3e-5",
        ".temp 27",
    ])


def test_bench_is_the_project_module():
    assert Path(die_bench.__file__).parent == ROOT / "benches"


def test_a_sample_is_a_die_and_a_corner_is_not():
    assert die_bench.is_sample(header("_mismatch"))
    assert not die_bench.is_sample(header(""))


def test_die_header_keeps_the_seed_and_the_hv_models():
    out = die.die_header(header("_mismatch"), "/tmp/die.lib")
    assert ".include /tmp/die.lib" in out
    assert "cornerMOShv.lib mos_tt_mismatch" in out
    assert ".option seed=10001" in out
    assert "cornerMOSlv.lib" not in out and "cornerRES.lib" not in out


def test_die_header_refuses_a_corner():
    with pytest.raises(ValueError):
        die.die_header(header("").replace("mos_tt", "mos_ss"), "/tmp/die.lib")


def test_instance_by_port_name():
    netlist = ".subckt iw_ibias VSS VDD PB NB BOK\n.ends\n"
    line = die_bench.instance("xb", "iw_ibias", {"VDD": "vdd", "VSS": "0", "NB": "nb", "PB": "pb",
                                                 "BOK": "bok"}, netlist)
    assert line == "xb 0 vdd pb nb bok iw_ibias"


def test_sink_probe_only_on_the_schematic():
    schematic = ".subckt iw_vref VDD VSS NB PB BOK VREF OK\nxmc VREF VC RX VSS sg13_lv_nmos w=3u l=1u\n.ends\n"
    extracted = ".subckt iw_vref VDD VSS NB PB BOK VREF OK\nX0 VREF VC RX VSS sg13_lv_nmos w=3u l=1u\n.ends\n"
    assert die_bench.schematic_sink(schematic)
    assert not die_bench.schematic_sink(extracted)


def test_reach_from_the_divider():
    low, high = die_bench.REACH
    assert low == pytest.approx(407.0 * math.exp(-7.5 * 0.0163), abs=0.1)
    assert high == pytest.approx(407.0 * math.exp(7.5 * 0.0163), abs=0.1)


def test_summary_lists_dead_and_out_of_reach(tmp_path, capsys):
    logs = {10001: "drop_mv = 420.0\nok = 1\nsink_ratio = 1.0\n",
            10002: "ok = 0\nsink_ratio = 0.5\n",
            10003: "drop_mv = 350.0\nok = 1\nsink_ratio = 0.9\n",
            10004: "drop_mv = 430.0\nok = 1\nsink_ratio = 1.1\n"}
    for seed, text in logs.items():
        folder = tmp_path / "reference" / f"typ_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    die_bench.summary(tmp_path)
    out = capsys.readouterr().out
    assert "die: 4, alive: 3, dead (seeds): [10002]" in out
    assert "10003 (350.0 mV)" in out
    assert "mean 400.0 mV" in out
    assert "sink over NB unit: 0.900 to 1.100" in out
