#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mixmeas import MeasureError
from mixmeas.gain import DRIFT_ORDER, WINDOW_START, conversion_gain_db
from mixmeas.model import (calibrated_offset, cascade_intercept, dac_steps, differential_transfer, first_order_pole,
                           high_pass_corner, input_noise_density, pin_dbm, quad_conversion, settle_time, shelf_gain,
                           two_tone_intercept, worst_residual)
from mixmeas.rawfile import read_raw
from mixmeas.spectrum import remove_baseline
from mixmeas.waves import read_table

F_RF = 915e6
F_LO = 905e6
F_IF = 10e6
QUAD_DRIVE = 25e-6  # DC per side at the quad emitters
PAIR_TONES = (900e6, 920e6)
PAIR_TONE_DBM = -15
IF_TONES = (10e6, 12e6)
IF_TONE_CURRENT = 60e-6
START_TOLERANCE = 0.01
TIMEOUT = 1800

# BLOCKS
# The leaves are wired as in mixer_analog, with ammeters between the quad collectors and the IF filter, and the
# logic's controls tied through 1 kohm to the reset state (trim code 16, calibration off).
BLOCKS = """
vcc vcc 0 {vdd}
vpd pd 0 0
xbias vcc 0 pd ntail vb_pair vb_quad bias_loop bias_loop bias
xrf_input rf_p rf_n vb_pair bp bn 0 rf_input
xlo_input lo_p lo_n vb_quad qp qn 0 lo_input
xcore bp bn qp qn c1 c2 e1 e2 x y cp cn 0 mixer_core
vop cp op dc 0
von cn on dc 0
xtail vcc 0 ntail pd e1 e2 x y c1 c2 core_tail
xfilter vcc op on 0 if_filter
xpost vcc 0 ntail vb_pair pd fast_settle cal_en op on if_p if_n post_amp
xdac vcc 0 ntail trim0 trim1 trim2 trim3 trim4 half if_p if_n trim_dac
xcomp vcc 0 ntail if_p if_n strobe comp_en comp comparator
xwl_bias ntail vb_pair vb_quad 0 wl_bias
xwl_rf bp bn 0 wl_rf_input
xwl_lo qp qn 0 wl_lo_input
xwl_tail ntail 0 wl_core_tail
xwl_filter op on 0 wl_if_filter
xwl_post if_p if_n 0 wl_post_amp
ccomp comp 0 5f
rcomp comp 0 100meg
xload if_p if_n if_load
"""
CONTROLS = ("trim0", "trim1", "trim2", "trim3", "trim4", "half", "fast_settle", "cal_en", "comp_en", "strobe")
RESET_STATE = {"trim4"}

# SOURCES
RF_AC = "xrf rf_p rf_n rf_source acm=1\n"
RF_QUIET = "xrf rf_p rf_n port_quiet\n"
RF_TWO_TONE = "xrf rf_p rf_n rf_source emf={amplitude} freq={f1} emf2={amplitude} freq2={f2}\n"
# quad held with Q3/Q6 on: 160 uA through the 1.9 kohm base resistors puts the LO bases 0.3 V apart
LO_HELD = """
xlo lo_p lo_n port_quiet
iqp 0 qp dc 160u
iqn qn 0 dc 160u
"""
LO_QUIET = "xlo lo_p lo_n port_quiet\n"
LO_RUNNING = "xlo lo_p lo_n lo_source\n"

# SMALL-SIGNAL RUNS
AC_CONTROL = """
itp 0 op dc 0 ac 0
itn 0 on dc 0 ac 0
.control
set filetype=ascii
ac lin 1 {frf} {frf}
write core_ac.raw v(rf_p) v(rf_n) i(vop) i(von)
alter v.xrf.vp1 ac = 0
alter v.xrf.vn1 ac = 0
alter itp ac = 1
alter itn ac = -1
ac dec 40 10k 2g
write if_ac.raw v(op) v(on) v(if_p) v(if_n)
alter vfast_settle dc = {vdd}
ac dec 40 10k 2g
write hold_ac.raw v(op) v(on) v(if_p) v(if_n)
.endc
"""

# DAC LEVELS
# Each operating point turns one trim bit or the half-LSB cell on alone. Code 16 is bit 4 alone.
DAC_STEP = """alter v{control} dc = {level}
op
let level = v(if_p) - v(if_n)
echo "dac_level {name} $&level"
"""

# SWITCHING QUAD
# The window starts after the LO coupling network has settled and holds 20 LO periods.
QUAD_CONTROL = """
ixp x 0 dc {drive}
ixn 0 y dc {drive}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10p {stop} 0 10p
wrdata quad_plus.txt i(vop) i(von)
alter ixp dc = -{drive}
alter ixn dc = -{drive}
tran 10p {stop} 0 10p
wrdata quad_minus.txt i(vop) i(von)
.endc
"""
QUAD_START = 30e-9
QUAD_PERIODS = 20

# TWO TONES
PAIR_CONTROL = """
.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 5p {stop} 0 5p
wrdata pair.txt v(rf_p) v(rf_n) i(vop) i(von)
.endc
"""
PAIR_START = 20e-9
PAIR_WINDOW = 50e-9

IF_CONTROL = """
itp 0 op dc 0 sin(0 {current} {f1})
itp2 0 op dc 0 sin(0 {current} {f2})
itn op2 0 dc 0 sin(0 {current} {f1})
itn2 op2 0 dc 0 sin(0 {current} {f2})
vtie op2 on dc 0
.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 0.2n {stop} 0 0.2n
wrdata post.txt v(op) v(on) v(if_p) v(if_n)
.endc
"""
IF_START = 0.5e-6
IF_WINDOW = 1e-6

# BIAS START-UP
# The supply comes up with pd high, so the asleep state is reached as in the macro, and pd is released at 1.5 us.
STARTUP = """
vcc vcc 0 pwl(0 0 0.5u {vdd})
vpd pd_drive 0 pwl(0 0 0.5u {vdd} 1.5u {vdd} 1.501u 0)
xrpd pd_drive pd 0 rppd w=1u l=4u b=0 m=1
x1 vcc 0 pd ntail vb_pair vb_quad sense sense bias
xloads vcc 0 ntail vb_pair vb_quad bias_loads
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 2n 2.7u 0 2n
wrdata startup.txt v(ntail) v(vb_pair) v(vb_quad)
.endc
"""
PD_RELEASE = 1.501e-6

# MODEL RUNS
MODEL_SOURCES = ["rtl/mixer_model.sv", "rtl/cal_fsm.sv", "tb/mixer_model_run_tb.sv"]
# Each calibration wake-up releases pd at 0.1 us, is ready near 2.1 us and is read 0.1 to 0.4 us later.
CAL_RUNS = 8
CAL_SETTINGS = ["+rf_v=0", "+pd_fall_s=0.1e-6", "+record_s=1.9e-6", "+stop_s=2.7e-6", "+sample_s=1e-9"]
CAL_SETTLE = 0.1e-6
CAL_HOLD = 0.3e-6


def note(text):
    print(f"note: {text}")


def run(command, cwd, log, env=None):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT, env=env)
    log.write_text(result.stdout + result.stderr)
    return result


def run_deck(name, text, folder):
    (folder / name).write_text(text)
    result = run(["ngspice", "-b", name], folder, folder / (name + ".log"))
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"\berror\b", output, re.IGNORECASE):
        raise MeasureError(f"ngspice failed on {name}; see {folder / name}.log")
    return result.stdout


def controls(vdd, levels=None):
    levels = levels if levels is not None else {name: vdd if name in RESET_STATE else 0 for name in CONTROLS}
    return "".join(f"v{name} s_{name} 0 dc {levels[name]:g}\nr{name} s_{name} {name} 1k\n" for name in CONTROLS)


def deck(title, preamble, *parts):
    return f"* {title}\n{preamble}" + "".join(parts) + ".end\n"


# MEASUREMENTS
def small_signal(folder, preamble, vdd):
    text = deck("model: small-signal blocks", preamble, BLOCKS.replace("{vdd}", f"{vdd:g}"), controls(vdd), RF_AC,
                LO_HELD, AC_CONTROL.format(frf=F_RF, vdd=f"{vdd:g}"))
    run_deck("ac.sp", text, folder)
    core = read_raw(folder / "core_ac.raw")
    gm = differential_transfer(core["i(vop)"][0], core["i(von)"][0], core["v(rf_p)"][0], core["v(rf_n)"][0]) / 2

    figures = {"gm_s": gm}
    chain = read_raw(folder / "if_ac.raw")
    freq = chain["frequency"].real
    opon = chain["v(op)"] - chain["v(on)"]
    post = abs(chain["v(if_p)"] - chain["v(if_n)"]) / abs(opon)
    at_if = float(abs(_at(freq, opon, F_IF)))
    figures["if_transimpedance_ohm"] = at_if
    figures["if_resistance_ohm"], figures["if_pole_hz"] = first_order_pole(F_IF, at_if, 10 * F_IF,
                                                                           float(abs(_at(freq, opon, 10 * F_IF))))
    post_if = float(_at(freq, post, F_IF))
    corner = high_pass_corner(freq, post, post_if / math.sqrt(2), F_IF)
    figures["post_amp_if_gain"] = post_if
    figures["post_amp_corner_hz"] = corner
    figures["post_amp_gain"] = post_if / shelf_gain(corner, F_IF)

    # with the bases held, the corner where the transfer reaches 3 dB under the gain in the band
    held = read_raw(folder / "hold_ac.raw")
    if not np.array_equal(held["frequency"].real, freq):
        raise MeasureError("the two IF sweeps differ in frequency")
    held_post = abs(held["v(if_p)"] - held["v(if_n)"]) / abs(held["v(op)"] - held["v(on)"])
    figures["post_amp_hold_corner_hz"] = high_pass_corner(freq, held_post, figures["post_amp_gain"] / math.sqrt(2),
                                                          10 * F_IF)
    return figures


def _at(freq, values, target):
    index = int(abs(freq - target).argmin())
    if abs(freq[index] / target - 1) > 0.03:
        raise MeasureError(f"the sweep has no point near {target:g} Hz")
    if freq[index] == target:
        return values[index]
    other = index + 1 if freq[index] < target and index + 1 < len(freq) else max(index - 1, 0)
    share = math.log(target / freq[index]) / math.log(freq[other] / freq[index])
    return values[index] + share * (values[other] - values[index])


def dac(folder, preamble, vdd):
    off = {name: 0 for name in CONTROLS}
    steps = ""
    for index in range(5):
        steps += DAC_STEP.format(control=f"trim{index}", level=f"{vdd:g}", name=f"bit{index}")
        steps += f"alter vtrim{index} dc = 0\n"
    steps += DAC_STEP.format(control="half", level=f"{vdd:g}", name="half")
    first = "op\nlet level = v(if_p) - v(if_n)\necho \"dac_level zero $&level\"\n"
    text = deck("model: trim DAC levels", preamble, BLOCKS.replace("{vdd}", f"{vdd:g}"), controls(vdd, off),
                RF_QUIET, LO_QUIET, ".control\n", first, steps, ".endc\n")
    output = run_deck("dac.sp", text, folder)
    levels = {}
    for line in output.splitlines():
        match = re.match(r"\s*dac_level (\w+) (\S+)\s*$", line)
        if match:
            levels[match.group(1)] = float(match.group(2))
    missing = {"zero", "half", *(f"bit{index}" for index in range(5))} - set(levels)
    if missing:
        raise MeasureError(f"dac.sp printed no level for {', '.join(sorted(missing))}")
    result = dac_steps(levels["zero"], [levels[f"bit{index}"] for index in range(5)], levels["half"])
    result["mid_v"] = levels["bit4"]
    return result


def quad(folder, preamble, vdd):
    period = 1 / F_LO
    stop = QUAD_START + QUAD_PERIODS * period
    text = deck("model: switching quad", preamble, BLOCKS.replace("{vdd}", f"{vdd:g}"), controls(vdd), RF_QUIET,
                LO_RUNNING, QUAD_CONTROL.format(drive=f"{QUAD_DRIVE:g}", stop=f"{stop + 0.1e-9:.6g}"))
    run_deck("quad.sp", text, folder)

    # The difference of the two signs of drive cancels what the LO couples to the collectors by itself.
    currents = []
    for name in ("quad_plus.txt", "quad_minus.txt"):
        table = read_table(folder / name, ["i(vop)", "i(von)"])
        currents.append((table["time"].real, (table["i(vop)"].real - table["i(von)"].real) / 2))
    (t_plus, plus), (t_minus, minus) = currents
    on_plus = np.interp(t_minus, t_plus, plus)
    return quad_conversion(t_minus, (on_plus - minus) / 2, QUAD_DRIVE, F_LO, QUAD_START, stop)


def pair_intercept(folder, preamble, vdd):
    emf = math.sqrt(8 * 100 * 1e-3 * 10 ** (PAIR_TONE_DBM / 10)) / 2
    sources = RF_TWO_TONE.format(amplitude=f"{emf:.6g}", f1=f"{PAIR_TONES[0]:g}", f2=f"{PAIR_TONES[1]:g}")
    stop = PAIR_START + PAIR_WINDOW
    text = deck("model: pair two-tone", preamble, BLOCKS.replace("{vdd}", f"{vdd:g}"), controls(vdd), sources,
                LO_HELD, PAIR_CONTROL.format(stop=f"{stop + 0.1e-9:.6g}"))
    run_deck("pair.sp", text, folder)
    table = read_table(folder / "pair.txt", ["v(rf_p)", "v(rf_n)", "i(vop)", "i(von)"])
    t = table["time"].real
    pins = table["v(rf_p)"].real - table["v(rf_n)"].real
    current = (table["i(vop)"].real - table["i(von)"].real) / 2
    return two_tone_intercept(t, pins, current, *PAIR_TONES, PAIR_START, stop)


def post_amp_intercept(folder, preamble, vdd):
    stop = IF_START + IF_WINDOW
    low, high = IF_TONES
    text = deck("model: post-amplifier two-tone", preamble, BLOCKS.replace("{vdd}", f"{vdd:g}"), controls(vdd),
                RF_QUIET, LO_HELD,
                IF_CONTROL.format(current=f"{IF_TONE_CURRENT:g}", f1=f"{low:g}", f2=f"{high:g}",
                                  stop=f"{stop + 1e-9:.6g}"))
    run_deck("post.sp", text, folder)
    table = read_table(folder / "post.txt", ["v(op)", "v(on)", "v(if_p)", "v(if_n)"])
    t = table["time"].real
    opon = table["v(op)"].real - table["v(on)"].real
    tones = [low, high, 2 * low - high, 2 * high - low]
    t_fit, out = remove_baseline(t, table["v(if_p)"].real - table["v(if_n)"].real, IF_START, stop, 3, tones)
    return two_tone_intercept(t, opon, out, low, high, IF_START, stop, t_out=t_fit)


def bias_start(folder, preamble, vdd):
    loads = (ROOT / "benches" / "bias_loads.sp").read_text()
    text = deck("model: bias start-up", preamble, loads, STARTUP.replace("{vdd}", f"{vdd:g}"))
    run_deck("startup.sp", text, folder)
    table = read_table(folder / "startup.txt", ["v(ntail)", "v(vb_pair)", "v(vb_quad)"])
    t = table["time"].real
    return max(settle_time(t, table[node].real, PD_RELEASE, START_TOLERANCE)[0]
               for node in ("v(ntail)", "v(vb_pair)", "v(vb_quad)"))


def start_noise(folder):
    noise_dir = folder / "noise"
    noise_dir.mkdir(exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(noise_dir))
    return subprocess.Popen([sys.executable, str(ROOT / "benches" / "noise.py")], cwd=ROOT, env=env,
                            stdout=open(folder / "noise.log", "w"), stderr=subprocess.STDOUT)


def finish(process, what):
    """Exit status of a run started beside the block runs, which is killed at the time-out."""
    try:
        return process.wait(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        process.kill()
        raise MeasureError(f"the {what} timed out") from None


def noise_figure(folder, process):
    if finish(process, "noise estimate") != 0:
        raise MeasureError(f"the noise estimate failed; see {folder / 'noise.log'}")
    match = re.search(r"^nf_dsb_db = (\S+)$", (folder / "noise.log").read_text(errors="replace"), re.MULTILINE)
    if not match:
        raise MeasureError("the noise estimate printed no nf_dsb_db")
    return float(match.group(1))


# TRANSISTOR GAIN DECK
# benches/gain.sp runs as it stands, behind this corner's header and netlist, and ngspice takes $ROOT in its
# includes from the environment.
def gain_deck(folder, header, netlist):
    text = deck("model: transistor gain deck", f".include {header}\n.include {netlist}\n",
                f".include {ROOT / 'benches' / 'gain.sp'}\n")
    (folder / "transistors.sp").write_text(text)
    return subprocess.Popen(["ngspice", "-b", "transistors.sp"], cwd=folder, env=dict(os.environ, ROOT=str(ROOT)),
                            stdout=open(folder / "transistors.sp.log", "w"), stderr=subprocess.STDOUT)


def transistor_gain(folder, process):
    """Gain from the gain bench's own post-processing at its defaults, and the end of the run."""
    status = finish(process, "transistor gain deck")
    output = (folder / "transistors.sp.log").read_text(errors="replace")
    if status != 0 or re.search(r"\berror\b", output, re.IGNORECASE):
        raise MeasureError(f"ngspice failed on the gain deck; see {folder / 'transistors.sp.log'}")
    result = run([sys.executable, "-m", "mixmeas", "gain", str(folder / "gain.txt"), "--rf", "v(rf_p),v(rf_n)",
                  "--if", "v(if_p),v(if_n)"], ROOT, folder / "mixmeas.log")
    match = re.search(r"^gain_db = (\S+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise MeasureError(f"mixmeas gain failed on the transistor deck; see {folder / 'mixmeas.log'}")
    stop = float(read_table(folder / "gain.txt", ["v(if_p)"])["time"].real[-1])
    return float(match.group(1)), stop


# MODEL
def build_model(folder):
    build = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "mixer_model_run_tb", "-o",
                 str(folder / "model.vvp"), *(str(ROOT / source) for source in MODEL_SOURCES)], folder,
                folder / "iverilog.log")
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed on the model; see {folder / 'iverilog.log'}")


def plusargs(parameters):
    return [f"+{name}={value:.8g}" for name, value in parameters.items()]


def start_model(folder, name, parameters, *settings):
    return subprocess.Popen(["vvp", "-n", "model.vvp", *plusargs(parameters), *settings, f"+out={name}.txt"],
                            cwd=folder, stdout=open(folder / f"{name}.log", "w"), stderr=subprocess.STDOUT)


def model_table(folder, name, process, columns):
    status = finish(process, f"model run {name}")
    if status != 0 or "$finish called" not in (folder / f"{name}.log").read_text(errors="replace"):
        raise MeasureError(f"the model run {name} did not finish; see {folder / (name + '.log')}")
    return read_table(folder / f"{name}.txt", columns)


def model_gain(folder, parameters, stop):
    """The gain deck's stimulus on the model, read over the gain bench's window and drift fit."""
    process = start_model(folder, "model", parameters, f"+record_s={WINDOW_START / 2:g}", f"+stop_s={stop:g}")
    table = model_table(folder, "model", process, ["rf", "if_out"])
    return conversion_gain_db(table["time"].real, table["rf"].real, table["if_out"].real, F_RF, F_IF, WINDOW_START,
                              stop, baseline=DRIFT_ORDER)


def calibration_runs(parameters, lsb_v):
    """Wake-ups with the IF offset stepped over one LSB from the block runs' offset at the mid code."""
    runs = []
    for index in range(CAL_RUNS):
        shifted = dict(parameters, offset_v=parameters["offset_v"] + index * lsb_v / CAL_RUNS)
        runs.append((f"cal{index}", shifted))
    return runs


def calibration_residual(folder, runs):
    """Calibrated offset of each wake-up, two run at a time."""
    offsets = []
    for pair in range(0, len(runs), 2):
        started = [(name, start_model(folder, name, shifted, *CAL_SETTINGS)) for name, shifted in runs[pair:pair + 2]]
        for name, process in started:
            table = model_table(folder, name, process, ["if_out", "ready"])
            offsets.append(calibrated_offset(table["time"].real, table["if_out"].real, table["ready"].real,
                                             CAL_SETTLE, CAL_HOLD))
    return offsets


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    preamble = (f".include {header}\n.include {netlist}\n.include {ROOT / 'spice' / 'wire_loads.sp'}\n"
                f".include {ROOT / 'benches' / 'ports.sp'}\n")

    # The transistor gain deck and the noise estimate are the longest runs, so they start first and run beside
    # the block runs.
    transistors = gain_deck(folder, header, netlist)
    noise = start_noise(folder)
    try:
        blocks = small_signal(folder, preamble, vdd)
        trim = dac(folder, preamble, vdd)
        conversion = quad(folder, preamble, vdd)
        pair_v = pair_intercept(folder, preamble, vdd)
        post_v = post_amp_intercept(folder, preamble, vdd)
        start = bias_start(folder, preamble, vdd)
        nf_db = noise_figure(folder, noise)
    except BaseException:
        transistors.kill()
        noise.kill()
        raise

    # PARAMETERS
    # The comparator offset, wake RC, comparator delay, time step and noise seed are the design's values, as no
    # block run gives them.
    to_quad_loads = blocks["gm_s"] * conversion * blocks["if_transimpedance_ohm"]
    iip3_v = cascade_intercept(pair_v, post_v, to_quad_loads)
    parameters = {
        "gm_s": blocks["gm_s"],
        "quad_conversion": conversion,
        "if_resistance_ohm": blocks["if_resistance_ohm"],
        "if_pole_hz": blocks["if_pole_hz"],
        "post_amp_gain": blocks["post_amp_gain"],
        "post_amp_corner_hz": blocks["post_amp_corner_hz"],
        "post_amp_hold_corner_hz": blocks["post_amp_hold_corner_hz"],
        "iip3_dbm": pin_dbm(iip3_v),
        "noise_density_v": input_noise_density(nf_db, temp),
        "offset_v": trim["mid_v"],
        "comparator_offset_v": 0.0,
        **{f"dac_step{index}_v": step for index, step in enumerate(trim["steps_v"])},
        "dac_half_v": trim["half_v"],
        "bias_tau_s": start / math.log(1 / START_TOLERANCE),
        "wake_delay_s": 12e-9,
        "comparator_delay_s": 1e-9,
        "step_s": 10e-12,
        "noise_seed": 1,
    }
    (folder / "model.plusargs").write_text("\n".join(plusargs(parameters)) + "\n")

    # MODEL RUNS
    # The calibration wake-ups run while the gain deck ends, and the model's gain run lasts as long as the deck.
    build_model(folder)
    try:
        offsets = calibration_residual(folder, calibration_runs(parameters, trim["lsb_v"]))
    except BaseException:
        transistors.kill()
        raise
    transistor_db, stop = transistor_gain(folder, transistors)
    model_db = model_gain(folder, parameters, stop)
    residual_v, residual_lsb = worst_residual(offsets, trim["lsb_v"])

    note("model against the transistor gain deck (benches/gain.sp, reset state, -30 dBm at 915 MHz) at this corner")
    print(f"gain_error_db = {abs(model_db - transistor_db):.4f}")
    print(f"model_gain_db = {model_db:.4f}")
    print(f"transistor_gain_db = {transistor_db:.4f}")
    note(f"model wake-ups with the IF offset at the mid code stepped by 1/{CAL_RUNS} LSB: "
         + ", ".join(f"{1e3 * value:.3f}" for value in offsets) + " mV after calibration")
    print(f"cal_residual_lsb = {residual_lsb:.4f}")
    print(f"cal_residual_mv = {1e3 * residual_v:.4f}")
    print(f"trim_range_mv = {1e3 * trim['range_v']:.4f}")
    print(f"trim_lsb_mv = {1e3 * trim['lsb_v']:.4f}")
    print(f"half_lsb_mv = {1e3 * trim['half_v']:.4f}")
    print(f"pair_iip3_dbm = {pin_dbm(pair_v):.4f}")
    print(f"nf_dsb_db = {nf_db:.4f}")
    print(f"bias_settle_us = {1e6 * start:.4f}")
    print(f"post_amp_if_gain_db = {20 * math.log10(blocks['post_amp_if_gain']):.4f}")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, ValueError, IndexError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
