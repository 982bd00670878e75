import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT))

from model import Corner, ModelError, falling_trip, rising_trip  # noqa: E402
from model import measure, montecarlo  # noqa: E402
from model.__main__ import read_samples  # noqa: E402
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


def corner(name="typ", drop27=0.425):
    ratios = [1 - drop27 / (0.95 * np.exp((code - 7.5) * 0.0163)) for code in range(16)]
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


def test_yield_counts_and_seed():
    models = {"typ": corner(), "slow": corner("slow", 0.46), "fast": corner("fast", 0.40)}
    rows = montecarlo.run(models, samples=50, seed=7)
    again = montecarlo.run(models, samples=50, seed=7)
    assert [r["fall"] for r in rows] == [r["fall"] for r in again]
    result = montecarlo.summary(rows)
    assert result["all"]["samples"] == 50
    assert 0 <= result["all"]["trip_yield"] <= 1
    # a corner with no sigma cannot be drawn
    models["typ"].sigma = {}
    with pytest.raises(ModelError):
        montecarlo.run(models, samples=5)
