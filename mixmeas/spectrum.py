import math

import numpy as np

from . import MeasureError

MAX_POINTS = 1 << 24


def check_trace(t, x):
    """Time and signal as float arrays, checked to be one increasing time column with its samples."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape:
        raise MeasureError(f"time and signal differ in shape ({t.shape} and {x.shape})")
    if t.size < 2:
        raise MeasureError("fewer than two time points")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, x


def check_window(t, t_start, t_stop):
    """Clip a window to the data, allowing for rounding in the printed times."""
    if not t_stop > t_start:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s is empty")
    slack = 1e-9 * (t_stop - t_start)
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s is not inside the data "
                           f"({t[0]:g} to {t[-1]:g} s)")
    return max(t_start, t[0]), min(t_stop, t[-1])


def _cubic(t, x, points):
    """Piecewise cubic Hermite interpolation with three-point slopes."""
    h = np.diff(t)
    d = np.diff(x) / h
    slope = np.empty_like(x)
    slope[0], slope[-1] = d[0], d[-1]
    slope[1:-1] = (h[1:] * d[:-1] + h[:-1] * d[1:]) / (h[:-1] + h[1:])

    index = np.clip(np.searchsorted(t, points, side="right") - 1, 0, t.size - 2)
    s = (points - t[index]) / h[index]
    s2, s3 = s * s, s * s * s
    return ((2 * s3 - 3 * s2 + 1) * x[index] + (s3 - 2 * s2 + s) * h[index] * slope[index]
            + (3 * s2 - 2 * s3) * x[index + 1] + (s3 - s2) * h[index] * slope[index + 1])


def resample(t, x, t_start, t_stop, count, method="cubic"):
    """Values at count uniform points from t_start, the last one a step short of t_stop."""
    grid = t_start + (t_stop - t_start) * np.arange(count) / count
    first = max(int(np.searchsorted(t, t_start)) - 2, 0)
    last = min(int(np.searchsorted(t, t_stop)) + 2, t.size)
    t, x = t[first:last], x[first:last]
    if method == "linear" or t.size < 3:
        return grid, np.interp(grid, t, x)
    if method == "cubic":
        return grid, _cubic(t, x, grid)
    raise MeasureError(f"interpolation must be 'linear' or 'cubic', not '{method}'")


def point_count(t, t_start, t_stop, f_max):
    """Enough uniform points for content up to f_max and for the simulator's own steps."""
    span = t_stop - t_start
    inside = t[(t >= t_start) & (t <= t_stop)]
    count = math.ceil(2.5 * f_max * span)
    if inside.size > 1:
        count = max(count, math.ceil(span / float(np.median(np.diff(inside)))))
    if count > MAX_POINTS:
        raise MeasureError(f"window needs {count} points, more than {MAX_POINTS}")
    return max(count, 16)


def tone(t, x, freq, t_start, t_stop, f_max=10e9, method="cubic", cycle_tol=1e-3):
    """Complex peak amplitude of the tone at freq over [t_start, t_stop].

    The result A is referred to t = 0, so x(t) holds Re(A exp(j 2 pi freq t)).
    The window must hold a whole number of periods of freq (within cycle_tol),
    and the signal is resampled uniformly so that content up to f_max does
    not alias onto freq.
    """
    t, x = check_trace(t, x)
    if not freq > 0:
        raise MeasureError(f"tone frequency {freq:g} Hz is not positive")
    t_start, t_stop = check_window(t, t_start, t_stop)
    cycles = freq * (t_stop - t_start)
    if round(cycles) < 1 or abs(cycles - round(cycles)) > cycle_tol:
        raise MeasureError(f"window of {t_stop - t_start:g} s holds {cycles:.4f} periods of "
                           f"{freq:g} Hz, not a whole number")

    count = point_count(t, t_start, t_stop, f_max)
    grid, values = resample(t, x, t_start, t_stop, count, method)
    return complex(2.0 / count * np.sum(values * np.exp(-2j * np.pi * freq * grid)))


def amplitude(t, x, freq, t_start, t_stop, **options):
    """Peak amplitude of the tone at freq, as for tone()."""
    return abs(tone(t, x, freq, t_start, t_stop, **options))


def remove_baseline(t, x, t_start, t_stop, order, freqs, f_max=10e9, method="cubic"):
    """The signal less a polynomial of the given order, fitted over the window together with tones at freqs.

    A slow settling drift through a rectangular window leaks into every bin; fitting it jointly with every tone
    that matters keeps those tones out of the polynomial. Every tone of the signal above the floor that is sought
    must be listed in freqs.
    """
    t, x = check_trace(t, x)
    if not 0 <= order <= 8:
        raise MeasureError(f"baseline order {order} is outside 0 to 8")
    t_start, t_stop = check_window(t, t_start, t_stop)
    count = point_count(t, t_start, t_stop, f_max)
    grid, values = resample(t, x, t_start, t_stop, count, method)

    def span(times):
        return 2 * (times - t_start) / (t_stop - t_start) - 1

    columns = [span(grid) ** k for k in range(order + 1)]
    for freq in freqs:
        columns += [np.cos(2 * np.pi * freq * grid), np.sin(2 * np.pi * freq * grid)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]
    drift = sum(coefficients[k] * span(t) ** k for k in range(order + 1))
    return t, x - drift
