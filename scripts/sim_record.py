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
    parser.add_argument("--limits", required=True, action="append", help="a file of [[spec]] rows; may be repeated")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True)
    parser.add_argument("--text", default="")
    parser.add_argument("--record", required=True)
    parser.add_argument("--compare-schematic", action="store_true",
                        help="run once with --schematic and once extracted, side by side")
    parser.add_argument("sim", nargs=argparse.REMAINDER, help="arguments after -- go to signoff sim")
    args = parser.parse_args()
    sim = [word for word in args.sim if word != "--"]

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)doc"], capture_output=True,
                           text=True).stdout.strip()
    runs = [("", [])] if not args.compare_schematic else [("schematic", ["--schematic"]), ("extracted", [])]
    table = {}
    places = []
    commands = []
    endings = []
    spreads = []
    for label, extra in runs:
        out = Path(args.out) / label if label else Path(args.out)
        command = ["signoff", "sim", args.config, *sim, *extra, "--out", str(out)]
        commands.append(command)
        result = subprocess.run(command, capture_output=True, text=True)
        out.mkdir(parents=True, exist_ok=True)
        (out / "sim.log").write_text(result.stdout + result.stderr)
        endings.append((result.returncode, (result.stdout.strip().splitlines() or ["(none)"])[-1]))
        spreads += [line for line in result.stdout.splitlines() if " mismatch: " in line]
        values = out / "spec" / "values.csv"
        if not values.exists():
            print(f"sim_record: signoff sim wrote no figures (exit {result.returncode}); see {out}/sim.log",
                  file=sys.stderr)
            return 1
        with values.open() as handle:
            for entry in csv.DictReader(handle):
                row = entry["row"]
                where = f"{entry['where']} {label}".strip()
                if where not in places:
                    places.append(where)
                table.setdefault(row, {})[where] = (float(entry["value"]), entry["netlist"])
    if not table:
        print("sim_record: the run gave no figure", file=sys.stderr)
        return 1
    if args.compare_schematic:
        places.sort(key=lambda where: (where.rsplit(" ", 1)[0], where.endswith("extracted")))

    bounds = {}
    for path in args.limits:
        bounds.update(limits(path))
    lines = [args.title, "=" * len(args.title), ""]
    if args.text:
        lines += [args.text, ""]
    lines += [f"Made by ``make {args.record}`` on {datetime.date.today().isoformat()} at commit "
              f"{commit}{' with uncommitted changes' if dirty else ''}, which ran::", ""]
    lines += ["    " + " ".join(command) for command in commands]
    lines.append("")
    for code, last in endings:
        lines += [f"signoff sim ended with exit code {code}; its last line was: {last}", ""]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit", "     - Unit"]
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
    if spreads:
        lines += ["The table gives the nominal sample. Over the mismatch samples signoff sim printed each figure's "
                  "least and greatest value and its sigma::", ""]
        lines += ["    " + line for line in spreads]
        lines.append("")
    Path(f"doc/{args.record}.rst").write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
