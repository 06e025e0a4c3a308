#!/usr/bin/env python3
# ---------------------------------------------------------------
# run_times.py: time of each bench in a signoff run folder
# ---------------------------------------------------------------
"""Sums the time of every run of each bench under a signoff output folder.
A run is a folder that holds the command line that signoff wrote for it
(*.cmd); its time runs from the first file written there to the last. Every
ngspice run is one thread, so this is its CPU time, to within the time the
run waited for a core."""

import argparse
import os
import sys
import tomllib


class RunTimeError(Exception):
    pass


def run_folders(top):
    for folder, _, files in os.walk(top):
        if any(name.endswith(".cmd") for name in files):
            yield folder, files


def seconds(folder, files):
    stamps = [os.path.getmtime(os.path.join(folder, name)) for name in files]
    return max(stamps) - min(stamps)


def bench_times(top):
    """{bench: (runs, total seconds, longest run seconds)} for the runs
    under top/spec and top/faults."""
    times = {}
    for part in ("spec", "faults"):
        base = os.path.join(top, part)
        if not os.path.isdir(base):
            continue
        for folder, files in run_folders(base):
            relative = os.path.relpath(folder, base).split(os.sep)
            name = relative[0] if part == "spec" else f"fault {relative[0]}"
            runs, total, longest = times.get(name, (0, 0.0, 0.0))
            duration = seconds(folder, files)
            times[name] = (runs + 1, total + duration, max(longest, duration))
    return times


def time_outs(config):
    """{bench: minutes} from a configuration, 30 where it sets none."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    return {bench["name"]: bench.get("minutes", 30) for bench in data.get("bench", [])}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="signoff's output folder, such as build/signoff/ninecell")
    parser.add_argument("--config", help="the configuration, for each bench's time-out")
    arguments = parser.parse_args()

    times = bench_times(arguments.folder)
    if not times:
        raise RunTimeError(f"no run found under {arguments.folder}")
    limits = time_outs(arguments.config) if arguments.config else {}

    print(f"{'bench':<28} {'runs':>5} {'minutes':>8} {'longest':>8} {'time-out':>8}")
    for name in sorted(times, key=lambda bench: -times[bench][1]):
        runs, total, longest = times[name]
        limit = limits.get(name)
        shown = f"{limit:>8}" if limit else f"{'':>8}"
        flag = "  over half its time-out" if limit and longest > 30 * limit else ""
        print(f"{name:<28} {runs:>5} {total / 60:>8.1f} {longest / 60:>8.1f} {shown}{flag}")
    total = sum(entry[1] for entry in times.values())
    print(f"{'all runs':<28} {sum(entry[0] for entry in times.values()):>5} {total / 60:>8.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunTimeError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        sys.exit(1)
