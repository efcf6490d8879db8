import math

import numpy as np

from . import MeasureError
from .spectrum import amplitude, check_trace, check_window, tone

BOLTZMANN = 1.380649e-23


def _finite(name, *values):
    for value in values:
        if not math.isfinite(value):
            raise MeasureError(f"{name}: {value!r} is not a finite number")


# SMALL-SIGNAL FIGURES
def differential_transfer(output_p, output_n, input_p, input_n):
    """Magnitude of a differential output over a differential input, half the current difference for currents."""
    drive = abs(complex(input_p) - complex(input_n))
    if drive == 0:
        raise MeasureError("the differential input is zero")
    return abs(complex(output_p) - complex(output_n)) / drive


def first_order_pole(f1, m1, f2, m2):
    """Low-frequency level and pole of |H| = dc / sqrt(1 + (f / pole)^2) through two points, f1 < f2."""
    _finite("pole fit", f1, m1, f2, m2)
    if not 0 < f1 < f2:
        raise MeasureError(f"pole fit needs 0 < f1 < f2, got {f1:g} and {f2:g} Hz")
    ratio = (m1 / m2) ** 2 if m2 > 0 else math.inf
    if not ratio > 1 or f2 ** 2 <= ratio * f1 ** 2:
        raise MeasureError(f"|H| of {m1:g} at {f1:g} Hz and {m2:g} at {f2:g} Hz is no first-order roll-off")
    pole = math.sqrt((f2 ** 2 - ratio * f1 ** 2) / (ratio - 1))
    return m1 * math.sqrt(1 + (f1 / pole) ** 2), pole


def high_pass_corner(freq, magnitude, level, below_hz):
    """Highest frequency under below_hz at which |H| rises through level, interpolated on a log scale."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if freq.ndim != 1 or freq.shape != magnitude.shape or freq.size < 2:
        raise MeasureError("frequency and magnitude columns differ in shape")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies do not increase")
    if not freq[0] < below_hz <= freq[-1]:
        raise MeasureError(f"{below_hz:g} Hz is outside the sweep")
    under = np.flatnonzero((freq < below_hz) & (magnitude < level))
    if under.size == 0:
        raise MeasureError(f"|H| is never under {level:g} below {below_hz:g} Hz")
    index = under[-1]
    if index + 1 >= freq.size or magnitude[index + 1] < level:
        raise MeasureError(f"|H| does not rise through {level:g} below {below_hz:g} Hz")
    low, high = magnitude[index], magnitude[index + 1]
    share = (level - low) / (high - low)
    return float(math.exp(math.log(freq[index]) + share * math.log(freq[index + 1] / freq[index])))


def shelf_gain(corner_hz, freq):
    """|H| of a first-order high-pass at freq."""
    ratio = freq / corner_hz
    return ratio / math.sqrt(1 + ratio ** 2)


# SWITCHING QUAD
def quad_conversion(t, current_diff, drive_current, f_lo, t_start, t_stop):
    """IF current per RF current from a quad whose emitters carry +-drive_current of DC.

    The switched DC has its fundamental at f_lo, and an RF current converts to the IF with half of that
    fundamental, so ideal switching gives 2 / pi.
    """
    if not drive_current > 0:
        raise MeasureError(f"drive current {drive_current:g} A is not positive")
    return abs(tone(t, current_diff, f_lo, t_start, t_stop)) / (2 * drive_current)


# TRIM DAC
def dac_steps(reference_v, bit_v, half_v):
    """IF change for each trim bit alone and for the half-LSB cell, with the trim range and LSB in volts.

    The mid code is the top bit alone, so the range is the smaller of the top step (down to code 0) and the sum of
    the lower steps (up to the full code).
    """
    values = [float(reference_v), *map(float, bit_v), float(half_v)]
    _finite("DAC levels", *values)
    if len(bit_v) < 2:
        raise MeasureError(f"{len(bit_v)} trim bit levels given, at least 2 needed")
    steps = [value - reference_v for value in bit_v]
    signs = {math.copysign(1, step) for step in steps}
    if any(step == 0 for step in steps) or len(signs) != 1:
        raise MeasureError(f"trim steps {steps} do not all move the IF the same way")
    return {
        "steps_v": steps,
        "half_v": half_v - reference_v,
        "lsb_v": abs(steps[0]),
        "range_v": min(abs(steps[-1]), sum(abs(step) for step in steps[:-1])),
    }


# CALIBRATION
def calibrated_offset(t, if_v, ready, settle_s, hold_s):
    """Mean IF over hold_s, starting settle_s after the first rise of ready, which must then stay high."""
    t, if_v = check_trace(t, if_v)
    _, ready = check_trace(t, ready)
    high = ready > 0.5
    rises = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    if rises.size == 0:
        raise MeasureError("ready never rises")
    start = t[rises[0]] + settle_s
    stop = start + hold_s
    start, stop = check_window(t, start, stop)
    inside = (t >= start) & (t <= stop)
    if not np.all(high[(t >= t[rises[0]]) & (t <= stop)]):
        raise MeasureError("ready falls again before the end of the reading")
    if np.count_nonzero(inside) < 2 or not np.all(np.isfinite(if_v[inside])):
        raise MeasureError("the reading holds too few or unfinished samples")
    return float(np.mean(if_v[inside]))


def worst_residual(offsets_v, lsb_v):
    """Largest calibrated offset of a set of wake-ups, in volts and in LSBs."""
    values = [float(value) for value in offsets_v]
    _finite("calibrated offsets", *values, lsb_v)
    if not values:
        raise MeasureError("no calibrated offset given")
    if not lsb_v > 0:
        raise MeasureError(f"LSB {lsb_v:g} V is not positive")
    worst = max(abs(value) for value in values)
    return worst, worst / lsb_v


# START-UP
def settle_time(t, x, t_start, tolerance, tail=100e-9):
    """Time from t_start until x stays within tolerance (a share) of its mean over the last tail seconds."""
    t, x = check_trace(t, x)
    if not t[0] <= t_start < t[-1] - tail:
        raise MeasureError(f"start {t_start:g} s leaves no settled tail before {t[-1]:g} s")
    final = float(np.mean(x[t >= t[-1] - tail]))
    after = t >= t_start
    outside = np.flatnonzero(after & (np.abs(x - final) > tolerance * abs(final)))
    if outside.size == 0:
        return 0.0, final
    index = outside[-1]
    if index + 1 >= t.size or t[index + 1] >= t[-1] - tail:
        raise MeasureError("the signal is still moving in its last tail")
    return float(t[index + 1] - t_start), final


# INTERCEPTS AND NOISE
def pin_dbm(v_peak, r_diff=100.0):
    if not v_peak > 0:
        raise MeasureError(f"amplitude {v_peak:g} V is not positive")
    return 10 * math.log10(v_peak ** 2 / (2 * r_diff) / 1e-3)


def intercept_amplitude(v_in, fundamental, im3):
    """Input amplitude per tone at which the extrapolated IM3 reaches the fundamental."""
    _finite("intercept", v_in, fundamental, im3)
    if not (v_in > 0 and fundamental > 0 and im3 > 0):
        raise MeasureError(f"intercept needs positive levels, got {v_in:g}, {fundamental:g}, {im3:g}")
    if im3 >= fundamental:
        raise MeasureError("the IM3 tone is as large as the fundamental, so the tones are past compression")
    return v_in * math.sqrt(fundamental / im3)


def two_tone_intercept(t, v_in, v_out, f1, f2, t_start, t_stop, t_out=None):
    """Lower of the two input intercepts of a two-tone run, each side pairing a tone with its IM3 neighbour.

    t_out is the time of v_out where it differs from that of v_in (after a baseline fit).
    """
    if f1 == f2:
        raise MeasureError("the two tones are at the same frequency")
    t_out = t if t_out is None else t_out
    low, high = sorted((f1, f2))
    sides = []
    for tone_hz, im3_hz in ((low, 2 * low - high), (high, 2 * high - low)):
        if not im3_hz > 0:
            raise MeasureError(f"IM3 of {low:g} and {high:g} Hz falls at or below DC")
        sides.append(intercept_amplitude(amplitude(t, v_in, tone_hz, t_start, t_stop),
                                         amplitude(t_out, v_out, tone_hz, t_start, t_stop),
                                         amplitude(t_out, v_out, im3_hz, t_start, t_stop)))
    return min(sides)


def cascade_intercept(first_v, second_v, gain_between):
    """Input intercept amplitude of two stages, the second's referred to its own input, in phase."""
    _finite("cascade", first_v, second_v, gain_between)
    if not (first_v > 0 and second_v > 0 and gain_between > 0):
        raise MeasureError("cascade needs positive intercepts and gain")
    return 1 / math.sqrt(1 / first_v ** 2 + gain_between ** 2 / second_v ** 2)


def input_noise_density(nf_db, temp_c, r_diff=100.0):
    """Added white noise at the pins, V/rtHz, for a DSB noise figure with a matched differential source.

    The source gives k T r_diff at the pins, so the added density is sqrt((F - 1) k T r_diff).
    """
    _finite("noise figure", nf_db, temp_c)
    factor = 10 ** (nf_db / 10)
    if factor < 1:
        raise MeasureError(f"noise figure {nf_db:g} dB is below 0 dB")
    return math.sqrt((factor - 1) * BOLTZMANN * (temp_c + 273.15) * r_diff)
