import math

import numpy as np

from . import MeasureError


def conversion_factor(k):
    """Power conversion of harmonic k for a +-1 square-wave switching, per sideband."""
    if k < 1 or k % 2 == 0:
        raise MeasureError(f"harmonic {k} must be odd and positive; even ones cancel in a balanced quad")
    return (2 / (math.pi * k)) ** 2


def _spectrum(name, term):
    """A PSD as a function of frequency, from a callable or a (frequency, psd) table."""
    if callable(term):
        return term
    try:
        freqs, psd = (np.asarray(part, dtype=float) for part in term)
    except (TypeError, ValueError):
        raise MeasureError(f"noise term {name}: expected a function or a (frequency, psd) table") from None
    if freqs.ndim != 1 or freqs.shape != psd.shape or freqs.size < 1:
        raise MeasureError(f"noise term {name}: frequency and psd columns differ in shape")
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError(f"noise term {name}: frequencies do not increase")

    def lookup(f):
        if not freqs[0] * (1 - 1e-9) <= f <= freqs[-1] * (1 + 1e-9):
            raise MeasureError(f"noise term {name}: {f:g} Hz is outside its table "
                               f"({freqs[0]:g} to {freqs[-1]:g} Hz)")
        if freqs.size == 1 or np.any(psd <= 0):
            return float(np.interp(f, freqs, psd))
        return float(np.exp(np.interp(np.log(f), np.log(freqs), np.log(psd))))
    return lookup


def _checked(name, value, f):
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"noise term {name}: PSD {value:g} V^2/Hz at {f:g} Hz is not a noise power")
    return value


def dsb_noise_factor(core_terms, if_terms, if_gain, f_lo, f_if, harmonics=(1, 3, 5, 7)):
    """DSB noise factor of a switching mixer from LTI .noise runs.

    core_terms maps each contribution to the output PSD (V^2/Hz) of the
    held-switched core as a function of frequency, given as a callable or a
    (frequency, psd) table. With the quad held fully on one side the core's
    output carries the noise at its RF frequency. The +-1 switching converts
    harmonic k (odd) with the power factor

        c_k = (2 / (pi k))^2       (c_1 = 0.405, c_3 = 0.045, c_5 = 0.016, c_7 = 0.0083)

    per sideband, and even harmonics vanish in a balanced quad. At the IF
    pins the core gives

        N_core = if_gain^2 sum_k c_k [S(k f_lo - f_if) + S(k f_lo + f_if)]

    with if_gain = |H_IF(f_if)| from the core output to the IF pins.
    if_terms maps each contribution of the IF chain alone to its PSD at the
    IF pins at f_if. The total is N = N_core + sum(if_terms), and the part
    of the RF source resistors (the core term named "source") in both
    sidebands at the LO is

        Ns = if_gain^2 c_1 [S_src(f_lo - f_if) + S_src(f_lo + f_if)].

    F = N / Ns, so the source's own noise folded from k >= 3 counts as
    added noise. Returns the factor, the noise figure in dB, both noise
    powers, each contribution's share of Ns (the shares add up to F), and
    the share folded from k >= 3, in all and by contribution.
    """
    if "source" not in core_terms:
        raise MeasureError("core terms hold no 'source' contribution, so Ns is unknown")
    overlap = set(core_terms) & set(if_terms)
    if overlap:
        raise MeasureError(f"contribution named in both core and IF terms: {', '.join(sorted(overlap))}")
    if not if_gain > 0:
        raise MeasureError(f"IF gain {if_gain:g} is not positive")
    if not 0 < f_if < f_lo:
        raise MeasureError(f"IF {f_if:g} Hz must lie between 0 and the LO {f_lo:g} Hz")
    if 1 not in harmonics:
        raise MeasureError("harmonics must include the fundamental")
    factors = {k: conversion_factor(k) for k in harmonics}

    # CORE, DOWN-CONVERTED
    gain2 = if_gain ** 2
    core = {}
    folded = {}
    for name, term in core_terms.items():
        spectrum = _spectrum(name, term)
        parts = {k: gain2 * c * (_checked(name, spectrum(k * f_lo - f_if), k * f_lo - f_if)
                                 + _checked(name, spectrum(k * f_lo + f_if), k * f_lo + f_if))
                 for k, c in factors.items()}
        core[name] = sum(parts.values())
        folded[name] = sum(value for k, value in parts.items() if k >= 3)

    # IF CHAIN
    chain = {name: _checked(name, value, f_if) for name, value in if_terms.items()}

    # TOTALS
    spectrum = _spectrum("source", core_terms["source"])
    source = gain2 * factors[1] * (spectrum(f_lo - f_if) + spectrum(f_lo + f_if))
    if not source > 0:
        raise MeasureError("the source term gives no noise at the LO sidebands")
    total = sum(core.values()) + sum(chain.values())
    factor = total / source
    shares = {name: value / source for name, value in {**core, **chain}.items()}
    return {
        "factor": factor,
        "nf_db": 10 * math.log10(factor),
        "total_v2": total,
        "source_v2": source,
        "shares": shares,
        "folding_share": sum(folded.values()) / source,
        "folding_shares": {name: value / source for name, value in folded.items()},
        "conversion": factors,
    }


def lo_phase_levels(amplitude, count, steepness=3.5):
    """Levels of a flat-topped LO, amplitude * tanh(steepness * sin(theta)), at count phases over half a period.

    The quad is symmetric, so the other half period repeats the same levels with the sign turned. The phases are
    equally spaced in time, so each level carries the weight 1 / count.
    """
    if not count >= 1 or int(count) != count:
        raise MeasureError(f"phase count {count!r} must be a positive whole number")
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise MeasureError(f"LO amplitude {amplitude:g} V must be positive")
    phases = (np.arange(count) + 0.5) * math.pi / count
    levels = amplitude * np.tanh(steepness * np.sin(phases))
    return levels, np.full(count, 1.0 / count)


def frozen_phase_average(psds, weights):
    """Time-weighted mean of the output PSDs of a switching stage held at each of its LO levels.

    This is the quasi-static estimate of a cyclostationary noise: each noise generator is taken as white over the
    LO harmonics, so that its average output power is the mean of its power over the levels.
    """
    psds = np.asarray(psds, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if psds.ndim != 1 or psds.shape != weights.shape or psds.size < 1:
        raise MeasureError("frozen-phase PSDs and weights differ in shape")
    if not np.all(np.isfinite(psds)) or np.any(psds < 0):
        raise MeasureError("a frozen-phase PSD is not a noise power")
    if np.any(weights < 0) or not math.isclose(float(weights.sum()), 1.0, rel_tol=1e-9):
        raise MeasureError("frozen-phase weights must be positive and add up to 1")
    return float(np.dot(psds, weights))
