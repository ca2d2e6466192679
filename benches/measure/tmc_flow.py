"""The test-mode controller through the stock OpenROAD flow: worst slack at the slow and fast corners, and the
detailed router's markers."""

import math
import os
import re
import subprocess
import sys

from waves import MeasureError, figure, run_folder

FLOW = "flow/test_mode_ctrl"
CORNERS = ("slow", "fast")
THREADS = 2
FLOW_TIMEOUT_S = 1800

# OpenSTA gives a slack of about 1e30 where no path is timed
SLACK_BOUND_NS = 1000.0


def make_variables(text, names):
    """Values of the flow's 'make print-NAME' lines."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+): (.*)$", line)
        if match and match[1] in names:
            found[match[1]] = match[2].strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise MeasureError(f"the flow gives no value for {', '.join(missing)}")
    return found


def slacks(text):
    """setup_slack_CORNER and hold_slack_CORNER from the timing script's output, in ns."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(setup|hold)_slack_(\w+) = (\S+)$", line.strip())
        if not match:
            continue
        name = f"{match[1]}_slack_{match[2]}"
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        try:
            value = float(match[3])
        except ValueError:
            raise MeasureError(f"{name} is {match[3]!r}, not a number") from None
        if not math.isfinite(value) or abs(value) >= SLACK_BOUND_NS:
            raise MeasureError(f"{name} is {match[3]}, so no path was timed")
        found[name] = value
    missing = [f"{kind}_slack_{corner}" for kind in ("setup", "hold") for corner in CORNERS]
    missing = [name for name in missing if name not in found]
    if missing:
        raise MeasureError(f"the timing script gives no {', '.join(missing)}")
    return found


def worst(found, kind):
    """Least slack of one kind over the corners, and its corner."""
    corner = min(CORNERS, key=lambda name: found[f"{kind}_slack_{name}"])
    return found[f"{kind}_slack_{corner}"], corner


def markers(report, log):
    """Violations in the detailed router's last report, which must agree with the last count in its log."""
    if not os.path.isfile(report):
        raise MeasureError(f"{report}: no such file")
    if not os.path.isfile(log):
        raise MeasureError(f"{log}: no such file")
    with open(report, errors="replace") as handle:
        listed = sum(1 for line in handle if line.startswith("violation type:"))
    with open(log, errors="replace") as handle:
        counts = re.findall(r"Number of violations = (\d+)\.", handle.read())
    if not counts:
        raise MeasureError(f"{log}: no count of violations")
    if int(counts[-1]) != listed:
        raise MeasureError(f"{report} lists {listed} violations, and its log counts {counts[-1]}")
    return listed


def run(command, log, environment=None, timeout=FLOW_TIMEOUT_S):
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment,
                                    timeout=timeout, check=False)
    except FileNotFoundError:
        raise MeasureError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{command[0]} ran past {timeout} s, see {log}") from None
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} exited with {result.returncode}, see {log}")
    with open(log, errors="replace") as handle:
        return handle.read()


def main():
    folder = os.path.abspath(run_folder())
    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise MeasureError("FLOW_HOME does not name the OpenROAD flow")
    config = os.path.abspath(os.path.join(FLOW, "config.mk"))
    for path in (config, os.path.join(FLOW, "constraint.sdc"), os.path.join(FLOW, "timing.tcl")):
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")

    flow = ["make", "-C", flow_home, f"DESIGN_CONFIG={config}", f"WORK_HOME={os.path.join(folder, 'orfs')}",
            f"NUM_CORES={THREADS}"]
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    places = make_variables(run(flow + ["-s"] + [f"print-{name}" for name in names],
                                os.path.join(folder, "flow_variables.log")), names)
    run(flow + ["finish"], os.path.join(folder, "flow.log"))

    environment = dict(os.environ, SLOW_LIB_FILES=places["SLOW_LIB_FILES"], FAST_LIB_FILES=places["FAST_LIB_FILES"],
                       ODB=os.path.join(places["RESULTS_DIR"], "6_final.odb"),
                       SPEF=os.path.join(places["RESULTS_DIR"], "6_final.spef"),
                       SDC=os.path.abspath(os.path.join(FLOW, "constraint.sdc")), REPORT_DIR=folder)
    for name in ("ODB", "SPEF"):
        if not os.path.isfile(environment[name]):
            raise MeasureError(f"{environment[name]}: the flow wrote no such file")
    found = slacks(run(["openroad", "-no_init", "-threads", "1", "-exit", os.path.join(FLOW, "timing.tcl")],
                       os.path.join(folder, "timing.log"), environment, timeout=300))
    with open(os.path.join(folder, "check_setup.rpt"), errors="replace") as handle:
        unconstrained = handle.read().strip()
    if unconstrained:
        raise MeasureError(f"check_setup finds the constraints incomplete: {unconstrained.splitlines()[0]}")

    violations = markers(os.path.join(places["REPORTS_DIR"], "5_route_drc.rpt"),
                         os.path.join(places["LOG_DIR"], "5_2_route.log"))

    setup, setup_corner = worst(found, "setup")
    hold, hold_corner = worst(found, "hold")
    print(f"setup corner: {setup_corner}, hold corner: {hold_corner}")
    figure("setup_slack_ns", setup)
    figure("hold_slack_ns", hold)
    figure("route_violations", violations)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"tmc_flow: {error}")
