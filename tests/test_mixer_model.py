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


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "mixer_model_run_tb", "-o",
                             str(folder / "run.vvp"), *(str(ROOT / source) for source in SOURCES)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    def run(*arguments):
        plusargs = [f"+{name}={value:g}" for name, value in PARAMETERS.items()]
        done = subprocess.run(["vvp", "-n", "run.vvp", *plusargs, *arguments, "+out=out.txt"], cwd=folder,
                              capture_output=True, text=True)
        assert done.returncode == 0 and "$finish called" in done.stdout, done.stdout + done.stderr
        return read_table(folder / "out.txt", ["rf", "if_out", "ready", "trim"])
    return run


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
