import math
import subprocess
from pathlib import Path

import pytest

from mixmeas.gain import conversion_gain_db
from mixmeas.waves import read_table

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/mixer_model.sv", "rtl/cal_fsm.sv", "tb/mixer_model_run_tb.sv"]
PARAMETERS = {"gm_s": 7e-3, "quad_conversion": 0.6, "if_resistance_ohm": 800.0, "if_pole_hz": 40e6,
              "post_amp_gain": 0.8, "post_amp_corner_hz": 0.16e6, "iip3_dbm": 0.0, "noise_density_v": 0.0}
OTHER_PARAMETERS = {"post_amp_hold_corner_hz": 5e6, "offset_v": -3e-3, "comparator_offset_v": 0.0,
                    "dac_step0_v": -5e-3, "dac_step1_v": -10e-3, "dac_step2_v": -20e-3, "dac_step3_v": -40e-3,
                    "dac_step4_v": -80e-3, "dac_half_v": 2.5e-3, "bias_tau_s": 70e-9, "wake_delay_s": 12e-9,
                    "comparator_delay_s": 1e-9, "step_s": 10e-12, "noise_seed": 1}
OFFSET_V = 7e-3


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "mixer_model_run_tb", "-o",
                             str(folder / "run.vvp"), *(str(ROOT / source) for source in SOURCES)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    def run(*arguments):
        plusargs = [f"+{name}={value:g}" for name, value in PARAMETERS.items()]
        done = subprocess.run(["vvp", "-n", "run.vvp", "+typical", *plusargs, *arguments, "+out=out.txt"],
                              cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0 and "$finish called" in done.stdout, done.stdout + done.stderr
        return read_table(folder / "out.txt", ["rf", "if_out", "ready", "trim"])
    run.folder = folder
    return run


# PLUSARGS
def run_short(folder, plusargs):
    return subprocess.run(["vvp", "-n", "run.vvp", *plusargs, "+stop_s=20e-9", "+record_s=0", "+out=short.txt"],
                          cwd=folder, capture_output=True, text=True)


def every_parameter():
    return [f"+{name}={value:g}" for name, value in {**PARAMETERS, **OTHER_PARAMETERS}.items()]


def test_every_parameter_given_runs(model):
    done = run_short(model.folder, every_parameter())
    assert done.returncode == 0 and "$finish called" in done.stdout, done.stdout + done.stderr


@pytest.mark.parametrize("left_out", ["gm_s", "dac_half_v", "noise_seed"])
def test_a_parameter_left_out_stops_the_model(model, left_out):
    plusargs = [plusarg for plusarg in every_parameter() if not plusarg.startswith(f"+{left_out}=")]
    done = run_short(model.folder, plusargs)
    assert done.returncode != 0 and "$finish called" not in done.stdout
    assert f"no +{left_out}=" in done.stdout + done.stderr


def test_a_misspelt_parameter_stops_the_model(model):
    plusargs = [plusarg.replace("+gm_s=", "+gm=") for plusarg in every_parameter()]
    done = run_short(model.folder, plusargs)
    assert done.returncode != 0 and "$finish called" not in done.stdout
    assert "no +gm_s=" in done.stdout + done.stderr


@pytest.mark.parametrize("extra", ["+gm=3e-3", "+stop=1e-6", "+gm_s_typical"])
def test_an_unknown_plusarg_stops_the_model(model, extra):
    done = run_short(model.folder, ["+typical", extra])
    assert done.returncode != 0 and "$finish called" not in done.stdout
    assert f"unknown plusarg {extra}" in done.stdout + done.stderr


def test_no_parameters_without_typical_stops_the_model(model):
    done = run_short(model.folder, [])
    assert done.returncode != 0 and "no +gm_s=" in done.stdout + done.stderr


def test_awake_from_time_zero_starts_biased(model):
    table = model("+rf_v=0", "+record_s=0", "+stop_s=50e-9", f"+offset_v={OFFSET_V:g}")
    if_v = table["if_out"].real
    assert if_v[0] == pytest.approx(OFFSET_V, abs=1e-4)
    assert if_v[-1] == pytest.approx(OFFSET_V, abs=1e-4)


def expected_gain_db(if_hz):
    pole = 1 / math.sqrt(1 + (if_hz / PARAMETERS["if_pole_hz"]) ** 2)
    shelf = 1 / math.sqrt(1 + (PARAMETERS["post_amp_corner_hz"] / if_hz) ** 2)
    return 20 * math.log10(PARAMETERS["gm_s"] * PARAMETERS["quad_conversion"] * PARAMETERS["if_resistance_ohm"]
                           * pole * PARAMETERS["post_amp_gain"] * shelf)


@pytest.mark.parametrize("rf_hz", [915e6, 925e6])
def test_gain_follows_its_equation(model, rf_hz):
    table = model(f"+rf_hz={rf_hz:g}")
    gain = conversion_gain_db(table["time"].real, table["rf"].real, table["if_out"].real, rf_hz, rf_hz - 905e6,
                              0.5e-6, 1.5e-6)
    assert gain == pytest.approx(expected_gain_db(rf_hz - 905e6), abs=0.05)


def test_reset_state_holds_the_mid_code(model):
    table = model("+stop_s=0.6e-6")
    assert set(table["trim"].real) == {16}
    assert set(table["ready"].real) == {0}


def test_power_down_gives_no_output(model):
    table = model("+pd_fall_s=2e-6", "+record_s=0", "+stop_s=1.9e-6")
    assert max(abs(table["if_out"].real)) == 0
    assert set(table["ready"].real) == {0}


def test_wake_up_ends_ready(model):
    table = model("+pd_fall_s=0.2e-6", "+record_s=0", "+stop_s=2.6e-6")
    ready = table["time"].real[table["ready"].real > 0.5]
    # two synchroniser clocks and 8 + 16 + 10 + 4 clocks of 50 ns after the wake RC
    assert ready.size and ready[0] - 0.2e-6 == pytest.approx(40 * 50e-9, abs=50e-9)
