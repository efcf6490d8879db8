import math

import numpy as np
import pytest

from mixmeas import MeasureError
from mixmeas.iip3 import two_tone

F_LO, F1, F2 = 905e6, 915e6, 917e6


def uneven_time(t_stop, step, seed=3):
    steps = step * np.random.default_rng(seed).uniform(0.2, 1.8, int(1.2 * t_stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_stop], t_stop)


def dbm(v_peak, r_diff=100.0):
    return 10 * math.log10(v_peak ** 2 / (2 * r_diff) / 1e-3)


def cubic_mixer(t, a1, a3, amplitude1, amplitude2):
    """Two tones through y = a1 x + a3 x^3, then an ideal multiplier with 2 cos(LO)."""
    rf = (amplitude1 * np.cos(2 * np.pi * F1 * t + 0.4)
          + amplitude2 * np.cos(2 * np.pi * F2 * t - 1.1))
    out = (a1 * rf + a3 * rf ** 3) * 2 * np.cos(2 * np.pi * F_LO * t)
    return rf, out


# CUBIC NONLINEARITY
@pytest.mark.parametrize("amplitude1, amplitude2", [(0.05, 0.05), (0.05, 0.025), (0.025, 0.05)])
def test_iip3_of_cubic(amplitude1, amplitude2):
    a1, a3 = 2.0, -0.5
    t = uneven_time(1.5e-6, 10e-12)
    rf, out = cubic_mixer(t, a1, a3, amplitude1, amplitude2)
    expected = dbm(math.sqrt(4 / 3 * abs(a1 / a3)))
    result = two_tone(t, rf, out, F_LO, F1, F2, 0.5e-6, 1.5e-6)
    assert result["pin_low_dbm"] == pytest.approx(dbm(amplitude1), abs=0.01)
    assert result["pin_high_dbm"] == pytest.approx(dbm(amplitude2), abs=0.01)
    assert result["iip3_low_dbm"] == pytest.approx(expected, abs=0.2)
    assert result["iip3_high_dbm"] == pytest.approx(expected, abs=0.2)
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.2)


def test_linear_mixer_is_unmeasurable():
    t = uneven_time(1.5e-6, 10e-12)
    rf, out = cubic_mixer(t, 2.0, 0.0, 0.05, 0.05)
    with pytest.raises(MeasureError, match="unmeasurable"):
        two_tone(t, rf, out, F_LO, F1, F2, 0.5e-6, 1.5e-6)


# WORSE SIDE
def if_tones(t, im3_low, im3_high):
    rf = 0.05 * np.cos(2 * np.pi * F1 * t) + 0.05 * np.cos(2 * np.pi * F2 * t)
    out = (0.1 * np.cos(2 * np.pi * 10e6 * t) + 0.1 * np.cos(2 * np.pi * 12e6 * t + 2.0)
           + im3_low * np.cos(2 * np.pi * 8e6 * t + 0.5) + im3_high * np.cos(2 * np.pi * 14e6 * t - 0.5))
    return rf, out


@pytest.mark.parametrize("im3_low, im3_high, worse", [(2e-4, 1e-4, "low"), (1e-4, 2e-4, "high")])
def test_worse_side_is_reported(im3_low, im3_high, worse):
    t = uneven_time(1e-6, 20e-12)
    rf, out = if_tones(t, im3_low, im3_high)
    pin = dbm(0.05)
    result = two_tone(t, rf, out, F_LO, F2, F1, 0.0, 1e-6)
    assert result["iip3_low_dbm"] == pytest.approx(pin + 10 * math.log10(0.1 / im3_low), abs=0.01)
    assert result["iip3_high_dbm"] == pytest.approx(pin + 10 * math.log10(0.1 / im3_high), abs=0.01)
    assert result["iip3_dbm"] == pytest.approx(result[f"iip3_{worse}_dbm"])
    assert result["iip3_dbm"] == pytest.approx(pin + 10 * math.log10(0.1 / 2e-4), abs=0.01)


def test_same_tones_fail():
    t = uneven_time(1e-6, 50e-12)
    rf, out = if_tones(t, 1e-4, 1e-4)
    with pytest.raises(MeasureError, match="same frequency"):
        two_tone(t, rf, out, F_LO, F1, F1, 0.0, 1e-6)


def test_baseline_recovers_the_intercept_under_a_settling_drift():
    t = uneven_time(1.5e-6, 20e-12)
    rf = 0.05 * np.cos(2 * np.pi * F1 * t) + 0.05 * np.cos(2 * np.pi * F2 * t)
    out = (0.1 * np.cos(2 * np.pi * 10e6 * t) + 0.1 * np.cos(2 * np.pi * 12e6 * t + 2.0)
           + 1e-4 * np.cos(2 * np.pi * 8e6 * t + 0.5) + 1e-4 * np.cos(2 * np.pi * 14e6 * t - 0.5)
           + 0.03 * np.exp(-t / 1e-6))
    expected = dbm(0.05) + 20 * math.log10(0.1 / 1e-4) / 2
    with pytest.raises(MeasureError, match="unmeasurable"):
        two_tone(t, rf, out, F_LO, F1, F2, 0.5e-6, 1.5e-6, f_max=2e9)
    result = two_tone(t, rf, out, F_LO, F1, F2, 0.5e-6, 1.5e-6, f_max=2e9, baseline=3)
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.05)


def test_skirt_of_a_fundamental_is_not_the_floor_of_the_im3_tone():
    t = uneven_time(1.5e-6, 20e-12)
    rf = 0.05 * np.cos(2 * np.pi * F1 * t) + 0.05 * np.cos(2 * np.pi * F2 * t)
    level = 1 + 0.004 * (t - 1e-6) / 1e-6
    out = (0.1 * level * np.cos(2 * np.pi * 10e6 * t) + 0.1 * level * np.cos(2 * np.pi * 12e6 * t + 2.0)
           + 3e-4 * np.cos(2 * np.pi * 8e6 * t + 0.5) + 3e-4 * np.cos(2 * np.pi * 14e6 * t - 0.5))
    result = two_tone(t, rf, out, F_LO, F1, F2, 0.5e-6, 1.5e-6, f_max=2e9)
    assert result["im3_high_floor_v"] < 2.5e-5
    assert result["iip3_dbm"] == pytest.approx(dbm(0.05) + 10 * math.log10(0.1 / 3e-4), abs=0.15)


def test_noise_on_the_far_side_still_makes_im3_unmeasurable():
    t = uneven_time(1.5e-6, 20e-12)
    rf = 0.05 * np.cos(2 * np.pi * F1 * t) + 0.05 * np.cos(2 * np.pi * F2 * t)
    out = (0.1 * np.cos(2 * np.pi * 10e6 * t) + 0.1 * np.cos(2 * np.pi * 12e6 * t + 2.0)
           + 1e-4 * np.cos(2 * np.pi * 8e6 * t + 0.5) + 1e-4 * np.cos(2 * np.pi * 14e6 * t - 0.5)
           + 5e-5 * np.cos(2 * np.pi * 15e6 * t))
    with pytest.raises(MeasureError, match="14 MHz.*unmeasurable"):
        two_tone(t, rf, out, F_LO, F1, F2, 0.5e-6, 1.5e-6, f_max=2e9)
