#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "sequencer.sdc")
CHECKS = os.path.join(ROOT, "flow", "final_checks.tcl")
WORK = os.path.join(ROOT, "build", "flow")
TOOLS = ("make", "yosys", "openroad", "klayout")
FIGURES = ("drc_violations", "antenna_violations", "setup_slack_ns", "hold_slack_ns")

# OpenSTA gives a slack near 1e39 ns where no path is timed.
NO_PATH_NS = 1e6


class FlowError(Exception):
    pass


# REPORT PARSING

def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        return handle.read()


def drc_count(report, log):
    """Violations left by detailed routing: the DRC report's entries, which the log's last count must match."""
    if "Complete detail routing" not in log:
        raise FlowError("the routing log does not show detailed routing completed")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the routing log has no violation count")
    entries = len(re.findall(r"^\s*violation type:", report, flags=re.MULTILINE))
    if entries != int(counts[-1]):
        raise FlowError(f"the DRC report lists {entries} violations, the routing log {counts[-1]}")
    return entries


def check_values(text):
    """antenna_nets, setup_slack_ns and hold_slack_ns, each printed once by final_checks.tcl."""
    values = {}
    for name in ("antenna_nets", "setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{name} printed {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{name} = {found[0]!r} is not a number")
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FlowError(f"{name} = {found[0]}: no finite value, so no path was timed")
        values[name] = value
    if values["antenna_nets"] < 0 or values["antenna_nets"] != int(values["antenna_nets"]):
        raise FlowError(f"antenna_nets = {values['antenna_nets']} is not a count")
    return values


def check_setup_clean(text):
    """check_setup writes nothing when every endpoint is constrained and every register clocked."""
    if text.strip():
        first = text.strip().splitlines()[0]
        raise FlowError(f"check_setup reports a problem: {first}")


def worst_figures(drc, corners):
    """The four figures from the DRC count and each corner's check values."""
    if not corners:
        raise FlowError("no corner was checked")
    return {
        "drc_violations": drc,
        "antenna_violations": int(max(values["antenna_nets"] for values in corners.values())),
        "setup_slack_ns": min(values["setup_slack_ns"] for values in corners.values()),
        "hold_slack_ns": min(values["hold_slack_ns"] for values in corners.values()),
    }


# FLOW

def flow_variables(names):
    command = ["make", f"--file={os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, cwd=WORK, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow's variables could not be read: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def run_logged(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=WORK, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log, errors="replace") as handle:
            tail = handle.readlines()[-20:]
        sys.stderr.write("".join(tail))
        raise FlowError(f"{' '.join(command[:2])} failed with status {result.returncode}, log {log}")


def run_flow():
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise FlowError(f"{variable} is not set")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")

    # Every run starts from an empty work area, so no result of an earlier run is read.
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)

    run_logged(["make", f"--file={os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
                f"WORK_HOME={WORK}", "NUM_CORES=1", "finish"], os.path.join(WORK, "flow.log"))

    paths = flow_variables(["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "CORNERS"])
    results, reports, logs = paths["RESULTS_DIR"], paths["REPORTS_DIR"], paths["LOG_DIR"]
    drc = drc_count(read_text(os.path.join(reports, "5_route_drc.rpt")),
                    read_text(os.path.join(logs, "5_2_route.log")))

    # FINAL CHECKS, ONE CORNER A SESSION
    # The slacks are timed here on 6_final.odb rather than taken from the flow's final report,
    # which loads both corners in one session. Each session reads one Liberty view, the flow's
    # extraction and the committed SDC with its 5 % derate.
    names = paths["CORNERS"].split()
    libraries = flow_variables([f"{name.upper()}_LIB_FILES" for name in names])
    corners = {}
    for name in names:
        folder = os.path.join(WORK, f"final_{name}")
        os.makedirs(folder)
        env = dict(os.environ,
                   FINAL_LIBERTY=libraries[f"{name.upper()}_LIB_FILES"],
                   FINAL_ODB=os.path.join(results, "6_final.odb"),
                   FINAL_SPEF=os.path.join(results, "6_final.spef"),
                   FINAL_SDC=SDC,
                   FINAL_REPORTS=folder)
        for key in ("FINAL_LIBERTY", "FINAL_ODB", "FINAL_SPEF"):
            if not os.path.isfile(env[key]):
                raise FlowError(f"{env[key]}: no such file")
        log = os.path.join(folder, "checks.log")
        run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", CHECKS], log, env)
        check_setup_clean(read_text(os.path.join(folder, "check_setup.rpt")))
        corners[name] = check_values(read_text(log))
        print(f"{name}: {corners[name]}", file=sys.stderr)
        if os.environ.get("SIGNOFF_DIR"):
            shutil.copytree(folder, os.path.join(os.environ["SIGNOFF_DIR"], f"final_{name}"),
                            dirs_exist_ok=True)
    return worst_figures(drc, corners)


def main():
    start = time.monotonic()
    figures = run_flow()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU, "
          f"work area {WORK}", file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
