# ---------------------------------------------------------------
# butterfly.py: static noise margin and retention voltage
# ---------------------------------------------------------------
import glob
import os
import sys

import numpy as np

from measure.datafile import DataError, load, run, run_folder

# Lobes under a millivolt are taken as solver noise, not as a held state.
OPEN_SIDE_V = 1e-3

# Curves that end within this of each other meet at the end of the sweep.
MEET_V = 1e-4

CURVE = ("v(q)", "v(qb)")
SUPPLY = "v(vdda)"


def rotate(q, qb):
    """Return the curve (q, qb) in axes turned by 45 degrees."""
    return (q - qb) / np.sqrt(2.0), (q + qb) / np.sqrt(2.0)


def lobe_squares(first, second):
    """Return the largest square in each of the two lobes.

    Each curve is a pair of arrays (q, qb), one from each half of the
    butterfly. Turned by 45 degrees, a falling transfer curve is single
    valued, and the square in a lobe has its diagonal where the gap
    between the curves is widest. A lobe is a run of gap of one sign
    between two points where the curves meet, so the open ends of a
    monostable pair count as no lobe. Each square is (side, q, qb) in
    volts, with (q, qb) its lower left corner, the first for the lobe
    where Q is low, and a closed lobe gives None.
    """
    turned = []
    for name, (q, qb) in (("first", first), ("second", second)):
        u, v = rotate(np.asarray(q, float), np.asarray(qb, float))
        steps = np.diff(u)
        if len(u) < 2 or not (np.all(steps > 0) or np.all(steps < 0)):
            raise DataError(f"the {name} transfer curve does not fall monotonically")
        order = np.argsort(u)
        turned.append((u[order], v[order]))
    (u_first, v_first), (u_second, v_second) = turned

    low = max(u_first[0], u_second[0])
    high = min(u_first[-1], u_second[-1])
    if not low < high:
        raise DataError("the two transfer curves do not overlap")
    u = np.union1d(u_first, u_second)
    u = u[(u >= low) & (u <= high)]
    gap = np.interp(u, u_first, v_first) - np.interp(u, u_second, v_second)

    # Runs of one sign, bounded where the curves meet
    sign = np.sign(gap)
    sign[np.abs(gap) <= MEET_V] = 0
    squares = [None, None]
    start = 0
    while start < len(u):
        end = start
        while end + 1 < len(u) and sign[end + 1] == sign[start]:
            end += 1
        enclosed = sign[start] != 0 and start > 0 and end < len(u) - 1
        if enclosed:
            peak = start + int(np.argmax(np.abs(gap[start:end + 1])))
            lobe = 0 if u[peak] < 0 else 1
            side = abs(gap[peak]) / np.sqrt(2.0)
            if squares[lobe] is None or side > squares[lobe][0]:
                # Lower end of the diagonal, back in (q, qb)
                v_low = min(np.interp(u[peak], u_first, v_first), np.interp(u[peak], u_second, v_second))
                squares[lobe] = (side, (u[peak] + v_low) / np.sqrt(2.0), (v_low - u[peak]) / np.sqrt(2.0))
        start = end + 1
    return tuple(squares)


def lobe_sides(first, second):
    """Return the sides of the largest squares in the two lobes, in volts.

    The first side is for the lobe where Q is low, and a closed lobe
    gives 0.
    """
    return tuple(0.0 if square is None else square[0] for square in lobe_squares(first, second))


def snm(first, second):
    """Return the static noise margin, the smaller lobe's square, in volts."""
    return min(lobe_sides(first, second))


def retention_voltage(steps):
    """Return the lowest supply of the run of open butterflies from the top.

    steps holds (supply, first, second) for each supply step.
    """
    if not steps:
        raise DataError("no supply steps")
    lowest = None
    for supply, first, second in sorted(steps, key=lambda step: -step[0]):
        if min(lobe_sides(first, second)) < OPEN_SIDE_V:
            break
        lowest = supply
    if lowest is None:
        raise DataError(f"the butterfly is closed at the highest step, {max(s[0] for s in steps):.3f} V")
    return lowest


def curve(data):
    return data[CURVE[0]], data[CURVE[1]]


# ---------------------------------------------------------------
# Post scripts
# ---------------------------------------------------------------
def print_snm(folder):
    first = load(os.path.join(folder, "snm_q.dat"), CURVE)
    second = load(os.path.join(folder, "snm_qb.dat"), CURVE)
    print(f"read_snm_mv = {snm(curve(first), curve(second)) * 1e3:.2f}")


def print_drv(folder):
    steps = []
    for path in sorted(glob.glob(os.path.join(folder, "drv_q_*.dat"))):
        index = os.path.basename(path)[len("drv_q_"):-len(".dat")]
        first = load(path, CURVE + (SUPPLY,))
        second = load(os.path.join(folder, f"drv_qb_{index}.dat"), CURVE)
        steps.append((float(np.mean(first[SUPPLY])), curve(first), curve(second)))
    if not steps:
        raise DataError(f"{folder}: no drv_q_*.dat files")
    print(f"drv_v = {retention_voltage(steps):.3f}")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("snm", "drv"):
        raise DataError("usage: python3 -m measure.butterfly snm|drv")
    folder = run_folder()
    if arguments[0] == "snm":
        print_snm(folder)
    else:
        print_drv(folder)


if __name__ == "__main__":
    sys.exit(run(main, sys.argv[1:]))
