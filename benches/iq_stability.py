#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from mixmeas import MeasureError
from stability import open_post_amp

# Both post-amplifier loops are opened at their follower bases as in the single macro's stability bench, and the
# bias loop is opened in a second bias cell that carries the loads of both channels.
CIRCUIT = """
vcc vcc 0 {vdd}
vpd pd 0 0
xdut vcc 0 rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n pd mixer_iq_reset
xrf rf_p rf_n port_quiet
xlo lo_p lo_n port_quiet
xloadi ifi_p ifi_n if_load
xloadq ifq_p ifq_n if_load

xbias vcc 0 bias_pd ntail_b vb_pair_b vb_quad_b sense bias_in bias
xbias_loads_i vcc 0 ntail_b vb_pair_b vb_quad_b bias_loads
xbias_loads_q vcc 0 ntail_b vb_pair_b vb_quad_b bias_loads
vbias_pd bias_pd 0 0
vinj junction sense dc 0 ac 1
vsense junction bias_in dc 0
iinj 0 junction dc 0 ac 0
"""

LOOP_GAIN = """let tv_{ch} = -(v(xdut.xanalog.x{ch}.xpost.fb7) - v(xdut.xanalog.x{ch}.xpost.fb8)) / (v(xdut.xanalog.x{ch}.xpost.j7) - v(xdut.xanalog.x{ch}.xpost.j8))
"""
SWITCH = """alter @v.xdut.xanalog.x{ch}.xpost.vinj7[acmag] = 0
alter @v.xdut.xanalog.x{ch}.xpost.vinj8[acmag] = 0
alter @i.xdut.xanalog.x{ch}.xpost.iinj7[acmag] = 0.5
alter @i.xdut.xanalog.x{ch}.xpost.iinj8[acmag] = 0.5
"""
MARGIN = """let ti_{ch} = (i(v.xdut.xanalog.x{ch}.xpost.vinj7) - i(v.xdut.xanalog.x{ch}.xpost.vinj8)) / (i(v.xdut.xanalog.x{ch}.xpost.vsense7) - i(v.xdut.xanalog.x{ch}.xpost.vsense8))
let t_{ch} = (ac1.tv_{ch} * ti_{ch} - 1) / (ac1.tv_{ch} + ti_{ch} + 2)
let mag_{ch} = mag(t_{ch})
let phase_{ch} = 180 / pi * cph(t_{ch})
meas ac t_dc_{ch} find mag_{ch} at=10k
meas ac unity_{ch} when mag_{ch}=1 fall=last
meas ac phase_unity_{ch} find phase_{ch} at=unity_{ch}
let pm_post_amp_{ch}_deg = 180 + phase_unity_{ch}
print t_dc_{ch} unity_{ch} pm_post_amp_{ch}_deg
"""
CHANNELS = ("i", "q")


def control():
    # T = (Tv Ti - 1) / (Tv + Ti + 2), from one run with the voltage sources and one with the current sources
    text = ".control\nac dec 100 10k 20g\n"
    text += "".join(LOOP_GAIN.format(ch=ch) for ch in CHANNELS)
    text += "let tv_bias = -v(sense) / v(junction)\n"
    text += "".join(SWITCH.format(ch=ch) for ch in CHANNELS)
    text += "alter vinj acmag = 0\nalter iinj acmag = 1\nac dec 100 10k 20g\n"
    text += "".join(MARGIN.format(ch=ch) for ch in CHANNELS)
    text += """let ti_bias = i(vinj) / i(vsense)
let tbias = (ac1.tv_bias * ti_bias - 1) / (ac1.tv_bias + ti_bias + 2)
let bmag = mag(tbias)
let bph = 180 / pi * cph(tbias)
meas ac t_bias_dc find bmag at=10k
meas ac b_unity when bmag=1 fall=last
meas ac bph_unity find bph at=b_unity
let pm_bias_deg = 180 + bph_unity
print t_bias_dc b_unity pm_bias_deg
.endc
"""
    return text


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    root = Path.cwd()
    netlist = open_post_amp(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    (folder / "cells_open.spice").write_text(netlist)
    includes = [os.environ["SIGNOFF_HEADER"], folder / "cells_open.spice", root / "spice" / "mixer_iq.sp",
                root / "benches" / "reset_ties.sp", root / "benches" / "reset_ties_iq.sp",
                root / "benches" / "ports.sp", root / "benches" / "bias_loads.sp"]
    deck = ("* I/Q stability bench\n" + "".join(f".include {path}\n" for path in includes)
            + CIRCUIT.replace("{vdd}", os.environ["SIGNOFF_VDD"]) + control() + ".end\n")
    (folder / "iq_stability.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "iq_stability.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "iq_stability.sp.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.MULTILINE | re.IGNORECASE):
        raise MeasureError("ngspice failed on iq_stability.sp; see iq_stability.sp.log")

    names = [f"pm_post_amp_{ch}_deg" for ch in CHANNELS] + ["pm_bias_deg", "b_unity"]
    names += [f"unity_{ch}" for ch in CHANNELS]
    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if not found:
            raise MeasureError(f"ngspice printed no {name}")
        figures[name] = float(found[-1])

    print("note: each loop opened by double injection, the post-amplifiers' at their follower bases")
    for name in names:
        print(f"{name} = {figures[name]:.6g}")
    margins = [figures[name] for name in names if name.startswith("pm_")]
    print(f"pm_deg = {min(margins):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"iq_stability: {error}", file=sys.stderr)
        sys.exit(1)
