#!/usr/bin/env python3
# Control logic through OpenROAD

import os
import shutil
import subprocess
import sys

FLOW_DIR = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW_DIR)

# Keep bytecode out of the source tree
sys.dont_write_bytecode = True
sys.path.insert(0, FLOW_DIR)

from report import (  # noqa: E402
    CHECKS, CORNERS, REPORTED, ReportError, check_against_metrics, check_parasitics, corner_report, design_size,
    drc_violations, reported_slacks,
)

WORK = os.path.join(ROOT, "build", "flow")
DESIGN = os.path.join("sky130hd", "pll_ctrl", "base")
STAGE_DIRS = ("logs", "objects", "reports", "results")
THREADS = 2


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def check_tools():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        fail(f"no OpenROAD-flow-scripts Makefile under FLOW_HOME ('{flow_home}')")
    if not os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")):
        fail("no sky130_fd_sc_hd Liberty under PDK_ROOT")
    for tool in ("make", "time"):
        if shutil.which(tool) is None:
            fail(f"missing tool: {tool}")
    return flow_home


def run_flow(flow_home):
    # Start from an empty work area so no figure comes from an older run
    for name in STAGE_DIRS:
        shutil.rmtree(os.path.join(WORK, name), ignore_errors=True)
    os.makedirs(WORK, exist_ok=True)

    # Run make from the work area, because a few steps write into the current folder
    command = [
        "make", "-f", os.path.join(flow_home, "Makefile"),
        f"FLOW_HOME={flow_home}",
        f"DESIGN_CONFIG={os.path.join(FLOW_DIR, 'config.mk')}",
        f"WORK_HOME={WORK}",
        f"NUM_CORES={THREADS}",
        "finish",
    ]
    log_path = os.path.join(WORK, "flow.log")
    print(f"flow: running the stock flow on sky130hd, log in {os.path.relpath(log_path, ROOT)}", flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=WORK, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running ") and ", stage " in line:
                print(f"flow: stage {line.rsplit(', stage ', 1)[1].strip()}", flush=True)
        status = process.wait()
    if status != 0:
        fail(f"make finish exited with {status}, see {log_path}")


def main():
    flow_home = check_tools()
    run_flow(flow_home)

    logs = os.path.join(WORK, "logs", DESIGN)
    reports = os.path.join(WORK, "reports", DESIGN)
    final_metrics = os.path.join(logs, "6_report.json")
    try:
        violations = drc_violations(os.path.join(logs, "5_2_route.json"), os.path.join(reports, "5_route_drc.rpt"))
        report = corner_report(os.path.join(reports, "6_corner_slack.rpt"))
        check_against_metrics(report.shared, final_metrics)
        check_parasitics(report, "pll_ctrl")
        cells, area = design_size(final_metrics)
    except ReportError as error:
        fail(str(error))
    slacks = report.slacks

    print(f"flow: {cells} standard cells with well taps, {area:.0f} um2")
    for corner in CORNERS:
        print(
            f"flow: {corner} extracted with {os.path.basename(report.rules[corner])}, "
            f"setup {slacks[(corner, 'setup')]:.4f} ns and hold {slacks[(corner, 'hold')]:.4f} ns, "
            f"against {report.shared[(corner, 'setup')]:.4f} and {report.shared[(corner, 'hold')]:.4f} ns "
            "with the final report's shared SPEF"
        )
    print(f"drc_violations = {violations}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:.4f}")
    reported = reported_slacks(slacks)
    for corner in REPORTED:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {reported[(corner, check)]:.4f}")


if __name__ == "__main__":
    main()
