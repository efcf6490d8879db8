import argparse
import sys

from . import MeasureError
from .flowreport import flow_figures
from .gain import DRIFT_ORDER, WINDOW_START, conversion_gain_db
from .netlist import npn_devices, vce_columns
from .offset import offset_after_ready
from .iip3 import two_tone
from .iq import direct_image_rejection_db, iq_figures, run_phasors
from .power import supply_power
from .vce import vce_max
from .wake import wake_time
from .waves import crossing, read_table


def columns_of(spec):
    """Column names in a signal spec: NAME, or P,N for the difference P - N."""
    return [name for name in spec.split(",") if name]


def signal(table, spec):
    names = columns_of(spec)
    if len(names) == 1:
        return table[names[0]].real
    if len(names) == 2:
        return table[names[0]].real - table[names[1]].real
    raise MeasureError(f"signal '{spec}' must be NAME or P,N")


def _is_float(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def load(path, *specs):
    required = [name for spec in specs if spec for name in columns_of(spec)]
    table = read_table(path, required)
    return table, next(iter(table.values())).real


def figure(name, value):
    print(f"{name} = {value:.6g}")


# SUB-COMMANDS
def run_gain(args):
    if args.supply and not args.vdd:
        raise MeasureError("--supply needs --vdd")
    supply = [args.supply, None if _is_float(args.vdd) else args.vdd] if args.supply else []
    table, t = load(args.file, args.rf, args.if_, *supply)
    stop = args.stop if args.stop is not None else float(t[-1])
    figure("gain_db", conversion_gain_db(t, signal(table, args.rf), signal(table, args.if_),
                                         args.f_rf, args.f_if, args.start, stop, baseline=args.baseline))
    if args.supply:
        vdd = float(args.vdd) if _is_float(args.vdd) else table[args.vdd].real
        figure("power_mw", 1e3 * supply_power(t, table[args.supply].real, vdd, args.start, stop))


def run_iq(args):
    if args.supply and not args.vdd:
        raise MeasureError("--supply needs --vdd")
    supply = [args.supply, None if _is_float(args.vdd) else args.vdd] if args.supply else []
    table, t = load(args.file, args.rf, args.ifi, args.ifq, *supply)
    stop = args.stop if args.stop is not None else float(t[-1])
    result = iq_figures(t, signal(table, args.rf), signal(table, args.ifi), signal(table, args.ifq), args.f_rf,
                        args.f_if, args.start, stop, baseline=args.baseline)
    for name in ("gain_i_db", "gain_q_db", "gain_db", "gain_error_db", "phase_error_deg", "image_rejection_db"):
        figure(name, result[name])
    print(f"quadrature_sign = {result['quadrature_sign']:+d}")
    if args.supply:
        vdd = float(args.vdd) if _is_float(args.vdd) else table[args.vdd].real
        figure("power_mw", 1e3 * supply_power(t, table[args.supply].real, vdd, args.start, stop))


def run_iq_image(args):
    runs = []
    for path, f_rf in ((args.wanted, args.f_rf), (args.image, args.f_image)):
        table, t = load(path, args.rf, args.ifi, args.ifq)
        stop = args.stop if args.stop is not None else float(t[-1])
        runs.append(run_phasors(t, signal(table, args.rf), signal(table, args.ifi), signal(table, args.ifq), f_rf,
                                args.f_if, args.start, stop, baseline=args.baseline))
    figure("image_rejection_direct_db", direct_image_rejection_db(*runs))


def run_iip3(args):
    table, t = load(args.file, args.rf, args.if_)
    stop = args.stop if args.stop is not None else args.start + 1e-6
    result = two_tone(t, signal(table, args.rf), signal(table, args.if_), args.lo, args.f1,
                      args.f2, args.start, stop, r_diff=args.r_diff, baseline=args.baseline)
    for name in ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "pin_dbm", "im3_low_dbc",
                 "im3_high_dbc"):
        figure(name, result[name])


def run_wake(args):
    table, t = load(args.file, args.if_, args.pd, args.ready, args.rf)
    pd_fall = crossing(t, table[args.pd].real, args.level, "fall")
    ready_rise = None
    if pd_fall is not None:
        ready_rise = crossing(t, table[args.ready].real, args.level, "rise", after=pd_fall)
    result = wake_time(t, signal(table, args.if_), args.f_if, pd_fall, ready_rise,
                       window=args.window, step=args.step, tol_db=args.tol_db)
    figure("wake_us", result["wake_us"])
    figure("settled_us", result["settled_us"])
    figure("ready_us", result["ready_us"])
    figure("if_final_mv", 1e3 * result["final_v"])
    if args.rf:
        stop = float(t[-1])
        figure("gain_db", conversion_gain_db(t, signal(table, args.rf), signal(table, args.if_),
                                             args.f_rf, args.f_if, stop - args.gain_window, stop,
                                             baseline=args.baseline))


def run_offset(args):
    table, t = load(args.file, args.if_, args.ready)
    ready_rise = crossing(t, table[args.ready].real, args.level, "rise")
    result = offset_after_ready(t, signal(table, args.if_), ready_rise, skip=args.skip, min_hold=args.min_hold)
    figure("offset_post_mv", 1e3 * result["offset_v"])
    figure("offset_settled_mv", 1e3 * result["settled_v"])
    figure("settle_tau_us", 1e6 * result["tau_s"])
    figure("hold_us", 1e6 * result["hold_s"])


def run_vce(args):
    if bool(args.device) == bool(args.netlist):
        raise MeasureError("give either --device entries or --netlist")
    devices = []
    if args.netlist:
        found = npn_devices(args.netlist, args.top)
        devices = vce_columns(found)
        print(f"npn checked: {len(found)} devices on {len(devices)} net pairs")
    for entry in args.device or []:
        parts = entry.split(":")
        if len(parts) != 3:
            raise MeasureError(f"device '{entry}' must be NAME:COLLECTOR:EMITTER")
        name, collector, emitter = parts
        devices.append((name, collector, None if emitter in ("0", "gnd") else emitter))
    table = read_table(args.file)
    volts, device, time = vce_max(table, devices)
    figure("vce_max_v", volts)
    print(f"worst device {device} at {time * 1e6:.4g} us")


def run_flow(args):
    figures = flow_figures(args.work)
    for name in ("drc_violations", "antenna_nets", "unrouted_nets", "drv_violations"):
        print(f"{name} = {figures[name]}")
    print(f"violations = {figures['violations']}")
    figure("slack_slow_ns", figures["slack_slow_ns"])
    figure("slack_fast_ns", figures["slack_fast_ns"])


# ARGUMENTS
def iq_columns(command):
    """Options that every I/Q sub-command reads its runs with."""
    command.add_argument("--rf", required=True, help="RF pins, NAME or P,N")
    command.add_argument("--ifi", required=True, help="I channel's IF pins, NAME or P,N")
    command.add_argument("--ifq", required=True, help="Q channel's IF pins, NAME or P,N")
    command.add_argument("--f-rf", type=float, default=915e6)
    command.add_argument("--f-if", type=float, default=10e6)
    command.add_argument("--start", type=float, default=WINDOW_START)
    command.add_argument("--stop", type=float, help="default: the end of each run")
    command.add_argument("--baseline", type=int, default=DRIFT_ORDER,
                         help="order of a drift polynomial removed from each IF output")


def parser():
    top = argparse.ArgumentParser(prog="python3 -m mixmeas",
                                  description="Print bench figures from an ngspice wrdata table or a flow run.")
    commands = top.add_subparsers(dest="command", required=True)

    gain = commands.add_parser("gain", help="conversion gain and supply power")
    gain.add_argument("file")
    gain.add_argument("--rf", required=True, help="RF pins, NAME or P,N")
    gain.add_argument("--if", dest="if_", required=True, help="IF pins, NAME or P,N")
    gain.add_argument("--f-rf", type=float, default=915e6)
    gain.add_argument("--f-if", type=float, default=10e6)
    gain.add_argument("--start", type=float, default=WINDOW_START)
    gain.add_argument("--stop", type=float, help="default: the end of the run")
    gain.add_argument("--supply", help="branch current of the supply source")
    gain.add_argument("--vdd", help="supply voltage, a number or a column")
    gain.add_argument("--baseline", type=int, default=DRIFT_ORDER,
                      help="order of a drift polynomial removed from the IF output")
    gain.set_defaults(run=run_gain)

    iq = commands.add_parser("iq", help="gain, I/Q errors and image rejection of the I/Q macro")
    iq.add_argument("file")
    iq_columns(iq)
    iq.add_argument("--supply", help="branch current of the supply source")
    iq.add_argument("--vdd", help="supply voltage, a number or a column")
    iq.set_defaults(run=run_iq)

    image = commands.add_parser("iq-image", help="image rejection from a wanted-tone run and an image-tone run")
    image.add_argument("wanted")
    image.add_argument("image")
    iq_columns(image)
    image.add_argument("--f-image", type=float, default=895e6)
    image.set_defaults(run=run_iq_image)

    iip3 = commands.add_parser("iip3", help="two-tone IIP3")
    iip3.add_argument("file")
    iip3.add_argument("--rf", required=True)
    iip3.add_argument("--if", dest="if_", required=True)
    iip3.add_argument("--lo", type=float, default=905e6)
    iip3.add_argument("--f1", type=float, default=915e6)
    iip3.add_argument("--f2", type=float, default=917e6)
    iip3.add_argument("--start", type=float, required=True)
    iip3.add_argument("--stop", type=float, help="default: start + 1 us")
    iip3.add_argument("--r-diff", type=float, default=100.0)
    iip3.add_argument("--baseline", type=int, help="order of a drift polynomial removed from the IF output")
    iip3.set_defaults(run=run_iip3)

    wake = commands.add_parser("wake", help="wake-up time from the fall of pd")
    wake.add_argument("file")
    wake.add_argument("--if", dest="if_", required=True)
    wake.add_argument("--pd", required=True)
    wake.add_argument("--ready", required=True)
    wake.add_argument("--level", type=float, default=0.75, help="logic threshold (V)")
    wake.add_argument("--f-if", type=float, default=10e6)
    wake.add_argument("--window", type=float, default=100e-9)
    wake.add_argument("--step", type=float, default=10e-9)
    wake.add_argument("--tol-db", type=float, default=1.0)
    wake.add_argument("--rf", help="RF pins, for the gain over the last gain window")
    wake.add_argument("--f-rf", type=float, default=915e6)
    wake.add_argument("--gain-window", type=float, default=1e-6)
    wake.add_argument("--baseline", type=int, help="order of a drift polynomial removed from the IF for the gain")
    wake.set_defaults(run=run_wake)

    offset = commands.add_parser("offset", help="IF offset after ready and the value that it settles to")
    offset.add_argument("file")
    offset.add_argument("--if", dest="if_", required=True)
    offset.add_argument("--ready", required=True)
    offset.add_argument("--level", type=float, default=0.75, help="logic threshold (V)")
    offset.add_argument("--skip", type=float, default=0.1e-6, help="time after ready left out of the fit")
    offset.add_argument("--min-hold", type=float, default=1.5e-6, help="least run time after ready")
    offset.set_defaults(run=run_offset)

    vce = commands.add_parser("vce", help="largest collector-emitter voltage")
    vce.add_argument("file")
    vce.add_argument("--device", action="append",
                     help="NAME:COLLECTOR:EMITTER, emitter 0 for ground")
    vce.add_argument("--netlist", help="deck whose every npn under --top is checked")
    vce.add_argument("--top", default="xdut", help="top-level instance of the macro")
    vce.set_defaults(run=run_vce)

    flow = commands.add_parser("flow", help="violations and corner slacks of an OpenROAD flow run")
    flow.add_argument("work", help="the run's WORK_HOME")
    flow.set_defaults(run=run_flow)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"mixmeas {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
