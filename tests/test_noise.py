import math

import numpy as np
import pytest

from mixmeas import MeasureError
from mixmeas.noise import conversion_factor, dsb_noise_factor, frozen_phase_average, lo_phase_levels

F_LO, F_IF = 905e6, 10e6


def flat(level):
    return lambda f: level


def test_conversion_factors():
    assert conversion_factor(1) == pytest.approx(4 / math.pi ** 2)
    assert conversion_factor(3) == pytest.approx(conversion_factor(1) / 9)
    with pytest.raises(MeasureError, match="odd"):
        conversion_factor(2)


# KNOWN FACTORS
def test_noiseless_switching_mixer_approaches_pi_squared_over_8():
    # White source noise folded from every odd harmonic: F = sum(1/k^2) = pi^2 / 8 (0.91 dB).
    harmonics = range(1, 4001, 2)
    result = dsb_noise_factor({"source": flat(4e-18)}, {}, 2.0, F_LO, F_IF, harmonics)
    assert result["factor"] == pytest.approx(math.pi ** 2 / 8, rel=1e-3)
    assert result["folding_share"] == pytest.approx(math.pi ** 2 / 8 - 1, rel=1e-2)


def test_shares_with_harmonics_to_seven():
    source, tail, amplifier, gain = 1e-18, 3e-18, 5e-16, 3.0
    result = dsb_noise_factor({"source": flat(source), "tail": flat(tail)}, {"amplifier": amplifier},
                              gain, F_LO, F_IF)
    odd_sum = 1 + 1 / 9 + 1 / 25 + 1 / 49
    ns = gain ** 2 * 2 * (4 / math.pi ** 2) * source
    assert result["source_v2"] == pytest.approx(ns)
    assert result["shares"]["source"] == pytest.approx(odd_sum)
    assert result["shares"]["tail"] == pytest.approx(3 * odd_sum)
    assert result["shares"]["amplifier"] == pytest.approx(amplifier / ns)
    assert result["factor"] == pytest.approx(4 * odd_sum + amplifier / ns)
    assert result["factor"] == pytest.approx(sum(result["shares"].values()))
    assert result["nf_db"] == pytest.approx(10 * math.log10(result["factor"]))
    assert result["folding_share"] == pytest.approx(4 * (odd_sum - 1))


def test_noise_near_third_harmonic_is_folding():
    bump = 2e-16

    def quad(f):
        return bump if abs(f - 3 * F_LO) <= 2 * F_IF else 0.0

    result = dsb_noise_factor({"source": flat(1e-18), "quad": quad}, {}, 1.0, F_LO, F_IF)
    assert result["shares"]["quad"] == pytest.approx(bump / 9 / 1e-18)
    assert result["folding_shares"]["quad"] == pytest.approx(result["shares"]["quad"])


def test_one_sideband_only():
    def upper(f):
        return 1e-18 if f > F_LO else 0.0

    result = dsb_noise_factor({"source": flat(1e-18), "upper": upper}, {}, 1.0, F_LO, F_IF, (1,))
    assert result["shares"]["upper"] == pytest.approx(0.5)


def test_table_terms():
    freqs = np.array([0.8e9, 1.0e9, 2.6e9, 2.8e9, 4.4e9, 4.6e9, 6.2e9, 6.4e9])
    result = dsb_noise_factor({"source": (freqs, np.full(freqs.shape, 2e-18))}, {"r3": 0.0}, 1.0,
                              F_LO, F_IF)
    assert result["factor"] == pytest.approx(1 + 1 / 9 + 1 / 25 + 1 / 49)


# BAD INPUT
def test_missing_source_fails():
    with pytest.raises(MeasureError, match="no 'source'"):
        dsb_noise_factor({"tail": flat(1e-18)}, {}, 1.0, F_LO, F_IF)


def test_negative_psd_fails():
    with pytest.raises(MeasureError, match="not a noise power"):
        dsb_noise_factor({"source": flat(1e-18), "switch": flat(-1e-19)}, {}, 1.0, F_LO, F_IF)


def test_frequency_outside_table_fails():
    freqs = np.array([0.8e9, 1.0e9])
    with pytest.raises(MeasureError, match="outside its table"):
        dsb_noise_factor({"source": (freqs, np.full(2, 1e-18))}, {}, 1.0, F_LO, F_IF)


def test_even_harmonic_fails():
    with pytest.raises(MeasureError, match="odd"):
        dsb_noise_factor({"source": flat(1e-18)}, {}, 1.0, F_LO, F_IF, (1, 2, 3))


# FROZEN PHASE
def test_lo_levels_spend_a_tenth_of_the_time_in_the_middle():
    # |tanh(3.5 sin t)| < 0.5 for |sin t| < atanh(0.5) / 3.5, a fraction 2 asin(0.1569) / pi = 0.1003 of the time.
    levels, weights = lo_phase_levels(0.2, 4000)
    middle = (np.abs(levels) < 0.1).astype(float)
    assert frozen_phase_average(middle, weights) == pytest.approx(2 * math.asin(math.atanh(0.5) / 3.5) / math.pi,
                                                                  rel=5e-3)
    assert levels.max() == pytest.approx(0.2 * math.tanh(3.5), rel=1e-4)
    assert levels.min() > 0


def test_frozen_average_weights_each_level_by_its_time():
    assert frozen_phase_average([4e-18, 1e-18], [0.25, 0.75]) == pytest.approx(1.75e-18)
    assert frozen_phase_average([1e-18, 4e-18], [0.75, 0.25]) == pytest.approx(1.75e-18)
    levels, weights = lo_phase_levels(0.1, 16)
    assert frozen_phase_average(np.full(16, 3e-18), weights) == pytest.approx(3e-18)


def test_frozen_average_bad_input_fails():
    with pytest.raises(MeasureError, match="shape"):
        frozen_phase_average([1e-18, 2e-18], [1.0])
    with pytest.raises(MeasureError, match="add up"):
        frozen_phase_average([1e-18, 2e-18], [0.5, 0.6])
    with pytest.raises(MeasureError, match="noise power"):
        frozen_phase_average([1e-18, float("nan")], [0.5, 0.5])
    with pytest.raises(MeasureError, match="positive whole"):
        lo_phase_levels(0.2, 0)
    with pytest.raises(MeasureError, match="positive"):
        lo_phase_levels(-0.2, 8)
