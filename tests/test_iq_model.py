import cmath
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mixmeas import MeasureError
from mixmeas.iq import image_rejection_db, iq_figures
from mixmeas.iqmodel import channel_parameters, harmonics, read_lo_figures
from mixmeas.waves import read_table

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/mixer_iq_model.sv", "rtl/mixer_model.sv", "rtl/cal_fsm.sv", "tb/mixer_iq_model_run_tb.sv"]
LO_TEXT = """
lo_i_peak_v = 1.850000e-01
lo_q_peak_v = 1.810000e-01
lo_least_peak_v = 1.810000e-01
lo_balance_db = 1.898631e-01
lo_phase_error_deg = -7.000000e-01
supply_ma = 2.8
"""


# LO FIGURES
def test_lo_figures_read():
    figures = read_lo_figures("ngspice banner\n" + LO_TEXT)
    assert figures["lo_i_peak_v"] == 0.185
    assert figures["lo_phase_error_deg"] == -0.7


@pytest.mark.parametrize("name", ["lo_q_peak_v", "lo_phase_error_deg"])
def test_lo_figure_missing_fails(name):
    text = "\n".join(line for line in LO_TEXT.splitlines() if not line.startswith(name))
    with pytest.raises(MeasureError, match=f"printed no {name}"):
        read_lo_figures(text)


@pytest.mark.parametrize("line, message", [("lo_i_peak_v = nan", "lo_i_peak_v = nan"),
                                           ("lo_i_peak_v = 0.18V", "not a number"),
                                           ("lo_phase_error_deg = 0.1", "twice")])
def test_lo_figures_garbled_fail(line, message):
    text = LO_TEXT.replace("lo_i_peak_v = 1.850000e-01", line) if line.startswith("lo_i") else LO_TEXT + line
    with pytest.raises(MeasureError, match=message):
        read_lo_figures(text)


def test_lo_balance_against_amplitudes_fails():
    with pytest.raises(MeasureError, match="amplitudes give"):
        read_lo_figures(LO_TEXT.replace("lo_balance_db = 1.898631e-01", "lo_balance_db = -1.898631e-01"))


# LO HARMONICS
def test_harmonics_of_a_clipped_lo():
    t = np.linspace(0, 40e-9, 20001)
    phase = 2 * np.pi * 905e6 * t + 0.3
    lo = 0.2 * np.cos(phase) - 0.03 * np.cos(3 * phase + 0.5) + 0.01 * np.cos(5 * phase)
    found = harmonics(t, lo, 905e6, 40e-9 - 18 / 905e6, 40e-9, 5)
    assert abs(found[0]) == pytest.approx(0.2, abs=1e-5)
    assert math.degrees(cmath.phase(found[0])) == pytest.approx(math.degrees(0.3), abs=0.01)
    assert abs(found[1]) < 1e-5
    assert found[2] == pytest.approx(-0.03 * cmath.exp(1j * (0.9 + 0.5)), abs=1e-5)
    assert abs(found[4]) == pytest.approx(0.01, abs=1e-5)


def test_no_harmonics_fails():
    t = np.linspace(0, 40e-9, 2001)
    with pytest.raises(MeasureError, match="0 harmonics"):
        harmonics(t, np.cos(2 * np.pi * 905e6 * t), 905e6, 20e-9, 40e-9, 0)


# CHANNEL PARAMETERS
@pytest.mark.parametrize("lead, lag", [(93.0, 93.0), (-87.0, 273.0)])
def test_channel_parameters_from_transfers(lead, lag):
    transfer_i = 4.4e-3 * cmath.exp(0.4j)
    transfer_q = 4.4e-3 * 10 ** (0.25 / 20) * cmath.exp(1j * (0.4 + math.radians(lead)))
    result = channel_parameters(transfer_i, transfer_q, 7e-3)
    assert result["quad_conversion_i"] == pytest.approx(4.4e-3 / 7e-3)
    assert 20 * math.log10(result["quad_conversion_q"] / result["quad_conversion_i"]) == pytest.approx(0.25)
    assert result["lo_phase_deg_i"] == 0
    assert result["lo_phase_deg_q"] == pytest.approx(lag, abs=1e-9)


def test_channel_without_conversion_fails():
    with pytest.raises(MeasureError, match="converted nothing"):
        channel_parameters(4.4e-3, 0.0, 7e-3)


# I/Q MODEL
@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("iq_model")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "mixer_iq_model_run_tb", "-o",
                             str(folder / "run.vvp"), *(str(ROOT / source) for source in SOURCES)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    def run(*arguments, check=True):
        done = subprocess.run(["vvp", "-n", "run.vvp", *arguments, "+out=out.txt"], cwd=folder,
                              capture_output=True, text=True)
        if not check:
            return done
        assert done.returncode == 0 and "$finish called" in done.stdout, done.stdout + done.stderr
        return read_table(folder / "out.txt", ["rf", "ifi_out", "ifq_out", "ready"])
    return run


def figures(table):
    return iq_figures(table["time"].real, table["rf"].real, table["ifi_out"].real, table["ifq_out"].real, 915e6,
                      10e6, 0.3e-6, 0.5e-6, baseline=3)


def test_typical_channels_are_in_quadrature(model):
    result = figures(model("+typical", "+noise_density_v=0", "+record_s=0.25e-6", "+stop_s=0.5e-6"))
    assert result["gain_error_db"] < 0.005
    assert result["phase_error_deg"] < 0.05
    assert result["quadrature_sign"] == 1


@pytest.mark.parametrize("lag_i, lag_q, conversion_q, sign", [(0.0, 92.5, 0.62, 1), (2.5, 90.0, 0.68, 1),
                                                               (0.0, 272.5, 0.62, -1)])
def test_channel_parameters_give_their_errors(model, lag_i, lag_q, conversion_q, sign):
    table = model("+typical", "+noise_density_v=0", "+record_s=0.25e-6", "+stop_s=0.5e-6",
                  f"+lo_phase_deg_i={lag_i:g}", f"+lo_phase_deg_q={lag_q:g}", "+quad_conversion_i=0.65",
                  f"+quad_conversion_q={conversion_q:g}")
    result = figures(table)
    ratio = conversion_q / 0.65
    assert result["gain_error_db"] == pytest.approx(abs(20 * math.log10(ratio)), abs=0.005)
    assert result["phase_error_deg"] == pytest.approx(2.5, abs=0.05)
    assert result["image_rejection_db"] == pytest.approx(image_rejection_db(ratio, 2.5), abs=0.2)
    assert result["gain_db"] == pytest.approx(min(result["gain_i_db"], result["gain_q_db"]))
    assert result["quadrature_sign"] == sign


def test_channel_plusarg_left_out_stops_the_model(model):
    done = model("+noise_density_v=0", "+stop_s=20e-9", check=False)
    assert done.returncode != 0 and "no +gm_s=" in done.stdout + done.stderr


@pytest.mark.parametrize("extra", ["+lo_phase_deg=3", "+quad_conversion=0.6", "+lo_phase_deg_x=1"])
def test_unknown_channel_plusarg_stops_the_model(model, extra):
    done = model("+typical", extra, "+stop_s=20e-9", check=False)
    assert done.returncode != 0 and f"unknown plusarg {extra}" in done.stdout + done.stderr


def test_negative_lo_lag_stops_the_model(model):
    done = model("+typical", "+lo_phase_deg_q=-5", "+stop_s=20e-9", check=False)
    assert done.returncode != 0 and "lo_phase_deg_q of -5 is outside" in done.stdout + done.stderr
