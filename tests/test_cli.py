import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def uneven_time(t_stop, step, seed=5):
    steps = step * np.random.default_rng(seed).uniform(0.2, 1.8, int(1.2 * t_stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_stop], t_stop)


def write_table(path, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    header = "".join(f" {name:<15}" for name in columns)
    np.savetxt(path, np.column_stack(list(columns.values())), fmt=" %.8e", delimiter=" ",
               header=header, comments="")
    return path


def run(*args):
    done = subprocess.run([sys.executable, "-m", "mixmeas", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done, figures


@pytest.fixture
def gain_table(tmp_path):
    t = uneven_time(1.5e-6, 20e-12)
    rf = 0.01 * np.cos(2 * np.pi * 915e6 * t)
    out = 0.03 * np.cos(2 * np.pi * 10e6 * t + 1.0)
    return write_table(tmp_path / "gain.txt", {
        "time": t, "v(rf_p)": 0.8 + rf / 2, "v(rf_n)": 0.8 - rf / 2,
        "v(if_p)": 1.24 + out / 2, "v(if_n)": 1.24 - out / 2,
        "i(vdd)": np.full_like(t, -4.6e-3),
    })


# FIGURES
def test_gain_and_power(gain_table):
    done, figures = run("gain", gain_table, "--rf", "v(rf_p),v(rf_n)", "--if", "v(if_p),v(if_n)",
                        "--start", 0.5e-6, "--supply", "i(vdd)", "--vdd", 1.5)
    assert done.returncode == 0, done.stderr
    assert figures["gain_db"] == pytest.approx(20 * math.log10(3), abs=0.01)
    assert figures["power_mw"] == pytest.approx(6.9, rel=1e-4)


def test_gain_default_window(tmp_path):
    # IF three times the RF from 0.3 us on and ten times before it, with a slow drift on top
    t = uneven_time(0.5e-6, 20e-12)
    rf = 0.01 * np.cos(2 * np.pi * 915e6 * t)
    out = np.where(t < 0.3e-6, 0.1, 0.03) * np.cos(2 * np.pi * 10e6 * t) + 0.02 * (t / 0.5e-6) ** 2
    path = write_table(tmp_path / "gain.txt", {"time": t, "v(rf)": rf, "v(if)": out})
    done, figures = run("gain", path, "--rf", "v(rf)", "--if", "v(if)")
    assert done.returncode == 0, done.stderr
    assert figures["gain_db"] == pytest.approx(20 * math.log10(3), abs=0.02)


def test_iip3(tmp_path):
    t = uneven_time(1.5e-6, 10e-12)
    rf = 0.05 * np.cos(2 * np.pi * 915e6 * t) + 0.05 * np.cos(2 * np.pi * 917e6 * t)
    out = (2 * rf - 0.5 * rf ** 3) * 2 * np.cos(2 * np.pi * 905e6 * t)
    path = write_table(tmp_path / "iip3.txt", {"time": t, "v(rf)": rf, "v(if)": out})
    done, figures = run("iip3", path, "--rf", "v(rf)", "--if", "v(if)", "--start", 0.5e-6)
    assert done.returncode == 0, done.stderr
    assert figures["iip3_dbm"] == pytest.approx(10 * math.log10(16 / 3 / 200 / 1e-3), abs=0.2)


def test_wake(tmp_path):
    t = uneven_time(3e-6, 0.1e-9)
    pd = 1.5 * (t < 0.2e-6)
    ready = 1.5 * (t >= 1.5e-6)
    out = 10e-3 * (t >= 1.0e-6) * np.cos(2 * np.pi * 50e6 * t)
    path = write_table(tmp_path / "wake.txt", {"time": t, "v(pd)": pd, "v(ready)": ready, "v(if)": out})
    done, figures = run("wake", path, "--if", "v(if)", "--pd", "v(pd)", "--ready", "v(ready)",
                        "--f-if", 50e6)
    assert done.returncode == 0, done.stderr
    assert figures["wake_us"] == pytest.approx(1.3, abs=2e-3)
    assert figures["settled_us"] == pytest.approx(0.89, abs=2e-3)


def test_vce(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    path = write_table(tmp_path / "vce.txt", {
        "time": t, "v(c1)": np.full_like(t, 1.4), "v(e1)": np.full_like(t, 0.5),
        "v(c2)": 1.0 + 0.1 * (t > 0.5e-6), "v(e2)": np.zeros_like(t),
    })
    done, figures = run("vce", path, "--device", "q1:v(c1):v(e1)", "--device", "q2:v(c2):0")
    assert done.returncode == 0, done.stderr
    assert figures == {"vce_max_v": pytest.approx(1.1)}
    assert "worst device q2" in done.stdout


# ERRORS
def test_missing_file_fails(tmp_path):
    done, figures = run("gain", tmp_path / "absent.txt", "--rf", "a", "--if", "b", "--start", 0)
    assert done.returncode != 0 and not figures
    assert "no such file" in done.stderr


def test_missing_column_fails(gain_table):
    done, figures = run("gain", gain_table, "--rf", "v(rf_p),v(rf_n)", "--if", "v(out_p),v(out_n)",
                        "--start", 0.5e-6)
    assert done.returncode != 0 and not figures
    assert "missing column v(out_p), v(out_n)" in done.stderr


def test_bad_device_fails(gain_table):
    done, _ = run("vce", gain_table, "--device", "q1:v(rf_p)")
    assert done.returncode != 0
    assert "NAME:COLLECTOR:EMITTER" in done.stderr


def test_wake_without_ready_fails(tmp_path):
    t = np.linspace(0, 1e-6, 1001)
    path = write_table(tmp_path / "wake.txt", {"time": t, "v(pd)": 1.5 * (t < 0.2e-6),
                                               "v(ready)": np.zeros_like(t), "v(if)": np.sin(t)})
    done, _ = run("wake", path, "--if", "v(if)", "--pd", "v(pd)", "--ready", "v(ready)")
    assert done.returncode != 0
    assert "ready never rose" in done.stderr
