import math

import numpy as np
import pytest

from mixmeas import MeasureError
from mixmeas.rawfile import read_raw

K_BOLTZMANN = 1.380649e-23


def test_ac_sweep_of_an_rc_lowpass(simulated):
    plot = read_raw(simulated / "rc_ac.raw")
    f = plot["frequency"].real
    expected = 1 / (1 + 2j * math.pi * f * 1e3 * 1e-9)
    assert np.allclose(plot["v(out)"], expected, rtol=1e-6)
    assert np.allclose(f, [1e5, 2e5, 3e5])


def test_noise_of_the_rc_lowpass_resistor(simulated):
    plot = read_raw(simulated / "rc_noise.raw")
    f = plot["frequency"].real
    density = np.sqrt(4 * K_BOLTZMANN * 300.15 * 1e3) / np.abs(1 + 2j * math.pi * f * 1e-6)
    assert np.allclose(plot["onoise_r1"].real, density, rtol=1e-3)
    assert np.allclose(plot["onoise_spectrum"].real, density, rtol=1e-3)


def test_missing_file_fails():
    with pytest.raises(MeasureError, match="no such raw file"):
        read_raw("tests/cases/none.raw")


def test_truncated_values_fail(simulated, tmp_path):
    text = open(simulated / "rc_ac.raw").read()
    bad = tmp_path / "bad.raw"
    bad.write_text(text[: text.index("Values:") + 30])
    with pytest.raises(MeasureError, match="values for 3 points"):
        read_raw(bad)


def test_text_that_is_not_a_raw_file_fails(tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_text("time v(out)\n0 1\n")
    with pytest.raises(MeasureError, match="not an ngspice ASCII raw file"):
        read_raw(bad)
