# ------------------------------------------------------------------------------
# test_run_flow.py   flow report readers on known answers
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))

from run_flow import ReportError, corner_slack, figures, gate_slack, route_violations  # noqa: E402

CASES = ROOT / "tests" / "cases"

VIOLATION = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 20.16, 31.5 ) - ( 20.36, 31.7 ) on Layer Metal2
"""

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with {first} violations.
[INFO DRT-0199]   Number of violations = {first}.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
"""

SLACK = """worst slack slow max 0.5
worst slack slow min 0.2586
worst slack fast max 1.25
worst slack fast min -0.0125
Startpoint: trim_os_in[3] (input port clocked by clk)
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# ==============================================================================
# Route violations
# ==============================================================================

def test_clean_route_reads_zero(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", "")
    log = write(tmp_path, "5_2_route.log", ROUTE_LOG.format(first=14, last=0))
    assert route_violations(report, log) == 0


def test_violations_are_counted(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", VIOLATION + VIOLATION)
    log = write(tmp_path, "5_2_route.log", ROUTE_LOG.format(first=14, last=2))
    assert route_violations(report, log) == 2


def test_report_against_log_mismatch_fails(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", "")
    log = write(tmp_path, "5_2_route.log", ROUTE_LOG.format(first=14, last=3))
    with pytest.raises(ReportError):
        route_violations(report, log)


def test_garbled_drc_report_fails(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", "Segmentation fault\n")
    log = write(tmp_path, "5_2_route.log", ROUTE_LOG.format(first=1, last=0))
    with pytest.raises(ReportError):
        route_violations(report, log)


def test_missing_drc_report_fails(tmp_path):
    log = write(tmp_path, "5_2_route.log", ROUTE_LOG.format(first=1, last=0))
    with pytest.raises(ReportError):
        route_violations(tmp_path / "5_route_drc.rpt", log)


def test_route_log_without_count_fails(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", "")
    log = write(tmp_path, "5_2_route.log", "[ERROR DRT-0073] No access point.\n")
    with pytest.raises(ReportError):
        route_violations(report, log)


# ==============================================================================
# Corner slack
# ==============================================================================

def test_worst_of_setup_and_hold(tmp_path):
    report = write(tmp_path, "6_corner_slack.rpt", SLACK)
    assert corner_slack(report, "slow") == pytest.approx(0.2586)
    assert corner_slack(report, "fast") == pytest.approx(-0.0125)


def test_missing_corner_fails(tmp_path):
    report = write(tmp_path, "6_corner_slack.rpt", SLACK)
    with pytest.raises(ReportError):
        corner_slack(report, "typ")


def test_missing_hold_line_fails(tmp_path):
    report = write(tmp_path, "6_corner_slack.rpt", SLACK.replace("slow min", "slow m1n"))
    with pytest.raises(ReportError):
        corner_slack(report, "slow")


@pytest.mark.parametrize("value", ["nan", "1e+30", "INF", "0.2.5"])
def test_unconstrained_or_garbled_slack_fails(tmp_path, value):
    report = write(tmp_path, "6_corner_slack.rpt", SLACK.replace("0.2586", value))
    with pytest.raises(ReportError):
        corner_slack(report, "slow")


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(ReportError):
        corner_slack(tmp_path / "6_corner_slack.rpt", "slow")


# ==============================================================================
# Comparator clock gate
# ==============================================================================

def routed_work(folder, slack_text):
    reports = folder / "reports" / "ihp-sg13g2" / "sar_ctrl" / "base"
    logs = folder / "logs" / "ihp-sg13g2" / "sar_ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    write(reports, "5_route_drc.rpt", "")
    write(logs, "5_2_route.log", ROUTE_LOG.format(first=14, last=0))
    write(reports, "6_corner_slack.rpt", slack_text)
    return folder


def test_gate_slack_from_routed_report():
    report = CASES / "flow_corner_slack.rpt"
    assert gate_slack(report, "slow") == pytest.approx({"setup": 30.263533, "hold": 0.370708})
    assert gate_slack(report, "fast") == pytest.approx({"setup": 30.841095, "hold": 0.154701})
    assert corner_slack(report, "slow") == 0.0


def test_gate_slack_is_folded_into_corner_slack(tmp_path):
    text = (CASES / "flow_corner_slack.rpt").read_text()
    work = routed_work(tmp_path, text.replace("gate slack fast min 0.154701",
                                              "gate slack fast min -0.0204"))
    values = figures(work)
    assert values["slack_slow_ns"] == 0.0
    assert values["slack_fast_ns"] == pytest.approx(-0.0204)
    assert values["gate_setup_slow_ns"] == pytest.approx(30.263533)
    assert values["gate_hold_fast_ns"] == pytest.approx(-0.0204)


@pytest.mark.parametrize("corner, old, new", [
    ("slow", "gate slack slow max 30.263533", "gate slack slow max 30.26.3533"),
    ("fast", "gate slack fast min 0.154701", "gate slack fast min inf"),
    ("fast", "gate slack fast min 0.154701", ""),
    ("slow", "gate slack slow min 0.370708", "gate slack slow min 0.370708\ngate slack slow min 0.2"),
])
def test_garbled_gate_slack_fails(tmp_path, corner, old, new):
    text = (CASES / "flow_corner_slack.rpt").read_text()
    assert old in text
    report = write(tmp_path, "6_corner_slack.rpt", text.replace(old, new))
    with pytest.raises(ReportError):
        gate_slack(report, corner)


def test_report_without_gate_lines_fails(tmp_path):
    work = routed_work(tmp_path, SLACK)
    with pytest.raises(ReportError):
        figures(work)
