#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from mixmeas import MeasureError
from mixmeas.rawfile import read_raw
from mixmeas.spectrum import resample
from mixmeas.waves import read_table
from noise import CORE_DEVICES, F_LO, PHASES, estimate, report, run_deck

# Each channel is estimated as the single macro is, with its own quad held. The other quad is left balanced, because
# a hold current there would shift this quad's bases through the network. The other channel's pair shares the RF
# input, so its noise is counted at this channel's output.
CIRCUIT = """
vcc vcc 0 {vdd}
vpd pd 0 0
xdut vcc 0 rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n pd mixer_iq_reset
xsource rf_p rf_n rf_source acm=1
xlo_port lo_p lo_n port_quiet
xloadi ifi_p ifi_n if_load
xloadq ifq_p ifq_n if_load
iqp 0 xdut.xanalog.q{ch}_p dc {hold}
iqn xdut.xanalog.q{ch}_n 0 dc {hold}
itp 0 xdut.xanalog.x{ch}.op dc 0 ac 1
itn 0 xdut.xanalog.x{ch}.on dc 0 ac 1 180
"""
LO_PORT = (".xlobuf.", ".xloquad.", ".xlo_port.")
LO_RUN = 60e-9  # the buffer's and the network's coupling settle within about 20 ns
PERIODS = 20
HOLD_SWEEP = (0, 400e-6, 5e-6)

# LO AT THE QUAD BASES
# The buffer is active, so the LO at the bases is read from a transient, and the frozen levels are its samples over
# one period rather than an assumed shape.
CREST_CONTROL = """
.control
set filetype=ascii
tran 5p {stop} 0 10p
set wr_singlescale
set wr_vecnames
wrdata lo_bases.txt v({qp}) v({qn})
.endc
"""

# The drop between the bases is not proportional to the hold current through the network, so the current for each
# level comes from a sweep, with the sink side made to follow the source side.
HOLD_LINES = ("iqp 0 xdut.xanalog.q{ch}_p dc {hold}\n", "iqn xdut.xanalog.q{ch}_n 0 dc {hold}\n")
TRACKED = """iqp 0 hold_track dc 0
vhold_track hold_track xdut.xanalog.q{ch}_p dc 0
fqn xdut.xanalog.q{ch}_n 0 vhold_track 1
"""
SWEEP_CONTROL = """
.control
set filetype=ascii
dc iqp {start} {stop} {step}
write hold_sweep.raw v({qp}, {qn})
.endc
"""
LO_MARK = "xlo_port lo_p lo_n rf_source acm=1\n"


def channel(ch):
    other = "q" if ch == "i" else "i"
    return {
        "circuit": CIRCUIT.replace("{ch}", ch).replace("{other}", other),
        "top": ("spice/mixer_iq.sp", "benches/reset_ties.sp", "benches/reset_ties_iq.sp", "benches/ports.sp"),
        "quad_bases": (f"xdut.xanalog.q{ch}_p", f"xdut.xanalog.q{ch}_n"),
        "core_out": (f"xdut.xanalog.x{ch}.op", f"xdut.xanalog.x{ch}.on"),
        "quad_emitters": (f"xdut.xanalog.x{ch}.x", f"xdut.xanalog.x{ch}.y"),
        "if_out": (f"if{ch}_p", f"if{ch}_n"),
        "core": f".x{ch}.xcore.",
        "lo_port": LO_PORT,
        "core_devices": CORE_DEVICES + (".xlobuf.", ".xloquad."),
    }


def lo_levels(folder, macro, frozen_base, ch):
    """The LO between the quad bases over one period at the end of a short run, and the hold current for a level."""
    qp, qn = macro["quad_bases"]
    deck = frozen_base.replace("xlo_port lo_p lo_n rf_source acm=1\n", "xlo_port lo_p lo_n lo_source\n")
    if deck == frozen_base:
        raise MeasureError("the LO port line of the noise circuit was not found")
    run_deck("crest.sp", deck.replace("{hold}", "0") + CREST_CONTROL.format(qp=qp, qn=qn, stop=LO_RUN) + ".end\n",
             folder)
    table = read_table(folder / "lo_bases.txt", [f"v({qp})", f"v({qn})"])
    t = next(iter(table.values())).real
    v = table[f"v({qp})"].real - table[f"v({qn})"].real
    period = 1 / F_LO
    _, samples = resample(t, v, LO_RUN - PERIODS * period, LO_RUN, PERIODS * PHASES)
    levels = np.abs(samples.reshape(PERIODS, PHASES).mean(axis=0))
    crest = float(np.max(levels))

    tracked = frozen_base
    for line in HOLD_LINES:
        tracked = tracked.replace(line.format(ch=ch, hold="{hold}"), "")
    if tracked == frozen_base:
        raise MeasureError("the hold current lines of the noise circuit were not found")
    tracked = tracked.replace(LO_MARK, LO_MARK + TRACKED.format(ch=ch))
    start, stop, step = HOLD_SWEEP
    run_deck("hold_sweep.sp", tracked + SWEEP_CONTROL.format(start=start, stop=stop, step=step, qp=qp, qn=qn)
             + ".end\n", folder)
    sweep = read_raw(folder / "hold_sweep.raw")
    currents = next(iter(sweep.values())).real
    drops = sweep[f"v({qp},{qn})"].real
    if not np.all(np.diff(drops) > 0):
        raise MeasureError("the drop between the quad bases does not rise with the hold current")
    if crest > drops[-1]:
        raise MeasureError(f"the hold sweep reaches {drops[-1]:.3f} V, short of the {crest:.3f} V LO crest")
    return crest, lambda level: float(np.interp(level, drops, currents)), levels

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    print("note: DSB estimate from .noise of the held-switched core and of the IF chain, each channel with both "
          "quads held")
    print(f"note: quad and LO path from a frozen-phase estimate at the LO levels of a {LO_RUN * 1e9:.0f} ns run, "
          f"{PHASES} a period over its last {PERIODS} periods")
    for ch in ("i", "q"):
        macro = channel(ch)
        found = {}

        def crest_of(frozen_base, run_folder, macro=macro, ch=ch):
            crest, current_for, levels = lo_levels(run_folder, macro, frozen_base, ch)
            found["levels"] = (levels, np.full(len(levels), 1.0 / len(levels)))
            return crest, current_for

        channel_folder = folder / ch
        channel_folder.mkdir(exist_ok=True)
        os.environ["SIGNOFF_DIR"] = str(channel_folder)
        result, extra = estimate(macro, crest_of=crest_of, levels_of=lambda crest: found["levels"])
        os.environ["SIGNOFF_DIR"] = str(folder)
        print(f"channel = {ch}")
        report(result, extra)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, ValueError, IndexError) as error:
        print(f"iq_noise: {error}", file=sys.stderr)
        sys.exit(1)
