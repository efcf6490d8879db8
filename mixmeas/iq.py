import cmath
import math

from . import MeasureError
from .spectrum import remove_baseline, tone

# A channel whose IF tone is 40 dB under the RF tone, or 20 dB under the other channel, is taken as silent: its
# phase is then noise and no image rejection can be read from it.
SILENT_GAIN_DB = -40.0
SILENT_RATIO_DB = -20.0


def image_rejection_db(ratio, phase_error_deg):
    """Image rejection from the I/Q amplitude ratio and the phase error, in dB."""
    if not (math.isfinite(ratio) and ratio > 0 and math.isfinite(phase_error_deg)):
        raise MeasureError(f"amplitude ratio {ratio!r} and phase error {phase_error_deg!r} give no image rejection")
    cross = 2 * ratio * math.cos(math.radians(phase_error_deg))
    wanted = 1 + cross + ratio ** 2
    image = 1 - cross + ratio ** 2
    if image <= 0:
        return math.inf
    return 10 * math.log10(wanted / image)


def quadrature(i_phasor, q_phasor):
    """Amplitude ratio, phase error and sign of the quadrature of two IF phasors.

    The sign is +1 when Q leads I. The phase error is the distance of the I/Q phase difference from 90 degrees in
    either sense, so it is the same whichever channel is called I.
    """
    if i_phasor == 0 or q_phasor == 0:
        raise MeasureError("an IF phasor is zero")
    ratio = abs(q_phasor) / abs(i_phasor)
    difference = math.degrees(cmath.phase(q_phasor / i_phasor))
    return {
        "ratio": ratio,
        "gain_error_db": abs(20 * math.log10(ratio)),
        "phase_error_deg": abs(abs(difference) - 90),
        "quadrature_sign": 1 if difference > 0 else -1,
    }


def if_phasor(t, v_if, f_if, t_start, t_stop, baseline=None, **options):
    """Complex IF tone, with a drift polynomial of order baseline fitted out first when given."""
    if baseline is not None:
        t, v_if = remove_baseline(t, v_if, t_start, t_stop, baseline, [f_if])
    return tone(t, v_if, f_if, t_start, t_stop, **options)


def iq_figures(t, v_rf, v_ifi, v_ifq, f_rf, f_if, t_start, t_stop, baseline=None, **options):
    """Gains, I/Q errors and image rejection of one RF tone converted by both channels."""
    rf = abs(tone(t, v_rf, f_rf, t_start, t_stop, **options))
    if rf == 0:
        raise MeasureError("no RF tone")
    phasors = {name: if_phasor(t, v_if, f_if, t_start, t_stop, baseline, **options)
               for name, v_if in (("I", v_ifi), ("Q", v_ifq))}

    # SILENT CHANNELS
    gains = {}
    for name, phasor in phasors.items():
        level = abs(phasor) / rf
        gains[name] = 20 * math.log10(level) if level > 0 else -math.inf
        if gains[name] < SILENT_GAIN_DB:
            raise MeasureError(f"channel {name} is silent, its IF tone is {gains[name]:.1f} dB from the RF tone")
    for name, other in (("I", "Q"), ("Q", "I")):
        if gains[name] - gains[other] < SILENT_RATIO_DB:
            raise MeasureError(f"channel {name} is silent, its IF tone is {gains[other] - gains[name]:.1f} dB "
                               f"under channel {other}")

    result = quadrature(phasors["I"], phasors["Q"])
    return {
        "gain_i_db": gains["I"],
        "gain_q_db": gains["Q"],
        "gain_db": min(gains.values()),
        "gain_error_db": result["gain_error_db"],
        "phase_error_deg": result["phase_error_deg"],
        "image_rejection_db": image_rejection_db(result["ratio"], result["phase_error_deg"]),
        "quadrature_sign": result["quadrature_sign"],
    }
