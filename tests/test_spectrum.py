from pathlib import Path

import numpy as np
import pytest

from mixmeas import MeasureError
from mixmeas.spectrum import remove_baseline, tone
from mixmeas.waves import read_table

CASES = Path(__file__).parent / "cases"


def uneven_time(t_stop, step, seed=1):
    """Time points with steps spread from 0.2 to 1.8 times step, like a simulator's."""
    steps = step * np.random.default_rng(seed).uniform(0.2, 1.8, int(1.2 * t_stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_stop], t_stop)


# KNOWN TONES
@pytest.mark.parametrize("method", ["cubic", "linear"])
def test_tone_amplitude_and_phase(method):
    t = uneven_time(1e-6, 10e-12)
    x = (0.3 * np.cos(2 * np.pi * 10e6 * t + 0.7)
         + 1.0 * np.cos(2 * np.pi * 905e6 * t)
         + 0.2 * np.cos(2 * np.pi * 3995e6 * t - 1.0)
         + 0.05)
    result = tone(t, x, 10e6, 0.0, 1e-6, method=method)
    assert abs(result) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(result) == pytest.approx(0.7, abs=1e-3)
    assert abs(tone(t, x, 905e6, 0.0, 1e-6, method=method)) == pytest.approx(1.0, rel=3e-3)


def test_tone_phase_referred_to_time_zero():
    t = uneven_time(2e-6, 50e-12)
    x = np.sin(2 * np.pi * 10e6 * t)
    assert np.angle(tone(t, x, 10e6, 0.5e-6, 1.5e-6)) == pytest.approx(-np.pi / 2, abs=1e-3)


def test_tone_ignores_other_whole_period_tones():
    t = uneven_time(1e-6, 20e-12)
    x = np.cos(2 * np.pi * 12e6 * t) + np.cos(2 * np.pi * 8e6 * t)
    assert abs(tone(t, x, 10e6, 0.0, 1e-6)) < 1e-5


def test_tone_on_ngspice_steps(simulated):
    table = read_table(simulated / "divider_tran.txt")
    t, v = table["time"], table["v(out)"]
    assert abs(tone(t, v, 920e6, 0.0, 100e-9)) == pytest.approx(0.1, rel=3e-4)
    assert abs(tone(t, v, 10e6, 0.0, 100e-9)) == pytest.approx(0.025, rel=1e-5)
    assert np.angle(tone(t, v, 10e6, 0.0, 100e-9)) == pytest.approx(-np.pi / 2, abs=1e-4)


# BAD WINDOWS
def test_window_without_whole_periods_fails():
    t = uneven_time(1e-6, 100e-12)
    with pytest.raises(MeasureError, match="not a whole number"):
        tone(t, np.cos(2 * np.pi * 10e6 * t), 10e6, 0.0, 0.95e-6)


def test_window_outside_data_fails():
    t = uneven_time(1e-6, 100e-12)
    with pytest.raises(MeasureError, match="not inside the data"):
        tone(t, np.cos(2 * np.pi * 10e6 * t), 10e6, 0.5e-6, 1.5e-6)


def test_empty_window_fails():
    t = uneven_time(1e-6, 100e-12)
    with pytest.raises(MeasureError, match="empty"):
        tone(t, np.cos(2 * np.pi * 10e6 * t), 10e6, 0.5e-6, 0.5e-6)


def test_baseline_removes_a_settling_drift():
    t = np.linspace(0, 1e-6, 20001)
    drift = 0.05 * np.exp(-t / 0.8e-6)
    x = 0.1 * np.cos(2 * np.pi * 10e6 * t) + 1e-3 * np.cos(2 * np.pi * 8e6 * t) + drift
    assert abs(tone(t, x, 9e6, 0, 1e-6, f_max=50e6)) > 1e-4
    t, cleaned = remove_baseline(t, x, 0, 1e-6, 3, [8e6, 10e6], f_max=50e6)
    assert abs(tone(t, cleaned, 9e6, 0, 1e-6, f_max=50e6)) < 2e-6
    assert abs(tone(t, cleaned, 8e6, 0, 1e-6, f_max=50e6)) == pytest.approx(1e-3, rel=2e-3)
    assert abs(tone(t, cleaned, 10e6, 0, 1e-6, f_max=50e6)) == pytest.approx(0.1, rel=1e-4)


def test_baseline_order_out_of_range_fails():
    t = np.linspace(0, 1e-6, 2001)
    with pytest.raises(MeasureError, match="baseline order"):
        remove_baseline(t, np.cos(2 * np.pi * 1e7 * t), 0, 1e-6, 12, [1e7], f_max=50e6)
