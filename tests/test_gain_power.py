import math

import numpy as np
import pytest

from mixmeas import MeasureError
from mixmeas.gain import conversion_gain_db
from mixmeas.power import average, supply_power


def uneven_time(t_stop, step, seed=2):
    steps = step * np.random.default_rng(seed).uniform(0.2, 1.8, int(1.2 * t_stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_stop], t_stop)


def trapezoid_lo(t, f_lo, edge):
    """+-1 switching whose linear edges each last edge seconds."""
    distance = np.abs((f_lo * t + 0.5) % 1.0 - 0.5)
    return np.clip((1 - 4 * distance) / (2 * edge * f_lo), -1.0, 1.0)


# CONVERSION GAIN
def test_gain_of_switching_mixer():
    t = uneven_time(1.5e-6, 5e-12)
    f_lo, edge = 905e6, 100e-12
    rf = 0.02 * np.cos(2 * np.pi * 915e6 * t + 0.3)
    out = rf * trapezoid_lo(t, f_lo, edge)
    width = edge * f_lo
    expected = 20 * math.log10(2 / math.pi * math.sin(math.pi * width) / (math.pi * width))
    assert expected == pytest.approx(-4.04, abs=0.01)
    assert conversion_gain_db(t, rf, out, 915e6, 10e6, 0.5e-6, 1.5e-6) == pytest.approx(expected, abs=0.01)


def test_gain_with_amplifier_and_leakage():
    t = uneven_time(1e-6, 20e-12)
    rf = 0.01 * np.cos(2 * np.pi * 915e6 * t)
    out = 0.03 * np.cos(2 * np.pi * 10e6 * t + 1.0) + 0.05 * np.cos(2 * np.pi * 905e6 * t) + 0.2
    assert conversion_gain_db(t, rf, out, 915e6, 10e6, 0.0, 1e-6) == pytest.approx(20 * math.log10(3), abs=0.01)


def test_gain_without_tone_fails():
    t = uneven_time(1e-6, 50e-12)
    with pytest.raises(MeasureError, match="no tone"):
        conversion_gain_db(t, np.zeros_like(t), np.cos(2 * np.pi * 10e6 * t), 915e6, 10e6, 0.0, 1e-6)


# POWER
def test_average_of_ramp_over_unaligned_window():
    t = uneven_time(1e-6, 1e-9)
    assert average(t, 3 * t, 0.1234e-6, 0.9e-6) == pytest.approx(1.5 * (0.1234e-6 + 0.9e-6), rel=1e-9)


def test_supply_power_sign_and_value():
    t = uneven_time(1e-6, 0.5e-9)
    current = -(4.6e-3 + 0.4e-3 * np.sin(2 * np.pi * 10e6 * t))
    assert supply_power(t, current, 1.5, 0.123e-6, 0.923e-6) == pytest.approx(6.9e-3, rel=1e-4)
    vdd = np.full_like(t, 1.5)
    assert supply_power(t, current, vdd, 0.0, 1e-6) == pytest.approx(6.9e-3, rel=1e-4)
    with pytest.raises(MeasureError, match="sign"):
        supply_power(t, -current, 1.5, 0.0, 1e-6)


def test_average_outside_data_fails():
    t = uneven_time(1e-6, 1e-9)
    with pytest.raises(MeasureError, match="not inside"):
        average(t, t, 0.5e-6, 1.2e-6)


def drifting_if(t):
    """IF tone of 30 mV with the post-amplifier's settling drift, 60 mV decaying with 0.9 us, below it."""
    return 0.03 * np.cos(2 * np.pi * 10e6 * t + 1.0) + 0.06 * np.exp(-t / 0.9e-6)


def test_drift_leaks_into_a_short_window():
    t = uneven_time(0.5e-6, 20e-12)
    rf = 0.01 * np.cos(2 * np.pi * 915e6 * t)
    plain = conversion_gain_db(t, rf, drifting_if(t), 915e6, 10e6, 0.3e-6, 0.5e-6)
    assert abs(plain - 20 * math.log10(3)) > 0.1


@pytest.mark.parametrize("order", [2, 3])
def test_drift_fitted_out_of_a_short_window(order):
    t = uneven_time(0.5e-6, 20e-12)
    rf = 0.01 * np.cos(2 * np.pi * 915e6 * t)
    gain = conversion_gain_db(t, rf, drifting_if(t), 915e6, 10e6, 0.3e-6, 0.5e-6, baseline=order)
    assert gain == pytest.approx(20 * math.log10(3), abs=0.01)


def test_drift_fit_keeps_a_halved_tone_halved():
    t = uneven_time(0.5e-6, 20e-12)
    rf = 0.02 * np.cos(2 * np.pi * 915e6 * t)
    gain = conversion_gain_db(t, rf, drifting_if(t), 915e6, 10e6, 0.3e-6, 0.5e-6, baseline=3)
    assert gain == pytest.approx(20 * math.log10(1.5), abs=0.01)
