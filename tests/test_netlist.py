import pytest

from mixmeas import MeasureError
from mixmeas.__main__ import main
from mixmeas.netlist import npn_by_base, npn_devices, vce_columns

CASE = "tests/cases/npn_hierarchy.sp"


def test_every_npn_under_the_top_with_flattened_nets():
    devices = npn_devices(CASE, "xdut")
    assert devices == [
        ("xdut.xp.xq1", "out", "xdut.e"),
        ("xdut.xp.xq2", "xdut.mid", "xdut.e"),
        ("xdut.xq3", "vcc", None),
    ]


def test_shared_nets_are_checked_once():
    columns = vce_columns(npn_devices(CASE, "xdut"))
    assert ("xdut.xq3", "v(vcc)", None) in columns
    assert len(columns) == 3


def test_missing_top_fails():
    with pytest.raises(MeasureError, match="no top-level instance"):
        npn_devices(CASE, "xnone")


def test_unterminated_subcircuit_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("title\n.subckt a x\nxq x x 0 0 npn13G2\nxd x a\n")
    with pytest.raises(MeasureError, match="no .ends"):
        npn_devices(deck, "xd")


def test_port_count_mismatch_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("title\n.subckt a x y\nxq x y 0 0 npn13G2\n.ends\nxd n1 a\n")
    with pytest.raises(MeasureError, match="1 nets for the 2 ports"):
        npn_devices(deck, "xd")


def test_vce_over_every_npn_of_a_netlist(tmp_path, capsys):
    table = tmp_path / "vce.txt"
    rows = ["time v(vcc) v(out) v(xdut.e) v(xdut.mid)",
            "0 1.5 1.0 0.2 0.9",
            "1e-9 1.5 1.4 0.1 0.8"]
    table.write_text("\n".join(rows) + "\n")
    assert main(["vce", str(table), "--netlist", CASE]) == 0
    out = capsys.readouterr().out
    assert "vce_max_v = 1.5" in out


def test_vce_fails_on_an_npn_net_not_written(tmp_path, capsys):
    table = tmp_path / "vce.txt"
    table.write_text("time v(vcc) v(out) v(xdut.e)\n0 1.5 1.0 0.2\n1e-9 1.5 1.4 0.1\n")
    assert main(["vce", str(table), "--netlist", CASE]) == 1
    assert "xdut.mid" in capsys.readouterr().err


def test_included_cells_are_read():
    assert npn_devices("tests/cases/npn_include/top.sp", "xdut") == [("xdut.xq1", "out", "xdut.e")]


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "top.sp"
    deck.write_text("title\n.include nothing.sp\nxdut a b cell\n")
    with pytest.raises(MeasureError, match="nothing.sp: no such deck"):
        npn_devices(deck, "xdut")


def test_npn_grouped_by_base():
    text = """.subckt core bp bn lo_p x gnd
X7 c1 bp e1 gnd npn13g2 nx=1
X8 c2 bn e2 gnd npn13G2 nx=1
X9 c1 bp e1 gnd npn13g2 nx=1
X10 x lo_p c1 gnd npn13g2 nx=1
X11 c1 x cap_cmim w=4u l=4u
.ends
"""
    groups = npn_by_base(text, "core")
    assert groups == {"bp": ["x7", "x9"], "bn": ["x8"], "lo_p": ["x10"]}


def test_npn_grouping_fails_without_the_cell_or_its_npn():
    with pytest.raises(MeasureError, match="no subcircuit"):
        npn_by_base(".subckt other a\nX1 a a a a npn13g2\n.ends\n", "core")
    with pytest.raises(MeasureError, match="holds no npn"):
        npn_by_base(".subckt core a b\nX1 a b cap_cmim w=1u l=1u\n.ends\n", "core")
