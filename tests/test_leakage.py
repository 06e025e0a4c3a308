# ---------------------------------------------------------------
# test_leakage.py: known standby currents per bit
# ---------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure import leakage
from measure.datafile import DataError, load

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Settled currents drawn: all 0 holds 64 nA on VDDA and 32 nA on the
# lines, all 1 twice that. A 1 uA spike on VDDA before 2 ns must be left
# out of the average.
ALL_ZERO_A = 96e-9 / 256
ALL_ONE_A = 192e-9 / 256


def record(name):
    data = load(os.path.join(CASES, name), ("time",) + leakage.SOURCES)
    return data["time"], np.array([data[source] for source in leakage.SOURCES])


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "measure.leakage"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("name, expected", [
    ("leakage_all_zero.dat", ALL_ZERO_A * 256),
    ("leakage_all_one.dat", ALL_ONE_A * 256),
])
def test_average_leaves_out_the_start(name, expected):
    assert leakage.average_current(*record(name)) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("names", [
    ("leakage_all_zero.dat", "leakage_all_one.dat"),
    ("leakage_all_one.dat", "leakage_all_zero.dat"),
])
def test_worse_pattern_in_both_orders(names):
    assert leakage.per_bit([record(name) for name in names]) == pytest.approx(ALL_ONE_A, rel=1e-9)


def test_current_into_the_sources_raises():
    with pytest.raises(DataError, match="no current"):
        leakage.per_bit([record("leakage_reversed_sign.dat")])


def test_post_prints_per_bit(tmp_path):
    shutil.copy(os.path.join(CASES, "leakage_all_zero.dat"), tmp_path / "leakage_0.dat")
    shutil.copy(os.path.join(CASES, "leakage_all_one.dat"), tmp_path / "leakage_1.dat")
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "na_per_bit = 0.750"


def test_post_fails_without_a_pattern(tmp_path):
    shutil.copy(os.path.join(CASES, "leakage_all_zero.dat"), tmp_path / "leakage_0.dat")
    result = post(tmp_path)
    assert result.returncode == 1
    assert "leakage_1.dat" in result.stderr
    assert "na_per_bit" not in result.stdout
