"""Runs test_mode through the kit's stock OpenROAD flow and prints its routing violations and corner slacks."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time

CONFIG = os.path.join(os.path.dirname(os.path.abspath(__file__)), "config.mk")
CORNERS = ("slow", "fast")
CORES = 2
PLATFORM_PATH = os.path.join("ihp-sg13g2", "test_mode", "base")


class FlowError(RuntimeError):
    """A figure that can't be read from what the flow wrote."""


def read_json(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    try:
        with open(path) as handle:
            return json.load(handle)
    except ValueError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None


def worst_slack_ns(path):
    """Worst slack of the paths that report_checks wrote as JSON, in ns."""
    report = read_json(path)
    checks = report.get("checks") if isinstance(report, dict) else None
    if not checks:
        raise FlowError(f"{path} holds no timed path")
    slacks = []
    for check in checks:
        slack = check.get("slack") if isinstance(check, dict) else None
        if not isinstance(slack, (int, float)) or isinstance(slack, bool) or slack != slack:
            raise FlowError(f"{path} has a path without a slack")
        slacks.append(slack * 1e9)
    return min(slacks)


def route_violations(drc_report, route_metrics):
    """DRC and antenna violations after detailed routing. The DRC report and the metrics must agree."""
    if not os.path.isfile(drc_report):
        raise FlowError(f"missing report {drc_report}")
    with open(drc_report) as handle:
        listed = sum(1 for line in handle if re.match(r"\s*violation type:", line))
    metrics = read_json(route_metrics)
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{route_metrics} has no count {key}")
        counts[key] = value
    if listed != counts["detailedroute__route__drc_errors"]:
        raise FlowError(f"{drc_report} lists {listed} violations, the metrics count "
                        f"{counts['detailedroute__route__drc_errors']}")
    return sum(counts.values())


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    os.makedirs(work, exist_ok=True)

    # start from nothing, so that no result of an older run is read
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={os.path.abspath(work)}",
               f"NUM_CORES={CORES}"]
    start = time.monotonic()
    with open(os.path.join(work, "flow.log"), "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        raise FlowError(f"the flow stopped with {status}; see {os.path.join(work, 'flow.log')}")
    return wall, usage.ru_utime + usage.ru_stime


def figures(work):
    reports = os.path.join(work, "reports", PLATFORM_PATH)
    logs = os.path.join(work, "logs", PLATFORM_PATH)
    result = {"violations": route_violations(os.path.join(reports, "5_route_drc.rpt"),
                                             os.path.join(logs, "5_2_route.json"))}
    for corner in CORNERS:
        setup = worst_slack_ns(os.path.join(reports, f"6_slack_{corner}_max.json"))
        hold = worst_slack_ns(os.path.join(reports, f"6_slack_{corner}_min.json"))
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
        result[f"slack_{corner}_ns"] = min(setup, hold)
    return result


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m flow.run (in the project's root)", file=sys.stderr)
        return 2
    work = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "flow")
    try:
        wall, cpu = run_flow(work)
        result = figures(work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
