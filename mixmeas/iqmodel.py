import cmath
import math
import re

from . import MeasureError
from .spectrum import tone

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


# LO WAVEFORM AT THE QUAD BASES
def harmonics(t, v, f_lo, t_start, t_stop, count):
    """Complex peak amplitudes of the LO's first count harmonics, referred to t = 0."""
    if count < 1:
        raise MeasureError(f"{count} harmonics asked for")
    return [tone(t, v, k * f_lo, t_start, t_stop) for k in range(1, count + 1)]


# CHANNEL RUNS
def channel_parameters(transfer_i, transfer_q, gm_s):
    """Each channel's quad conversion and LO lag for the I/Q model from the core runs with its own LO.

    A transfer is the complex IF current at the quad collectors over the complex RF voltage at the pins. The pair's
    transconductance gm_s is taken out, so the conversion carries what the quad does to the RF current with the
    channel's LO. The lag of I is the reference, so it is zero, and the lag of Q is the lead of Q's IF over I's.
    """
    if not gm_s > 0:
        raise MeasureError(f"pair transconductance {gm_s:g} S is not positive")
    if transfer_i == 0 or transfer_q == 0:
        raise MeasureError("a channel run converted nothing")
    return {
        "quad_conversion_i": abs(transfer_i) / gm_s,
        "quad_conversion_q": abs(transfer_q) / gm_s,
        "lo_phase_deg_i": 0.0,
        "lo_phase_deg_q": math.degrees(cmath.phase(transfer_q / transfer_i)) % 360,
    }
