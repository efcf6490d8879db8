#!/usr/bin/env python3
import importlib.util
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mixmeas import MeasureError
from mixmeas.gain import DRIFT_ORDER, WINDOW_START
from mixmeas.iip3 import two_tone
from mixmeas.iq import iq_figures
from mixmeas.iqmodel import channel_parameters, quad_response, read_lo_figures
from mixmeas.model import cascade_intercept, pin_dbm
from mixmeas.spectrum import tone
from mixmeas.waves import read_table

# The single macro's model bench supplies the blocks, sources and block runs that both macros share.
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
single = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(single)

F_RF, F_LO, F_IF = single.F_RF, single.F_LO, single.F_IF
LO_STEP_DB = 1.0          # between the two quad runs, centred on the LO deck's amplitudes
IIP3_TONE_DBM = -25
IIP3_TONES = (915e6, 917e6)
IIP3_START = 0.5e-6
IIP3_STOP = 1.5e-6
IRR_STOP = 0.5e-6
TRANSISTOR_DECK = ROOT / "benches" / "iq.sp"
LO_DECK = ROOT / "benches" / "lo_quadrature.sp"
MODEL_SOURCES = ["rtl/mixer_iq_model.sv", "rtl/mixer_model.sv", "rtl/cal_fsm.sv", "tb/mixer_iq_model_run_tb.sv"]

# SWITCHING QUAD AT THE LO DECK'S AMPLITUDE
# The quad bases are driven straight from vb_quad with a sine of the given peak between them, as the quadrature
# network drives them, in place of lo_input and its wire load.
BASE_DRIVE = """
eqp qp_rest 0 vb_quad 0 1
eqn qn_rest 0 vb_quad 0 1
vqp qp qp_rest dc 0 sin(0 {half} {f_lo})
vqn qn qn_rest dc 0 sin(0 {minus_half} {f_lo})
"""


def quad_blocks(vdd):
    lines = [line for line in single.BLOCKS.replace("{vdd}", f"{vdd:g}").splitlines()
             if not line.startswith(("xlo_input ", "xwl_lo "))]
    return "\n".join(lines) + "\n"


def quad_phasor(folder, preamble, vdd, amplitude):
    """Complex conversion of the quad with a sine of this peak between its bases, referred to the sine's phase."""
    folder.mkdir(exist_ok=True)
    stop = single.QUAD_START + single.QUAD_PERIODS / F_LO
    drive = BASE_DRIVE.format(half=f"{amplitude / 2:.6g}", minus_half=f"{-amplitude / 2:.6g}", f_lo=f"{F_LO:g}")
    text = single.deck(f"model_iq: switching quad, {amplitude:.4g} V peak at the bases", preamble, quad_blocks(vdd),
                       single.controls(vdd), single.RF_QUIET, drive,
                       single.QUAD_CONTROL.format(drive=f"{single.QUAD_DRIVE:g}", stop=f"{stop + 0.1e-9:.6g}"))
    single.run_deck("quad.sp", text, folder)
    currents = []
    for name in ("quad_plus.txt", "quad_minus.txt"):
        table = read_table(folder / name, ["i(vop)", "i(von)"])
        currents.append((table["time"].real, (table["i(vop)"].real - table["i(von)"].real) / 2))
    (t_plus, plus), (t_minus, minus) = currents
    switched = (np.interp(t_minus, t_plus, plus) - minus) / 2
    return tone(t_minus, switched, F_LO, single.QUAD_START, stop) / (2 * single.QUAD_DRIVE)


# DECKS AS THEY STAND
# A deck's first line is its title, so the corner's header and netlist go in right after it, and ngspice takes
# $ROOT in the deck's includes from the environment.
def behind_title(path, header, netlist):
    title, _, rest = path.read_text().partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


# LO DECK
def lo_figures(folder, header, netlist):
    """The LO deck's figures, or those of the file named by LO_FIGURES while the LO cells are not yet merged."""
    given = os.environ.get("LO_FIGURES")
    if given:
        single.note(f"LO figures read from {given}, not from the LO deck")
        return read_lo_figures(Path(given).read_text(), given)
    if not LO_DECK.is_file():
        raise MeasureError(f"{LO_DECK.relative_to(ROOT)} is missing, so there are no LO figures")
    (folder / "lo.sp").write_text(behind_title(LO_DECK, header, netlist))
    result = single.run(["ngspice", "-b", "lo.sp"], folder, folder / "lo.sp.log", env=dict(os.environ, ROOT=str(ROOT)))
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"\berror\b", output, re.IGNORECASE):
        raise MeasureError(f"ngspice failed on the LO deck; see {folder / 'lo.sp.log'}")
    return read_lo_figures(result.stdout, "the LO deck")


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
    # otherwise go two at a time. The quad runs wait for the LO figures, which set their amplitudes.
    transistors = None
    if corner == "tt" and TRANSISTOR_DECK.is_file():
        transistors = start_transistors(folder, header, netlist)
    pool = ThreadPoolExecutor(max_workers=1 if transistors else 2)
    try:
        lo_run = pool.submit(lo_figures, folder, header, netlist)
        runs = {name: pool.submit(getattr(single, name), folder, preamble, vdd)
                for name in ("pair_intercept", "post_amp_intercept", "small_signal", "dac", "bias_start")}
        lo = lo_run.result()
        middle = math.sqrt(lo["lo_i_peak_v"] * lo["lo_q_peak_v"])
        low, high = (middle * 10 ** (sign * LO_STEP_DB / 40) for sign in (-1, 1))
        quads = [pool.submit(quad_phasor, folder / name, preamble, vdd, amplitude)
                 for name, amplitude in (("quad_low", low), ("quad_high", high))]
        response = quad_response(low, quads[0].result(), high, quads[1].result())
        blocks, trim, pair_v, post_v, start = (runs[name].result() for name in (
            "small_signal", "dac", "pair_intercept", "post_amp_intercept", "bias_start"))
    except BaseException:
        pool.shutdown(cancel_futures=True)
        if transistors:
            transistors.kill()
        raise
    pool.shutdown()

    # PARAMETERS
    # Those of the single macro's model bench, with each channel's conversion, intercept and LO lag its own. The
    # noise is off, as in the linearity record, so that a single short run reads the small I/Q differences.
    channels = channel_parameters(lo, response)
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
    print(f"quad_gain_db_per_db = {response['gain_db_per_db']:.5f}")
    print(f"quad_phase_deg_per_db = {response['phase_deg_per_db']:.5f}")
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
