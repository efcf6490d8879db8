import pytest

from mixmeas import MeasureError
from mixmeas.loopbreak import break_node

NETLIST = """* two cells
.subckt amp vcc gnd in out
XQ1 out in e gnd npn13G2 Nx=1
XR1 vcc out gnd rppd w=1u l=5u
XQ2 vcc out f gnd npn13G2 Nx=1
.ends amp
.subckt other a b
XQ2 a b 0 gnd npn13G2 Nx=1
.ends other
"""


def test_only_the_named_terminal_moves():
    text = break_node(NETLIST, "amp", "XQ2", "out", "out_open", ["vprobe out out_open 0"])
    lines = text.splitlines()
    assert "XQ2 vcc out_open f gnd npn13G2 Nx=1" in lines
    assert "XR1 vcc out gnd rppd w=1u l=5u" in lines
    assert "XQ1 out in e gnd npn13G2 Nx=1" in lines
    # the probe goes inside the cell, and the other cell's XQ2 is untouched
    assert lines.index("vprobe out out_open 0") < lines.index(".ends amp")
    assert "XQ2 a b 0 gnd npn13G2 Nx=1" in lines


def test_names_are_case_blind():
    text = break_node(NETLIST, "AMP", "xq1", "IN", "in_open", [])
    assert "XQ1 out in_open e gnd npn13G2 Nx=1" in text.splitlines()


@pytest.mark.parametrize("cell, device, node, message", [
    ("nocell", "XQ1", "in", "subcircuit nocell found 0"),
    ("amp", "XQ9", "in", "device XQ9 found 0"),
    ("amp", "XQ1", "vcc", "node vcc is on device XQ1 0"),
])
def test_missing_parts_fail(cell, device, node, message):
    with pytest.raises(MeasureError, match=message):
        break_node(NETLIST, cell, device, node, "new", [])


def test_a_node_twice_on_the_device_fails():
    with pytest.raises(MeasureError, match="2 times"):
        break_node(".subckt amp a b\nXD1 a a b diode\n.ends\n", "amp", "XD1", "a", "new", [])


def test_a_cell_without_ends_fails():
    with pytest.raises(MeasureError, match="no .ends"):
        break_node(".subckt amp a b\nXQ1 a b 0 0 npn13G2\n", "amp", "XQ1", "a", "new", [])
