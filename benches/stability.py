#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mixmeas import MeasureError
from mixmeas.loopbreak import break_node

# POST-AMPLIFIER LOOP
# The loop runs from each collector through the feedback switch and resistor to a follower base, and back through
# the follower, CF3/CF4 and the pair. It is opened at the follower bases by a series voltage source and a shunt
# current source (Middlebrook's double injection), so every load on both sides of the break is kept.
PROBES = """vinj7 j7 fb7 dc 0 ac 0.5
vinj8 j8 fb8 dc 0 ac 0.5 180
vsense7 j7 q7 dc 0
vsense8 j8 q8 dc 0
iinj7 0 j7 dc 0 ac 0
iinj8 0 j8 dc 0 ac 0 180"""

CIRCUIT = """
vcc vcc 0 {vdd}
vpd pd 0 0
xdut vcc 0 rf_p rf_n lo_p lo_n if_p if_n pd mixer_reset
xrf rf_p rf_n port_quiet
xlo lo_p lo_n port_quiet
xload if_p if_n if_load

* BIAS LOOP
* A second bias cell with the macro's loads, its loop opened at the M6 gates in the same way.
xbias vcc 0 bias_pd ntail_b vb_pair_b vb_quad_b sense bias_in bias
xbias_loads vcc 0 ntail_b vb_pair_b vb_quad_b bias_loads
vbias_pd bias_pd 0 0
vinj junction sense dc 0 ac 1
vsense junction bias_in dc 0
iinj 0 junction dc 0 ac 0
"""

# Each loop: T = (Tv Ti - 1) / (Tv + Ti + 2), from one run with the voltage sources and one with the current sources.
CONTROL = """
.control
ac dec 100 10k 20g
let tv_post = -(v(xdut.xanalog.xpost.fb7) - v(xdut.xanalog.xpost.fb8)) / (v(xdut.xanalog.xpost.j7) - v(xdut.xanalog.xpost.j8))
let tv_bias = -v(sense) / v(junction)
alter @v.xdut.xanalog.xpost.vinj7[acmag] = 0
alter @v.xdut.xanalog.xpost.vinj8[acmag] = 0
alter @i.xdut.xanalog.xpost.iinj7[acmag] = 0.5
alter @i.xdut.xanalog.xpost.iinj8[acmag] = 0.5
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 100 10k 20g
let ti_injected = i(v.xdut.xanalog.xpost.vinj7) - i(v.xdut.xanalog.xpost.vinj8)
let ti_post = ti_injected / (i(v.xdut.xanalog.xpost.vsense7) - i(v.xdut.xanalog.xpost.vsense8))
let ti_bias = i(vinj) / i(vsense)
let tpost = (ac1.tv_post * ti_post - 1) / (ac1.tv_post + ti_post + 2)
let tbias = (ac1.tv_bias * ti_bias - 1) / (ac1.tv_bias + ti_bias + 2)
let pmag = mag(tpost)
let pph = 180 / pi * cph(tpost)
let bmag = mag(tbias)
let bph = 180 / pi * cph(tbias)
meas ac t_post_dc find pmag at=10k
meas ac t_10mhz find pmag at=10meg
meas ac p_unity when pmag=1 fall=last
meas ac pph_unity find pph at=p_unity
meas ac t_bias_dc find bmag at=10k
meas ac b_unity when bmag=1 fall=last
meas ac bph_unity find bph at=b_unity
let pm_post_amp_deg = 180 + pph_unity
let pm_bias_deg = 180 + bph_unity
print t_post_dc t_10mhz p_unity pm_post_amp_deg t_bias_dc b_unity pm_bias_deg
.endc
"""
FIGURES = ("t_post_dc", "t_10mhz", "p_unity", "pm_post_amp_deg", "t_bias_dc", "b_unity", "pm_bias_deg")


def open_post_amp(netlist):
    netlist = break_node(netlist, "post_amp", "XQ9", "fb7", "q7", [])
    return break_node(netlist, "post_amp", "XQ10", "fb8", "q8", PROBES.splitlines())


def read_figures(log):
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if not found:
            raise MeasureError(f"ngspice printed no {name}")
        figures[name] = float(found[-1])
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    root = Path.cwd()
    netlist = open_post_amp(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    (folder / "cells_open.spice").write_text(netlist)
    deck = (f"* stability bench\n.include {os.environ['SIGNOFF_HEADER']}\n.include {folder / 'cells_open.spice'}\n"
            f".include {root / 'spice' / 'mixer.sp'}\n.include {root / 'benches' / 'reset_ties.sp'}\n"
            f".include {root / 'benches' / 'ports.sp'}\n.include {root / 'benches' / 'bias_loads.sp'}\n"
            + CIRCUIT.replace("{vdd}", os.environ["SIGNOFF_VDD"]) + CONTROL + ".end\n")
    (folder / "stability.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "stability.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "stability.sp.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.MULTILINE | re.IGNORECASE):
        raise MeasureError("ngspice failed on stability.sp; see stability.sp.log")
    figures = read_figures(log)

    print("note: each loop opened by double injection, the post-amplifier's at its follower bases")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    print(f"pm_deg = {min(figures['pm_post_amp_deg'], figures['pm_bias_deg']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
