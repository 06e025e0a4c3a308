# ---------------------------------------------------------------
# leakage.py: array standby current per bit
# ---------------------------------------------------------------
import os
import sys

import numpy as np

from measure.datafile import DataError, load, run, run_folder

BITS = 256
PATTERNS = ("leakage_0.dat", "leakage_1.dat")

# Sources that feed the array, as ngspice names their branch currents
SOURCES = ("i(vvdda)", "i(vcolumn)")

# The initial transient after the .ic release is left out of the average.
SETTLED_SHARE = 0.5


def average_current(time, sources):
    """Return the current drawn from the sources, averaged over the settled
    part of the record, in amperes.

    ngspice counts a source's current positive into its positive node, so
    a source that feeds the array reads negative.
    """
    total = -np.sum(sources, axis=0)
    start = time[0] + SETTLED_SHARE * (time[-1] - time[0])
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise DataError("fewer than two points in the settled window")
    t, i = time[window], total[window]
    current = float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)) / (t[-1] - t[0]))
    if current <= 0:
        raise DataError(f"the array draws no current ({current:.3g} A)")
    return current


def per_bit(records):
    """Return the worse pattern's standby current per bit, in amperes.

    records holds (time, sources) for each stored pattern.
    """
    if not records:
        raise DataError("no patterns")
    return max(average_current(time, sources) for time, sources in records) / BITS


def main():
    folder = run_folder()
    records = []
    for name in PATTERNS:
        data = load(os.path.join(folder, name), ("time",) + SOURCES)
        records.append((data["time"], np.array([data[source] for source in SOURCES])))
    print(f"na_per_bit = {per_bit(records) * 1e9:.3f}")


if __name__ == "__main__":
    sys.exit(run(main))
