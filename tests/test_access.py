# ---------------------------------------------------------------
# test_access.py: known-edge tests of the access-time measurement
# ---------------------------------------------------------------
import os
import shutil

import numpy as np
import pytest

from measure import access

VDD = 1.35
STEP = 1e-12
CASES = os.path.join(os.path.dirname(__file__), "cases")


def ramp(time, start, duration, low, high):
    """Straight edge from low to high between start and start + duration."""
    share = np.clip((time - start) / duration, 0.0, 1.0)
    return low + (high - low) * share


def clock(time, period=20e-9, first_rise=10e-9, edge=100e-12):
    """CLK low for the first half of each period, rising at first_rise."""
    signal = np.zeros_like(time)
    for k in range(int(time[-1] // period) + 2):
        rise = first_rise + k * period
        fall = rise + period / 2
        signal += ramp(time, rise - edge / 2, edge, 0, VDD) - ramp(time, fall - edge / 2, edge, 0, VDD)
    return signal


def test_rising_and_falling_outputs_give_their_own_delays():
    time = np.arange(0, 60e-9, STEP)
    clk = clock(time)

    # second edge at 30 ns: bit 0 rises after 2.0 ns, bit 1 falls after 3.5 ns
    bit0 = ramp(time, 32.0e-9, 200e-12, 0, VDD)
    bit1 = ramp(time, 33.5e-9, 200e-12, VDD, 0)
    result = access.access_times(time, clk, [bit0, bit1], VDD, [2], [0b01])

    # 10% band of a 200 ps straight edge is reached after 180 ps
    assert result[0, 0] == pytest.approx(2.18e-9, abs=5e-12)
    assert result[0, 1] == pytest.approx(3.68e-9, abs=5e-12)


def test_worst_bit_is_found_in_both_orders():
    time = np.arange(0, 60e-9, STEP)
    clk = clock(time)
    slow = ramp(time, 34.0e-9, 200e-12, 0, VDD)
    fast = ramp(time, 31.0e-9, 200e-12, 0, VDD)

    first = access.access_times(time, clk, [slow, fast], VDD, [2], [0b11])
    second = access.access_times(time, clk, [fast, slow], VDD, [2], [0b11])

    assert first.max() == pytest.approx(4.18e-9, abs=5e-12)
    assert second.max() == pytest.approx(4.18e-9, abs=5e-12)
    assert int(np.argmax(first[0])) == 0
    assert int(np.argmax(second[0])) == 1


def test_falling_clock_edge_is_not_the_reference():
    # a measurement taken from the falling edge at 40 ns would give -7 ns
    time = np.arange(0, 60e-9, STEP)
    clk = clock(time)
    bit = ramp(time, 33.0e-9, 200e-12, 0, VDD)

    result = access.access_times(time, clk, [bit], VDD, [2], [1])

    assert result[0, 0] == pytest.approx(3.18e-9, abs=5e-12)


def test_output_that_returns_to_the_wrong_rail_fails():
    time = np.arange(0, 60e-9, STEP)
    clk = clock(time)

    # a glitch to the expected rail that falls back must not count
    bit = ramp(time, 32e-9, 200e-12, 0, VDD) - ramp(time, 35e-9, 200e-12, 0, VDD)

    with pytest.raises(access.AccessError):
        access.access_times(time, clk, [bit], VDD, [2], [1])


def test_late_settling_after_a_glitch_counts_from_the_last_entry():
    time = np.arange(0, 60e-9, STEP)
    clk = clock(time)
    bit = (ramp(time, 31e-9, 200e-12, 0, VDD) - ramp(time, 33e-9, 200e-12, 0, VDD)
           + ramp(time, 36e-9, 200e-12, 0, VDD))

    result = access.access_times(time, clk, [bit], VDD, [2], [1])

    assert result[0, 0] == pytest.approx(6.18e-9, abs=5e-12)


def test_missing_clock_edge_fails():
    time = np.arange(0, 35e-9, STEP)
    clk = clock(time)
    bit = ramp(time, 12e-9, 200e-12, 0, VDD)

    with pytest.raises(access.AccessError):
        access.access_times(time, clk, [bit], VDD, [3], [1])


def write_data(path, time, columns):
    names = ["time"] + list(columns)
    table = np.column_stack([time] + [columns[name] for name in columns])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")


def test_command_prints_the_worst_access(tmp_path, monkeypatch, capsys):
    time = np.arange(0, 60e-9, 10e-12)
    columns = {"clk": clock(time)}
    columns["q0"] = ramp(time, 32.0e-9, 200e-12, 0, VDD)
    columns["q1"] = ramp(time, 33.0e-9, 200e-12, VDD, 0)
    write_data(tmp_path / "read_access.dat", time, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))

    status = access.main(["--reads", "2", "--words", "1", "--bits", "2"])

    printed = capsys.readouterr().out
    assert status == 0
    assert "t_access_ns = 3.18" in printed


@pytest.mark.parametrize("case", ["access_garbled.dat", "access_missing_column.dat"])
def test_command_fails_on_bad_data(tmp_path, monkeypatch, case):
    shutil.copy(os.path.join(CASES, case), tmp_path / "read_access.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))

    assert access.main(["--reads", "1", "--words", "1", "--bits", "2"]) == 1


def test_command_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))

    assert access.main(["--reads", "1", "--words", "1", "--bits", "2"]) == 1
