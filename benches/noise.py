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
HOLD = 160e-6  # trial hold current, scaled to the LO crest
LO_EMF = 0.2  # peak per pin, open circuit
PHASES = 64

# The quad is held with Q3/Q6 on by DC currents through the base resistors, at the crest that the LO delivers
# between the bases.
CIRCUIT = """
vcc vcc 0 {vdd}
vpd pd 0 0
xdut vcc 0 rf_p rf_n lo_p lo_n if_p if_n pd mixer_reset
xsource rf_p rf_n rf_source acm=1
xlo_port lo_p lo_n port_quiet
xload if_p if_n if_load
iqp 0 xdut.xanalog.qp dc {hold}
iqn xdut.xanalog.qn 0 dc {hold}
itp 0 xdut.xanalog.op dc 0 ac 1
itn 0 xdut.xanalog.on dc 0 ac 1 180
"""
RF_OFF = """alter v.xsource.vp1 ac = 0
alter v.xsource.vn1 ac = 0
"""

CORE_CONTROL = """
.control
set filetype=ascii
op
write held_op.raw v({qp}, {qn})
noise v({op}, {on}) v.xsource.vp1 dec 200 500meg 7g 1
setplot noise1
write core_noise.raw
""" + RF_OFF + """ac dec 200 500meg 7g
write core_z.raw v({op}, {on})
noise v({x}, {y}) v.xsource.vp1 lin 2 {f3} {f5} 1
setplot noise3
write quad_noise.raw
.endc
"""

IF_CONTROL = """
.control
set filetype=ascii
noise v({if_p}, {if_n}) v.xsource.vp1 lin 1 {fif} {fif} 1
setplot noise1
write if_noise.raw
""" + RF_OFF + """ac lin 1 {fif} {fif}
write if_z.raw v({if_p}, {if_n})
.endc
"""

# FROZEN PHASE
# The LO pins are driven from 50 ohm sources for the transfer to the quad bases, then the quad is held by DC
# currents at each LO level in turn and its noise and the LO port's are read at the IF pins.
LO_QUIET = "xlo_port lo_p lo_n port_quiet\n"
LO_SOURCES = "xlo_port lo_p lo_n rf_source acm=1\n"
TRANSFER_CONTROL = """
.control
set filetype=ascii
op
write hold_op.raw v({qp}, {qn})
""" + RF_OFF + """ac lin 1 {flo} {flo}
write lo_transfer.raw v({qp}, {qn})
.endc
"""
FROZEN_STEP = """alter iqp dc = {current}
alter iqn dc = {current}
noise v({if_p}, {if_n}) v.xsource.vp1 lin 1 {fif} {fif} 1
write frozen_{index}.raw
"""
LO_PORT = (".xlo.", ".xlo_port.")

# CONTRIBUTION GROUPS
# Device paths are matched in order, and the first group that matches takes the device.
CORE_GROUPS = [
    ("source", (".xsource.",)),
    ("termination", (".xrf.",)),
    ("pair", ()),
    ("quad", ()),
    ("pair_tails", (".xtail.xm1", ".xtail.xm2")),
    ("quad_tails", (".xtail.xm3", ".xtail.xm4")),
    ("pair_loads", (".xtail.xr1", ".xtail.xr2")),
    ("lo_input", LO_PORT),
    ("bias", (".xbias.",)),
]
# Each device counts in one run only: the core's near the LO harmonics, the IF chain's at the IF.
CORE_DEVICES = (".xrf.", ".xcore.", ".xtail.", ".xlo.", ".xbias.", ".xsource.", ".xlo_port.")
IF_DEVICES = (".xfilter.", ".xpost.", ".xdac.", ".xcomp.", ".xties.", ".xload.")
BASE_SHOT = (".xpost.xq7_", ".xpost.xq8_")
IF_GROUPS = [
    ("if_loads", (".xfilter.",)),
    ("post_amp_base_bias", (".xpost.xrb", ".xpost.xm1", ".xpost.xm2")),
    ("post_amp", (".xpost.",)),
    ("trim_dac", (".xdac.",)),
    ("comparator", (".xcomp.",)),
    ("load", (".xload.",)),
]


def run_deck(name, text, folder):
    path = folder / name
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    (folder / (name + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise MeasureError(f"ngspice failed on {name}; see {path}.log")


# MACRO
# Nodes and device paths of the single macro, and the deck around it
SINGLE = {
    "circuit": CIRCUIT,
    "top": ("spice/mixer.sp", "benches/reset_ties.sp", "benches/ports.sp"),
    "quad_bases": ("xdut.xanalog.qp", "xdut.xanalog.qn"),
    "core_out": ("xdut.xanalog.op", "xdut.xanalog.on"),
    "quad_emitters": ("xdut.xanalog.x", "xdut.xanalog.y"),
    "if_out": ("if_p", "if_n"),
    "core": ".xcore.",
    "lo_port": LO_PORT,
    "core_devices": CORE_DEVICES,
}


def lo_crest(base, folder, macro):
    """LO peak between the quad bases from the small-signal transfer of the passive LO input, and the hold current
    for a level between the bases, scaled from the drop of the trial hold current."""
    qp, qn = macro["quad_bases"]
    run_deck("transfer.sp", base.replace("{hold}", f"{HOLD:g}") + TRANSFER_CONTROL.format(flo=F_LO, qp=qp, qn=qn)
             + ".end\n", folder)
    hold_drop = float(read_raw(folder / "hold_op.raw")[f"v({qp},{qn})"][0].real)
    lo_gain = abs(read_raw(folder / "lo_transfer.raw")[f"v({qp},{qn})"][0]) / 2
    return 2 * LO_EMF * lo_gain, lambda level: HOLD * level / hold_drop


def flat_levels(crest):
    return lo_phase_levels(crest, PHASES)


def estimate(macro, crest_of=lo_crest, levels_of=flat_levels):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    qp, qn = macro["quad_bases"]
    op, on = macro["core_out"]
    x, y = macro["quad_emitters"]
    if_p, if_n = macro["if_out"]

    # The core's devices are found by their bases, because an extracted core renumbers them.
    bases = npn_by_base(Path(netlist).read_text(), "mixer_core")
    core_devices = {role: tuple(f"{macro['core']}{name}." for net in nets for name in bases.get(net, ()))
                    for role, nets in (("pair", ("bp", "bn")), ("quad", ("lo_p", "lo_n")))}
    for role, keys in core_devices.items():
        if len(keys) < 4:
            raise MeasureError(f"the mixer core has {len(keys)} {role} devices")
    core_groups = [(name, core_devices.get(name, keys)) for name, keys in CORE_GROUPS]
    core_groups = [(name, macro["lo_port"] if name == "lo_input" else keys) for name, keys in core_groups]
    frozen_devices = core_devices["quad"] + macro["lo_port"]
    includes = "".join(f".include {Path.cwd() / path}\n" for path in macro["top"])
    base = (f"* noise bench\n.include {header}\n.include {netlist}\n{includes}"
            + macro["circuit"].replace("{vdd}", f"{vdd}"))
    frozen_base = base.replace(LO_QUIET, LO_SOURCES)
    if frozen_base == base:
        raise MeasureError("the LO port line of the noise circuit was not found")

    # LO crest between the quad bases, and the hold current that puts it there
    crest, current_for = crest_of(frozen_base, folder, macro)
    hold = current_for(crest)

    held = base.replace("{hold}", f"{hold:.6g}")
    run_deck("core.sp", held + CORE_CONTROL.format(f3=3 * F_LO, f5=5 * F_LO, qp=qp, qn=qn, op=op, on=on, x=x, y=y)
             + ".end\n", folder)
    run_deck("if.sp", held + IF_CONTROL.format(fif=F_IF, if_p=if_p, if_n=if_n) + ".end\n", folder)
    held_drop = float(read_raw(folder / "held_op.raw")[f"v({qp},{qn})"][0].real)

    # LO levels at the quad bases, held one at a time by currents scaled from the trial hold's drop
    levels, weights = levels_of(crest)
    steps = "".join(FROZEN_STEP.format(current=current_for(level), fif=F_IF, index=index, if_p=if_p, if_n=if_n)
                    for index, level in enumerate(levels))
    run_deck("frozen.sp", frozen_base.replace("{hold}", f"{HOLD:g}") + ".control\nset filetype=ascii\n" + steps
             + ".endc\n.end\n", folder)
    frozen_psd = []
    for index in range(len(levels)):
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
    z_core = abs(core_z[f"v({op},{on})"])
    if len(z_core) != len(freq):
        raise MeasureError("noise and impedance sweeps differ in length")
    core_parts = group_contributions(core, core_groups, skip=IF_DEVICES)
    core_terms = {name: (freq, psd / z_core ** 2) for name, psd in core_parts.items()}

    z_if = abs(if_z[f"v({if_p},{if_n})"][0])
    if_groups = group_contributions(chain, IF_GROUPS, skip=macro["core_devices"],
                                    split={"post_amp_base_shot": (BASE_SHOT, ("_ib", "_ibep"))})
    if_terms = {"if_" + name if name in core_terms else name: float(value[0]) for name, value in if_groups.items()}
    if_terms["quad_switching"] = quad_switching

    result = dsb_noise_factor(core_terms, if_terms, z_if, F_LO, F_IF, HARMONICS)
    onoise = quad["onoise_spectrum"].real
    return result, {"z_if": z_if, "crest": crest, "held_drop": held_drop, "quad_onoise": onoise}


def report(result, extra):
    print(f"nf_dsb_db = {result['nf_db']:.4f}")
    for name, share in sorted(result["shares"].items()):
        print(f"share_{name} = {share:.4f}")
    print(f"share_folding = {result['folding_share']:.4f}")
    for k, factor in result["conversion"].items():
        print(f"conversion_c{k} = {factor:.5f}")
    print(f"if_transimpedance_ohm = {extra['z_if']:.2f}")
    print(f"lo_base_swing_v = {extra['crest']:.4f}")
    print(f"hold_drop_v = {extra['held_drop']:.4f}")


def main():
    result, extra = estimate(SINGLE)
    print("note: DSB estimate from .noise of the held-switched core and of the IF chain")
    print(f"note: quad and LO port from a frozen-phase estimate at {PHASES} LO levels over half a period, "
          "read at the IF and taken as white, added to the held run in nf_dsb_db as share_quad_switching")
    report(result, extra)
    print(f"quad_noise_3lo_nv = {extra['quad_onoise'][0] * 1e9:.4f}")
    print(f"quad_noise_5lo_nv = {extra['quad_onoise'][1] * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, ValueError, IndexError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
