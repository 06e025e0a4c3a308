# ---------------------------------------------------------------
# write_margin.py: write margin from the bitline sweeps
# ---------------------------------------------------------------
import os
import sys

import numpy as np

from measure.datafile import DataError, load, run, run_folder

COLUMNS = ("v(bl)", "v(blb)", "v(q)", "v(qb)")


def crossing(time, signal, start, falling):
    """Return the first time after start at which signal crosses zero."""
    after = time >= start
    values = signal if falling else -signal
    index = np.nonzero(after[1:] & (values[:-1] > 0) & (values[1:] <= 0))[0]
    if len(index) == 0:
        return None
    i = index[0]
    share = values[i] / (values[i] - values[i + 1])
    return time[i] + share * (time[i + 1] - time[i])


def flip_voltages(data, time):
    """Return the bitline voltage at each flip, (BL writing Q, BLB writing QB).

    The cell starts with Q high, BL sweeps it low, and BLB sweeps it back.
    A flip is the crossing of Q and QB.
    """
    difference = data["v(q)"] - data["v(qb)"]
    if difference[0] <= 0:
        raise DataError("the cell does not start with Q high")
    first = crossing(time, difference, time[0], falling=True)
    if first is None:
        raise DataError("the cell never flipped while BL was swept")
    second = crossing(time, difference, first, falling=False)
    if second is None:
        raise DataError("the cell never flipped while BLB was swept")
    return (float(np.interp(first, time, data["v(bl)"])),
            float(np.interp(second, time, data["v(blb)"])))


def margin(data, time):
    """Return the write margin in volts, the worse of the two sides."""
    return min(flip_voltages(data, time))


def main():
    data = load(os.path.join(run_folder(), "write_margin.dat"), ("time",) + COLUMNS)
    print(f"margin_mv = {margin(data, data['time']) * 1e3:.2f}")


if __name__ == "__main__":
    sys.exit(run(main))
