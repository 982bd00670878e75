import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing import devices, ekv, kit
from sizing.netlist import NetlistError, parse

CASES = ROOT / "tests" / "cases"
FITS = ROOT / "build" / "sizing" / "fits.json"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
UT = ekv.thermal_voltage(27.0)


@pytest.fixture(scope="module")
def process():
    return kit.load("ihp-sg13g2")


@pytest.fixture(scope="module")
def fits():
    if not FITS.is_file():
        pytest.fail(f"missing {FITS}: run `make sizing` first")
    return devices.load_fits(FITS)


def made_up_fits():
    square = {"n": (1.3, 300e-6), "p": (1.2, 90e-6)}
    table = {kind: {length: {"n": n, "kp": kp} for length in ("1", "10")} for kind, (n, kp) in square.items()}
    table["n"]["10"] = {"n": 1.2, "kp": 340e-6}
    return {"corners": {"typ": dict(ut=UT, **table)}}


def test_parser_case():
    found = [(d.cell, d.name, d.model, d.width, d.length, d.fingers) for d in parse(CASES / "sizing_parse.sp", MODELS)]
    assert found == [
        ("iw_parse_a", "xm1", "sg13_lv_nmos", pytest.approx(1.5), pytest.approx(0.5), 2),
        ("iw_parse_a", "xm2", "sg13_lv_pmos", pytest.approx(2.25), pytest.approx(0.5), 1),
        ("iw_parse_b", "xm1", "sg13_lv_nmos", pytest.approx(0.15), pytest.approx(10.0), 1),
    ]


@pytest.mark.parametrize("line, message", [
    ("xm1 d g s b sg13_lv_nmos w={wn} l=1u ng=1", "unparsed value"),
    ("xm1 d g s sg13_lv_nmos w=1u l=1u", "needs d g s b"),
    ("xm1 d g s b sg13_lv_nmos l=1u", "no w="),
    ("xm1 d g s b sg13_lv_nmos w=1u l=1u m=2", "m=2"),
    ("xm1 d g s b sg13_lv_nmos w={2 * wu} l=1u", "unparsed"),
])
def test_parser_rejects(tmp_path, line, message):
    path = tmp_path / "bad.sp"
    path.write_text(f".subckt iw_bad d g s b\n{line}\n.ends\n")
    with pytest.raises(NetlistError, match=message):
        parse(path, MODELS)


def test_parser_rejects_device_outside_cell(tmp_path):
    path = tmp_path / "top.sp"
    path.write_text("xm1 d g s b sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(NetlistError, match="outside any .subckt"):
        parse(path, MODELS)


def test_width_from_fit(process):
    fits = made_up_fits()
    entry = {"type": "n", "id": 100e-9, "if": 1.0, "l": 1.0, "serves": "test"}
    sized = devices.size("iw_t", "xm1", entry, fits, process)
    assert sized.width == pytest.approx(round(100e-9 * 1.0 / (2 * 1.3 * 300e-6 * UT**2), 2))
    assert sized.gm_id == pytest.approx(1 / (1.3 * UT) / (0.5 + 5**0.5 / 2))
    assert sized.errors == []


def test_width_interpolates_log_length(process):
    fits = made_up_fits()
    entry = {"type": "n", "id": 50e-9, "if": 0.5, "l": 10**0.5, "serves": "test"}
    sized = devices.size("iw_t", "xm1", entry, fits, process)
    assert sized.n == pytest.approx(1.25)
    kp = 320e-6
    assert sized.width_raw == pytest.approx(50e-9 * 10**0.5 / (0.5 * 2 * 1.25 * kp * UT**2))


def test_stack_acts_as_long_device(process):
    fits = made_up_fits()
    entry = {"type": "p", "id": 40e-9, "if": 2.0, "l": 1.0, "stack": 3, "serves": "test"}
    sized = devices.size("iw_t", "xm7", entry, fits, process)
    assert sized.instances() == ["xm7a", "xm7b", "xm7c"]
    assert sized.width_raw == pytest.approx(40e-9 * 3.0 / (2.0 * 2 * 1.2 * 90e-6 * UT**2))


def test_out_of_range_flagged(process):
    fits = made_up_fits()
    narrow = devices.size("iw_t", "xm1", {"type": "n", "id": 1e-9, "if": 10.0, "l": 1.0, "serves": "test"}, fits, process)
    assert narrow.width == pytest.approx(0.15)
    assert any("outside" in error for error in narrow.errors)
    short = devices.size("iw_t", "xm1", {"type": "n", "id": 1e-6, "if": 1.0, "l": 0.1, "serves": "test"}, fits, process)
    assert any("L 0.1" in error for error in short.errors)


def test_example_cell_matches(process, fits):
    sized = devices.size_all(devices.load_choices(CASES / "sizing_example.toml"), fits, process)
    checked, problems = devices.check([CASES / "sizing_example.sp"], sized, process)
    assert len(checked) == 6
    assert problems == []


def test_example_mismatch_found(process, fits, tmp_path):
    text = (CASES / "sizing_example.sp").read_text()
    text = text.replace("xm2 out inn tail vss sg13_lv_nmos w=0.37u", "xm2 out inn tail vss sg13_lv_nmos w=0.74u")
    text = text.replace("xm5b", "xm5c").replace(".ends", "xm6 a b c vss sg13_lv_nmos w=1u l=1u\n.ends")
    path = tmp_path / "wrong.sp"
    path.write_text(text)
    sized = devices.size_all(devices.load_choices(CASES / "sizing_example.toml"), fits, process)
    _, problems = devices.check([path], sized, process)
    assert any("xm2 w=0.74u" in problem for problem in problems)
    assert any("xm5c has no entry" in problem for problem in problems)
    assert any("xm5b: entry with no device" in problem for problem in problems)
    assert any("xm6 has no entry" in problem for problem in problems)


def test_ip_netlists_match(process, fits):
    netlists = sorted((ROOT / "ip").glob("*.sp"))
    assert netlists, "no ip/*.sp netlists to check"
    sized = devices.size_all(devices.load_choices(ROOT / "sizing" / "devices.toml"), fits, process)
    _, problems = devices.check(netlists, sized, process)
    assert problems == [], "\n".join(problems)


def test_fixed_and_pattern_entries(tmp_path, process):
    netlist = tmp_path / "gates.sp"
    netlist.write_text(".subckt iw_gates a y vdd vss\n"
                       "xt0n y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1\n"
                       "xt1n y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1\n"
                       "xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1\n.ends\n")
    choices = tmp_path / "gates.toml"
    choices.write_text('[iw_gates]\n'
                       '"xt?n" = { type = "n", w = 0.3, l = 0.13, serves = "switches" }\n'
                       'xp = { type = "p", w = 0.6, l = 0.13, serves = "pull-up" }\n')
    sized = devices.size_all(devices.load_choices(choices), made_up_fits(), process)
    assert devices.check([netlist], sized, process)[1] == []

    netlist.write_text(netlist.read_text().replace("xt1n y a vss vss sg13_lv_nmos w=0.3u", "xt1n y a vss vss sg13_lv_nmos w=0.6u"))
    problems = devices.check([netlist], sized, process)[1]
    assert len(problems) == 1 and "xt1n" in problems[0]


def test_fixed_entry_refuses_if(tmp_path):
    choices = tmp_path / "bad.toml"
    choices.write_text('[iw_gates]\nxp = { type = "p", w = 0.6, if = 1.0, l = 0.13, serves = "pull-up" }\n')
    with pytest.raises(devices.DeviceError, match="either id and if"):
        devices.load_choices(choices)
