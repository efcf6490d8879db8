#!/usr/bin/env python3
"""Run signoff sim on some benches and write its figures as a reStructuredText record with the command that made them."""
import argparse
import csv
import datetime
import subprocess
import sys
import tomllib
from pathlib import Path


def limits(path):
    rows = {}
    for row in tomllib.loads(Path(path).read_text()).get("spec", []):
        bound = []
        if "min" in row:
            bound.append(f"at least {row['min']:g}")
        if "max" in row:
            bound.append(f"at most {row['max']:g}")
        if row.get("stretch"):
            bound.append("stretch" if bound else "reported")
        rows[row["name"]] = (", ".join(bound) or "reported", row.get("unit", ""), row.get("min"), row.get("max"),
                             bool(row.get("stretch")))
    return rows


def verdict(value, low, high, stretch):
    if stretch or (low is None and high is None):
        return ""
    if (low is not None and value < low) or (high is not None and value > high):
        return " (missed)"
    return ""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", required=True)
    parser.add_argument("--limits", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True)
    parser.add_argument("--text", default="")
    parser.add_argument("--record", required=True)
    parser.add_argument("sim", nargs=argparse.REMAINDER, help="arguments after -- go to signoff sim")
    args = parser.parse_args()
    sim = [word for word in args.sim if word != "--"]

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True).stdout.strip()
    command = ["signoff", "sim", args.config, *sim, "--out", args.out]
    result = subprocess.run(command, capture_output=True, text=True)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "sim.log").write_text(result.stdout + result.stderr)
    values = Path(args.out) / "spec" / "values.csv"
    if not values.exists():
        print(f"sim_record: signoff sim wrote no figures (exit {result.returncode}); see {args.out}/sim.log",
              file=sys.stderr)
        return 1

    bounds = limits(args.limits)
    table = {}
    places = []
    with values.open() as handle:
        for entry in csv.DictReader(handle):
            row, where = entry["row"], entry["where"]
            if where not in places:
                places.append(where)
            table.setdefault(row, {})[where] = (float(entry["value"]), entry["netlist"])
    if not table:
        print("sim_record: the run gave no figure", file=sys.stderr)
        return 1

    lines = [args.title, "=" * len(args.title), ""]
    if args.text:
        lines += [args.text, ""]
    lines += [f"Made by ``make {args.record}`` on {datetime.date.today().isoformat()} at commit "
              f"{commit}{' with uncommitted changes' if dirty else ''}, which ran::", "",
              "    " + " ".join(command), "",
              f"signoff sim ended with exit code {result.returncode}; its last line was: "
              f"{(result.stdout.strip().splitlines() or ['(none)'])[-1]}", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit", "     - Unit"]
    lines += [f"     - {place}" for place in places]
    for row, figures in table.items():
        bound, unit, low, high, stretch = bounds.get(row, ("", "", None, None, True))
        lines += [f"   * - {row}", f"     - {bound}", f"     - {unit}"]
        for place in places:
            if place in figures:
                value, netlist = figures[place]
                lines.append(f"     - {value:.4g}{verdict(value, low, high, stretch)} ({netlist})")
            else:
                lines.append("     - not run")
    lines.append("")
    Path(f"doc/{args.record}.rst").write_text("\n".join(lines))
    print(result.stdout[-2000:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
