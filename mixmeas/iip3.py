import math

from . import MeasureError
from .spectrum import amplitude, remove_baseline


def dbm(v_peak, r_diff):
    return 10 * math.log10(v_peak ** 2 / (2 * r_diff) / 1e-3)


def two_tone(t, v_rf_diff, v_if_diff, f_lo, f1, f2, t_start, t_stop, r_diff=100.0,
             floor_margin_db=20.0, baseline=None, **options):
    """Input third-order intercept of a mixer from a two-tone transient.

    Each tone's input power is taken from its amplitude at the RF pins,
    P = Vpk^2 / (2 r_diff). The low side pairs the IF tone of f1 with the IM3
    tone at |2 f1 - f2 - f_lo|, the high side that of f2 with |2 f2 - f1 - f_lo|
    (f1 is the lower RF tone). Each side gives Pin + (Pfund - Pim3) / 2 with
    Pin the mean of the two tones' powers in dB, which keeps the result exact
    for a cubic nonlinearity when the tones differ in level. iip3_dbm is the
    lower side.

    The numerical floor next to each output tone is its largest neighbour one
    bin (1 / window) away, for an IM3 tone on the side away from the
    fundamentals. A tone less than floor_margin_db above its floor
    cannot be measured and raises MeasureError. With baseline = N the IF
    output first loses a polynomial of order N fitted with the output tones
    (spectrum.remove_baseline), for a slow drift such as a high-pass corner
    settling through the window; the output must then hold no strong tone
    far above the IF, which the fit would take for drift.
    """
    if f1 == f2:
        raise MeasureError("the two tones are at the same frequency")
    f1, f2 = sorted((f1, f2))
    outputs = {
        "fund_low": abs(f1 - f_lo),
        "fund_high": abs(f2 - f_lo),
        "im3_low": abs(2 * f1 - f2 - f_lo),
        "im3_high": abs(2 * f2 - f1 - f_lo),
    }
    if len(set(outputs.values())) < 4 or min(outputs.values()) == 0:
        raise MeasureError(f"output tones overlap or fall at DC: {outputs}")

    # INPUT
    pin_low = dbm(amplitude(t, v_rf_diff, f1, t_start, t_stop, **options), r_diff)
    pin_high = dbm(amplitude(t, v_rf_diff, f2, t_start, t_stop, **options), r_diff)
    pin = 0.5 * (pin_low + pin_high)

    # OUTPUT TONES AND FLOOR
    if baseline is not None:
        t, v_if_diff = remove_baseline(t, v_if_diff, t_start, t_stop, baseline, list(outputs.values()),
                                       **{key: value for key, value in options.items() if key in ("f_max", "method")})
    bin_width = 1.0 / (t_stop - t_start)
    result = {"pin_low_dbm": pin_low, "pin_high_dbm": pin_high, "pin_dbm": pin}
    for name, freq in outputs.items():
        level = amplitude(t, v_if_diff, freq, t_start, t_stop, **options)
        neighbours = [freq + side * bin_width for side in (-1, 1)]
        neighbours = [f for f in neighbours
                      if f > 0.5 * bin_width
                      and all(abs(f - other) > 0.5 * bin_width for other in outputs.values())]
        # The bin next to a fundamental holds that tone's own skirt (a slow drift of its level), which is no
        # floor of an IM3 tone; the IM3 tone is judged by its neighbour on the far side.
        if name.startswith("im3"):
            neighbours = [f for f in neighbours
                          if all(abs(f - outputs[strong]) > 1.5 * bin_width for strong in ("fund_low", "fund_high"))]
        if not neighbours:
            raise MeasureError(f"no free bin next to {freq:g} Hz to measure the floor; "
                               "lengthen the window")
        floor = max(amplitude(t, v_if_diff, f, t_start, t_stop, **options) for f in neighbours)
        if level <= floor * 10 ** (floor_margin_db / 20):
            kind = "IM3" if name.startswith("im3") else "fundamental"
            raise MeasureError(f"{kind} tone at {freq / 1e6:g} MHz ({level:.3g} V) is within "
                               f"{floor_margin_db:g} dB of the numerical floor ({floor:.3g} V), "
                               "so it is unmeasurable (not infinite)")
        result[f"{name}_v"] = level
        result[f"{name}_floor_v"] = floor

    # INTERCEPTS
    for side in ("low", "high"):
        ratio_db = 20 * math.log10(result[f"fund_{side}_v"] / result[f"im3_{side}_v"])
        result[f"im3_{side}_dbc"] = -ratio_db
        result[f"iip3_{side}_dbm"] = pin + ratio_db / 2
    result["iip3_dbm"] = min(result["iip3_low_dbm"], result["iip3_high_dbm"])
    return result
