import numpy as np
import pytest

from mixmeas import MeasureError
from mixmeas.vce import vce_max


def table(first_peak, second_peak):
    t = np.linspace(0.0, 4e-6, 401)
    bump = np.exp(-((t - 1e-6) / 0.2e-6) ** 2)
    late = np.exp(-((t - 3e-6) / 0.2e-6) ** 2)
    return {
        "time": t,
        "v(c1)": 1.5 - 0.2 + first_peak * bump,
        "v(e1)": np.full_like(t, 1.5 - 0.2),
        "v(c2)": np.full_like(t, 0.6),
        "v(e2)": 0.6 - second_peak * late,
        "v(c3)": np.full_like(t, 0.1),
        "v(e3)": np.full_like(t, 1.5),
    }


@pytest.mark.parametrize("first, second, worst, time", [
    (1.2, 0.9, "q1", 1e-6),
    (0.9, 1.2, "q2", 3e-6),
])
def test_worst_device_in_both_orders(first, second, worst, time):
    devices = [("q1", "v(c1)", "v(e1)"), ("q2", "v(c2)", "v(e2)"), ("q3", "v(c3)", "v(e3)")]
    volts, device, when = vce_max(table(first, second), devices)
    assert volts == pytest.approx(1.2, abs=1e-9)
    assert device == worst
    assert when == pytest.approx(time)


def test_grounded_emitter():
    data = table(0.1, 0.1)
    volts, device, _ = vce_max(data, [("q1", "v(c1)", "v(e1)"), ("qg", "v(c2)", None)])
    assert (volts, device) == (pytest.approx(0.6), "qg")


def test_missing_column_fails():
    with pytest.raises(MeasureError, match=r"device q4: missing column v\(e4\)"):
        vce_max(table(1.0, 1.0), [("q1", "v(c1)", "v(e1)"), ("q4", "v(c1)", "v(e4)")])


def test_no_devices_fails():
    with pytest.raises(MeasureError, match="no devices"):
        vce_max(table(1.0, 1.0), [])
