#!/usr/bin/env python3
import cmath
import importlib.util
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mixmeas import MeasureError
from mixmeas.gain import DRIFT_ORDER, WINDOW_START
from mixmeas.iip3 import two_tone
from mixmeas.iq import iq_figures
from mixmeas.iqmodel import channel_parameters, harmonics, read_lo_figures
from mixmeas.model import cascade_intercept, pin_dbm
from mixmeas.spectrum import tone
from mixmeas.waves import read_table

# The single macro's model bench supplies the blocks, sources and block runs that both macros share.
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
single = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(single)

F_RF, F_LO, F_IF = single.F_RF, single.F_LO, single.F_IF
LO_HARMONICS = 7
LO_PERIODS = 18           # fitted at the end of the LO deck's run, as the deck fits them
CHANNEL_START = 30e-9
CHANNEL_WINDOW = 200e-9   # whole periods of the IF, the RF and the LO
IIP3_TONE_DBM = -25
IIP3_TONES = (915e6, 917e6)
IIP3_START = 0.5e-6
IIP3_STOP = 1.5e-6
IRR_STOP = 0.5e-6
TRANSISTOR_DECK = ROOT / "benches" / "iq.sp"
LO_DECK = ROOT / "benches" / "lo_quadrature.sp"
BASES = ("qi_p", "qi_n", "qq_p", "qq_n")
MODEL_SOURCES = ["rtl/mixer_iq_model.sv", "rtl/mixer_model.sv", "rtl/cal_fsm.sv", "tb/mixer_iq_model_run_tb.sv"]

# CHANNEL RUNS
# Both channels of spice/mixer_iq.sp on one rf_input convert the gain bench's tone, each quad base driven with its
# own waveform from the LO deck, rebuilt from its level and harmonics in place of the LO buffer and network. The
# harmonics count because the polyphase network turns the third and fifth the other way round and the quads switch
# on the whole waveform.
CHANNELS = """
vcc vcc 0 {vdd}
vpd pd 0 0
xbias vcc 0 pd ntail vb_pair vb_quad bias_loop bias_loop bias
xrf_input rf_p rf_n vb_pair bp bn 0 rf_input
xi vcc 0 ntail vb_pair pd bp bn qi_p qi_n ifi_p ifi_n trim0 trim1 trim2 trim3 trim4 half fast_settle cal_en comp_en
+ strobe comp_i mixer_iq_channel
xq vcc 0 ntail vb_pair pd bp bn qq_p qq_n ifq_p ifq_n trim0 trim1 trim2 trim3 trim4 half fast_settle cal_en comp_en
+ strobe comp_q mixer_iq_channel
xwl_bias ntail vb_pair vb_quad 0 wl_bias
xwl_rf bp bn 0 wl_rf_iq
xwl_loi qi_p qi_n 0 wl_lo_iq
xwl_loq qq_p qq_n 0 wl_lo_iq
ccomp_i comp_i 0 5f
rcomp_i comp_i 0 100meg
ccomp_q comp_q 0 5f
rcomp_q comp_q 0 100meg
xloadi ifi_p ifi_n if_load
xloadq ifq_p ifq_n if_load
xrf rf_p rf_n rf_source emf=14.14m
"""
CHANNEL_CONTROL = """
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10p {stop} 0 10p
wrdata channels.txt v(rf_p) v(rf_n) v(xi.op) v(xi.on) v(xq.op) v(xq.on)
.endc
"""


def channel_subcircuit():
    """The channel of the I/Q top, without the top's includes of the logic."""
    text = (ROOT / "spice" / "mixer_iq.sp").read_text()
    match = re.search(r"^\.subckt mixer_iq_channel .*?^\.ends\b[^\n]*\n", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError("spice/mixer_iq.sp holds no subcircuit mixer_iq_channel")
    return match.group(0)


def base_drive(node, level, phasors):
    """Sources that put this DC level and these harmonics on one quad base."""
    lines = []
    for order, phasor in enumerate(phasors, 1):
        # ngspice's sine takes its phase in degrees from a sine, the phasor from a cosine
        phase = math.degrees(cmath.phase(phasor)) + 90
        below = f"{node}_{order - 1}" if order > 1 else "0"
        offset = level if order == 1 else 0
        lines.append(f"v{node}_{order} {node}_{order} {below} dc {offset:.6g} "
                     f"sin({offset:.6g} {abs(phasor):.6g} {order * F_LO:g} 0 0 {phase:.6g})")
    lines.append(f"v{node} {node} {node}_{len(phasors)} dc 0")
    return "\n".join(lines) + "\n"


def channel_transfers(folder, preamble, vdd, bases, if_ohm):
    """IF current at each channel's quad collectors over the RF at the pins, both complex.

    The current is the IF voltage across the quad loads over their transimpedance at the IF, which both channels
    share, so the phase between the channels is kept.
    """
    stop = CHANNEL_START + CHANNEL_WINDOW
    text = single.deck("model_iq: both channels with their own LO at the quad bases", preamble, channel_subcircuit(),
                       CHANNELS.format(vdd=f"{vdd:g}"), single.controls(vdd),
                       *(base_drive(node, *bases[node]) for node in BASES),
                       CHANNEL_CONTROL.format(stop=f"{stop + 0.1e-9:.6g}"))
    single.run_deck("channels.sp", text, folder)
    names = ["v(rf_p)", "v(rf_n)", "v(xi.op)", "v(xi.on)", "v(xq.op)", "v(xq.on)"]
    table = read_table(folder / "channels.txt", names)
    t = table["time"].real
    rf = tone(t, table["v(rf_p)"].real - table["v(rf_n)"].real, F_RF, CHANNEL_START, stop)
    if rf == 0:
        raise MeasureError(f"no RF tone in {folder / 'channels.txt'}")
    return [tone(t, table[f"v(x{channel}.op)"].real - table[f"v(x{channel}.on)"].real, F_IF, CHANNEL_START, stop)
            / (if_ohm * rf) for channel in ("i", "q")]


# DECKS AS THEY STAND
# A deck's first line is its title, so the corner's header and netlist go in right after it, and ngspice takes
# $ROOT in the deck's includes from the environment.
def behind_title(path, header, netlist):
    title, _, rest = path.read_text().partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


# LO DECK
BASES_CONTROL = """
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata lo_bases.txt v(xdut.xanalog.qi_p) v(xdut.xanalog.qi_n) v(xdut.xanalog.qq_p) v(xdut.xanalog.qq_n)
.endc
"""

def lo_figures(folder, header, netlist):
    """The LO deck's figures and the harmonics of the I and Q LO at the quad bases.

    A second control block, after the deck's own, writes the bases from the run that the deck has fitted.
    """
    if not LO_DECK.is_file():
        raise MeasureError(f"{LO_DECK.relative_to(ROOT)} is missing, so there are no LO figures")
    text = behind_title(LO_DECK, header, netlist)
    body, end, _ = text.rpartition("\n.end")
    if not end:
        raise MeasureError(f"{LO_DECK.relative_to(ROOT)} has no .end line")
    (folder / "lo.sp").write_text(body + BASES_CONTROL + ".end\n")
    result = single.run(["ngspice", "-b", "lo.sp"], folder, folder / "lo.sp.log", env=dict(os.environ, ROOT=str(ROOT)))
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"\berror\b", output, re.IGNORECASE):
        raise MeasureError(f"ngspice failed on the LO deck; see {folder / 'lo.sp.log'}")
    figures = read_lo_figures(result.stdout, "the LO deck")

    table = read_table(folder / "lo_bases.txt", [f"v(xdut.xanalog.{node})" for node in BASES])
    t = table["time"].real
    stop = float(t[-1])
    start = stop - LO_PERIODS / F_LO
    inside = t >= start
    bases = {}
    for node in BASES:
        wave = table[f"v(xdut.xanalog.{node})"].real
        bases[node] = (float(wave[inside].mean()), harmonics(t, wave, F_LO, start, stop, LO_HARMONICS))
    return figures, bases


# TRANSISTOR I/Q DECK
# benches/iq.sp writes iq.txt.
def start_transistors(folder, header, netlist):
    (folder / "transistors.sp").write_text(behind_title(TRANSISTOR_DECK, header, netlist))
    return subprocess.Popen(["ngspice", "-b", "transistors.sp"], cwd=folder, env=dict(os.environ, ROOT=str(ROOT)),
                            stdout=open(folder / "transistors.sp.log", "w"), stderr=subprocess.STDOUT)


def transistor_rejection(folder, process):
    status = single.finish(process, "transistor I/Q deck")
    output = (folder / "transistors.sp.log").read_text(errors="replace")
    if status != 0 or re.search(r"\berror\b", output, re.IGNORECASE):
        raise MeasureError(f"ngspice failed on the I/Q deck; see {folder / 'transistors.sp.log'}")
    result = single.run([sys.executable, "-m", "mixmeas", "iq", str(folder / "iq.txt"), "--rf", "v(rf_p),v(rf_n)",
                         "--ifi", "v(ifi_p),v(ifi_n)", "--ifq", "v(ifq_p),v(ifq_n)"], ROOT, folder / "mixmeas.log")
    match = re.search(r"^image_rejection_db = (\S+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise MeasureError(f"mixmeas iq failed on the transistor deck; see {folder / 'mixmeas.log'}")
    return float(match.group(1))


# MODEL
def build_model(folder):
    build = single.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "mixer_iq_model_run_tb", "-o",
                        str(folder / "model_iq.vvp"), *(str(ROOT / source) for source in MODEL_SOURCES)], folder,
                       folder / "iverilog.log")
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed on the I/Q model; see {folder / 'iverilog.log'}")


def start_model(folder, name, parameters, *settings):
    return subprocess.Popen(["vvp", "-n", "model_iq.vvp", *single.plusargs(parameters), *settings, f"+out={name}.txt"],
                            cwd=folder, stdout=open(folder / f"{name}.log", "w"), stderr=subprocess.STDOUT)


def model_table(folder, name, process):
    return single.model_table(folder, name, process, ["rf", "ifi_out", "ifq_out"])


def main():
    started = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    preamble = (f".include {header}\n.include {netlist}\n.include {ROOT / 'spice' / 'wire_loads.sp'}\n"
                f".include {ROOT / 'benches' / 'ports.sp'}\n")
    os.environ["OMP_NUM_THREADS"] = "1"

    # The transistor deck at tt is the longest run, so it starts first and runs beside the block runs, which
    # otherwise go two at a time. The channel run waits for the LO deck, which gives its LO.
    transistors = None
    if corner == "tt" and TRANSISTOR_DECK.is_file():
        transistors = start_transistors(folder, header, netlist)
    pool = ThreadPoolExecutor(max_workers=1 if transistors else 2)
    try:
        lo_run = pool.submit(lo_figures, folder, header, netlist)
        runs = {name: pool.submit(getattr(single, name), folder, preamble, vdd)
                for name in ("pair_intercept", "post_amp_intercept", "small_signal", "dac", "bias_start")}
        lo, bases = lo_run.result()
        blocks = runs["small_signal"].result()
        transfer_i, transfer_q = pool.submit(channel_transfers, folder, preamble, vdd, bases,
                                             blocks["if_transimpedance_ohm"]).result()
        trim, pair_v, post_v, start = (runs[name].result() for name in (
            "dac", "pair_intercept", "post_amp_intercept", "bias_start"))
    except BaseException:
        pool.shutdown(cancel_futures=True)
        if transistors:
            transistors.kill()
        raise
    pool.shutdown()

    # PARAMETERS
    # Those of the single macro's model bench, with each channel's conversion, intercept and LO lag its own. The
    # noise is off, as in the linearity record, so that a single short run reads the small I/Q differences.
    channels = channel_parameters(transfer_i, transfer_q, blocks["gm_s"])
    parameters = {
        "gm_s": blocks["gm_s"],
        "if_resistance_ohm": blocks["if_resistance_ohm"],
        "if_pole_hz": blocks["if_pole_hz"],
        "post_amp_gain": blocks["post_amp_gain"],
        "post_amp_corner_hz": blocks["post_amp_corner_hz"],
        "post_amp_hold_corner_hz": blocks["post_amp_hold_corner_hz"],
        "noise_density_v": 0.0,
        "offset_v": trim["mid_v"],
        "comparator_offset_v": 0.0,
        **{f"dac_step{index}_v": step for index, step in enumerate(trim["steps_v"])},
        "dac_half_v": trim["half_v"],
        "bias_tau_s": start / math.log(1 / single.START_TOLERANCE),
        "wake_delay_s": 12e-9,
        "comparator_delay_s": 1e-9,
        "step_s": 10e-12,
        "quadrature_hz": F_LO,
    }
    for channel in ("i", "q"):
        conversion = channels[f"quad_conversion_{channel}"]
        to_quad_loads = blocks["gm_s"] * conversion * blocks["if_transimpedance_ohm"]
        parameters[f"quad_conversion_{channel}"] = conversion
        parameters[f"iip3_dbm_{channel}"] = pin_dbm(cascade_intercept(pair_v, post_v, to_quad_loads))
        parameters[f"lo_phase_deg_{channel}"] = channels[f"lo_phase_deg_{channel}"]
        parameters[f"noise_seed_{channel}"] = 1 if channel == "i" else 2
    (folder / "model_iq.plusargs").write_text("\n".join(single.plusargs(parameters)) + "\n")

    # MODEL RUNS
    # The gain bench's tone for the I/Q errors, and two tones for the intercept, side by side.
    build_model(folder)
    irr_run = start_model(folder, "model_iq", parameters, f"+record_s={WINDOW_START / 2:g}", f"+stop_s={IRR_STOP:g}")
    two_tone_v = math.sqrt(2 * 100 * 1e-3 * 10 ** (IIP3_TONE_DBM / 10))
    iip3_run = start_model(folder, "model_iq_two_tone", parameters, f"+rf_v={two_tone_v:.6g}",
                           f"+rf_hz={IIP3_TONES[0]:g}", f"+rf2_hz={IIP3_TONES[1]:g}", f"+record_s={IIP3_START:g}",
                           f"+stop_s={IIP3_STOP:g}")
    try:
        table = model_table(folder, "model_iq", irr_run)
        model = iq_figures(table["time"].real, table["rf"].real, table["ifi_out"].real, table["ifq_out"].real, F_RF,
                           F_IF, WINDOW_START, IRR_STOP, baseline=DRIFT_ORDER)
        table = model_table(folder, "model_iq_two_tone", iip3_run)
        iip3 = {channel: two_tone(table["time"].real, table["rf"].real, table[f"if{channel}_out"].real, F_LO,
                                  *IIP3_TONES, IIP3_START, IIP3_STOP, baseline=DRIFT_ORDER)["iip3_dbm"]
                for channel in ("i", "q")}
    except BaseException:
        if transistors:
            transistors.kill()
        raise

    single.note(f"model with the block runs and LO figures of corner {corner}, -30 dBm at 915 MHz, noise off")
    print(f"model_image_rejection_db = {model['image_rejection_db']:.4f}")
    print(f"model_gain_error_db = {model['gain_error_db']:.4f}")
    print(f"model_phase_error_deg = {model['phase_error_deg']:.4f}")
    print(f"model_gain_i_db = {model['gain_i_db']:.4f}")
    print(f"model_gain_q_db = {model['gain_q_db']:.4f}")
    print(f"model_quadrature_sign = {model['quadrature_sign']:+d}")
    single.note(f"model two-tone at {IIP3_TONE_DBM} dBm per tone, 915 and 917 MHz: IIP3 {iip3['i']:.3f} dBm on I, "
                f"{iip3['q']:.3f} dBm on Q")
    print(f"model_iip3_dbm = {min(iip3.values()):.4f}")
    for name, value in lo.items():
        print(f"{name} = {value:.6g}")
    for node in BASES:
        level, phasors = bases[node]
        single.note(f"{node} at {level:.4f} V, harmonics 1 to {LO_HARMONICS} "
                    + ", ".join(f"{1e3 * abs(phasor):.1f}" for phasor in phasors) + " mV")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")

    single.note(f"block and model runs took {time.monotonic() - started:.0f} s")

    # TRANSISTORS
    if corner == "tt":
        if transistors is None:
            raise MeasureError(f"{TRANSISTOR_DECK.relative_to(ROOT)} is missing, so irr_difference_db is not "
                               "measured")
        measured = transistor_rejection(folder, transistors)
        single.note("transistors from benches/iq.sp at this corner, read by mixmeas iq at its defaults")
        print(f"image_rejection_db = {measured:.4f}")
        print(f"irr_difference_db = {abs(model['image_rejection_db'] - measured):.4f}")
        single.note(f"bench time {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, ValueError, IndexError, subprocess.SubprocessError) as error:
        print(f"model_iq: {error}", file=sys.stderr)
        sys.exit(1)
