#!/usr/bin/env python3
import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mixmeas import MeasureError
from mixmeas.contrib import group_contributions
from mixmeas.netlist import npn_by_base
from mixmeas.noise import dsb_noise_factor, frozen_phase_average, lo_phase_levels
from mixmeas.rawfile import read_raw

# ngspice has no periodic noise analysis, so the figure is an estimate: the quad is held with one side on, the core's
# output noise near each odd LO harmonic is converted with c_k = (2/(pi k))^2 per sideband, and the IF chain is run
# at the IF itself.
F_LO = 905e6
F_IF = 10e6
HARMONICS = (1, 3, 5, 7)
HOLD = 160e-6
LO_EMF = 0.2  # peak per pin, open circuit
PHASES = 64

# held quad: 160 uA through the 1.9 kohm base resistors puts the LO bases 0.3 V apart
CIRCUIT = """
vcc vcc 0 {vdd}
vpd pd 0 0
xdut vcc 0 rf_p rf_n lo_p lo_n if_p if_n pd
+ trim0 trim1 trim2 trim3 trim4 half fast_settle cal_en comp_en strobe comp mixer_analog
xties vcc 0 trim0 trim1 trim2 trim3 trim4 half fast_settle cal_en comp_en strobe comp reset_ties
vrfp srfp 0 dc 0 ac 1
vrfn srfn 0 dc 0 ac 1 180
rsp srfp rf_p 50
rsn srfn rf_n 50
rlp lo_p 0 50
rln lo_n 0 50
rl if_p if_n 10k
cl if_p if_n 1p
iqp 0 xdut.qp dc {hold}
iqn xdut.qn 0 dc {hold}
itp 0 xdut.op dc 0 ac 1
itn 0 xdut.on dc 0 ac 1 180
"""

CORE_CONTROL = """
.control
set filetype=ascii
noise v(xdut.op, xdut.on) vrfp dec 200 500meg 7g 1
setplot noise1
write core_noise.raw
alter vrfp ac = 0
alter vrfn ac = 0
ac dec 200 500meg 7g
write core_z.raw v(xdut.op, xdut.on)
noise v(xdut.x, xdut.y) vrfp lin 2 {f3} {f5} 1
setplot noise3
write quad_noise.raw
.endc
"""

IF_CONTROL = """
.control
set filetype=ascii
noise v(if_p, if_n) vrfp lin 1 {fif} {fif} 1
setplot noise1
write if_noise.raw
alter vrfp ac = 0
alter vrfn ac = 0
ac lin 1 {fif} {fif}
write if_z.raw v(if_p, if_n)
.endc
"""

# FROZEN PHASE
# The LO pins are driven from 50 ohm sources for the transfer to the quad bases, then the quad is held by DC
# currents at each LO level in turn and its noise and the LO port's are read at the IF pins.
LO_SOURCES = """
vlop slop 0 dc 0 ac 1
vlon slon 0 dc 0 ac 1 180
rlp slop lo_p 50
rln slon lo_n 50
"""
TRANSFER_CONTROL = """
.control
set filetype=ascii
op
write hold_op.raw v(xdut.qp, xdut.qn)
alter vrfp ac = 0
alter vrfn ac = 0
ac lin 1 {flo} {flo}
write lo_transfer.raw v(xdut.qp, xdut.qn)
.endc
"""
FROZEN_STEP = """alter iqp dc = {current}
alter iqn dc = {current}
noise v(if_p, if_n) vrfp lin 1 {fif} {fif} 1
write frozen_{index}.raw
"""
LO_PORT = (".xlo.", "rlp", "rln")

# CONTRIBUTION GROUPS
# Device paths are matched in order, and the first group that matches takes the device.
CORE_GROUPS = [
    ("source", ("rsp", "rsn")),
    ("termination", (".xrf.",)),
    ("pair", ()),
    ("quad", ()),
    ("pair_tails", (".xtail.xm1", ".xtail.xm2")),
    ("quad_tails", (".xtail.xm3", ".xtail.xm4")),
    ("pair_loads", (".xtail.xr1", ".xtail.xr2")),
    ("lo_input", (".xlo.", "rlp", "rln")),
    ("bias", (".xbias.",)),
]
# Each device counts in one run only: the core's near the LO harmonics, the IF chain's at the IF.
CORE_DEVICES = (".xrf.", ".xcore.", ".xtail.", ".xlo.", ".xbias.", "rsp", "rsn", "rlp", "rln")
IF_DEVICES = (".xfilter.", ".xpost.", ".xdac.", ".xcomp.", "rl")
BASE_SHOT = (".xpost.xq7_", ".xpost.xq8_")
IF_GROUPS = [
    ("if_loads", (".xfilter.",)),
    ("post_amp_base_bias", (".xpost.xrb", ".xpost.xm1", ".xpost.xm2")),
    ("post_amp", (".xpost.",)),
    ("trim_dac", (".xdac.",)),
    ("comparator", (".xcomp.",)),
    ("load", ("rl",)),
]


def run_deck(name, text, folder):
    path = folder / name
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    (folder / (name + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise MeasureError(f"ngspice failed on {name}; see {path}.log")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    top = Path.cwd() / "spice" / "mixer.sp"
    ties = Path.cwd() / "benches" / "reset_ties.sp"
    vdd = float(os.environ["SIGNOFF_VDD"])

    # The core's devices are found by their bases, because an extracted core renumbers them.
    bases = npn_by_base(Path(netlist).read_text(), "mixer_core")
    core_devices = {role: tuple(f".xcore.{name}." for net in nets for name in bases.get(net, ()))
                    for role, nets in (("pair", ("bp", "bn")), ("quad", ("lo_p", "lo_n")))}
    for role, keys in core_devices.items():
        if len(keys) < 4:
            raise MeasureError(f"the mixer core has {len(keys)} {role} devices")
    core_groups = [(name, core_devices.get(name, keys)) for name, keys in CORE_GROUPS]
    frozen_devices = core_devices["quad"] + LO_PORT
    base = (f"* noise bench\n.include {header}\n.include {netlist}\n.include {top}\n.include {ties}\n"
            + CIRCUIT.replace("{vdd}", f"{vdd}").replace("{hold}", f"{HOLD:g}"))
    run_deck("core.sp", base + CORE_CONTROL.format(f3=3 * F_LO, f5=5 * F_LO) + ".end\n", folder)
    run_deck("if.sp", base + IF_CONTROL.format(fif=F_IF) + ".end\n", folder)

    # LO levels at the quad bases, held one at a time by currents scaled from the hold's own drop
    frozen_base = base.replace("rlp lo_p 0 50\nrln lo_n 0 50\n", LO_SOURCES)
    if frozen_base == base:
        raise MeasureError("the LO source lines of the noise circuit were not found")
    run_deck("transfer.sp", frozen_base + TRANSFER_CONTROL.format(flo=F_LO) + ".end\n", folder)
    hold_drop = float(read_raw(folder / "hold_op.raw")["v(xdut.qp,xdut.qn)"][0].real)
    lo_gain = abs(read_raw(folder / "lo_transfer.raw")["v(xdut.qp,xdut.qn)"][0]) / 2
    levels, weights = lo_phase_levels(2 * LO_EMF * lo_gain, PHASES)
    steps = "".join(FROZEN_STEP.format(current=HOLD * level / hold_drop, fif=F_IF, index=index)
                    for index, level in enumerate(levels))
    run_deck("frozen.sp", frozen_base + ".control\nset filetype=ascii\n" + steps + ".endc\n.end\n", folder)
    frozen_psd = []
    for index in range(PHASES):
        plot = read_raw(folder / f"frozen_{index}.raw")
        parts = group_contributions(plot, [("switching", frozen_devices)])
        if "switching" not in parts:
            raise MeasureError(f"frozen level {index} holds no quad or LO port contribution")
        frozen_psd.append(float(parts["switching"][0]))
    quad_switching = frozen_phase_average(frozen_psd, weights)

    core = read_raw(folder / "core_noise.raw")
    core_z = read_raw(folder / "core_z.raw")
    quad = read_raw(folder / "quad_noise.raw")
    chain = read_raw(folder / "if_noise.raw")
    if_z = read_raw(folder / "if_z.raw")

    # core output noise as a current: divide by the load impedance seen at the quad collectors
    freq = core["frequency"].real
    z_core = abs(core_z["v(xdut.op,xdut.on)"])
    if len(z_core) != len(freq):
        raise MeasureError("noise and impedance sweeps differ in length")
    core_parts = group_contributions(core, core_groups, skip=IF_DEVICES)
    core_terms = {name: (freq, psd / z_core ** 2) for name, psd in core_parts.items()}

    z_if = abs(if_z["v(if_p,if_n)"][0])
    if_groups = group_contributions(chain, IF_GROUPS, skip=CORE_DEVICES,
                                    split={"post_amp_base_shot": (BASE_SHOT, ("_ib", "_ibep"))})
    if_terms = {"if_" + name if name in core_terms else name: float(value[0]) for name, value in if_groups.items()}
    if_terms["quad_switching"] = quad_switching

    result = dsb_noise_factor(core_terms, if_terms, z_if, F_LO, F_IF, HARMONICS)
    print("note: DSB estimate from .noise of the held-switched core and of the IF chain")
    print(f"note: quad and LO port from a frozen-phase estimate at {PHASES} LO levels over half a period, "
          "read at the IF and taken as white, added to the held run in nf_dsb_db as share_quad_switching")
    print(f"nf_dsb_db = {result['nf_db']:.4f}")
    for name, share in sorted(result["shares"].items()):
        print(f"share_{name} = {share:.4f}")
    print(f"share_folding = {result['folding_share']:.4f}")
    for k, factor in result["conversion"].items():
        print(f"conversion_c{k} = {factor:.5f}")
    print(f"if_transimpedance_ohm = {z_if:.2f}")
    print(f"lo_base_swing_v = {2 * LO_EMF * lo_gain:.4f}")
    print(f"hold_drop_v = {hold_drop:.4f}")
    onoise = quad["onoise_spectrum"].real
    print(f"quad_noise_3lo_nv = {onoise[0] * 1e9:.4f}")
    print(f"quad_noise_5lo_nv = {onoise[1] * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, ValueError, IndexError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
