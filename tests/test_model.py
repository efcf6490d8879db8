import math

import numpy as np
import pytest

from mixmeas import MeasureError
from mixmeas.model import (BOLTZMANN, calibrated_offset, cascade_intercept, dac_steps, differential_transfer,
                           first_order_pole, high_pass_corner, input_noise_density, intercept_amplitude, pin_dbm,
                           quad_conversion, settle_time, shelf_gain, two_tone_intercept, worst_residual)


def uneven_time(t_stop, step, seed=3):
    steps = step * np.random.default_rng(seed).uniform(0.2, 1.8, int(1.2 * t_stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_stop], t_stop)


# SMALL-SIGNAL FIGURES
def test_differential_transfer():
    assert differential_transfer(2e-3 + 1e-3j, -2e-3 - 1e-3j, 0.5, -0.5) == pytest.approx(2 * abs(2e-3 + 1e-3j))


def test_differential_transfer_without_drive_fails():
    with pytest.raises(MeasureError, match="zero"):
        differential_transfer(1.0, 0.0, 0.3, 0.3)


def low_pass(f, dc, pole):
    return dc / math.sqrt(1 + (f / pole) ** 2)


def test_first_order_pole_recovers_level_and_pole():
    dc, pole = first_order_pole(10e6, low_pass(10e6, 807, 42e6), 100e6, low_pass(100e6, 807, 42e6))
    assert dc == pytest.approx(807, rel=1e-9)
    assert pole == pytest.approx(42e6, rel=1e-9)


def test_first_order_pole_needs_ordered_points():
    with pytest.raises(MeasureError, match="f1 < f2"):
        first_order_pole(100e6, low_pass(100e6, 807, 42e6), 10e6, low_pass(10e6, 807, 42e6))


def test_first_order_pole_refuses_a_rising_response():
    with pytest.raises(MeasureError, match="no first-order"):
        first_order_pole(10e6, 300.0, 100e6, 800.0)


def high_pass(freq, gain, corner):
    return gain * np.array([shelf_gain(corner, f) for f in freq])


def test_high_pass_corner():
    freq = np.logspace(4, 9, 201)
    magnitude = high_pass(freq, 0.79, 161e3)
    corner = high_pass_corner(freq, magnitude, magnitude[np.argmin(abs(freq - 10e6))] / math.sqrt(2), 10e6)
    assert corner == pytest.approx(161e3, rel=0.01)


def test_high_pass_corner_takes_the_highest_crossing():
    freq = np.logspace(4, 9, 201)
    magnitude = high_pass(freq, 0.79, 161e3) * high_pass(freq, 1.0, 5e6)
    assert high_pass_corner(freq, magnitude, 0.79 / math.sqrt(2), 100e6) > 4e6


def test_high_pass_corner_never_under_level_fails():
    freq = np.logspace(4, 9, 51)
    with pytest.raises(MeasureError, match="never under"):
        high_pass_corner(freq, np.ones_like(freq), 0.5, 10e6)


def test_high_pass_corner_with_garbled_sweep_fails():
    with pytest.raises(MeasureError, match="do not increase"):
        high_pass_corner(np.array([1e6, 1e5, 1e7]), np.array([0.1, 0.5, 0.9]), 0.5, 5e6)


def test_shelf_gain_at_corner():
    assert shelf_gain(1e6, 1e6) == pytest.approx(1 / math.sqrt(2))


# SWITCHING QUAD
def switched(t, f_lo, drive, edge):
    distance = np.abs((f_lo * t + 0.5) % 1.0 - 0.5)
    return drive * np.clip((1 - 4 * distance) / (2 * edge * f_lo), -1.0, 1.0)


def test_quad_conversion_of_hard_switching():
    t = uneven_time(60e-9, 5e-12)
    stop = 30e-9 + 20 / 905e6
    assert quad_conversion(t, switched(t, 905e6, 25e-6, 1e-13), 25e-6, 905e6, 30e-9, stop) == pytest.approx(
        2 / math.pi, rel=2e-3)


def test_quad_conversion_of_slow_edges():
    t = uneven_time(60e-9, 5e-12)
    stop = 30e-9 + 20 / 905e6
    width = 200e-12 * 905e6
    expected = 2 / math.pi * math.sin(math.pi * width) / (math.pi * width)
    assert quad_conversion(t, -switched(t, 905e6, 10e-6, 200e-12), 10e-6, 905e6, 30e-9, stop) == pytest.approx(
        expected, rel=2e-3)


def test_quad_conversion_without_drive_fails():
    t = uneven_time(60e-9, 5e-12)
    with pytest.raises(MeasureError, match="not positive"):
        quad_conversion(t, switched(t, 905e6, 25e-6, 1e-13), 0.0, 905e6, 30e-9, 30e-9 + 20 / 905e6)


# TRIM DAC
def test_dac_steps():
    result = dac_steps(0.080, [0.0748, 0.0696, 0.0592, 0.0384, -0.0032], 0.0826)
    assert result["steps_v"] == pytest.approx([-5.2e-3, -10.4e-3, -20.8e-3, -41.6e-3, -83.2e-3])
    assert result["half_v"] == pytest.approx(2.6e-3)
    assert result["lsb_v"] == pytest.approx(5.2e-3)
    assert result["range_v"] == pytest.approx(78.0e-3)


def test_dac_steps_of_mixed_sign_fail():
    with pytest.raises(MeasureError, match="same way"):
        dac_steps(0.0, [-5e-3, 10e-3], 2e-3)


def test_dac_steps_garbled_level_fails():
    with pytest.raises(MeasureError, match="finite"):
        dac_steps(0.0, [-5e-3, float("nan")], 2e-3)


# START-UP
@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_exponential(sign):
    t = np.linspace(0, 3e-6, 3001)
    start, tau = 1e-6, 70e-9
    x = 0.6 + sign * 0.4 * np.exp(-np.clip(t - start, 0, None) / tau) * (t >= start)
    settled, final = settle_time(t, x, start, 0.01)
    expected = tau * math.log(0.4 / (0.01 * 0.6))
    assert settled == pytest.approx(expected, abs=2e-9)
    assert final == pytest.approx(0.6, rel=1e-6)


def test_settle_time_still_moving_fails():
    t = np.linspace(0, 3e-6, 3001)
    with pytest.raises(MeasureError, match="still moving"):
        settle_time(t, 1 + t * 1e6, 1e-6, 0.01)


def test_settle_time_start_past_data_fails():
    t = np.linspace(0, 3e-6, 301)
    with pytest.raises(MeasureError, match="no settled tail"):
        settle_time(t, np.ones_like(t), 2.95e-6, 0.01)


# INTERCEPTS AND NOISE
def test_pin_dbm():
    assert pin_dbm(math.sqrt(0.1)) == pytest.approx(10 * math.log10(0.5), abs=1e-9)


def cubic(x, intercept):
    return x - 4 / (3 * intercept ** 2) * x ** 3


def test_two_tone_intercept_of_cubic():
    t = uneven_time(70e-9, 5e-12)
    drive = 0.05 * (np.cos(2 * np.pi * 900e6 * t) + np.cos(2 * np.pi * 920e6 * t))
    # Each fundamental is compressed by 3 a^2 / A^2, which the extrapolation keeps.
    expected = 0.45 * math.sqrt(1 - 3 * 0.05 ** 2 / 0.45 ** 2)
    assert two_tone_intercept(t, drive, 3e-3 * cubic(drive, 0.45), 900e6, 920e6, 20e-9, 70e-9) == pytest.approx(
        expected, rel=1e-3)


@pytest.mark.parametrize("order", [(900e6, 920e6), (920e6, 900e6)])
def test_two_tone_intercept_takes_the_worse_side(order):
    t = uneven_time(70e-9, 5e-12)
    drive = 0.05 * (np.cos(2 * np.pi * 900e6 * t) + np.cos(2 * np.pi * 920e6 * t))
    out = drive + 1e-4 * np.cos(2 * np.pi * 880e6 * t) + 4e-4 * np.cos(2 * np.pi * 940e6 * t)
    assert two_tone_intercept(t, drive, out, *order, 20e-9, 70e-9) == pytest.approx(0.05 * math.sqrt(0.05 / 4e-4),
                                                                                     rel=1e-3)


def test_intercept_past_compression_fails():
    with pytest.raises(MeasureError, match="compression"):
        intercept_amplitude(0.5, 0.1, 0.2)


@pytest.mark.parametrize("first, second", [(0.45, 2.8 / 3.5), (2.8 / 3.5, 0.45)])
def test_cascade_intercept(first, second):
    assert cascade_intercept(first, second, 1.0) == pytest.approx(1 / math.sqrt(1 / 0.45 ** 2 + 1 / 0.8 ** 2))


def test_cascade_intercept_scales_with_gain():
    assert cascade_intercept(1e9, 2.8, 3.5) == pytest.approx(0.8, rel=1e-9)


def test_input_noise_density():
    assert input_noise_density(10 * math.log10(2), 16.85) == pytest.approx(math.sqrt(BOLTZMANN * 290 * 100))
    assert input_noise_density(13.0, 27.0) == pytest.approx(
        math.sqrt((10 ** 1.3 - 1) * BOLTZMANN * 300.15 * 100), rel=1e-9)


def test_input_noise_density_below_zero_db_fails():
    with pytest.raises(MeasureError, match="below 0 dB"):
        input_noise_density(-0.5, 27.0)


# TRIM RANGE
@pytest.mark.parametrize("top, lower, expected", [(-84.3e-3, [-5.3e-3, -10.5e-3, -21e-3, -42e-3], 78.8e-3),
                                                  (-75e-3, [-5.3e-3, -10.5e-3, -21e-3, -42e-3], 75e-3)])
def test_trim_range_is_the_smaller_end(top, lower, expected):
    levels = [0.01 + step for step in [*lower, top]]
    assert dac_steps(0.01, levels, 0.0126)["range_v"] == pytest.approx(expected)


def test_trim_range_of_one_bit_fails():
    with pytest.raises(MeasureError, match="at least 2"):
        dac_steps(0.0, [-5e-3], 2e-3)


# CALIBRATION
def wake_trace(level, rise=2e-6, stop=2.5e-6, noise=0.0):
    t = np.linspace(0, stop, 2501)
    ready = (t >= rise).astype(float)
    if_v = np.where(t >= rise, level, 0.08) + noise * np.sin(2 * np.pi * 50e6 * t)
    return t, if_v, ready


def test_calibrated_offset_reads_after_ready():
    t, if_v, ready = wake_trace(2.7e-3, noise=1e-3)
    assert calibrated_offset(t, if_v, ready, 0.1e-6, 0.3e-6) == pytest.approx(2.7e-3, abs=1e-5)


def test_calibrated_offset_without_ready_fails():
    t, if_v, _ = wake_trace(2.7e-3)
    with pytest.raises(MeasureError, match="never rises"):
        calibrated_offset(t, if_v, np.zeros_like(t), 0.1e-6, 0.3e-6)


def test_calibrated_offset_past_the_data_fails():
    t, if_v, ready = wake_trace(2.7e-3)
    with pytest.raises(MeasureError, match="not inside"):
        calibrated_offset(t, if_v, ready, 0.1e-6, 1e-6)


def test_calibrated_offset_with_ready_falling_fails():
    t, if_v, ready = wake_trace(2.7e-3)
    ready[t > 2.3e-6] = 0
    with pytest.raises(MeasureError, match="falls again"):
        calibrated_offset(t, if_v, ready, 0.1e-6, 0.3e-6)


def test_calibrated_offset_garbled_fails():
    t, if_v, ready = wake_trace(2.7e-3)
    if_v[2300] = np.nan
    with pytest.raises(MeasureError, match="unfinished"):
        calibrated_offset(t, if_v, ready, 0.1e-6, 0.3e-6)


@pytest.mark.parametrize("offsets", [[1.2e-3, -2.9e-3, 2.6e-3], [2.6e-3, -2.9e-3, 1.2e-3]])
def test_worst_residual_in_both_orders(offsets):
    worst, share = worst_residual(offsets, 5.2e-3)
    assert worst == pytest.approx(2.9e-3)
    assert share == pytest.approx(2.9 / 5.2)


def test_worst_residual_garbled_fails():
    with pytest.raises(MeasureError, match="finite"):
        worst_residual([1e-3, float("inf")], 5.2e-3)
    with pytest.raises(MeasureError, match="no calibrated"):
        worst_residual([], 5.2e-3)
