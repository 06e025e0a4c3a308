# ---------------------------------------------------------------
# access.py: read access time from clock and output waveforms
# ---------------------------------------------------------------
"""Read access: CLK at the pin crossing VDD/2 upwards to the moment the
last output bit enters, and stays within, 10% of its expected rail."""

import argparse
import os
import sys

import numpy as np

from measure.datafile import DataError, load, run_folder

SETTLE_BAND = 0.10


class AccessError(Exception):
    """The waveforms do not show a complete read."""


def rising_edges(time, signal, level):
    """Times at which signal crosses level upwards, linearly interpolated."""
    above = signal >= level
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for index in starts:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        edges.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(edges)


def settle_time(time, signal, expected_bit, vdd, start, stop):
    """First time in [start, stop] after which signal stays within the band
    of its expected rail up to stop."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise AccessError(f"no samples between {start:g} s and {stop:g} s")
    t = time[window]
    v = signal[window]
    if expected_bit:
        inside = v >= (1.0 - SETTLE_BAND) * vdd
    else:
        inside = v <= SETTLE_BAND * vdd
    if not inside[-1]:
        raise AccessError(
            f"output ends at {v[-1]:.3f} V, outside 10% of the {'high' if expected_bit else 'low'} rail")
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        return start
    last_out = outside[-1]
    t0, t1 = t[last_out], t[last_out + 1]
    v0, v1 = v[last_out], v[last_out + 1]
    level = (1.0 - SETTLE_BAND) * vdd if expected_bit else SETTLE_BAND * vdd
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def access_times(time, clock, outputs, vdd, reads, words):
    """Access time of every bit of every measured read.

    reads holds the 1-based numbers of the clock's rising edges that start
    the measured reads, words the word expected after each of them, and
    outputs the output waveforms with bit 0 first. Each read is judged up
    to the next rising edge or the end of the data.
    """
    edges = rising_edges(time, clock, vdd / 2)
    result = np.zeros((len(reads), len(outputs)))
    for row, (number, word) in enumerate(zip(reads, words)):
        if number < 1 or number > len(edges):
            raise AccessError(f"rising clock edge {number} not found ({len(edges)} in the data)")
        start = edges[number - 1]
        stop = edges[number] if number < len(edges) else time[-1]
        for bit, signal in enumerate(outputs):
            expected = (word >> bit) & 1
            result[row, bit] = settle_time(time, signal, expected, vdd, start, stop) - start
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="read_access.dat")
    parser.add_argument("--reads", type=int, nargs="+", required=True,
                        help="rising clock edges that start the measured reads")
    parser.add_argument("--words", nargs="+", required=True,
                        help="expected words, in hexadecimal, one a read")
    parser.add_argument("--bits", type=int, default=16)
    arguments = parser.parse_args(argv)
    if len(arguments.reads) != len(arguments.words):
        parser.error("one expected word is needed for each read")

    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = run_folder()
        names = ["clk"] + [f"q{bit}" for bit in range(arguments.bits)]
        data = load(os.path.join(folder, arguments.data), ["time"] + names)
        times = access_times(data["time"], data["clk"],
                             [data[f"q{bit}"] for bit in range(arguments.bits)],
                             vdd, arguments.reads, [int(word, 16) for word in arguments.words])
    except (KeyError, ValueError, DataError, AccessError) as error:
        print(f"access: {error}", file=sys.stderr)
        return 1

    for row, number in enumerate(arguments.reads):
        worst = int(np.argmax(times[row]))
        print(f"t_read{number}_ns = {times[row, worst] * 1e9:.4f}")
        print(f"t_read{number}_bit = {worst}")
    print(f"t_access_ns = {times.max() * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
