import os
import re
from pathlib import Path

STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")

# The platform keeps this cell out of the flow (DONT_USE_CELLS), and its SPICE pins differ from its Verilog.
UNUSED = {"sg13g2_slgcp_1"}


def test_spice_pins_follow_the_verilog_ports():
    """mk/flow.mk appends VDD and VSS to each cell's Verilog ports and write_spice connects by that order."""
    verilog = (STDCELL / "verilog" / "sg13g2_stdcell.v").read_text()
    spice = (STDCELL / "spice" / "sg13g2_stdcell.spice").read_text()
    ports = {name: [pin.strip() for pin in pins.split(",") if pin.strip()]
             for name, pins in re.findall(r"^module\s+(\w+)\s*\(([^)]*)\)\s*;", verilog, re.M)}
    pins = {name: rest.split() for name, rest in re.findall(r"^\.subckt\s+(\S+)\s+(.*)$", spice, re.M)}
    assert len(pins) > 80
    assert pins["sg13g2_nor2b_1"] == ["Y", "A", "B_N", "VDD", "VSS"]
    differ = {name for name in pins if ports.get(name, [None]) + ["VDD", "VSS"] != pins[name]}
    assert differ == UNUSED
