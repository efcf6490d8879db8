import math

import numpy as np

from . import MeasureError
from .spectrum import amplitude


def sliding_amplitude(t, x, freq, t_first, t_end, window, step, **options):
    """Tone amplitude over windows [tau, tau + window], tau = t_first + k step."""
    count = math.floor((t_end - t_first - window) / step * (1 + 1e-9)) + 1
    if count < 1:
        raise MeasureError(f"data end at {t_end:g} s, before the first window closes at "
                           f"{t_first + window:g} s")
    starts = t_first + step * np.arange(count)
    levels = np.array([amplitude(t, x, freq, tau, tau + window, **options)
                       for tau in starts])
    return starts, levels


def wake_time(t, v_if_diff, f_if, t_pd_fall, t_ready, window=100e-9, step=10e-9, tol_db=1.0,
              t_end=None, min_amplitude=1e-6, **options):
    """Time from the fall of pd until the IF tone stays within tol_db of its final level.

    The final level is the amplitude over the last full window. The gain
    counts as settled at the end of the first window from which every later
    window is within tol_db of it, and the wake-up is not over before ready
    rises. min_amplitude (V) tells a final tone from none at all.
    """
    t = np.asarray(t, dtype=float)
    if t_pd_fall is None:
        raise MeasureError("pd never fell")
    if t_ready is None:
        raise MeasureError("ready never rose")
    if t_ready < t_pd_fall:
        raise MeasureError(f"ready rose at {t_ready:g} s, before pd fell at {t_pd_fall:g} s")
    if t_end is None:
        t_end = float(t[-1])
    if t_end > t[-1] * (1 + 1e-12):
        raise MeasureError(f"data end at {t[-1]:g} s, before t_end {t_end:g} s")

    starts, levels = sliding_amplitude(t, v_if_diff, f_if, t_pd_fall, t_end, window, step,
                                       **options)
    final = float(levels[-1])
    if not final > min_amplitude:
        raise MeasureError(f"final IF amplitude is {final:.3g} V, so no tone reached the output")

    with np.errstate(divide="ignore"):
        error_db = np.abs(20 * np.log10(levels / final))
    outside = np.flatnonzero(error_db > tol_db)
    first = outside[-1] + 1 if outside.size else 0
    settled = float(starts[first] + window)
    return {
        "wake_us": (max(settled, t_ready) - t_pd_fall) * 1e6,
        "settled_us": (settled - t_pd_fall) * 1e6,
        "ready_us": (t_ready - t_pd_fall) * 1e6,
        "final_v": final,
        "starts": starts,
        "levels": levels,
    }
