import numpy as np

from . import MeasureError
from .spectrum import check_window


def average(t, x, t_start, t_stop):
    """Time average over [t_start, t_stop] by the trapezoid rule on the simulator's points."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.shape != x.shape or t.size < 2:
        raise MeasureError("time and signal differ in shape or hold fewer than two points")
    t_start, t_stop = check_window(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, x)], x[inside], [np.interp(t_stop, t, x)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t_stop - t_start))


def supply_power(t, i_source, vdd, t_start, t_stop):
    """Power delivered by a supply source from its ngspice branch current.

    ngspice counts a source's current from its positive node through the
    source, so a supply that delivers power shows a negative current. vdd is
    a number or the supply node's voltage at every time point.
    """
    current = np.asarray(i_source, dtype=float)
    power = -average(t, np.asarray(vdd, dtype=float) * current, t_start, t_stop)
    if power <= 0:
        raise MeasureError(f"supply absorbs {-power:g} W; the current's sign or column is wrong")
    return power
