import shutil
from pathlib import Path

from scripts.symbol_pins import main, mismatches

CASE = Path(__file__).parent / "cases" / "symbol_pins"


def test_every_cell_symbol_follows_its_schematic():
    assert mismatches("cells") == []


def test_swapped_pins_fail(capsys):
    assert main(["symbol_pins", str(CASE)]) == 1
    assert "pins vcc:inout inn:in inp:in out:out" in capsys.readouterr().err


def ordered_symbol():
    lines = (CASE / "amp.sym").read_text().splitlines()
    inn, inp = (i for i, line in enumerate(lines) if "name=inn" in line or "name=inp" in line)
    lines[inn], lines[inp] = lines[inp], lines[inn]
    return "\n".join(lines) + "\n"


def test_pins_in_port_order_pass(tmp_path):
    shutil.copy(CASE / "amp.sch", tmp_path)
    (tmp_path / "amp.sym").write_text(ordered_symbol())
    assert mismatches(tmp_path) == []


def test_wrong_direction_fails(tmp_path):
    shutil.copy(CASE / "amp.sch", tmp_path)
    (tmp_path / "amp.sym").write_text(ordered_symbol().replace("name=out dir=out", "name=out dir=inout"))
    assert any("out:inout" in line for line in mismatches(tmp_path))


def test_missing_symbol_fails(tmp_path):
    shutil.copy(CASE / "amp.sch", tmp_path)
    assert mismatches(tmp_path) == [f"{tmp_path / 'amp.sym'}: missing"]


def test_other_netlist_format_fails(tmp_path):
    shutil.copy(CASE / "amp.sch", tmp_path)
    (tmp_path / "amp.sym").write_text((CASE / "amp.sym").read_text().replace("@symname\"", "amp_other\""))
    assert "would not netlist" in mismatches(tmp_path)[0]


def test_empty_folder_fails(tmp_path):
    assert mismatches(tmp_path) == [f"{tmp_path}: no schematics"]
