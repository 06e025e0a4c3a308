#!/usr/bin/env python3
# ---------------------------------------------------------------
# plots.py: datasheet plots from the benches' run folders
# ---------------------------------------------------------------
import argparse
import csv
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.access import AccessError, access_times, rising_edges
from measure.butterfly import CURVE, curve, lobe_squares
from measure.datafile import DataError, load

LIMITS = os.path.join(ROOT, "signoff", "ninecell.limits.toml")

# 800 x 500 pixels
SIZE = (8, 5)
DPI = 100

# Q0 sits over the RBL that holds and Q1 over the one that discharges,
# so the last read must leave Q0 high and Q1 low.
LAST_WORD = 0b01

POINT = re.compile(r"^(?P<corner>[a-z]+)(?:_temp_(?P<temp>-?[0-9.]+))?(?:_vdd_(?P<vdd>[0-9.]+))?$")


class PlotError(Exception):
    """A run folder that does not hold what a plot needs."""


# ---------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------
def limits():
    with open(LIMITS, "rb") as stream:
        return tomllib.load(stream)


def corner_point(name, corners):
    """Corner, supply and temperature of a point folder such as ss_temp_-40_vdd_1.35."""
    match = POINT.match(name)
    if not match or match["corner"] not in corners:
        raise PlotError(f"{name}: not a corner's run folder")
    corner = corners[match["corner"]]
    vdd = float(match["vdd"]) if match["vdd"] else float(corner["vdd"])
    temp = float(match["temp"]) if match["temp"] else float(corner["temp"])
    return match["corner"], vdd, temp


def points(run, bench, corners):
    """Every point folder of one bench in a signoff sim run, with its conditions."""
    folder = os.path.join(run, "spec", bench)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no such run folder")
    found = [(os.path.join(folder, name), *corner_point(name, corners))
             for name in sorted(os.listdir(folder))]
    if not found:
        raise PlotError(f"{folder}: no runs")
    return found


def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"{os.path.relpath(path, ROOT)}: {os.path.getsize(path) // 1024} kB")


def conditions(corner, vdd, temp):
    return f"{corner}, {vdd:g} V, {temp:g} C"


# ---------------------------------------------------------------
# Read butterfly
# ---------------------------------------------------------------
def butterfly(run, corners, path):
    found = points(run, "snm", corners)
    if len(found) != 1:
        raise PlotError(f"{run}: {len(found)} snm runs where one nominal sample is expected")
    folder, corner, vdd, temp = found[0]
    forward = curve(load(os.path.join(folder, "snm_q.dat"), CURVE))
    reverse = curve(load(os.path.join(folder, "snm_qb.dat"), CURVE))
    squares = lobe_squares(forward, reverse)
    if None in squares:
        raise PlotError(f"{folder}: a lobe of the butterfly is closed")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(*forward, color="tab:blue", label="Q forced, QB read")
    axes.plot(*reverse, color="tab:orange", label="QB forced, Q read")
    for side, q, qb in squares:
        axes.add_patch(plt.Rectangle((q, qb), side, side, fill=False, color="tab:red", linestyle="--"))
        axes.annotate(f"{side * 1e3:.0f} mV", (q + side / 2, qb + side / 2), ha="center", va="center",
                      color="tab:red")
    axes.set_xlim(0, vdd)
    axes.set_ylim(0, vdd)
    axes.set_aspect("equal")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(f"Read butterfly, RWL high, {conditions(corner, vdd, temp)}, nominal sample, "
                   f"SNM {min(squares)[0] * 1e3:.0f} mV", fontsize=10)
    axes.legend(loc="upper right", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, path)


# ---------------------------------------------------------------
# Read waveform
# ---------------------------------------------------------------
def read_path(run, corners, temp_wanted, path):
    found = [point for point in points(run, "read_access", corners) if point[3] == temp_wanted]
    if len(found) != 1:
        raise PlotError(f"{run}: {len(found)} read_access runs at {temp_wanted:g} C")
    folder, corner, vdd, temp = found[0]
    names = ["clk", "rwl", "rbl_high", "rbl_low", "rrbl", "sae", "q0", "q1"]
    data = load(os.path.join(folder, "read_path.dat"), ["time"] + names)
    time = data["time"]

    # Last read, judged as the bench judges it
    edges = rising_edges(time, data["clk"], vdd / 2)
    if len(edges) == 0:
        raise PlotError(f"{folder}: no rising CLK edge")
    edge = edges[-1]
    try:
        settled = access_times(time, data["clk"], [data["q0"], data["q1"]], vdd, [len(edges)], [LAST_WORD])
    except AccessError as error:
        raise PlotError(f"{folder}: last read failed ({error})") from None
    after = time >= edge
    if data["sae"][after].max() < 0.9 * vdd:
        raise PlotError(f"{folder}: SAE did not fire in the last read")
    if data["rbl_low"][after].min() > 0.5 * vdd or data["rbl_high"][after].min() < 0.9 * vdd:
        raise PlotError(f"{folder}: the read bitlines did not split in the last read")

    window = (time >= edge - 1e-9) & (time <= edge + 7e-9)
    t = (time[window] - edge) * 1e9
    access = settled.max() * 1e9
    groups = [
        [("clk", "CLK"), ("rwl", "RWL15"), ("sae", "SAE")],
        [("rbl_high", "RBL0, holds"), ("rbl_low", "RBL1, discharges"), ("rrbl", "RRBL")],
        [("q0", "Q0"), ("q1", "Q1")],
    ]
    figure, panels = plt.subplots(len(groups), 1, sharex=True, figsize=SIZE)
    for axes, group in zip(panels, groups):
        for name, label in group:
            axes.plot(t, data[name][window], label=label)
        axes.axvline(access, color="gray", linestyle=":")
        axes.set_ylim(-0.1 * vdd, 1.1 * vdd)
        axes.set_ylabel("V")
        axes.legend(loc="center right", fontsize=8)
        axes.grid(alpha=0.3)
    panels[0].set_title(f"Last read of read_access, {conditions(corner, vdd, temp)}, "
                        f"Q0 and Q1 within 10% at {access:.2f} ns", fontsize=10)
    panels[-1].set_xlabel("Time from CLK rise (ns)")
    figure.tight_layout()
    save(figure, path)


# ---------------------------------------------------------------
# Read access against supply
# ---------------------------------------------------------------
def run_values(run, row):
    """Figures of one row from a run's spec/values.csv, by supply and temperature."""
    path = os.path.join(run, "spec", "values.csv")
    where = re.compile(r"^(?P<corner>[a-z]+) temp=(?P<temp>-?[0-9.]+) vdd=(?P<vdd>[0-9.]+)$")
    values = {}
    try:
        with open(path, newline="") as stream:
            for record in csv.DictReader(stream):
                if record["row"] != row:
                    continue
                match = where.match(record["where"])
                if not match:
                    raise PlotError(f"{path}: cannot read the point '{record['where']}'")
                values[(match["corner"], float(match["vdd"]), float(match["temp"]))] = float(record["value"])
    except OSError as error:
        raise PlotError(f"{path}: cannot be read ({error.strerror})") from None
    except (KeyError, ValueError):
        raise PlotError(f"{path}: not a table of figures") from None
    return values


def access_supply(run, corners, path):
    found = points(run, "read_access", corners)
    values = run_values(run, "read_access")
    missing = [conditions(*point[1:]) for point in found if tuple(point[1:]) not in values]
    if missing:
        raise PlotError(f"{run}: no read access at {'; '.join(missing)}")
    if len({point[1] for point in found}) != 1 or len({point[3] for point in found}) != 1:
        raise PlotError(f"{run}: the supply sweep must hold one corner at one temperature")
    if len(found) < 2:
        raise PlotError(f"{run}: fewer than two supply points")
    _, corner, _, temp = found[0]
    sweep = sorted((point[2], values[tuple(point[1:])]) for point in found)
    rows = {row["name"]: row for row in limits()["spec"]}
    limit = rows["read_access"]["max"]
    stretch = rows["read_access_fast"]["max"]

    supply, access = np.array(sweep).T
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(supply, access, marker="o", color="tab:blue", label="read access")
    for vdd, value in sweep:
        axes.annotate(f"{value:.2f}", (vdd, value), textcoords="offset points", xytext=(0, 8), ha="center",
                      fontsize=9)
    axes.axhline(limit, color="tab:red", label=f"limit, {limit:g} ns")
    axes.axhline(stretch, color="tab:red", linestyle="--", label=f"stretch, {stretch:g} ns")
    axes.set_ylim(0, limit * 1.15)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("CLK to the last Q within 10% (ns)")
    axes.set_title(f"Read access against supply, {corner}, {temp:g} C", fontsize=10)
    axes.legend(loc="lower left", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet's plots from signoff sim runs.")
    parser.add_argument("--snm", required=True, help="snm run, one nominal sample")
    parser.add_argument("--read", required=True, help="read_access run at one corner")
    parser.add_argument("--read-temp", type=float, default=-40, help="temperature of the waveform shown")
    parser.add_argument("--supply", required=True, help="read_access run swept over VDD")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    arguments = parser.parse_args(argv)

    corners = {corner["name"]: corner for corner in limits()["corner"]}
    failed = 0
    for job in (lambda: butterfly(arguments.snm, corners, os.path.join(arguments.out, "butterfly.png")),
                lambda: read_path(arguments.read, corners, arguments.read_temp,
                                  os.path.join(arguments.out, "read_path.png")),
                lambda: access_supply(arguments.supply, corners, os.path.join(arguments.out, "access_supply.png"))):
        try:
            job()
        except (PlotError, DataError) as error:
            print(f"plots: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
