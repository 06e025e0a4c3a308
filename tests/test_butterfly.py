# ---------------------------------------------------------------
# test_butterfly.py: known squares in the butterfly
# ---------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure import butterfly
from measure.datafile import DataError, load

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Piecewise-linear curves at 1 V. QB falls from 1 to 0 as Q goes from
# 0.3 to 0.5, and Q falls as QB goes from 0.35 to 0.6. Worked by hand,
# the Q-low lobe holds a square of 19/60 V and the Q-high lobe 0.38 V.
SMALL_LOBE = 19 / 60
LARGE_LOBE = 0.38


def curve(name):
    data = load(os.path.join(CASES, name), ["v(q)", "v(qb)"])
    return data["v(q)"], data["v(qb)"]


def post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "measure.butterfly", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def scaled(points, supply):
    """The piecewise-linear test pair, scaled to another supply."""
    sweep = np.linspace(0, 1, 101)
    falling = np.interp(sweep, [p[0] for p in points], [p[1] for p in points])
    return sweep * supply, falling * supply


def test_lobes_of_the_known_pair():
    sides = butterfly.lobe_sides(curve("butterfly_forward.dat"), curve("butterfly_reverse.dat"))
    assert sides == pytest.approx((SMALL_LOBE, LARGE_LOBE), abs=1e-9)


@pytest.mark.parametrize("first, second", [
    ("butterfly_forward.dat", "butterfly_reverse.dat"),
    ("butterfly_reverse.dat", "butterfly_forward.dat"),
    ("butterfly_mirror_forward.dat", "butterfly_mirror_reverse.dat"),
    ("butterfly_mirror_reverse.dat", "butterfly_mirror_forward.dat"),
])
def test_snm_is_the_smaller_lobe_in_any_order(first, second):
    assert butterfly.snm(curve(first), curve(second)) == pytest.approx(SMALL_LOBE, abs=1e-9)


def test_mirrored_pair_has_its_small_lobe_at_q_high():
    sides = butterfly.lobe_sides(curve("butterfly_mirror_forward.dat"), curve("butterfly_mirror_reverse.dat"))
    assert sides == pytest.approx((LARGE_LOBE, SMALL_LOBE), abs=1e-9)



def distance_to_curve(point, curve_pair):
    """Shortest distance from point to the polyline through curve_pair."""
    points = np.column_stack(curve_pair)
    starts, ends = points[:-1], points[1:]
    along = ends - starts
    length = np.maximum(np.sum(along * along, axis=1), 1e-30)
    share = np.clip(np.sum((np.asarray(point) - starts) * along, axis=1) / length, 0.0, 1.0)
    nearest = starts + share[:, None] * along
    return float(np.min(np.hypot(*(nearest - np.asarray(point)).T)))


@pytest.mark.parametrize("first, second", [
    ("butterfly_forward.dat", "butterfly_reverse.dat"),
    ("butterfly_reverse.dat", "butterfly_forward.dat"),
])
def test_squares_sit_between_the_curves(first, second):
    forward, reverse = curve(first), curve(second)
    squares = butterfly.lobe_squares(forward, reverse)
    assert [square[0] for square in squares] == pytest.approx([SMALL_LOBE, LARGE_LOBE], abs=1e-9)
    for lobe, (side, q, qb) in enumerate(squares):
        low, high = (q, qb), (q + side, qb + side)
        assert (q < qb) == (lobe == 0)
        on_forward = (distance_to_curve(low, forward), distance_to_curve(high, reverse))
        on_reverse = (distance_to_curve(low, reverse), distance_to_curve(high, forward))
        assert max(on_forward) < 1e-9 or max(on_reverse) < 1e-9

def test_single_crossing_gives_closed_lobes():
    sweep = np.linspace(0, 0.1, 51)
    forward = (sweep, 0.04 - 0.2 * sweep)
    reverse = (0.04 - 0.2 * sweep, sweep)
    assert butterfly.lobe_sides(forward, reverse) == (0.0, 0.0)


def test_rising_curve_is_rejected():
    with pytest.raises(DataError, match="monotonically"):
        butterfly.snm(curve("butterfly_rising.dat"), curve("butterfly_reverse.dat"))


def test_post_prints_read_snm(tmp_path):
    shutil.copy(os.path.join(CASES, "butterfly_mirror_forward.dat"), tmp_path / "snm_q.dat")
    shutil.copy(os.path.join(CASES, "butterfly_mirror_reverse.dat"), tmp_path / "snm_qb.dat")
    result = post(tmp_path, "snm")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "read_snm_mv = 316.67"


@pytest.mark.parametrize("reverse", [None, "butterfly_truncated.dat"])
def test_post_fails_on_a_missing_or_garbled_sweep(tmp_path, reverse):
    shutil.copy(os.path.join(CASES, "butterfly_forward.dat"), tmp_path / "snm_q.dat")
    if reverse:
        shutil.copy(os.path.join(CASES, reverse), tmp_path / "snm_qb.dat")
    result = post(tmp_path, "snm")
    assert result.returncode == 1
    assert "snm_qb.dat" in result.stderr
    assert "read_snm_mv" not in result.stdout


# ---------------------------------------------------------------
# Retention voltage
# ---------------------------------------------------------------
OPEN = ([(0, 1), (0.3, 1), (0.5, 0), (1, 0)], [(0, 1), (0.35, 1), (0.6, 0), (1, 0)])
CLOSED = ([(0, 0.4), (1, 0.2)], [(0, 0.4), (1, 0.2)])


def step(supply, shape):
    q, qb_of_q = scaled(shape[0], supply)
    qb, q_of_qb = scaled(shape[1], supply)
    return supply, (q, qb_of_q), (q_of_qb, qb)


@pytest.mark.parametrize("order", [1, -1])
def test_retention_voltage_is_the_last_open_step(order):
    steps = [step(0.4, OPEN), step(0.3, OPEN), step(0.2, OPEN), step(0.1, CLOSED)]
    assert butterfly.retention_voltage(steps[::order]) == pytest.approx(0.2)


def test_retention_voltage_stops_at_the_first_closed_step():
    steps = [step(0.2, OPEN), step(0.4, OPEN), step(0.3, CLOSED)]
    assert butterfly.retention_voltage(steps) == pytest.approx(0.4)


def test_closed_top_step_raises():
    with pytest.raises(DataError, match="closed at the highest step"):
        butterfly.retention_voltage([step(0.4, CLOSED), step(0.3, OPEN)])


def test_post_prints_drv(tmp_path):
    for index, (supply, shape) in enumerate([(0.3, OPEN), (0.2, OPEN), (0.1, CLOSED)]):
        _, forward, reverse = step(supply, shape)
        for name, (q, qb) in (("drv_q", forward), ("drv_qb", reverse)):
            scale = q if name == "drv_q" else qb
            rows = np.column_stack([scale, q, qb, np.full_like(q, supply)])
            np.savetxt(tmp_path / f"{name}_{index}.dat", rows, header="v-sweep v(q) v(qb) v(vdda)", comments="")
    result = post(tmp_path, "drv")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "drv_v = 0.200"

    os.remove(tmp_path / "drv_qb_1.dat")
    result = post(tmp_path, "drv")
    assert result.returncode == 1
    assert "drv_qb_1.dat" in result.stderr



def test_lobes_close_where_the_solver_ends_differ_by_microvolts():
    """One supply step (0.875 V) of the retention bench at ff, 1.35 V, -40 C.

    Its two sweeps end 1.5 uV apart after interpolation, and the cell is
    symmetric without mismatch, so both lobes hold the same square."""
    first = load(os.path.join(CASES, "retention_step_q.dat"), ["v(q)", "v(qb)"])
    second = load(os.path.join(CASES, "retention_step_qb.dat"), ["v(q)", "v(qb)"])
    low, high = butterfly.lobe_sides((first["v(q)"], first["v(qb)"]), (second["v(q)"], second["v(qb)"]))
    assert low == pytest.approx(0.329, abs=0.002)
    assert high == pytest.approx(low, abs=0.001)
