import numpy as np
import pytest

from mixmeas import MeasureError
from mixmeas.__main__ import main
from mixmeas.offset import offset_after_ready

T_READY = 2.0e-6


def settling(start_v, final_v, tau=1.0e-6, stop=4.2e-6, ripple_v=0.0):
    """IF difference that steps to start_v at ready and relaxes towards final_v, on an uneven time grid."""
    steps = 5e-9 * np.random.default_rng(7).uniform(0.3, 1.7, int(1.3 * stop / 5e-9))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = np.append(t[t < stop], stop)
    v = np.where(t < T_READY, 0.0, final_v + (start_v - final_v) * np.exp(-(t - T_READY) / tau))
    return t, v + ripple_v * np.sin(2 * np.pi * 20e6 * t)


def write_table(path, t, v, ready):
    lines = ["time v(if_p) v(if_n) v(ready)"]
    lines += [f"{a:.12e} {b:.12e} {0.0:.12e} {c:.12e}" for a, b, c in zip(t, v, ready)]
    path.write_text("\n".join(lines) + "\n")


# KNOWN SETTLING
def test_rising_offset_reads_its_settled_value():
    # Half a millivolt at ready, settling to 3 mV with 1 us; the 2.2 us hold leaves 11% of the step.
    t, v = settling(0.5e-3, 3.0e-3)
    result = offset_after_ready(t, v, T_READY)
    assert result["settled_v"] == pytest.approx(3.0e-3, rel=1e-3)
    assert result["offset_v"] == pytest.approx(3.0e-3, rel=1e-3)
    assert result["tau_s"] == pytest.approx(1.0e-6, rel=0.01)
    assert result["hold_s"] == pytest.approx(2.2e-6, rel=1e-6)


def test_falling_offset_keeps_the_value_at_ready():
    t, v = settling(3.0e-3, 0.5e-3)
    result = offset_after_ready(t, v, T_READY)
    assert result["settled_v"] == pytest.approx(0.5e-3, rel=1e-3)
    assert result["offset_v"] == pytest.approx(3.0e-3, abs=0.03e-3)  # the first point after ready


def test_negative_offset_counts_by_magnitude():
    t, v = settling(-0.5e-3, -3.0e-3, tau=0.6e-6)
    result = offset_after_ready(t, v, T_READY)
    assert result["settled_v"] == pytest.approx(-3.0e-3, rel=1e-3)
    assert result["offset_v"] == pytest.approx(3.0e-3, rel=1e-3)
    assert result["tau_s"] == pytest.approx(0.6e-6, rel=0.01)


def test_clock_ripple_moves_the_settled_value_little():
    # The hold ends at 2.72 mV plus 0.2 mV of ripple, below the settled value.
    t, v = settling(0.5e-3, 3.0e-3, ripple_v=0.2e-3)
    result = offset_after_ready(t, v, T_READY)
    assert result["settled_v"] == pytest.approx(3.0e-3, abs=0.02e-3)
    assert result["offset_v"] == pytest.approx(3.0e-3, abs=0.02e-3)


def test_ripple_peak_above_the_settled_value_counts():
    t, v = settling(2.0e-3, 2.0e-3, ripple_v=0.5e-3)
    result = offset_after_ready(t, v, T_READY)
    assert result["settled_v"] == pytest.approx(2.0e-3, abs=0.02e-3)
    assert result["offset_v"] == pytest.approx(2.5e-3, abs=0.01e-3)


def test_flat_offset():
    t, v = settling(2.0e-3, 2.0e-3)
    result = offset_after_ready(t, v, T_READY)
    assert result["settled_v"] == pytest.approx(2.0e-3, rel=1e-6)
    assert result["offset_v"] == pytest.approx(2.0e-3, rel=1e-6)


# REFUSED
def test_ramp_that_never_settles_is_refused():
    t, _ = settling(0.0, 0.0)
    v = np.where(t < T_READY, 0.0, 1e3 * (t - T_READY))
    with pytest.raises(MeasureError, match="still moving"):
        offset_after_ready(t, v, T_READY)


def test_slow_settling_is_refused():
    t, v = settling(0.5e-3, 3.0e-3, tau=5e-6)
    with pytest.raises(MeasureError, match="still moving"):
        offset_after_ready(t, v, T_READY)


def test_small_slow_drift_is_bounded():
    # 0.12 mV at ready drifting towards -0.13 mV with 14 us: the fit leaves about 0.2 mV to go, so the offset is
    # the last magnitude plus that, whichever the sign.
    for sign in (1, -1):
        t, v = settling(sign * 0.12e-3, sign * -0.13e-3, tau=14e-6)
        result = offset_after_ready(t, v, T_READY)
        left = 0.25e-3 * np.exp(-(t[-1] - T_READY) / 14e-6)
        assert result["offset_v"] == pytest.approx(abs(v[-1]) + left, rel=0.05)
        assert result["offset_v"] < 0.35e-3


def test_slow_drift_over_the_bound_is_refused():
    # The same drift ten times larger leaves about 2 mV to go.
    t, v = settling(1.2e-3, -1.3e-3, tau=14e-6)
    with pytest.raises(MeasureError, match="still moving"):
        offset_after_ready(t, v, T_READY)


def test_short_hold_is_refused():
    t, v = settling(0.5e-3, 3.0e-3, stop=3.0e-6)
    with pytest.raises(MeasureError, match="short of"):
        offset_after_ready(t, v, T_READY)


def test_no_ready_is_refused():
    t, v = settling(0.5e-3, 3.0e-3)
    with pytest.raises(MeasureError, match="ready never rose"):
        offset_after_ready(t, v, None)


def test_not_finite_is_refused():
    t, v = settling(0.5e-3, 3.0e-3)
    v[-5] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        offset_after_ready(t, v, T_READY)


# COMMAND
def test_command_reads_ready_edge_and_prints_millivolts(tmp_path, capsys):
    t, v = settling(0.5e-3, 3.0e-3)
    write_table(tmp_path / "offset.txt", t, v, np.where(t < T_READY, 0.0, 1.5))
    assert main(["offset", str(tmp_path / "offset.txt"), "--if", "v(if_p),v(if_n)", "--ready", "v(ready)"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_post_mv"]) == pytest.approx(3.0, rel=1e-3)
    assert float(printed["settle_tau_us"]) == pytest.approx(1.0, rel=0.01)


def test_command_refuses_a_ready_that_only_falls(tmp_path, capsys):
    t, v = settling(0.5e-3, 3.0e-3)
    write_table(tmp_path / "offset.txt", t, v, np.where(t < T_READY, 1.5, 0.0))
    assert main(["offset", str(tmp_path / "offset.txt"), "--if", "v(if_p),v(if_n)", "--ready", "v(ready)"]) == 1
    assert "ready never rose" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["empty.txt", "header_only.txt", "non_numeric.txt", "ragged_row.txt"])
def test_command_refuses_garbled_tables(case, capsys):
    from pathlib import Path
    path = Path(__file__).parent / "cases" / case
    assert main(["offset", str(path), "--if", "v(if_p),v(if_n)", "--ready", "v(ready)"]) == 1
    assert capsys.readouterr().err


def test_command_refuses_a_missing_file(tmp_path, capsys):
    assert main(["offset", str(tmp_path / "none.txt"), "--if", "v(if_p),v(if_n)", "--ready", "v(ready)"]) == 1
    assert "no such file" in capsys.readouterr().err
