import cmath
import math
import re

from . import MeasureError

LO_FIGURES = ("lo_i_peak_v", "lo_q_peak_v", "lo_balance_db", "lo_phase_error_deg")
OTHER_LO_FIGURES = ("lo_least_peak_v", "supply_ma")
BALANCE_TOLERANCE_DB = 0.05


# LO DECK
def read_lo_figures(text, source="the LO deck"):
    """The LO figures that the LO deck prints, checked for presence, repeats and agreement with each other."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in LO_FIGURES + OTHER_LO_FIGURES:
            continue
        name, word = match.groups()
        if name in figures:
            raise MeasureError(f"{source} printed {name} twice")
        try:
            figures[name] = float(word)
        except ValueError:
            raise MeasureError(f"{source} printed {name} as '{word}', not a number") from None
        if not math.isfinite(figures[name]):
            raise MeasureError(f"{source} printed {name} = {word}")

    missing = [name for name in LO_FIGURES if name not in figures]
    if missing:
        raise MeasureError(f"{source} printed no {', '.join(missing)}")
    if not (figures["lo_i_peak_v"] > 0 and figures["lo_q_peak_v"] > 0):
        raise MeasureError(f"{source} printed an LO amplitude that is not positive")
    balance = 20 * math.log10(figures["lo_i_peak_v"] / figures["lo_q_peak_v"])
    if abs(balance - figures["lo_balance_db"]) > BALANCE_TOLERANCE_DB:
        raise MeasureError(f"{source} printed lo_balance_db = {figures['lo_balance_db']:g}, but its amplitudes give "
                           f"{balance:.4g} dB")
    return figures


# QUAD AGAINST LO AMPLITUDE
def quad_response(amplitude_low, conversion_low, amplitude_high, conversion_high):
    """Slopes of the quad's complex conversion against LO amplitude, from runs at two amplitudes.

    The gain slope is in dB per dB of LO and the phase slope in degrees per dB, the phase rising as the switching
    moves earlier. Both hold around the geometric mean of the two amplitudes.
    """
    if not 0 < amplitude_low < amplitude_high:
        raise MeasureError(f"LO amplitudes {amplitude_low:g} and {amplitude_high:g} V are not rising and positive")
    if conversion_low == 0 or conversion_high == 0:
        raise MeasureError("a quad run converted nothing")
    span_db = 20 * math.log10(amplitude_high / amplitude_low)
    return {
        "amplitude_v": math.sqrt(amplitude_low * amplitude_high),
        "conversion": math.sqrt(abs(conversion_low) * abs(conversion_high)),
        "gain_db_per_db": 20 * math.log10(abs(conversion_high) / abs(conversion_low)) / span_db,
        "phase_deg_per_db": math.degrees(cmath.phase(conversion_high / conversion_low)) / span_db,
    }


def channel_parameters(lo, response):
    """Each channel's quad conversion and LO lag for the I/Q model.

    The LO deck's phase error is taken as positive when Q lags I by more than 90 degrees at the quad bases. The
    lag of I is the reference, so it is zero.
    """
    result = {}
    advance = {}
    for channel in ("i", "q"):
        level_db = 20 * math.log10(lo[f"lo_{channel}_peak_v"] / response["amplitude_v"])
        result[f"quad_conversion_{channel}"] = response["conversion"] * 10 ** (response["gain_db_per_db"]
                                                                               * level_db / 20)
        advance[channel] = response["phase_deg_per_db"] * level_db
    result["lo_phase_deg_i"] = 0.0
    result["lo_phase_deg_q"] = 90 + lo["lo_phase_error_deg"] - (advance["q"] - advance["i"])
    return result
