#!/usr/bin/env python3
# ---------------------------------------------------------------
# logic.py: March C- and reset benches in Icarus and Verilator
# ---------------------------------------------------------------
"""Builds and runs march_tb in Icarus and Verilator and reset_tb in Icarus,
then prints failures (both simulators summed) and unknown_outputs. Exits
non-zero on a build error, a crash, a time-out or a line it cannot read."""

import os
import re
import subprocess
import sys
import tempfile
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = ["rtl/march_cm.sv", "rtl/ninecell.sv", "rtl/ninecell_model.sv"]

BUILD_SECONDS = 900
RUN_SECONDS = 120

# Verilator's C++ build runs on two jobs to share the machine
VERILATOR_JOBS = 2

CASE = re.compile(r"^(\w+) +done [01] pass [01] address \d+, reference pass [01] address \d+, "
                  r"reads \d+ writes \d+ cycles \d+: (ok|FAIL)$")
VIOLATIONS = re.compile(r"^model violations (\d+)$")
FAILURES = re.compile(r"^failures = (\d+)$")
PHASE = re.compile(r"^(held|released): unknown outputs \d+$")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$")
ICARUS_FINISH = re.compile(r"^\S+: \$finish called at \d+ \(\w+\)$")
VERILATOR_REPORT = re.compile(r"^- ")


class BenchError(Exception):
    pass


def run(command, folder, seconds):
    """Runs one step and returns its output lines; any failure is fatal."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {seconds} s")
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error}")
    with open(os.path.join(folder, "run.log"), "a") as log:
        log.write("$ " + " ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout.splitlines(), result.stderr.splitlines()


def sources(bench):
    return [os.path.join(ROOT, name) for name in RTL + [f"tb/{bench}.sv"]]


# ---------------------------------------------------------------
# Simulators
# ---------------------------------------------------------------
def icarus(bench, folder):
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, f"{bench}.vvp")
    run(["iverilog", "-g2012", "-s", bench, "-o", image] + sources(bench), folder, BUILD_SECONDS)
    output, errors = run(["vvp", "-n", image], folder, RUN_SECONDS)
    if errors:
        raise BenchError(f"vvp wrote to stderr: {errors[0]}")
    return output


def verilator(bench, folder):
    os.makedirs(folder, exist_ok=True)
    build = os.path.join(folder, "obj")
    run(["verilator", "--binary", "--timing", "-j", str(VERILATOR_JOBS), "--top-module", bench,
         "-Mdir", build] + sources(bench), folder, BUILD_SECONDS)
    output, errors = run([os.path.join(build, f"V{bench}")], folder, RUN_SECONDS)
    if errors:
        raise BenchError(f"V{bench} wrote to stderr: {errors[0]}")
    return output


# ---------------------------------------------------------------
# Reading the output
# ---------------------------------------------------------------
def march_failures(simulator, output):
    """Checks every line and returns the bench's failure count and its case names."""
    cases, failed, violations, failures = [], 0, None, None
    for line in output:
        case = CASE.match(line)
        if case:
            cases.append(case.group(1))
            failed += case.group(2) == "FAIL"
            print(f"{simulator:<10}{line}")
        elif VIOLATIONS.match(line):
            violations = int(VIOLATIONS.match(line).group(1))
            print(f"{simulator:<10}{line}")
        elif FAILURES.match(line):
            failures = int(FAILURES.match(line).group(1))
        elif not (ICARUS_FINISH.match(line) or VERILATOR_REPORT.match(line)):
            raise BenchError(f"{simulator}: unreadable line: {line}")

    if failures is None or violations is None or not cases:
        raise BenchError(f"{simulator}: no failure count")
    if failures != failed + violations:
        raise BenchError(f"{simulator}: failures = {failures} against {failed} failed cases "
                         f"and {violations} violations")
    return failures, cases


def unknown_outputs(output):
    count = None
    for line in output:
        if UNKNOWN.match(line):
            count = int(UNKNOWN.match(line).group(1))
        elif PHASE.match(line):
            print(f"{'icarus':<10}{line}")
        elif not ICARUS_FINISH.match(line):
            raise BenchError(f"icarus: unreadable line: {line}")
    if count is None:
        raise BenchError("icarus: no unknown_outputs count")
    return count


# ---------------------------------------------------------------
# Main
# ---------------------------------------------------------------
def benches(folder):
    failures, names = 0, {}
    for simulator, build in (("icarus", icarus), ("verilator", verilator)):
        start = time.monotonic()
        output = build("march_tb", os.path.join(folder, simulator))
        count, names[simulator] = march_failures(simulator, output)
        failures += count
        print(f"{simulator:<10}march_tb {len(names[simulator])} cases, "
              f"{count} failures, {time.monotonic() - start:.1f} s")
    if names["icarus"] != names["verilator"]:
        raise BenchError("the two simulators ran different cases")

    start = time.monotonic()
    unknown = unknown_outputs(icarus("reset_tb", os.path.join(folder, "icarus")))
    print(f"{'icarus':<10}reset_tb {time.monotonic() - start:.1f} s")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            benches(os.path.join(os.environ["SIGNOFF_DIR"], "logic"))
        else:
            with tempfile.TemporaryDirectory(prefix="logic_") as folder:
                benches(folder)
    except BenchError as error:
        sys.stderr.write(f"logic: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
