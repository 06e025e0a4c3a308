#!/usr/bin/env python3
# ---------------------------------------------------------------
# flow.py: march_cm through Yosys and OpenROAD
# ---------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import time

import engine_spice

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
LIBERTY_DIR = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/lib")
STAGE = "sky130hd/march_cm/base"
CORNERS = {"setup": "sky130_fd_sc_hd__ss_n40C_1v35.lib",
           "hold":  "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


def fail(message):
    sys.exit(f"flow: {message}")


def folders(work):
    return {kind: os.path.join(work, kind, STAGE) for kind in ("results", "logs", "reports")}


def orfs(work, targets, log):
    command = ["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={HERE}/config.mk", f"WORK_HOME={work}"]
    command += targets
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode:
        fail(f"make {' '.join(targets)} failed, see {log}")


# ---------------------------------------------------------------
# Steps
# ---------------------------------------------------------------
def synthesise(work):
    orfs(work, ["clean_all"], os.path.join(work, "clean.log"))
    orfs(work, ["synth"], os.path.join(work, "synth.log"))
    netlist = os.path.join(folders(work)["results"], "1_2_yosys.v")
    if not os.path.exists(netlist):
        fail(f"{netlist} is missing")
    return netlist


def routed_cells(work):
    netlist = os.path.join(folders(work)["results"], "6_final.v")
    if not os.path.exists(netlist):
        fail(f"{netlist} is missing")
    try:
        return engine_spice.read_netlist(netlist)
    except engine_spice.NetlistError as error:
        fail(str(error))


def timing(work, check):
    log = os.path.join(work, f"timing_{check}.log")
    environment = {**os.environ,
                   "RESULTS_DIR": folders(work)["results"],
                   "TIMING_LIBERTY": os.path.join(LIBERTY_DIR, CORNERS[check]),
                   "TIMING_SDC": os.path.join(HERE, "march_cm.sdc"),
                   "TIMING_CHECK": check}
    with open(log, "w") as handle:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(HERE, "timing.tcl")],
                                stdout=handle, stderr=subprocess.STDOUT, env=environment)
    text = open(log).read()
    if result.returncode:
        fail(f"timing at {CORNERS[check]} failed, see {log}")
    if re.search(r"unconstrained endpoints|unclocked|no clock|combinational loop", text, re.I):
        fail(f"incomplete constraints, see {log}")
    found = re.search(rf"^{check}_slack_ns = (-?[0-9.]+)$", text, re.M)
    if not found:
        fail(f"no {check} slack in {log}")
    return float(found.group(1))


def route_violations(work):
    report = os.path.join(folders(work)["reports"], "5_route_drc.rpt")
    if not os.path.exists(report):
        fail(f"{report} is missing")
    count = len(re.findall(r"^\s*violation type:", open(report).read(), re.M))
    log = os.path.join(folders(work)["logs"], "5_2_route.log")
    counts = re.findall(r"Number of violations = (\d+)", open(log).read()) if os.path.exists(log) else []
    if not counts or int(counts[-1]) != count:
        fail(f"{report} and {log} disagree on the routing violations")
    return count


def area(work):
    log = os.path.join(folders(work)["logs"], "6_report.log")
    text = open(log).read() if os.path.exists(log) else ""
    found = re.search(r"Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization", text)
    return found.groups() if found else ("unknown", "unknown")


# ---------------------------------------------------------------
# Main
# ---------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Synthesise, place, route and time march_cm")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build/flow")))
    parser.add_argument("--synth", action="store_true", help="stop after synthesis")
    args = parser.parse_args()
    work = os.path.abspath(args.work)
    os.makedirs(work, exist_ok=True)
    start = time.time()

    synthesise(work)
    if args.synth:
        return
    orfs(work, ["finish"], os.path.join(work, "flow.log"))
    routed = routed_cells(work)

    setup = timing(work, "setup")
    hold = timing(work, "hold")
    violations = route_violations(work)
    block_area, utilisation = area(work)
    print(f"flow: {len(routed)} cells, {block_area} um2 at {utilisation}% utilisation, "
          f"{time.time() - start:.0f} s")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
