# ---------------------------------------------------------------
# datafile.py: reader for ngspice wrdata files
# ---------------------------------------------------------------
import math
import os
import re
import sys

import numpy as np


class DataError(Exception):
    """A data file that is missing, incomplete or not usable."""


def load(path, columns):
    """Return the named columns of a wrdata file as numpy arrays.

    The file must be written with wr_singlescale and wr_vecnames, so its
    first line names every column and the first column is the scale.
    """
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise DataError(f"{path}: cannot be read ({error.strerror})") from None

    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise DataError(f"{path}: empty file")
    names = rows[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)}")

    # Rows
    values = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(names):
            raise DataError(f"{path}: line {number} has {len(fields)} of {len(names)} values")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise DataError(f"{path}: line {number} is not finite")
        values.append(row)
    if len(values) < 2:
        raise DataError(f"{path}: fewer than two rows of data")
    table = np.array(values)

    # Scale
    steps = np.diff(table[:, 0])
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise DataError(f"{path}: scale {names[0]} is not strictly monotonic")

    return {name: table[:, names.index(name)] for name in columns}


def printed_figures(text):
    """Every "name = number" line of a simulator's output, by name."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def run_folder():
    """Return the run folder that signoff gives a post script."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set")
    return folder


def run(main, *arguments):
    """Call main, and turn a DataError into a message and exit status 1."""
    try:
        main(*arguments)
    except DataError as error:
        program = os.path.basename(sys.argv[0]) if sys.argv and sys.argv[0] else "measure"
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    return 0
