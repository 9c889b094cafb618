# ------------------------------------------------------------------------------
# test_run_flow.py   flow report readers on known answers
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))

from run_flow import ReportError, corner_slack, route_violations  # noqa: E402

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
