#!/usr/bin/env python3
# ---------------------------------------------------------------
# flow.py: ninecell_test through Yosys and OpenROAD
# ---------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import time

import test_mux_spice

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
LIBERTY_DIR = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/lib")
STAGE = "sky130hd/ninecell_test/base"
CORNERS = {"setup": "sky130_fd_sc_hd__ss_n40C_1v35.lib",
           "hold":  "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
SLOW_CELLS = re.compile(r"sky130_fd_sc_hd__(mux|a[234]|o[234])")


def fail(message):
    sys.exit(f"flow: {message}")


def folders(work):
    return {kind: os.path.join(work, kind, STAGE) for kind in ("results", "logs", "reports")}


def orfs(work, targets, log, environment=None):
    command = ["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={HERE}/config.mk", f"WORK_HOME={work}"]
    command += targets
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env={**os.environ, **(environment or {})})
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


def check_mux(cells):
    slow = sorted({cell["master"] for cell in cells if SLOW_CELLS.match(cell["master"])})
    if slow:
        fail(f"the test mux was mapped to {', '.join(slow)}")
    masters = {}
    for cell in cells:
        masters[cell["master"]] = masters.get(cell["master"], 0) + 1
    print("flow: test mux of " + ", ".join(f"{count} {master}" for master, count in sorted(masters.items())))


def routed_cells(work):
    netlist = os.path.join(folders(work)["results"], "6_final.v")
    if not os.path.exists(netlist):
        fail(f"{netlist} is missing")
    return {cell["name"]: cell for cell in test_mux_spice.read_netlist(netlist)}


def compare_mux(cells, routed):
    for cell in cells:
        kept = routed.get(cell["name"])
        if kept is None or kept["master"] != cell["master"] or kept["pins"] != cell["pins"]:
            fail(f"mux cell {cell['name']} ({cell['master']}) changed in place and route")
    print(f"flow: the {len(cells)} mux cells of the routed netlist equal the synthesised ones")

    # The mux deck carries the clock tree's root buffer as the leg's load
    outputs = test_mux_spice.liberty_cells({cell["master"] for cell in routed.values()})
    loads = [cell["master"] for cell in routed.values()
             if any(net == "CLK_CORE" and pin not in outputs[cell["master"]]["outputs"]
                    for pin, net in cell["pins"].items())]
    if loads != [test_mux_spice.CLOCK_ROOT]:
        fail(f"CLK_CORE drives {', '.join(loads) or 'no cell'}, where the mux deck has one {test_mux_spice.CLOCK_ROOT}")


def timing(work, check):
    log = os.path.join(work, f"timing_{check}.log")
    environment = {**os.environ,
                   "RESULTS_DIR": folders(work)["results"],
                   "TIMING_LIBERTY": os.path.join(LIBERTY_DIR, CORNERS[check]),
                   "TIMING_SDC": os.path.join(HERE, "ninecell_test.sdc"),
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
    parser = argparse.ArgumentParser(description="Synthesise, place, route and time ninecell_test")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build/flow")))
    parser.add_argument("--synth", action="store_true", help="stop after synthesis")
    args = parser.parse_args()
    work = os.path.abspath(args.work)
    os.makedirs(work, exist_ok=True)
    start = time.time()

    netlist = synthesise(work)
    cells, _, _ = test_mux_spice.mux_cells(netlist)
    check_mux(cells)
    if args.synth:
        return

    mux_list = os.path.join(work, "mux_cells.txt")
    with open(mux_list, "w") as handle:
        handle.write("".join(cell["name"] + "\n" for cell in cells))
    orfs(work, ["finish"], os.path.join(work, "flow.log"), {"MUX_CELLS_FILE": mux_list})
    routed = routed_cells(work)
    compare_mux(cells, routed)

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
