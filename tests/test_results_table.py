import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "results_table.py"
LIMITS = """
[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 6
unit = "dB"
[[spec]]
name = "offset"
figure = "offset.offset_post_mv"
max = 10
unit = "mV"
[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 0.5
unit = "dB"
"""
VALUES = """row,where,value,unit,netlist
gain,tt,8.5,dB,schematic
gain,fast,7.25,dB,schematic
offset,tt sample 2,4.5,mV,schematic
offset,tt sample 1,0.25,mV,schematic
"""


def run(tmp_path, values=VALUES, page="intro\n<!-- results table: begin -->\nold\n<!-- results table: end -->\nend\n",
        extra=()):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "values.csv").write_text(values)
    (tmp_path / "page.md").write_text(page)
    result = subprocess.run([sys.executable, str(SCRIPT), "--values", str(tmp_path / "values.csv"), "--limits",
                             str(tmp_path / "limits.toml"), "--into", str(tmp_path / "page.md"), *extra],
                            capture_output=True, text=True)
    return result, (tmp_path / "page.md").read_text()


def test_table_between_markers(tmp_path):
    result, page = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = page.splitlines()
    assert lines[0] == "intro" and lines[-1] == "end" and "old" not in lines
    assert "| gain | ≥ 6 | 8.5 |  | 7.25 | dB | extracted core, other blocks schematic |" in lines
    # samples give their range, least first, whatever the order in the file
    assert "| offset | ≤ 10 | 0.25 to 4.5 |  |  | mV | extracted core, other blocks schematic |" in lines
    assert "| model_gain | ≤ 0.5 | not run |  |  | dB |  |" in lines


def test_unknown_place_fails(tmp_path):
    result, page = run(tmp_path, values="row,where,value,unit,netlist\ngain,nokit,8.5,dB,schematic\n")
    assert result.returncode == 1 and "not one of" in result.stderr
    assert "old" in page


def test_garbled_values_fail(tmp_path):
    result, _ = run(tmp_path, values="row,where,value\ngain,tt,eight\n")
    assert result.returncode == 1


def test_missing_marker_fails(tmp_path):
    result, _ = run(tmp_path, page="no markers\n")
    assert result.returncode == 1 and "marker" in result.stderr


def test_named_table_leaves_the_other_alone(tmp_path):
    page = ("<!-- results table: begin -->\nsingle\n<!-- results table: end -->\n"
            "<!-- results table iq: begin -->\nold\n<!-- results table iq: end -->\n")
    result, text = run(tmp_path, page=page, extra=("--table", "iq"))
    assert result.returncode == 0, result.stderr
    assert "single" in text and "old" not in text
    assert text.index("results table iq: begin") < text.index("| gain | ≥ 6 | 8.5 |")


def test_named_table_needs_its_markers(tmp_path):
    result, text = run(tmp_path, extra=("--table", "iq"))
    assert result.returncode == 1 and "old" in text
