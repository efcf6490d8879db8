#!/usr/bin/env python3
"""Long records on the real-number model, each written to doc/ with its date, commit and command, failures too."""
import argparse
import csv
import datetime
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mixmeas import MeasureError
from mixmeas.gain import conversion_gain_db
from mixmeas.iip3 import two_tone
from mixmeas.wake import wake_time
from mixmeas.waves import crossing, read_table

RUN_SOURCES = ["rtl/mixer_model.sv", "rtl/cal_fsm.sv", "tb/mixer_model_run_tb.sv"]
CALIBRATION_SOURCES = ["rtl/mixer_model.sv", "rtl/cal_fsm.sv", "tb/mixer_model_calibration_tb.sv"]
F_LO = 905e6
BAND = [902e6 + 2e6 * index for index in range(14)]
TWO_TONE_DBM = [-40 + 2.5 * index for index in range(15)]
SINGLE_TONE_DBM = [-25 + index for index in range(31)]
WAKE_PHASES_NS = [2.0 * index for index in range(25)]
LIMIT_MV = 10.0
TIMEOUT = 3600


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    # The records rewrite their own pages under doc/, so changes there do not count.
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)doc"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def pin_amplitude(dbm):
    """Pin amplitude of a tone of this available power from the matched 100 ohm source."""
    return math.sqrt(2 * 100 * 1e-3 * 10 ** (dbm / 10))


class Model:
    def __init__(self, parameters, folder):
        self.folder = folder.resolve()
        folder.mkdir(parents=True, exist_ok=True)
        path = Path(parameters)
        if not path.is_file():
            raise MeasureError(f"{path}: no parameter file from the model bench")
        self.plusargs = [line.strip() for line in path.read_text().splitlines() if line.strip()]
        if not self.plusargs or not all(line.startswith("+") and "=" in line for line in self.plusargs):
            raise MeasureError(f"{path}: not a list of plusargs")
        self.count = 0

    def build(self, name, top, sources):
        target = self.folder / f"{name}.vvp"
        result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(target),
                                 *(str(ROOT / source) for source in sources)], capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasureError(f"iverilog failed on {top}: {result.stderr[-500:]}")
        return target

    def run(self, vvp, *arguments, out):
        # $value$plusargs takes the first match, so the record's own settings go ahead of the bench's.
        result = subprocess.run(["vvp", "-n", str(vvp), *arguments, *self.plusargs, f"+out={out}"],
                                cwd=self.folder, capture_output=True, text=True, timeout=TIMEOUT)
        self.count += 1
        if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
            raise MeasureError(f"vvp did not finish: {(result.stdout + result.stderr)[-500:]}")
        return self.folder / out


# RECORDS
def band(model):
    vvp = model.build("run", "mixer_model_run_tb", RUN_SOURCES)
    rows = []
    for rf_hz in BAND:
        table = read_table(model.run(vvp, f"+rf_hz={rf_hz:g}", out="band.txt"), ["rf", "if_out"])
        gain = conversion_gain_db(table["time"].real, table["rf"].real, table["if_out"].real, rf_hz,
                                  abs(rf_hz - F_LO), 0.5e-6, 1.5e-6)
        rows.append({"rf_mhz": rf_hz / 1e6, "if_mhz": abs(rf_hz - F_LO) / 1e6, "gain_db": gain})
    gains = [row["gain_db"] for row in rows]
    text = [f"The gain spans {min(gains):.2f} to {max(gains):.2f} dB over the band "
            f"({max(gains) - min(gains):.2f} dB) with the LO at 905 MHz, so the IF runs from 1 to 23 MHz."]
    table = ["RF (MHz)", "IF (MHz)", "Gain (dB)"], [[f"{r['rf_mhz']:.0f}", f"{r['if_mhz']:.0f}",
                                                      f"{r['gain_db']:.3f}"] for r in rows]
    return rows, text, table


def linearity(model):
    vvp = model.build("run", "mixer_model_run_tb", RUN_SOURCES)
    quiet = "+noise_density_v=0"
    rows = []
    for dbm in TWO_TONE_DBM:
        path = model.run(vvp, quiet, f"+rf_v={pin_amplitude(dbm):.6g}", "+rf_hz=915e6", "+rf2_hz=917e6",
                         out="two_tone.txt")
        table = read_table(path, ["rf", "if_out"])
        try:
            result = two_tone(table["time"].real, table["rf"].real, table["if_out"].real, F_LO, 915e6, 917e6,
                              0.5e-6, 1.5e-6)
            rows.append({"pin_dbm": dbm, "fund_v": result["fund_low_v"], "im3_v": result["im3_low_v"],
                         "iip3_dbm": result["iip3_dbm"]})
        except MeasureError as error:
            rows.append({"pin_dbm": dbm, "fund_v": float("nan"), "im3_v": float("nan"), "iip3_dbm": float("nan"),
                         "error": str(error)})

    gains = []
    for dbm in SINGLE_TONE_DBM:
        table = read_table(model.run(vvp, quiet, f"+rf_v={pin_amplitude(dbm):.6g}", out="single.txt"),
                           ["rf", "if_out"])
        gains.append(conversion_gain_db(table["time"].real, table["rf"].real, table["if_out"].real, 915e6, 10e6,
                                        0.5e-6, 1.5e-6))
    small = gains[0]
    compressed = [dbm for dbm, gain in zip(SINGLE_TONE_DBM, gains) if gain < small - 1]
    p1db = compressed[0] if compressed else None
    for row in rows:
        index = SINGLE_TONE_DBM.index(row["pin_dbm"]) if row["pin_dbm"] in SINGLE_TONE_DBM else None
        row["single_gain_db"] = gains[index] if index is not None else float("nan")

    measured = [row["iip3_dbm"] for row in rows if math.isfinite(row["iip3_dbm"]) and row["pin_dbm"] <= -20]
    text = [f"IIP3 from the two-tone runs at -40 to -20 dBm per tone: "
            + (f"{min(measured):.2f} to {max(measured):.2f} dBm." if measured else "none could be measured."),
            f"Input P1dB from the single-tone runs (1 dB steps from {SINGLE_TONE_DBM[0]} dBm): "
            + (f"{p1db} dBm, the first level more than 1 dB under the gain of {small:.2f} dB at "
               f"{SINGLE_TONE_DBM[0]} dBm." if p1db is not None else "not reached by the highest level.")]
    failed = [row for row in rows if "error" in row]
    if failed:
        text.append(f"{len(failed)} two-tone levels gave no intercept: "
                    + "; ".join(f"{row['pin_dbm']:g} dBm ({row['error']})" for row in failed))
    single = {"pin_dbm": SINGLE_TONE_DBM, "gain_db": gains}
    table = (["Tone (dBm)", "Fundamental at the IF (mV)", "IM3 at the IF (mV)", "IIP3 (dBm)"],
             [[f"{r['pin_dbm']:g}", f"{1e3 * r['fund_v']:.4g}", f"{1e3 * r['im3_v']:.4g}", f"{r['iip3_dbm']:.2f}"]
              for r in rows])
    return rows, text, table, single


def calibration(model, draws, seed):
    vvp = model.build("calibration", "mixer_model_calibration_tb", CALIBRATION_SOURCES)
    path = model.run(vvp, f"+draws={draws}", f"+seed={seed}", "+step_s=1e-9", out="calibration.txt")
    table = read_table(path, ["offset_v", "comparator_offset_v", "after_v", "code", "ready_us"])
    before = np.abs(table["offset_v"].real) * 1e3
    after = np.abs(table["after_v"].real) * 1e3
    ready = table["ready_us"].real
    if after.size != draws:
        raise MeasureError(f"the calibration bench wrote {after.size} draws of {draws}")
    worst = int(np.argmax(after))
    timeouts = int(np.sum(ready < 0))
    over = int(np.sum(after > LIMIT_MV))
    rows = [{"draw": int(d), "offset_mv": 1e3 * o, "comparator_mv": 1e3 * c, "after_mv": 1e3 * a, "code": int(k)}
            for d, o, c, a, k in zip(table["draw"].real, table["offset_v"].real, table["comparator_offset_v"].real,
                                     table["after_v"].real, table["code"].real)]
    text = [f"Over {draws} draws (seed {seed}) the offset before calibration spans {before.min():.2f} to "
            f"{before.max():.2f} mV and after calibration {after.min():.3f} to {after.max():.3f} mV. "
            f"The worst draw is number {worst}, with {after[worst]:.3f} mV after calibration from "
            f"{rows[worst]['offset_mv']:.2f} mV before it (comparator {rows[worst]['comparator_mv']:.3f} mV, "
            f"code {rows[worst]['code']}).",
            f"Signed offset after calibration: mean {1e3 * table['after_v'].real.mean():.3f} mV, standard deviation "
            f"{1e3 * table['after_v'].real.std():.3f} mV. {over} draws end above the specification's "
            f"{LIMIT_MV:g} mV, and {timeouts} wake-ups never reached ready.",
            "Codes at the ends of the range: "
            f"{int(np.sum(table['code'].real == 0))} draws at 0 and {int(np.sum(table['code'].real == 31))} at 31."]
    summary = (["Figure", "Value"],
               [["offset before calibration, largest", f"{before.max():.2f} mV"],
                ["offset after calibration, largest", f"{after.max():.3f} mV (draw {worst})"],
                ["offset after calibration, standard deviation", f"{1e3 * table['after_v'].real.std():.3f} mV"],
                ["draws above 10 mV after calibration", f"{over}"],
                ["wake-ups without ready", f"{timeouts}"]])
    return rows, text, summary


def wake(model):
    vvp = model.build("run", "mixer_model_run_tb", RUN_SOURCES)
    rows = []
    for phase in WAKE_PHASES_NS:
        fall = 0.2e-6 + phase * 1e-9
        path = model.run(vvp, f"+pd_fall_s={fall:g}", "+record_s=0", "+stop_s=3e-6", "+sample_s=10e-12",
                         out="wake.txt")
        table = read_table(path, ["if_out", "pd", "ready"])
        t = table["time"].real
        ready_rise = crossing(t, table["ready"].real, 0.5, "rise")
        result = wake_time(t, table["if_out"].real, 10e6, fall, ready_rise, window=100e-9, step=10e-9)
        rows.append({"phase_ns": phase, "wake_us": result["wake_us"], "ready_us": result["ready_us"]})
    times = [row["wake_us"] for row in rows]
    text = [f"Over {len(rows)} wake-ups with pd falling at {WAKE_PHASES_NS[0]:g} to {WAKE_PHASES_NS[-1]:g} ns "
            f"into the clock period, the wake-up time spans {min(times):.3f} to {max(times):.3f} us "
            f"(mean {sum(times) / len(times):.3f} us), against the specification's 3 us."]
    table = (["pd fall in the clock period (ns)", "Ready (us)", "Wake-up (us)"],
             [[f"{r['phase_ns']:g}", f"{r['ready_us']:.3f}", f"{r['wake_us']:.3f}"] for r in rows])
    return rows, text, table


# OUTPUT
def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    keys = [key for key in rows[0] if key != "error"]
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=keys, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def write_record(record, title, intro, command, body, parameters):
    lines = [title, "=" * len(title), "", intro, "",
             f"Made by ``make model-{record}`` on {datetime.date.today().isoformat()} at commit {commit()}, which "
             f"ran::", "", "    " + " ".join(command), "",
             f"The model's parameters come from {parameters}, the model bench at tt on the extracted core. "
             "Every figure below is from the model.", "", *body]
    Path(ROOT / "doc" / f"model-{record}.rst").write_text("\n".join(lines).rstrip() + "\n")


TITLES = {
    "band": ("Model gain over the band",
             "Conversion gain of the real-number model from 902 to 928 MHz in 2 MHz steps, a -30 dBm tone with the "
             "905 MHz LO and the logic in reset, as in the gain bench."),
    "linearity": ("Model IIP3 and P1dB against tone level",
                  "Two tones at 915 and 917 MHz and a single tone at 915 MHz, each stepped in level, with the "
                  "model's noise off so that the IM3 tones stand clear of it."),
    "calibration": ("Model calibration over mismatch draws",
                    "Wake-ups of the model, each with its own draw of the IF offset (15 mV sigma), the comparator "
                    "offset (0.9 mV sigma) and the trim DAC cells (2% sigma for one unit cell, falling as the "
                    "square root of the unit count). The first two sigmas are the architecture's estimates, and the "
                    "2% is an assumption of this record, not a kit figure. The RF input is quiet and the LO off, the model's time step is 1 ns, and the offset "
                    "is read 0.3 us after ready."),
    "wake": ("Model wake-up time",
             "Wake-ups of the model from power-down with pd falling at points 2 ns apart over one 50 ns clock "
             "period, the -30 dBm RF tone switched on by ready, and the wake-up time taken as in the wake bench "
             "(IF tone within 1 dB of its final level, with ready)."),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=sorted(TITLES))
    parser.add_argument("--parameters", required=True, help="model.plusargs of a model bench run at tt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    command = ["python3", "scripts/model_records.py", *sys.argv[1:]]
    title, intro = TITLES[args.record]
    out = Path(args.out)
    status = 0
    try:
        model = Model(args.parameters, out / args.record)
        if args.record == "band":
            rows, text, table = band(model)
        elif args.record == "linearity":
            rows, text, table, single = linearity(model)
            write_csv(out / "linearity_single.csv", [dict(zip(single, values)) for values in zip(*single.values())])
        elif args.record == "calibration":
            rows, text, table = calibration(model, args.draws, args.seed)
        else:
            rows, text, table = wake(model)
        write_csv(out / f"{args.record}.csv", rows)
        body = []
        for paragraph in text:
            body += [paragraph, ""]
        body += list_table(*table)
        body.append(f"The record took {model.count} model runs.")
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        body = [f"The record failed: {error}"]
        status = 1
    write_record(args.record, title, intro, command, body, args.parameters)
    print("\n".join(body))
    return status


if __name__ == "__main__":
    sys.exit(main())
