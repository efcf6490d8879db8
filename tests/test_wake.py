import numpy as np
import pytest

from mixmeas import MeasureError
from mixmeas.wake import wake_time

PD_FALL = 0.2e-6
F_IF = 50e6  # a half period equals the 10 ns step, so each window sees exactly the mean envelope


def uneven_time(t_stop, step, seed=4):
    steps = step * np.random.default_rng(seed).uniform(0.2, 1.8, int(1.2 * t_stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_stop], t_stop)


def stepped_tone(t_on=1.0e-6, t_stop=3.0e-6):
    """Tone of 10 mV that appears at t_on, with 1 mV of offset throughout."""
    t = uneven_time(t_stop, 0.1e-9)
    return t, 1e-3 + 10e-3 * (t >= t_on) * np.cos(2 * np.pi * F_IF * t + 0.3)


# KNOWN STEP
@pytest.mark.parametrize("t_ready, expected_us", [(0.5e-6, 0.89), (1.5e-6, 1.3)])
def test_wake_after_tone_step(t_ready, expected_us):
    # Windows starting 0.99 us and later hold at least 90% of the tone (-0.92 dB) and the one
    # at 0.98 us holds 80% (-1.9 dB), so the gain settles at 0.99 + 0.1 = 1.09 us.
    t, x = stepped_tone()
    result = wake_time(t, x, F_IF, PD_FALL, t_ready)
    assert result["final_v"] == pytest.approx(10e-3, rel=1e-3)
    assert result["settled_us"] == pytest.approx(0.89, abs=1e-6)
    assert result["wake_us"] == pytest.approx(expected_us, abs=1e-6)


def test_tolerance_moves_settling():
    t, x = stepped_tone()
    result = wake_time(t, x, F_IF, PD_FALL, 0.5e-6, tol_db=2.0)
    assert result["settled_us"] == pytest.approx(0.88, abs=1e-6)


def test_late_dip_counts():
    t, x = stepped_tone()
    x = np.where((t > 2.0e-6) & (t < 2.05e-6), 1e-3, x)
    result = wake_time(t, x, F_IF, PD_FALL, 0.5e-6)
    assert result["settled_us"] == pytest.approx(2.14 - 0.2, abs=1e-6)


# BAD RUNS
def test_ready_never_rose_fails():
    t, x = stepped_tone()
    with pytest.raises(MeasureError, match="ready never rose"):
        wake_time(t, x, F_IF, PD_FALL, None)


def test_ready_before_pd_fails():
    t, x = stepped_tone()
    with pytest.raises(MeasureError, match="before pd fell"):
        wake_time(t, x, F_IF, PD_FALL, 0.1e-6)


def test_no_final_tone_fails():
    t, x = stepped_tone(t_on=5e-6)
    with pytest.raises(MeasureError, match="no tone"):
        wake_time(t, x, F_IF, PD_FALL, 0.5e-6)


def test_data_ending_before_window_fails():
    t, x = stepped_tone(t_stop=0.25e-6)
    with pytest.raises(MeasureError, match="before the first window closes"):
        wake_time(t, x, F_IF, PD_FALL, 0.21e-6)
