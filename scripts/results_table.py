#!/usr/bin/env python3
"""Write the table of results of one signoff run (its spec/values.csv) into a Markdown file between two markers."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results table: begin -->"
END = "<!-- results table: end -->"
CORNERS = ("tt", "slow", "fast")
SOURCES = {"model.gain_error_db": "model against the extracted core",
           "model.cal_residual_lsb": "model with the block runs' parameters", "model": "block runs of the model bench",
           "logic": "RTL in Icarus", "flow": "routed logic", "iq_logic": "RTL in Icarus", "iq_flow": "routed logic",
           "iq_model": "model against the extracted core"}


def bounds(paths):
    rows = {}
    for path in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            limit = []
            if "min" in row:
                limit.append(f"≥ {row['min']:g}")
            if "max" in row:
                limit.append(f"≤ {row['max']:g}")
            text = " and ".join(limit) or "reported"
            if row.get("stretch") and limit:
                text += " (stretch)"
            elif row.get("stretch"):
                text = "reported"
            rows[row["name"]] = (text, row.get("unit", ""), row["figure"])
    return rows


def corner_of(where):
    match = re.fullmatch(r"(tt|slow|fast)(?: sample \d+| temp=[\d.-]+)?", where)
    if not match:
        raise ValueError(f"place {where!r} is not one of {', '.join(CORNERS)}")
    return match.group(1)


def read_values(path):
    table = {}
    with Path(path).open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path} has no row, where and value columns")
        for entry in reader:
            table.setdefault(entry["row"], {}).setdefault(corner_of(entry["where"]), []).append(float(entry["value"]))
    if not table:
        raise ValueError(f"{path} holds no figure")
    return table


def cell(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return f"{low:.3g}" if len(values) == 1 or low == high else f"{low:.3g} to {high:.3g}"


def render(values, rows):
    lines = ["| Row | Limit | tt | slow | fast | Unit | Source |", "|---|---|---|---|---|---|---|"]
    for name, (limit, unit, figure) in rows.items():
        if name not in values:
            lines.append(f"| {name} | {limit} | not run |  |  | {unit} |  |")
            continue
        source = SOURCES.get(figure, SOURCES.get(figure.split(".")[0], "extracted core, other blocks schematic"))
        figures = [cell(values[name].get(corner, [])) for corner in CORNERS]
        lines.append(f"| {name} | {limit} | {' | '.join(figures)} | {unit} | {source} |")
    return "\n".join(lines)


def markers(table):
    """The pair of markers of the default table, or of a named one."""
    if not table:
        return BEGIN, END
    return BEGIN.replace("table:", f"table {table}:"), END.replace("table:", f"table {table}:")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--values", required=True, help="spec/values.csv of the run")
    parser.add_argument("--limits", nargs="+", required=True, help="files whose [[spec]] rows are listed, in order")
    parser.add_argument("--into", required=True, help="Markdown file holding the two markers")
    parser.add_argument("--table", default="", help="name in the markers, where a file holds more than one table")
    args = parser.parse_args()
    begin, end = markers(args.table)
    try:
        table = render(read_values(args.values), bounds(args.limits))
        target = Path(args.into)
        text = target.read_text()
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
            raise ValueError(f"{target} must hold each marker once, in order")
        head, rest = text.split(begin)
        _, tail = rest.split(end)
        target.write_text(f"{head}{begin}\n{table}\n{end}{tail}")
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
