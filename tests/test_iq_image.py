import cmath
import math

import numpy as np
import pytest

from mixmeas import MeasureError
from mixmeas.iq import direct_image_rejection_db, image_rejection_db, quadrature, wanted_sideband
from test_iq import CASES, iq_table, run, uneven_time


def mixer_phasors(ratio, phase_error_deg, image, rf=0.01):
    """IF phasors of a mixer whose Q LO is ratio times the I LO and lags it by 90 degrees less the phase error."""
    lag = math.radians(90 - phase_error_deg)
    q = ratio * cmath.exp(-1j * lag if image else 1j * lag)
    return rf, 0.5 * rf, 0.5 * rf * q


def quadrature_sign_of(run):
    return quadrature(run[1], run[2])["quadrature_sign"]


@pytest.mark.parametrize("ratio, phase_error_deg", [(0.9, 2.0), (1.1, -3.0), (1.02, 0.5)])
def test_direct_rejection_is_the_formula(ratio, phase_error_deg):
    wanted = mixer_phasors(ratio, phase_error_deg, image=False)
    image = mixer_phasors(ratio, phase_error_deg, image=True)
    expected = image_rejection_db(ratio, abs(phase_error_deg))
    assert direct_image_rejection_db(wanted, image) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("ratio, phase_error_deg", [(0.9, 2.0), (1.1, -3.0)])
def test_channels_in_either_order(ratio, phase_error_deg):
    wanted = mixer_phasors(ratio, phase_error_deg, image=False)
    image = mixer_phasors(ratio, phase_error_deg, image=True)
    swapped = [(rf, q, i) for rf, i, q in (wanted, image)]
    assert direct_image_rejection_db(*swapped) == pytest.approx(direct_image_rejection_db(wanted, image), abs=1e-9)


def test_sense_is_taken_from_the_wanted_run():
    wanted = mixer_phasors(0.95, 2.0, image=False)
    image = mixer_phasors(0.95, 2.0, image=True)
    assert quadrature_sign_of(wanted) == 1 and quadrature_sign_of(image) == -1
    assert direct_image_rejection_db(image, wanted) == pytest.approx(direct_image_rejection_db(wanted, image))


def test_a_channel_turned_round_in_one_run_shows():
    wanted = mixer_phasors(0.95, 2.0, image=False)
    rf, i, q = mixer_phasors(0.95, 2.0, image=True)
    assert direct_image_rejection_db(wanted, (rf, i, -q)) < 1


def test_rf_level_is_referred():
    wanted = mixer_phasors(0.95, 2.0, image=False)
    rf, i, q = mixer_phasors(0.95, 2.0, image=True)
    louder = (2 * rf, 2 * i, 2 * q)
    assert direct_image_rejection_db(wanted, louder) == pytest.approx(direct_image_rejection_db(wanted, (rf, i, q)))
    unreferred = (rf, 2 * i, 2 * q)
    assert direct_image_rejection_db(wanted, unreferred) == pytest.approx(
        direct_image_rejection_db(wanted, (rf, i, q)) - 20 * math.log10(2))


def test_ideal_quadrature_rejects_fully():
    assert direct_image_rejection_db(mixer_phasors(1, 0, False), mixer_phasors(1, 0, True)) > 200


def test_sideband_needs_a_sign():
    with pytest.raises(MeasureError):
        wanted_sideband(1, 1j, 0)


@pytest.mark.parametrize("run_index, part", [(0, 1), (1, 2), (0, 0)])
def test_missing_tone_or_phasor_fails(run_index, part):
    runs = [list(mixer_phasors(0.95, 2.0, False)), list(mixer_phasors(0.95, 2.0, True))]
    runs[run_index][part] = 0
    with pytest.raises(MeasureError):
        direct_image_rejection_db(*runs)


def if_run(tmp_path, name, ratio, phase_error_deg, image):
    t = uneven_time(0.5e-6, 20e-12)
    f_rf = 895e6 if image else 915e6
    rf = 0.01 * np.cos(2 * np.pi * f_rf * t)
    _, i, q = mixer_phasors(ratio, phase_error_deg, image, rf=0.01)
    outputs = [abs(p) * np.cos(2 * np.pi * 10e6 * t + cmath.phase(p)) + 2e-3 * np.cos(2 * np.pi * 905e6 * t)
               for p in (4 * i, 4 * q)]
    return iq_table(tmp_path / name, t, rf, *outputs)


COLUMNS = ["--rf", "v(rf_p),v(rf_n)", "--ifi", "v(ifi_p),v(ifi_n)", "--ifq", "v(ifq_p),v(ifq_n)"]


def test_command_reads_both_runs(tmp_path):
    wanted = if_run(tmp_path, "wanted.txt", 0.97, 1.5, image=False)
    image = if_run(tmp_path, "image.txt", 0.97, 1.5, image=True)
    done, figures = run("iq-image", wanted, image, *COLUMNS, "--start", "0.1e-6")
    assert done.returncode == 0, done.stderr
    assert figures["image_rejection_direct_db"] == pytest.approx(image_rejection_db(0.97, 1.5), abs=0.05)


def test_command_fails_on_a_missing_column(tmp_path):
    wanted = if_run(tmp_path, "wanted.txt", 0.97, 1.5, image=False)
    image = if_run(tmp_path, "image.txt", 0.97, 1.5, image=True)
    done, _ = run("iq-image", wanted, image, "--rf", "v(rf_p),v(rf_n)", "--ifi", "v(ifi_p),v(ifi_n)",
               "--ifq", "v(ifx_p),v(ifq_n)")
    assert done.returncode != 0


def test_command_fails_on_a_garbled_run(tmp_path):
    wanted = if_run(tmp_path, "wanted.txt", 0.97, 1.5, image=False)
    done, _ = run("iq-image", wanted, CASES / "non_numeric.txt", *COLUMNS)
    assert done.returncode != 0
