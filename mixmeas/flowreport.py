import json
import math
import re
from pathlib import Path

from . import MeasureError

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Design-rule counts of the final stage that the flow itself reports as violations
FINAL_COUNTS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
)
ROUTE_DRC = "detailedroute__route__drc_errors"

SECTION = re.compile(r"^==== corner (\S+) (\S+)\s*$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
COUNT = re.compile(r"^(\w+) = (\d+)\s*$")
DERATE = re.compile(r"^set_timing_derate\s+-(early|late)\s+(\S+)\s*$")


# TIMING
def section_slacks(text):
    """Slacks in ns of each (corner, check) section of the corner report, in report order."""
    sections = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        heading = SECTION.match(line)
        if heading:
            current = heading.groups()
            if current[1] not in CHECKS:
                raise MeasureError(f"line {number}: unknown check '{current[1]}'")
            if current in sections:
                raise MeasureError(f"line {number}: section {' '.join(current)} appears twice")
            sections[current] = []
            continue
        if "slack" not in line:
            continue
        found = SLACK.match(line)
        if not found:
            raise MeasureError(f"line {number}: unreadable slack line '{line.strip()}'")
        if current is None:
            raise MeasureError(f"line {number}: slack before the first corner section")
        value, state = float(found.group(1)), found.group(2)
        if (value < 0) != (state == "VIOLATED"):
            raise MeasureError(f"line {number}: slack {value} marked {state}")
        sections[current].append(value)
    return sections


def corner_slacks(text, corners=CORNERS):
    """Worst setup or hold slack in ns at each corner."""
    sections = section_slacks(text)
    worst = {}
    for corner in corners:
        values = []
        for check in CHECKS:
            slacks = sections.get((corner, check))
            if slacks is None:
                raise MeasureError(f"no {check} section for corner {corner}")
            if not slacks:
                raise MeasureError(f"the {check} section of corner {corner} holds no path")
            values.extend(slacks)
        worst[corner] = min(values)
    return worst


def check_derates(sdc_text, early=0.95, late=1.05):
    """The final SDC must carry the 5% derates, or the slacks are not the ones asked for."""
    found = {}
    for line in sdc_text.splitlines():
        match = DERATE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    for side, expected in (("early", early), ("late", late)):
        if side not in found:
            raise MeasureError(f"the final SDC sets no {side} derate")
        if not math.isclose(found[side], expected, abs_tol=1e-6):
            raise MeasureError(f"the final SDC's {side} derate is {found[side]}, not {expected}")


# VIOLATIONS
def metric_count(metrics, key):
    if key not in metrics:
        raise MeasureError(f"the flow's metrics lack {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or value != int(value):
        raise MeasureError(f"{key} is {value!r}, not a count")
    return int(value)


def report_counts(text):
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = COUNT.match(line)
        if not match:
            raise MeasureError(f"line {number}: unreadable count '{line.strip()}'")
        counts[match.group(1)] = int(match.group(2))
    return counts


def violations(route_metrics, final_metrics, final_counts):
    """Routing DRC, antenna, unrouted-net and design-rule counts after the final stage."""
    counts = report_counts(final_counts)
    for name in ("antenna_nets", "unrouted_nets"):
        if name not in counts:
            raise MeasureError(f"the final violation report gives no {name}")
    parts = {
        "drc_violations": metric_count(route_metrics, ROUTE_DRC),
        "antenna_nets": counts["antenna_nets"],
        "unrouted_nets": counts["unrouted_nets"],
        "drv_violations": sum(metric_count(final_metrics, key) for key in FINAL_COUNTS),
    }
    parts["violations"] = sum(parts.values())
    return parts


def check_against_metrics(slacks, final_metrics, tolerance=0.002):
    """The corner report and the flow's own worst setup and hold slack must agree."""
    text_worst = min(slacks.values())
    flow_worst = min(float(final_metrics.get(key, math.nan))
                     for key in ("finish__timing__setup__ws", "finish__timing__hold__ws"))
    if not math.isfinite(flow_worst):
        raise MeasureError("the flow's metrics lack a finite worst setup or hold slack")
    if abs(text_worst - flow_worst) > tolerance:
        raise MeasureError(f"the corner report's worst slack {text_worst} ns differs from the flow's {flow_worst} ns")


# RUN FOLDER
def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing report {path}")
    return path.read_text()


def read_json(path):
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def run_design(work, platform):
    """The one design that the run folder holds, for cal_fsm and cal_fsm_iq alike."""
    found = sorted(path.name for path in (Path(work) / "logs" / platform).glob("*") if path.is_dir())
    if len(found) != 1:
        raise MeasureError(f"{work} holds {len(found)} designs under logs/{platform}, not one: {' '.join(found)}")
    return found[0]


def flow_figures(work, platform="ihp-sg13g2", design=None, variant="base"):
    work = Path(work)
    tail = Path(platform, design or run_design(work, platform), variant)
    reports, logs, results = (work / kind / tail for kind in ("reports", "logs", "results"))

    final_metrics = read_json(logs / "6_report.json")
    check_derates(read(results / "6_final.sdc"))
    slacks = corner_slacks(read(reports / "6_corner_checks.rpt"))
    check_against_metrics(slacks, final_metrics)
    figures = violations(read_json(logs / "5_2_route.json"), final_metrics, read(reports / "6_violations.rpt"))
    figures.update({f"slack_{corner}_ns": slack for corner, slack in slacks.items()})
    return figures
