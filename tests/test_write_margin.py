# ---------------------------------------------------------------
# test_write_margin.py: known flips of the bitline sweeps
# ---------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import pytest

from measure import write_margin
from measure.datafile import DataError, load

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# BL falls from 1.35 V over 100 ns from 2 ns, BLB over 100 ns from 106 ns.
# Q and QB cross where each case file says its bitline stands.
FLIPS = {
    "write_margin_blb_worse.dat": (0.42, 0.31),
    "write_margin_bl_worse.dat": (0.25, 0.50),
}


def sweep(name):
    data = load(os.path.join(CASES, name), ("time",) + write_margin.COLUMNS)
    return data, data["time"]


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "measure.write_margin"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("name", sorted(FLIPS))
def test_flip_voltages(name):
    assert write_margin.flip_voltages(*sweep(name)) == pytest.approx(FLIPS[name], abs=5e-4)


@pytest.mark.parametrize("name", sorted(FLIPS))
def test_margin_is_the_worse_side(name):
    assert write_margin.margin(*sweep(name)) == pytest.approx(min(FLIPS[name]), abs=5e-4)


def test_cell_that_never_flips_back_raises():
    with pytest.raises(DataError, match="BLB"):
        write_margin.margin(*sweep("write_margin_no_flip.dat"))


def test_cell_that_starts_low_raises():
    data, time = sweep("write_margin_bl_worse.dat")
    data["v(q)"], data["v(qb)"] = data["v(qb)"], data["v(q)"]
    with pytest.raises(DataError, match="Q high"):
        write_margin.margin(data, time)


def test_post_prints_margin(tmp_path):
    shutil.copy(os.path.join(CASES, "write_margin_blb_worse.dat"), tmp_path / "write_margin.dat")
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "margin_mv = 310.00"


def test_post_fails_without_data(tmp_path):
    result = post(tmp_path)
    assert result.returncode == 1
    assert "write_margin.dat" in result.stderr
    assert "margin_mv" not in result.stdout
