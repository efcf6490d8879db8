import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mixmeas import MeasureError
from mixmeas.gain import conversion_gain_db
from mixmeas.iq import image_rejection_db, iq_figures, quadrature

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
COLUMNS = ["--rf", "v(rf_p),v(rf_n)", "--ifi", "v(ifi_p),v(ifi_n)", "--ifq", "v(ifq_p),v(ifq_n)"]


def uneven_time(t_stop, step, seed=7):
    steps = step * np.random.default_rng(seed).uniform(0.2, 1.8, int(1.2 * t_stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_stop], t_stop)


def channels(t, amplitude_i, phase_i_deg, amplitude_q, phase_q_deg, drift=True):
    """RF tone of 10 mV and the two IF tones, each with LO feedthrough and, when asked, a settling drift."""
    rf = 0.01 * np.cos(2 * np.pi * 915e6 * t + 0.4)
    outputs = []
    for amplitude, phase in ((amplitude_i, phase_i_deg), (amplitude_q, phase_q_deg)):
        out = amplitude * np.cos(2 * np.pi * 10e6 * t + math.radians(phase)) + 2e-3 * np.cos(2 * np.pi * 905e6 * t)
        if drift:
            out = out + 0.05 * np.exp(-t / 0.9e-6)
        outputs.append(out)
    return rf, *outputs


def expected_rejection_db(ratio, phase_error_deg):
    """Wanted over image power when Q is turned back by 90 degrees and added to I, from the phasors."""
    q_turned = ratio * cmath.exp(1j * math.radians(phase_error_deg))
    return 20 * math.log10(abs(1 + q_turned) / abs(1 - q_turned))


def write_table(path, columns):
    header = "".join(f" {name:<15}" for name in columns)
    np.savetxt(path, np.column_stack(list(columns.values())), fmt=" %.10e", header=header, comments="")
    return path


def iq_table(path, t, rf, if_i, if_q):
    return write_table(path, {
        "time": t, "v(rf_p)": 0.8 + rf / 2, "v(rf_n)": 0.8 - rf / 2,
        "v(ifi_p)": 1.24 + if_i / 2, "v(ifi_n)": 1.24 - if_i / 2,
        "v(ifq_p)": 1.24 + if_q / 2, "v(ifq_n)": 1.24 - if_q / 2,
        "v(vcc)": np.full_like(t, 1.5), "i(vcc)": np.full_like(t, -18.6e-3),
    })


def run(*args):
    done = subprocess.run([sys.executable, "-m", "mixmeas", *map(str, args)], cwd=ROOT, capture_output=True,
                          text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done, figures


# IMAGE REJECTION
def test_image_rejection_of_phase_error_alone():
    # cot(1 degree) squared
    assert image_rejection_db(1.0, 2.0) == pytest.approx(35.16, abs=0.01)


def test_image_rejection_of_gain_error_alone():
    ratio = 10 ** (0.5 / 20)
    assert image_rejection_db(ratio, 0.0) == pytest.approx(20 * math.log10((1 + ratio) / (ratio - 1)), abs=1e-9)
    assert image_rejection_db(ratio, 0.0) == pytest.approx(30.82, abs=0.01)


@pytest.mark.parametrize("ratio, phase", [(1.03, 1.5), (0.9, -4.0), (1.2, 10.0)])
def test_image_rejection_matches_the_phasor_sum(ratio, phase):
    assert image_rejection_db(ratio, phase) == pytest.approx(expected_rejection_db(ratio, phase), abs=1e-9)
    assert image_rejection_db(1 / ratio, phase) == pytest.approx(image_rejection_db(ratio, phase), abs=1e-9)


def test_image_rejection_of_garbled_input_fails():
    with pytest.raises(MeasureError, match="no image rejection"):
        image_rejection_db(float("nan"), 1.0)
    with pytest.raises(MeasureError, match="no image rejection"):
        image_rejection_db(0.0, 1.0)


# QUADRATURE
@pytest.mark.parametrize("difference, error, sign", [(92.0, 2.0, 1), (88.0, 2.0, 1), (-92.0, 2.0, -1),
                                                     (-88.0, 2.0, -1), (0.0, 90.0, -1), (177.0, 87.0, 1)])
def test_quadrature_phase_error_and_sign(difference, error, sign):
    result = quadrature(0.3 * cmath.exp(0.7j), 0.3 * cmath.exp(1j * (0.7 + math.radians(difference))))
    assert result["phase_error_deg"] == pytest.approx(error, abs=1e-9)
    assert result["quadrature_sign"] == sign


def test_quadrature_of_zero_phasor_fails():
    with pytest.raises(MeasureError, match="zero"):
        quadrature(0.0, 0.3j)


# SYNTHETIC CHANNELS
@pytest.mark.parametrize("swap", [False, True])
def test_known_gain_and_phase_error(swap):
    t = uneven_time(0.5e-6, 20e-12)
    ratio = 10 ** (0.4 / 20)
    rf, if_i, if_q = channels(t, 0.028, 30.0, 0.028 * ratio, 30.0 + 93.0)
    if swap:
        if_i, if_q = if_q, if_i
    result = iq_figures(t, rf, if_i, if_q, 915e6, 10e6, 0.3e-6, 0.5e-6, baseline=3)
    assert result["gain_error_db"] == pytest.approx(0.4, abs=0.005)
    assert result["phase_error_deg"] == pytest.approx(3.0, abs=0.02)
    assert result["image_rejection_db"] == pytest.approx(expected_rejection_db(ratio, 3.0), abs=0.05)
    assert result["image_rejection_db"] == pytest.approx(29.15, abs=0.05)
    assert result["quadrature_sign"] == (-1 if swap else 1)


@pytest.mark.parametrize("larger", ["I", "Q"])
def test_gain_is_the_lesser_channel(larger):
    t = uneven_time(0.5e-6, 20e-12)
    amplitudes = (0.03, 0.015) if larger == "I" else (0.015, 0.03)
    rf, if_i, if_q = channels(t, amplitudes[0], -20.0, amplitudes[1], 70.0)
    result = iq_figures(t, rf, if_i, if_q, 915e6, 10e6, 0.3e-6, 0.5e-6, baseline=3)
    assert result["gain_i_db"] == pytest.approx(20 * math.log10(amplitudes[0] / 0.01), abs=0.01)
    assert result["gain_q_db"] == pytest.approx(20 * math.log10(amplitudes[1] / 0.01), abs=0.01)
    assert result["gain_db"] == pytest.approx(20 * math.log10(1.5), abs=0.01)
    assert result["gain_error_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_channel_gain_agrees_with_the_gain_bench():
    t = uneven_time(0.5e-6, 20e-12)
    rf, if_i, if_q = channels(t, 0.028, 10.0, 0.027, 100.0)
    result = iq_figures(t, rf, if_i, if_q, 915e6, 10e6, 0.3e-6, 0.5e-6, baseline=3)
    for name, out in (("gain_i_db", if_i), ("gain_q_db", if_q)):
        assert result[name] == pytest.approx(conversion_gain_db(t, rf, out, 915e6, 10e6, 0.3e-6, 0.5e-6,
                                                                baseline=3), abs=1e-9)


def test_drift_spoils_the_phase_without_its_fit():
    t = uneven_time(0.5e-6, 20e-12)
    rf, if_i, if_q = channels(t, 0.028, 0.0, 0.028, 90.0)
    plain = iq_figures(t, rf, if_i, if_q * 0.5, 915e6, 10e6, 0.3e-6, 0.5e-6)
    fitted = iq_figures(t, rf, if_i, if_q * 0.5, 915e6, 10e6, 0.3e-6, 0.5e-6, baseline=3)
    assert fitted["phase_error_deg"] == pytest.approx(0.0, abs=0.02)
    assert plain["phase_error_deg"] > 1.0


# SILENT CHANNELS
@pytest.mark.parametrize("silent", ["I", "Q"])
def test_silent_channel_fails(silent):
    t = uneven_time(0.5e-6, 20e-12)
    rf, if_i, if_q = channels(t, 0.028, 0.0, 0.028, 90.0, drift=False)
    if silent == "I":
        if_i = 2e-3 * np.cos(2 * np.pi * 905e6 * t)
    else:
        if_q = 2e-3 * np.cos(2 * np.pi * 905e6 * t)
    with pytest.raises(MeasureError, match=f"channel {silent} is silent"):
        iq_figures(t, rf, if_i, if_q, 915e6, 10e6, 0.3e-6, 0.5e-6, baseline=3)


@pytest.mark.parametrize("weak", ["I", "Q"])
def test_channel_far_under_the_other_fails(weak):
    t = uneven_time(0.5e-6, 20e-12)
    amplitudes = (0.5e-3, 0.028) if weak == "I" else (0.028, 0.5e-3)
    rf, if_i, if_q = channels(t, amplitudes[0], 0.0, amplitudes[1], 90.0)
    with pytest.raises(MeasureError, match=f"channel {weak} is silent, its IF tone is 35.0 dB under"):
        iq_figures(t, rf, if_i, if_q, 915e6, 10e6, 0.3e-6, 0.5e-6, baseline=3)


def test_no_rf_tone_fails():
    t = uneven_time(0.5e-6, 20e-12)
    _, if_i, if_q = channels(t, 0.028, 0.0, 0.028, 90.0)
    with pytest.raises(MeasureError, match="no RF tone"):
        iq_figures(t, np.zeros_like(t), if_i, if_q, 915e6, 10e6, 0.3e-6, 0.5e-6, baseline=3)


# COMMAND LINE
def test_command_prints_every_figure(tmp_path):
    t = uneven_time(0.5e-6, 20e-12)
    ratio = 10 ** (-0.2 / 20)
    path = iq_table(tmp_path / "iq.txt", t, *channels(t, 0.028, 45.0, 0.028 * ratio, 45.0 - 88.5))
    done, figures = run("iq", path, *COLUMNS, "--supply", "i(vcc)", "--vdd", "v(vcc)")
    assert done.returncode == 0, done.stderr
    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(2.8), abs=0.01)
    assert figures["gain_q_db"] == pytest.approx(20 * math.log10(2.8) - 0.2, abs=0.01)
    assert figures["gain_db"] == pytest.approx(figures["gain_q_db"])
    assert figures["gain_error_db"] == pytest.approx(0.2, abs=0.005)
    assert figures["phase_error_deg"] == pytest.approx(1.5, abs=0.02)
    assert figures["image_rejection_db"] == pytest.approx(expected_rejection_db(ratio, 1.5), abs=0.05)
    assert figures["quadrature_sign"] == -1
    assert figures["power_mw"] == pytest.approx(27.9, rel=1e-4)


def test_command_with_window(tmp_path):
    t = uneven_time(0.5e-6, 20e-12)
    rf, if_i, if_q = channels(t, 0.028, 0.0, 0.028, 90.0, drift=False)
    if_q = np.where(t < 0.2e-6, 0.0, if_q)
    path = iq_table(tmp_path / "iq.txt", t, rf, if_i, if_q)
    done, figures = run("iq", path, *COLUMNS, "--start", 0.2e-6, "--stop", 0.4e-6)
    assert done.returncode == 0, done.stderr
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=0.02)
    assert figures["quadrature_sign"] == 1
    assert "power_mw" not in figures


def test_command_with_silent_channel_fails(tmp_path):
    t = uneven_time(0.5e-6, 20e-12)
    rf, if_i, _ = channels(t, 0.028, 0.0, 0.028, 90.0)
    path = iq_table(tmp_path / "iq.txt", t, rf, if_i, 0.05 * np.exp(-t / 0.9e-6))
    done, figures = run("iq", path, *COLUMNS)
    assert done.returncode != 0
    assert "channel Q is silent" in done.stderr
    assert "image_rejection_db" not in figures


def test_command_with_missing_column_fails():
    done, figures = run("iq", CASES / "iq_missing_column.txt", *COLUMNS)
    assert done.returncode != 0
    assert "missing column v(ifq_n)" in done.stderr
    assert not figures


def test_command_with_garbled_file_fails():
    done, figures = run("iq", CASES / "iq_garbled.txt", *COLUMNS)
    assert done.returncode != 0
    assert "ragged row" in done.stderr
    assert not figures


def test_command_supply_without_vdd_fails(tmp_path):
    t = uneven_time(0.5e-6, 20e-12)
    path = iq_table(tmp_path / "iq.txt", t, *channels(t, 0.028, 0.0, 0.028, 90.0))
    done, _ = run("iq", path, *COLUMNS, "--supply", "i(vcc)")
    assert done.returncode != 0
    assert "--supply needs --vdd" in done.stderr
