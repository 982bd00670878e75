import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import ekv

UT = ekv.thermal_voltage(27.0)


def test_thermal_voltage():
    assert ekv.thermal_voltage(27.0) == pytest.approx(25.85e-3, rel=1e-3)


def test_gm_id_weak_limit():
    for n in (1.1, 1.3, 1.5):
        assert ekv.gm_over_id(1e-6, n, UT) == pytest.approx(1 / (n * UT), rel=1e-5)


def test_gm_id_strong_limit():
    for inversion in (1e4, 1e6):
        assert ekv.gm_over_id(inversion, 1.3, UT) == pytest.approx(1 / (1.3 * UT * np.sqrt(inversion)), rel=0.01)


def test_gm_id_at_one():
    # 1 / (1/2 + sqrt(5/4)) = 0.618
    assert ekv.gm_over_id(1.0, 1.2, UT) * 1.2 * UT == pytest.approx(0.618034, rel=1e-5)


def test_inversion_of_known_device():
    # n 1.2, kp 300 uA/V2, 27 C: is per square 2 n kp UT^2 = 481 nA
    assert ekv.specific_current_square(1.2, 300e-6, UT) == pytest.approx(481.2e-9, rel=1e-3)
    # W/L = 2/10, ID 962 nA: IS 96.2 nA, IF 10
    assert ekv.inversion_coefficient(962.4e-9, 1.2, 300e-6, UT, 2.0, 10.0) == pytest.approx(10.0, rel=1e-3)


def test_width_inverts_inversion():
    width = ekv.width_for(50e-9, 0.3, 4.0, 1.25, 320e-6, UT)
    assert ekv.inversion_coefficient(50e-9, 1.25, 320e-6, UT, width, 4.0) == pytest.approx(0.3)


def test_drain_current_limits():
    # weak inversion: ID = IS exp((VP - VS) / UT), saturated
    n, kp, vt0 = 1.3, 300e-6, 0.35
    specific = ekv.specific_current(n, kp, UT, 1.0, 1.0)
    gate = -0.1
    current = ekv.drain_current(gate, 0.0, 1.0, n, kp, vt0, UT, 1.0, 1.0)
    assert current == pytest.approx(specific * np.exp((gate - vt0) / n / UT), rel=1e-3)
    # strong inversion: ID = n kp / 2 W/L (VP - VS)^2
    current = ekv.drain_current(1.2, 0.0, 1.2, n, kp, vt0, UT, 1.0, 1.0)
    assert current == pytest.approx(n * kp / 2 * ((1.2 - vt0) / n) ** 2, rel=0.02)


def test_regions():
    assert [ekv.region(value) for value in (0.01, 1.0, 100.0)] == ["weak", "moderate", "strong"]
