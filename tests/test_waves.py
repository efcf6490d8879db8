from pathlib import Path

import numpy as np
import pytest

from mixmeas import MeasureError
from mixmeas.waves import crossing, read_table

CASES = Path(__file__).parent / "cases"


# NGSPICE TABLES
def test_transient_table_from_ngspice(simulated):
    table = read_table(simulated / "divider_tran.txt", required=["v(out)", "v(top)"])
    assert list(table) == ["time", "v(out)", "v(top)"]
    assert table["time"][0] == 0 and table["time"][-1] == pytest.approx(100e-9)
    assert np.allclose(table["v(out)"], 0.5 * table["v(top)"], atol=1e-8)
    assert np.ptp(table["v(top)"]) > 0.4


def test_ac_table_complex_columns(simulated):
    table = read_table(simulated / "divider_ac.txt", required=["v(lp)", "v(out)"])
    freq = table["frequency"]
    expected = 1 / (1 + 2j * np.pi * freq * 1e3 * 10e-12)
    assert np.iscomplexobj(table["v(lp)"])
    assert np.allclose(table["v(lp)"], expected, rtol=1e-6)
    assert np.allclose(table["v(out)"], 0.5)


# BAD INPUT
@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no such file"),
    ("empty.txt", "empty file"),
    ("header_only.txt", "header but no rows"),
    ("no_header.txt", "garbled header"),
    ("ragged_row.txt", "ragged row"),
    ("non_numeric.txt", "non-numeric value '5.0000000-e01'"),
    ("two_tables.txt", "header repeats"),
    ("time_backwards.txt", "does not increase"),
    ("duplicate_column.txt", "appears twice"),
    ("not_finite.txt", "not finite"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        read_table(CASES / name)


def test_line_number_in_message():
    with pytest.raises(MeasureError, match=r"ragged_row.txt:4:"):
        read_table(CASES / "ragged_row.txt")


def test_missing_column_fails(simulated):
    with pytest.raises(MeasureError, match=r"missing column v\(if_p\)"):
        read_table(simulated / "divider_tran.txt", required=["v(out)", "v(if_p)"])


# CROSSINGS
def test_crossing_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    x = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossing(t, x, 0.25, "rise") == pytest.approx(1.25)
    assert crossing(t, x, 0.25, "fall") == pytest.approx(3.75)
    assert crossing(t, x, 0.25, "rise", after=1.5) is None
    with pytest.raises(MeasureError, match="edge"):
        crossing(t, x, 0.25, "up")
