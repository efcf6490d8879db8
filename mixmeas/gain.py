import math

from . import MeasureError
from .spectrum import amplitude, remove_baseline

# GAIN BENCH WINDOW
# The gain is read from 0.3 us to the end of the run, once the post-amplifier's settling drift has been fitted out
# of the IF by a cubic.
WINDOW_START = 0.3e-6
DRIFT_ORDER = 3


def conversion_gain_db(t, v_rf_diff, v_if_diff, f_rf, f_if, t_start, t_stop, baseline=None, **options):
    """Voltage gain from the RF tone at the RF pins to the IF tone at the IF pins.

    With baseline = N a polynomial of order N is fitted out of the IF together with the IF tone first, so that a
    settling drift through the rectangular window does not leak into the IF bin.
    """
    rf = amplitude(t, v_rf_diff, f_rf, t_start, t_stop, **options)
    if baseline is not None:
        t, v_if_diff = remove_baseline(t, v_if_diff, t_start, t_stop, baseline, [f_if])
    if_ = amplitude(t, v_if_diff, f_if, t_start, t_stop, **options)
    if rf == 0 or if_ == 0:
        raise MeasureError(f"no tone to compare (RF {rf:g} V, IF {if_:g} V)")
    return 20 * math.log10(if_ / rf)
