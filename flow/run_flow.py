#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_flow.py   sar_ctrl through ORFS, with route and slack figures
# ------------------------------------------------------------------------------
"""Run the controller through the stock ORFS flow and print its figures.

Run from the project root. The flow runs in build/flow/ and its log goes to
build/flow/flow.log; stdout carries only the figures.
"""
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
CONFIG = pathlib.Path("flow/config.mk")
WORK = pathlib.Path("build/flow")
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_ctrl"
VARIANT = "base"
CORES = 2


class ReportError(Exception):
    pass


# ==============================================================================
# Report readers
# ==============================================================================

def route_violations(drc_report, route_log):
    """Violations left by detailed routing, from its DRC report.

    The report is empty when routing is clean, so the router's last count in
    its log must agree with it.
    """
    text = read(drc_report)
    lines = [line for line in text.splitlines() if line.strip()]
    count = sum(1 for line in lines if line.startswith("violation type:"))
    if lines and count == 0:
        raise ReportError(f"{drc_report}: no violation entries in a non-empty report")

    counts = re.findall(r"Number of violations = (\d+)\.", read(route_log))
    if not counts:
        raise ReportError(f"{route_log}: no violation count from the router")
    if int(counts[-1]) != count:
        raise ReportError(f"{drc_report} lists {count} violations, "
                          f"{route_log} ends with {counts[-1]}")
    return count


def corner_slack(report, corner):
    """Worst of the setup and hold slack of one corner, in ns.

    A latch that borrows reads 0 here; the time it borrows is checked further
    on, at the comparator clock gate.
    """
    return min(slack_lines(report, "worst slack", corner).values())


def gate_slack(report, corner):
    """Setup and hold slack of the comparator clock gate at one corner, in ns."""
    found = slack_lines(report, "gate slack", corner)
    return {"setup": found["max"], "hold": found["min"]}


def slack_lines(report, label, corner):
    found = {}
    for line in read(report).splitlines():
        match = re.fullmatch(rf"{label} (\S+) (max|min) (\S+)", line.strip())
        if match and match.group(1) == corner:
            try:
                value = float(match.group(3))
            except ValueError:
                raise ReportError(f"{report}: unreadable slack in '{line}'") from None
            if not math.isfinite(value) or abs(value) > 1e6:
                raise ReportError(f"{report}: no constrained path behind '{line}'")
            if match.group(2) in found:
                raise ReportError(f"{report}: second line for '{line}'")
            found[match.group(2)] = value
    missing = {"max", "min"} - set(found)
    if missing:
        raise ReportError(f"{report}: no {label} {' or '.join(sorted(missing))} "
                          f"for corner {corner}")
    return found


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


# ==============================================================================
# Flow
# ==============================================================================

def run_flow(work):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # abc hangs on a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=FLOW_HOME)
    command = ["make", "-C", FLOW_HOME,
               f"DESIGN_CONFIG={CONFIG.resolve()}",
               f"WORK_HOME={work.resolve()}",
               f"NUM_CORES={CORES}",
               "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    return result.returncode


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    slack = reports / "6_corner_slack.rpt"
    values = {"route_violations": route_violations(reports / "5_route_drc.rpt",
                                                   logs / "5_2_route.log")}

    # OpenSTA's worst slack holds the gate's checks already; they are folded in
    # again so that the rows cannot lose them
    gates = {corner: gate_slack(slack, corner) for corner in ("slow", "fast")}
    for corner, gate in gates.items():
        values[f"slack_{corner}_ns"] = min(corner_slack(slack, corner), *gate.values())
    for corner, gate in gates.items():
        for side, value in gate.items():
            values[f"gate_{side}_{corner}_ns"] = value
    return values


def main():
    if not CONFIG.is_file():
        print(f"run_flow: {CONFIG} not found; run from the project root", file=sys.stderr)
        return 2

    code = run_flow(WORK)
    if code != 0:
        print(f"run_flow: the flow stopped with exit code {code}; "
              f"see {WORK / 'flow.log'}", file=sys.stderr)
        return 1

    try:
        values = figures(WORK)
    except ReportError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
