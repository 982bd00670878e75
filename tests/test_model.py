import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT))

import json  # noqa: E402

from model import Corner, ModelError, Process, falling_trip, rising_trip  # noqa: E402
from model import measure, montecarlo, spread  # noqa: E402
from model.process import MISMATCH, RUNS  # noqa: E402
from model.__main__ import main as model_main, read_samples, sigma_from  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.trip import pick_code, worst  # noqa: E402


def sweep_edges(path):
    return measure.comparator_edges(measure.read_waveform(path), 0, 40e-6, path)


def test_known_sweep_gives_edges_and_hysteresis():
    fall, rise = sweep_edges(CASES / "model_sweep.txt")
    # falls halfway from 0 to +5 mV, rises two thirds of the way from 0 to -5 mV
    assert fall * 1e3 == pytest.approx(2.5, abs=1e-6)
    assert rise * 1e3 == pytest.approx(-10 / 3, abs=1e-6)
    assert (fall - rise) * 1e3 == pytest.approx(5.8333, abs=1e-3)


def test_known_edges_give_known_trips():
    drop = lambda supply: 0.425  # noqa: E731
    fall = falling_trip(drop, 0.55, 2.5e-3)
    rise = rising_trip(drop, 0.58, -10 / 3 * 1e-3)
    assert fall == pytest.approx(0.4225 / 0.45, abs=1e-9)
    assert rise == pytest.approx((0.425 + 10 / 3 * 1e-3) / 0.42, abs=1e-9)
    assert (rise - fall) * 1e3 == pytest.approx(80.95, abs=0.01)


def test_drop_supply_slope_is_a_fixed_point():
    drop = lambda supply: 0.425 + 0.015 * (supply - 0.95)  # noqa: E731
    trip = falling_trip(drop, 0.55, 0.0)
    assert trip * 0.45 == pytest.approx(drop(trip), abs=1e-9)
    assert trip == pytest.approx((0.425 - 0.015 * 0.95) / (0.45 - 0.015), abs=1e-9)


def swept(up_edge, down_edge):
    x = np.concatenate([np.linspace(-0.01, 0.01, 201), np.linspace(0.01, -0.01, 201)])
    time = np.arange(x.size) * 1e-7
    up = np.arange(x.size) < 201
    good = np.where(up, np.where(x < up_edge, 0.95, 0.0), np.where(x > down_edge, 0.0, 0.95))
    return {"time": time, "v(vdd)": np.full(x.size, 0.95), "v(inp)": np.full(x.size, 0.525),
            "v(inm)": 0.525 + x, "v(good)": good}, time[200]


def test_swapped_hysteresis_sign_fails():
    wave, turn = swept(0.002, -0.002)
    fall, rise = measure.comparator_edges(wave, 0, turn)
    assert fall > rise
    wave, turn = swept(-0.002, 0.002)
    with pytest.raises(MeasureError, match="wrong sign"):
        measure.comparator_edges(wave, 0, turn)


def test_missing_sweep_fails():
    with pytest.raises(MeasureError, match="no waveform"):
        sweep_edges(CASES / "model_no_such_sweep.txt")


def test_garbled_sweep_fails():
    with pytest.raises(MeasureError, match="garbled"):
        sweep_edges(CASES / "model_sweep_garbled.txt")


def test_sweep_without_a_column_fails():
    wave = measure.read_waveform(CASES / "model_sweep.txt")
    del wave["v(inp)"]
    with pytest.raises(MeasureError, match="no column v\\(inp\\)"):
        measure.comparator_edges(wave, 0, 40e-6)


def test_mismatch_run_without_regulation_is_counted(tmp_path):
    folder = tmp_path / "spec" / "model_mismatch"
    for sample, text in enumerate(["regulated = 1\nedge_found = 1\ndrop_mv = 425.1\noffset_mv = 0.5\nratio_ppm = 556000\n",
                                   "regulated = 0\nedge_found = 1\n", "regulated = 1\nedge_found = 0\n"]):
        (folder / f"ff_typ_sample_{sample}").mkdir(parents=True)
        (folder / f"ff_typ_sample_{sample}" / "run.log").write_text(text)
    values, flags = read_samples(tmp_path, "ff_typ")
    assert values["drop_mv"] == [425.1]
    assert flags == {"no_regulation": 1, "no_edge": 1, "runs": 3}
    with pytest.raises(MeasureError, match="fewer than 10"):
        sigma_from(values, flags)
    with pytest.raises(MeasureError, match="no mismatch runs in .* at ss_typ"):
        read_samples(tmp_path, "ss_typ")


def test_missing_mismatch_figure_fails():
    with pytest.raises(MeasureError, match="missing offset_mv"):
        read_samples(CASES / "model_mismatch_missing")
    with pytest.raises(MeasureError, match="no mismatch runs"):
        read_samples(CASES / "model_no_such_folder")


def test_worst_corner_in_both_orders():
    ahead = {"slow": 0.975, "fast": 0.921, "typ": 0.944}
    behind = dict(reversed(list(ahead.items())))
    assert worst(ahead, 0.95) == worst(behind, 0.95) == "fast"
    # equal distance: the first name, whatever the order
    tie = {"slow": 0.97, "fast": 0.93}
    assert worst(tie, 0.95) == worst(dict(reversed(list(tie.items()))), 0.95) == "fast"
    with pytest.raises(ModelError):
        worst({"slow": float("nan"), "fast": 0.93}, 0.95)


def test_code_pick_in_both_orders():
    ahead = {3: 0.931, 4: 0.947, 5: 0.962}
    assert pick_code(ahead) == pick_code(dict(reversed(list(ahead.items())))) == 4


def corner(name="typ", drop27=0.425, design=None):
    """taps for a design point midway between codes 7 and 8 at the drop design (default drop27)"""
    design = drop27 if design is None else design
    ratios = [1 - design / (0.95 * np.exp((code - 7.5) * 0.0163)) for code in range(16)]
    rise = [1 - (1 - r) / 1.075 for r in ratios]
    return Corner(name=name, drop=[drop27, 0.0, 0.0], drop_supply=0.0, offset_fall=[0.0, 0.0, 0.0],
                  offset_rise=[-0.002, 0.0, 0.0], ratio_fall={27.0: ratios}, ratio_rise={27.0: rise},
                  noise=0.0005, sigma={"drop": 0.001, "offset": 0.003, "ratio": 0.0005})


def test_model_pick_and_trip():
    model = corner()
    # the design point lies midway between codes 7 and 8, code 7 a hair nearer (7.7 against 7.8 mV)
    assert model.pick() == 7
    assert model.falling(8, 27) == pytest.approx(0.95 * np.exp(0.5 * 0.0163), abs=1e-9)


def test_fitted_model_round_trip(tmp_path):
    model = corner()
    model.save(tmp_path / "fit.json")
    loaded = Corner.load(tmp_path / "fit.json")
    assert loaded.falling(5, 40) == pytest.approx(model.falling(5, 40), abs=1e-12)
    (tmp_path / "bad.json").write_text("{ drop: ")
    with pytest.raises(ModelError, match="garbled"):
        Corner.load(tmp_path / "bad.json")
    with pytest.raises(ModelError, match="no fitted model"):
        Corner.load(tmp_path / "none.json")


def test_temperature_fit_known_answer():
    at27, slope, curve = measure.fit_temperature([0, 27, 70], [0.4265, 0.4254, 0.4240])
    assert at27 == pytest.approx(0.4254, abs=1e-9)
    assert slope + curve * (70 - 27) == pytest.approx((0.4240 - 0.4254) / 43, abs=1e-9)
    with pytest.raises(MeasureError):
        measure.fit_temperature([27, 27, 70], [0.4, 0.4, 0.4])


def test_noise_band_known_answers():
    frequency = np.logspace(0, 8, 161)
    assert measure.integrate(frequency, np.full(frequency.size, 1e-6), 1, 1e4) == pytest.approx(1e-12 * (1e4 - 1), rel=1e-9)
    gain = 100 / np.sqrt(1 + (frequency / 1e3) ** 2)
    assert measure.bandwidth(frequency, gain) == pytest.approx(1e3, rel=0.02)


SIGMA = {"drop": 0.001, "offset": 0.003, "ratio": 0.0005, "samples": 100, "runs": 100, "no_regulation": 0,
         "no_edge": 0}

# falling trip at code 0, 27 C, of the nine MOS x passives runs (mV), the design review's W1 table
W1 = {"ss_wcs": 908.7, "ss_typ": 940.1, "ss_bcs": 985.3, "tt_wcs": 809.2, "tt_typ": 840.2, "tt_bcs": 884.6,
      "ff_wcs": 703.7, "ff_typ": 734.2, "ff_bcs": 777.9}


def process(drop=lambda m, r, c: 0.425, sigmas=None):
    fits = {name: corner(name, drop(*point), 0.425) for name, point in RUNS.items()}
    return Process(fits, sigmas or {name: dict(SIGMA) for name in MISMATCH})


def w1_process():
    """the trip at code 0 scales with the drop, so each run's drop gives its W1 trip"""
    code0 = corner().falling(0, 27)
    drops = {name: 0.425 * W1[name] / 1e3 / code0 for name in W1}
    drops["tt_cap_bcs"] = drops["tt_cap_wcs"] = drops["tt_typ"]
    fits = {name: corner(name, drops[name], 0.425) for name in RUNS}
    return Process(fits, {name: dict(SIGMA) for name in MISMATCH})


def test_process_interpolation_known_answer():
    # quadratic in m and r with a cross term, and cap_cmim's own linear part
    def drop(m, r, c):
        return 0.425 + 0.004 * m + 0.0005 * m * m - 0.006 * r + 0.001 * m * r + 0.0003 * c
    fitted = process(lambda m, r, c: drop(m, r, c))
    for point in [(0, 0, 0), (-3, 3, 3), (1.5, -1.0, 0.0), (-0.7, 2.2, -1.4), (2.0, 0.5, 2.5)]:
        assert fitted.corner(*point).drop[0] == pytest.approx(drop(*point), abs=1e-12)
    terms = fitted.drop_terms()
    assert terms["m"] == pytest.approx(0.004, abs=1e-12)
    assert terms["mr"] == pytest.approx(0.001, abs=1e-12)
    assert terms["m2r2"] == pytest.approx(0.0, abs=1e-12)


def test_each_mos_corner_has_its_own_mismatch():
    sigmas = {"ss_typ": dict(SIGMA, drop=0.003), "tt_typ": dict(SIGMA), "ff_typ": dict(SIGMA, drop=0.002)}
    fitted = process(sigmas=sigmas)
    assert fitted.sigma_at(-3)["drop"] == pytest.approx(0.003)
    assert fitted.sigma_at(-1.5)["drop"] == pytest.approx(0.002)
    assert fitted.sigma_at(3)["drop"] == pytest.approx(0.002)
    assert fitted.sigma_at(-5)["drop"] == pytest.approx(0.003)
    assert fitted.corner(-3, 0, 0).sigma["drop"] == pytest.approx(0.003)
    with pytest.raises(ModelError, match="no mismatch sigma"):
        process(sigmas={"tt_typ": dict(SIGMA), "ff_typ": dict(SIGMA)})
    with pytest.raises(ModelError, match="no mismatch sigma of offset"):
        process(sigmas=dict(sigmas, ss_typ={"drop": 0.001, "ratio": 0.0005}))
    with pytest.raises(ModelError, match="no count of no_edge"):
        process(sigmas=dict(sigmas, ss_typ={"drop": 0.001, "offset": 0.003, "ratio": 0.0005, "runs": 100,
                                            "no_regulation": 0}))


def test_runs_without_figures_fail_their_share():
    # 30 of 100 ff runs had no reference in regulation: 30 % of samples at m = 3 fail so
    sigmas = {name: dict(SIGMA) for name in MISMATCH}
    sigmas["ff_typ"]["no_regulation"] = 30
    fitted = process(sigmas=sigmas)
    assert fitted.failure_at(3)["no_regulation"] == pytest.approx(0.3)
    assert fitted.failure_at(1.5)["no_regulation"] == pytest.approx(0.15)
    assert fitted.failure_at(-2)["no_regulation"] == 0
    rows = montecarlo.run(fitted, samples=400, seed=7)
    blocked = [r for r in rows if r["cause"] == "reference not in regulation"]
    assert blocked and all(r["mos"] > 0 for r in blocked)


def test_process_needs_every_run(tmp_path):
    fits = {name: corner(name) for name in RUNS if name != "ff_wcs"}
    with pytest.raises(ModelError, match="no block run at ff_wcs"):
        Process(fits, {name: dict(SIGMA) for name in MISMATCH})
    fitted = process(lambda m, r, c: 0.425 + 0.01 * m)
    fitted.save(tmp_path / "process.json")
    loaded = Process.load(tmp_path / "process.json")
    assert loaded.corner(1.2, -0.4, 0.3).falling(5, 27) == pytest.approx(fitted.corner(1.2, -0.4, 0.3).falling(5, 27))
    (tmp_path / "bad.json").write_text('{"fits": {}}')
    with pytest.raises(ModelError, match="garbled"):
        Process.load(tmp_path / "bad.json")


def case(name):
    data = json.loads((CASES / name).read_text())
    sample = Corner(**data["corner"])
    return sample, montecarlo.assess(sample, data["supply"], data["temp"], data["shift"], data["shift"])


def test_sample_out_of_reach_fails():
    sample, row = case("model_out_of_reach.json")
    # every code trips below 0.92 V: code 15, the highest, at 896.7 mV
    assert row["code"] == 15
    assert row["reach"][1] * 1e3 == pytest.approx(896.7, abs=0.1)
    assert row["cause"] == "out of reach low"
    assert not row["trip_ok"]
    result = montecarlo.summary([row])
    assert result["all"]["failures"] == 1
    assert result["first_cause"]["out of reach low"] == 1


def test_rising_trip_above_the_supply_is_not_released():
    sample, row = case("model_not_released.json")
    assert row["code"] == 7 and row["trip_ok"] and row["hyst_ok"]
    assert row["rise"] > 1.08
    assert row["faults"] == ["not released"]
    result = montecarlo.summary([row])
    assert result["all"]["failures"] == 1 and result["first_cause"]["not released"] == 1
    # the same part at the top of the supply range releases
    data = json.loads((CASES / "model_not_released.json").read_text())
    assert montecarlo.assess(sample, 1.32, 27.0, data["shift"], data["shift"])["faults"] == []


def test_trim_pick_is_the_trim_benches_search():
    sample = corner()
    tester = montecarlo.Tester(sample, {})
    assert montecarlo.trim_code(sample, {}) == sample.pick() == 7
    # the search simulates code 8, its prediction and a neighbour, not all 16 codes
    trim_search = montecarlo.trim.search(tester)
    assert trim_search[0] == 7 and tester.count < 16


def test_yield_sees_the_crossed_corners():
    fitted = w1_process()
    quiet = {"drop": 0.0, "offset": 0.0, "ratio": 0.0}
    # ss with fast passives: code 0 at 985.3 mV, above the window; ff with slow passives: code 15 at 899 mV
    assert montecarlo.assess(fitted.corner(-3, -3, -3), 1.2, 27, quiet, quiet)["cause"] == "out of reach high"
    assert montecarlo.assess(fitted.corner(3, 3, 3), 1.2, 27, quiet, quiet)["cause"] == "out of reach low"
    assert montecarlo.assess(fitted.corner(0, 0, 0), 1.2, 27, quiet, quiet)["faults"] == []
    # the trim's edge lies past 3 sigma: 20,000 draws reach it
    rows = montecarlo.run(fitted, samples=20000, seed=7)
    result = montecarlo.summary(rows)
    assert result["first_cause"]["out of reach low"] + result["first_cause"]["out of reach high"] > 0
    assert sum(result["codes"]) == 20000 and result["codes"][0] > 0 and result["codes"][15] > 0


def test_yield_counts_and_seed():
    fitted = process(lambda m, r, c: 0.425 * (1 + 0.02 * m + 0.01 * r))
    rows = montecarlo.run(fitted, samples=50, seed=7)
    again = montecarlo.run(fitted, samples=50, seed=7)
    assert [r["fall"] for r in rows] == [r["fall"] for r in again]
    other = montecarlo.run(fitted, samples=50, seed=8)
    assert [r["fall"] for r in rows] != [r["fall"] for r in other]
    result = montecarlo.summary(rows)
    assert result["all"]["samples"] == 50
    assert result["all"]["failures"] == sum(result["first_cause"].values())
    assert 0 <= result["all"]["trip_yield"] <= 1
    with pytest.raises(ModelError):
        montecarlo.summary([])


# the process spread from statistical die (model/spread.py)

def fake_kit(folder, rhigh=("1360", "1020", "1700"), cap=("1.5E-15", "0.9*1.5E-15", "1.1*1.5E-15")):
    (folder / "resistors_stat.lib").write_text(".param  mc_rsh_rhigh = 'gauss(rsh_rhigh_norm, 0.0833,  num_sigmas)'\n")
    (folder / "capacitors_stat.lib").write_text(".param  mc_cap_carea  = 'gauss(cap_carea_norm, 0.033, num_sigmas)'\n")
    (folder / "cornerRES.lib").write_text("".join(f".LIB res_{name}\n  .param rsh_rhigh = {value}\n.ENDL res_{name}\n"
                                                  for name, value in zip(("typ", "bcs", "wcs"), rhigh)))
    (folder / "cornerCAP.lib").write_text("".join(f".LIB cap_{name}\n.param cap_carea = {value}\n.ENDL cap_{name}\n"
                                                  for name, value in zip(("typ", "bcs", "wcs"), cap)))
    return folder


def test_kit_sigmas_known_answer(tmp_path):
    # 0.0833 x 1360 over (1700 - 1020) / 6; 0.033 x 1.5 fF over 0.3 fF / 6
    assert spread.kit_sigma("r", fake_kit(tmp_path)) == pytest.approx(0.9996, abs=1e-9)
    assert spread.kit_sigma("c", tmp_path) == pytest.approx(0.99, abs=1e-9)
    # the kit on this machine puts its rhigh and cap_cmim corners at 3 of its statistical sigmas
    assert spread.kit_sigma("r") == pytest.approx(1.0, abs=0.01)
    assert spread.kit_sigma("c") == pytest.approx(1.0, abs=0.02)


def test_kit_sigma_unreadable_fails(tmp_path):
    fake_kit(tmp_path, rhigh=("1360", "1700", "1020"))
    with pytest.raises(ModelError, match="not above"):
        spread.kit_sigma("r", tmp_path)
    (tmp_path / "capacitors_stat.lib").write_text("* nothing\n")
    with pytest.raises(ModelError, match="no gauss"):
        spread.kit_sigma("c", tmp_path)
    with pytest.raises(ModelError, match="no kit file"):
        spread.kit_sigma("r", tmp_path / "nokit")


def linear_process():
    return process(lambda m, r, c: 0.425 + 0.004 * m - 0.006 * r + 0.0003 * c)


def write_fit(path, mean, sigma, die=100, blocked=0, code=8):
    path.write_text(json.dumps({"command": "test", "die": die, "blocked": blocked,
                                "untrimmed": {"mean": mean, "sigma": sigma, "die": die - blocked, "code": code,
                                              "temp": 27}}))
    return path


def test_mismatch_sigma_known_answer():
    typical = corner()
    r8 = typical.ratios("fall", 27)[8]
    trip = typical.falling(8, 27)
    expected = np.sqrt((0.001 ** 2 + 0.003 ** 2) / (1 - r8) ** 2 + (trip * 0.0005 / (1 - r8)) ** 2)
    assert spread.mismatch_sigma(typical) == pytest.approx(expected, rel=1e-6)


def test_mos_spread_from_die_known_answer(tmp_path):
    fitted = linear_process()
    typical = fitted.corner(0, 0, 0)
    gain = 1 / (1 - typical.ratios("fall", 27)[8])        # trip per volt of drop, a straight line here
    a, b, g = 0.004 * gain, -0.006 * gain, 0.0003 * gain
    s_r, s_c = 0.9996, 0.99
    s_x = spread.mismatch_sigma(typical)
    # die drawn at mu_m = -0.5, s_m = 0.8
    sigma = np.sqrt((a * 0.8) ** 2 + (b * s_r) ** 2 + (g * s_c) ** 2 + s_x ** 2)
    mean = typical.falling(8, 27) + a * -0.5
    found = spread.from_statistics(fitted, write_fit(tmp_path / "fit.json", mean, sigma, blocked=4), fake_kit(tmp_path))
    assert found.mean[0] == pytest.approx(-0.5, abs=1e-6)
    assert found.sigma[0] == pytest.approx(0.8, abs=1e-6)
    assert list(found.sigma[1:]) == pytest.approx([s_r, s_c])
    assert found.blocked == pytest.approx(0.04)
    # narrower than the mismatch and passives alone: nothing to fit, and no zero taken for it
    with pytest.raises(ModelError, match="no MOS spread"):
        spread.from_statistics(fitted, write_fit(tmp_path / "narrow.json", mean, s_x), fake_kit(tmp_path))


def test_statistics_fit_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ModelError, match="no statistics fit"):
        spread.read_fit(tmp_path / "fit.json")
    (tmp_path / "bad.json").write_text('{"die": 3, "untrimmed": {"mean": 0.95}}')
    with pytest.raises(ModelError, match="garbled"):
        spread.read_fit(tmp_path / "bad.json")
    with pytest.raises(ModelError, match="not code 8"):
        spread.read_fit(write_fit(tmp_path / "code.json", 0.95, 0.02, code=5))
    with pytest.raises(ModelError, match="garbled"):
        spread.read_fit(write_fit(tmp_path / "zero.json", 0.95, 0.0))
    # told to use a fit that is not there, the model stops before any block run
    with pytest.raises(ModelError, match="no statistics fit"):
        model_main(["fit-and-yield", "--statistics", str(tmp_path / "none.json"), "--build", str(tmp_path / "b")])
    assert not (tmp_path / "b").exists()


def test_yield_draws_the_spread():
    fitted = linear_process()
    drawn = spread.Spread([0.7, 0.0, 0.0], [0.5, 1.0, 1.0], "statistics")
    rows = montecarlo.run(fitted, samples=2000, seed=7, spread=drawn)
    m = np.array([r["mos"] for r in rows])
    assert m.mean() == pytest.approx(0.7, abs=0.05) and m.std() == pytest.approx(0.5, abs=0.05)
    # the fallback draws each variable N(0, 1): the same samples as before the spread existed
    rng = np.random.default_rng(7)
    plain = montecarlo.run(fitted, samples=5, seed=7)
    assert plain[0]["mos"] == rng.standard_normal(3)[0]
    assert [r["mos"] for r in plain] == [r["mos"] for r in montecarlo.run(fitted, 5, 7, spread.corners())]


def test_die_without_trip_fail_their_share():
    # the mismatch runs' share at ff is replaced by the die's, which holds at every m
    sigmas = {name: dict(SIGMA) for name in MISMATCH}
    sigmas["ff_typ"]["no_regulation"] = 30
    fitted = process(sigmas=sigmas)
    drawn = spread.Spread([0.0, 0.0, 0.0], [1.0, 1.0, 1.0], "statistics", blocked=0.25)
    rows = montecarlo.run(fitted, samples=800, seed=7, spread=drawn)
    causes = montecarlo.summary(rows)["first_cause"]
    assert causes["reference not in regulation"] == 0
    assert causes["no trip on a die"] / 800 == pytest.approx(0.25, abs=0.05)
    blocked = [r["mos"] for r in rows if r["cause"] == "no trip on a die"]
    assert min(blocked) < -0.5 and max(blocked) > 0.5


def test_reach_edge_in_sigma_of_the_spread():
    fitted = w1_process()
    wide = montecarlo.reach_edge(fitted, directions=12)
    narrow = montecarlo.reach_edge(fitted, spread.Spread([0, 0, 0], [0.8, 0.8, 1.0], "statistics"), directions=12)
    # 0.8 of the sigma on m and r: the same edge lies 1.25 times as many sigma out
    assert narrow[0] == pytest.approx(1.25 * wide[0], rel=0.01)
    assert narrow[1:] == pytest.approx(wide[1:], abs=0.05)
