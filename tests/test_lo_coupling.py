import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "lo_coupling.py"
NETLIST = """* mixer_core, extracted by Magic
.subckt mixer_core lo_p lo_n op on gnd
X0 op lo_p x gnd npn13g2 nx=1
Cw0 lo_p op 1e-15
Cw1 on lo_p 3e-15
Cw2 lo_p on 1e-15
Cw3 lo_n op 2.5e-15
Cw4 lo_n on 1.5e-15
Cw5 lo_p gnd 2e-14
.ends
"""


def run(tmp_path, text):
    path = tmp_path / "core.spice"
    path.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_couplings_summed_in_either_node_order(tmp_path):
    result = run(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:4] == ["lo_p-op 1.00 fF", "lo_p-on 4.00 fF", "lo_n-op 2.50 fF", "lo_n-on 1.50 fF"]
    assert lines[4] == "differential -2.00 fF"


def test_swapped_outputs_change_the_sign(tmp_path):
    swapped = NETLIST.replace(" op ", " OUT ").replace(" on ", " op ").replace(" OUT ", " on ")
    result = run(tmp_path, swapped)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[4] == "differential 2.00 fF"


def test_balanced_core_reads_zero(tmp_path):
    balanced = (NETLIST.replace("Cw0 lo_p op 1e-15", "Cw0 lo_p op 1.5e-15").replace("Cw1 on lo_p 3e-15", "Cw1 on lo_p 0.5e-15")
                .replace("Cw4 lo_n on 1.5e-15", "Cw4 lo_n on 2.5e-15"))
    result = run(tmp_path, balanced)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[4] == "differential 0.00 fF"


def test_missing_coupling_fails(tmp_path):
    result = run(tmp_path, NETLIST.replace("Cw4 lo_n on 1.5e-15\n", ""))
    assert result.returncode == 1
    assert "between lo_n and on" in result.stderr


def test_garbled_value_fails(tmp_path):
    result = run(tmp_path, NETLIST.replace("2.5e-15", "2.5e-1x"))
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_missing_or_empty_netlist_fails(tmp_path):
    assert run(tmp_path, "* nothing\n").returncode == 1
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.spice")], capture_output=True,
                            text=True)
    assert result.returncode == 1
