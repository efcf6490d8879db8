import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from mixmeas import MeasureError
from mixmeas.flowreport import check_derates, corner_slacks, flow_figures, section_slacks, violations

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def json_case(name):
    return json.loads(text(name))


# CORNER SLACKS
def test_known_answer():
    slacks = corner_slacks(text("corner_checks.rpt"))
    assert slacks == {"slow": pytest.approx(0.2754, abs=1e-9), "fast": pytest.approx(0.1257, abs=1e-9)}


def test_every_path_is_read():
    sections = section_slacks(text("corner_checks.rpt"))
    assert sections[("slow", "setup")] == [39.25, 39.2687]
    assert sections[("fast", "hold")] == [1.0303, 0.1257]


def test_worst_in_either_order():
    forward = corner_slacks(text("corner_checks.rpt"))
    reverse = corner_slacks(text("corner_checks_reordered.rpt"))
    assert section_slacks(text("corner_checks_reordered.rpt"))[("fast", "hold")] == [0.1257, 1.0303]
    assert forward == reverse


def test_negative_slack():
    slacks = corner_slacks(text("corner_checks_violated.rpt"))
    assert slacks["slow"] == pytest.approx(-0.4321, abs=1e-9)
    assert slacks["fast"] == pytest.approx(0.1257, abs=1e-9)


@pytest.mark.parametrize("case, message", [
    ("corner_checks_no_fast_hold.rpt", "no hold section for corner fast"),
    ("corner_checks_no_paths.rpt", "holds no path"),
    ("corner_checks_garbled.rpt", "unreadable slack line"),
])
def test_broken_report_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        corner_slacks(text(case))


def test_sign_and_state_must_agree():
    broken = text("corner_checks.rpt").replace("0.1257   slack (MET)", "-0.1257   slack (MET)")
    with pytest.raises(MeasureError, match="marked MET"):
        corner_slacks(broken)


# DERATES
def test_derates():
    check_derates(text("final.sdc"))
    with pytest.raises(MeasureError, match="no late derate"):
        check_derates(text("final_no_late_derate.sdc"))
    with pytest.raises(MeasureError, match="late derate is 1.1"):
        check_derates(text("final_derate_10.sdc"))


# VIOLATIONS
def test_clean_run():
    found = violations(json_case("route.json"), json_case("final.json"), text("violations.rpt"))
    assert found == {"drc_violations": 0, "antenna_nets": 0, "unrouted_nets": 0, "drv_violations": 0,
                     "violations": 0}


def test_every_kind_is_counted():
    found = violations(json_case("route_dirty.json"), json_case("final_dirty.json"), text("violations_dirty.rpt"))
    assert found == {"drc_violations": 3, "antenna_nets": 2, "unrouted_nets": 1, "drv_violations": 4,
                     "violations": 10}


def test_missing_or_garbled_count_fails():
    with pytest.raises(MeasureError, match="lack finish__timing__drv__max_cap"):
        violations(json_case("route.json"), json_case("final_no_max_cap.json"), text("violations.rpt"))
    with pytest.raises(MeasureError, match="no antenna_nets"):
        violations(json_case("route.json"), json_case("final.json"), text("violations_no_antenna.rpt"))
    with pytest.raises(MeasureError, match="unreadable count"):
        violations(json_case("route.json"), json_case("final.json"), text("violations_garbled.rpt"))
    with pytest.raises(MeasureError, match="no antenna_nets"):
        violations(json_case("route.json"), json_case("final.json"), "")


# RUN FOLDER
def work_home(root, checks="corner_checks.rpt", final="final.json", design="cal_fsm"):
    tail = Path("ihp-sg13g2", design, "base")
    for kind, source, target in (("reports", checks, "6_corner_checks.rpt"),
                                 ("reports", "violations.rpt", "6_violations.rpt"),
                                 ("logs", "route.json", "5_2_route.json"),
                                 ("logs", final, "6_report.json"),
                                 ("results", "final.sdc", "6_final.sdc")):
        folder = root / kind / tail
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, folder / target)
    return root


def run_flow(work):
    return subprocess.run([sys.executable, "-m", "mixmeas", "flow", str(work)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    done = run_flow(work_home(tmp_path))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "violations = 0" in lines
    assert "slack_slow_ns = 0.2754" in lines
    assert "slack_fast_ns = 0.1257" in lines


def test_report_that_disagrees_with_the_metrics_fails(tmp_path):
    done = run_flow(work_home(tmp_path, checks="corner_checks_violated.rpt"))
    assert done.returncode == 1
    assert "differs from the flow's" in done.stderr


def test_missing_report_fails(tmp_path):
    work = work_home(tmp_path)
    (work / "reports" / "ihp-sg13g2" / "cal_fsm" / "base" / "6_violations.rpt").unlink()
    done = run_flow(work)
    assert done.returncode == 1
    assert "missing report" in done.stderr
    assert " = " not in done.stdout
    with pytest.raises(MeasureError):
        flow_figures(tmp_path / "nothing")


def test_design_is_found_in_the_run(tmp_path):
    done = run_flow(work_home(tmp_path, design="cal_fsm_iq"))
    assert done.returncode == 0, done.stderr
    assert "slack_fast_ns = 0.1257" in done.stdout.splitlines()


def test_run_with_two_designs_fails(tmp_path):
    work_home(tmp_path)
    work_home(tmp_path, design="cal_fsm_iq")
    with pytest.raises(MeasureError, match="holds 2 designs"):
        flow_figures(tmp_path)
    assert flow_figures(tmp_path, design="cal_fsm_iq")["violations"] == 0
