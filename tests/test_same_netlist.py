import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = "results/ihp-sg13g2/cal_fsm/base/6_final_cells.v"


def write(folder, text):
    path = folder / NETLIST
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def same(run, build):
    return subprocess.run([str(ROOT / "flow" / "same_netlist.sh"), str(run), str(build)], capture_output=True,
                          text=True)


@pytest.fixture
def folders(tmp_path):
    return tmp_path / "run", tmp_path / "build"


def test_equal_netlists_pass(folders):
    for folder in folders:
        write(folder, "module cal_fsm;\nendmodule\n")
    assert same(*folders).returncode == 0


@pytest.mark.parametrize("order", [0, 1])
def test_differing_netlists_fail(folders, order):
    texts = ["module cal_fsm;\n sg13g2_inv_1 a ();\nendmodule\n", "module cal_fsm;\n sg13g2_inv_2 a ();\nendmodule\n"]
    for folder, text in zip(folders, texts[order:] + texts[:order]):
        write(folder, text)
    result = same(*folders)
    assert result.returncode == 1 and "differs" in result.stderr


@pytest.mark.parametrize("missing", [0, 1])
def test_a_missing_netlist_fails(folders, missing):
    write(folders[1 - missing], "module cal_fsm;\nendmodule\n")
    result = same(*folders)
    assert result.returncode == 1 and "no routed netlist" in result.stderr
