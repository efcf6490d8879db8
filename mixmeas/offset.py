import numpy as np

from . import MeasureError
from .spectrum import check_trace

TAU_GRID = 400


def _exponential_fit(x, y, tau):
    """Least-squares a + b exp(-x / tau) for one tau: (a, b, squared error)."""
    basis = np.vstack([np.ones_like(x), np.exp(-x / tau)]).T
    (a, b), *_ = np.linalg.lstsq(basis, y, rcond=None)
    return a, b, float(np.sum((basis @ (a, b) - y) ** 2))


def settling_fit(x, y, tau_min, tau_max):
    """Final value, step and time constant of y = a + b exp(-x / tau) by a search over tau.

    The search runs on a log grid and is refined around its best point, so tau comes within 0.1%.
    """
    grid = np.geomspace(tau_min, tau_max, TAU_GRID)
    errors = [_exponential_fit(x, y, tau)[2] for tau in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    fine = np.geomspace(low, high, 41)
    fits = [(_exponential_fit(x, y, tau), tau) for tau in fine]
    (a, b, _), tau = min(fits, key=lambda fit: fit[0][2])
    return a, b, tau


def offset_after_ready(t, v_if_diff, t_ready, skip=0.1e-6, min_hold=1.5e-6, bound=0.5e-3):
    """The IF offset from ready on, and the value that it settles to.

    After ready the IF relaxes towards its settled offset with the post-amplifier's high-pass time constant.
    A single exponential fitted from skip after ready to the end gives the settled value, and the offset is
    the largest magnitude of the waveform and of that settled value. A time constant longer than the hold
    leaves the settled value unknown, which is an error, unless the fit leaves less than bound to go: then the
    offset is also at least the last magnitude plus all that is left to go.
    """
    t, v = check_trace(t, v_if_diff)
    if not np.all(np.isfinite(v)):
        raise MeasureError("the IF holds values that are not finite")
    if t_ready is None:
        raise MeasureError("ready never rose")
    hold = float(t[-1]) - t_ready
    if hold < min_hold:
        raise MeasureError(f"the run ends {hold * 1e6:.3g} us after ready, short of {min_hold * 1e6:.3g} us")

    after = t >= t_ready
    fitted = t >= t_ready + skip
    if np.count_nonzero(fitted) < 10:
        raise MeasureError("too few points after ready to fit the settling")
    x, y = t[fitted] - t_ready, v[fitted]
    span = float(x[-1] - x[0])
    settled, step, tau = settling_fit(x, y, span / 200, span * 20)
    still_moving = abs(step) * np.exp(-x[-1] / tau)
    largest = max(float(np.max(np.abs(v[after]))), abs(settled))
    if tau > span and still_moving > 0.01 * max(abs(settled), 1e-6):
        if still_moving >= bound:
            raise MeasureError(f"the IF is still moving at the end (time constant {tau * 1e6:.3g} us over a "
                               f"{hold * 1e6:.3g} us hold), so its settled value is unknown")
        largest = max(largest, abs(float(y[-1])) + still_moving)
    return {
        "offset_v": largest,
        "settled_v": float(settled),
        "tau_s": float(tau),
        "hold_s": hold,
    }
