import math

from . import MeasureError
from .spectrum import amplitude


def conversion_gain_db(t, v_rf_diff, v_if_diff, f_rf, f_if, t_start, t_stop, **options):
    """Voltage gain from the RF tone at the RF pins to the IF tone at the IF pins."""
    rf = amplitude(t, v_rf_diff, f_rf, t_start, t_stop, **options)
    if_ = amplitude(t, v_if_diff, f_if, t_start, t_stop, **options)
    if rf == 0 or if_ == 0:
        raise MeasureError(f"no tone to compare (RF {rf:g} V, IF {if_:g} V)")
    return 20 * math.log10(if_ / rf)
