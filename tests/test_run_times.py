# ---------------------------------------------------------------
# test_run_times.py: bench times from run folders of known age
# ---------------------------------------------------------------
import os
import subprocess
import sys

import pytest

from measure import run_times

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def make_run(folder, start, stop, command="run.log.cmd"):
    """A run folder whose first file is written at start and last at stop."""
    os.makedirs(folder)
    for name, stamp in ((command, start), ("run.sp", start), ("run.log", stop)):
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write("x\n")
        os.utime(path, (stamp, stamp))


def test_sums_runs_and_keeps_the_longest(tmp_path):
    top = tmp_path / "ninecell"
    make_run(top / "spec" / "function" / "tt", 1000, 1600)
    make_run(top / "spec" / "function" / "ss", 1000, 1900)
    make_run(top / "spec" / "snm" / "tt" / "sample_1", 2000, 2010)
    make_run(top / "faults" / "stuck" / "spec" / "decoder" / "tt", 3000, 3120)
    times = run_times.bench_times(str(top))
    assert times["function"] == (2, 1500.0, 900.0)
    assert times["snm"] == (1, 10.0, 10.0)
    assert times["fault stuck"] == (1, 120.0, 120.0)


def test_order_of_runs_does_not_change_the_longest(tmp_path):
    first = tmp_path / "first"
    make_run(first / "spec" / "decoder" / "ss", 0, 300)
    make_run(first / "spec" / "decoder" / "tt", 0, 60)
    second = tmp_path / "second"
    make_run(second / "spec" / "decoder" / "ss", 0, 60)
    make_run(second / "spec" / "decoder" / "tt", 0, 300)
    assert run_times.bench_times(str(first))["decoder"] == (2, 360.0, 300.0)
    assert run_times.bench_times(str(second))["decoder"] == (2, 360.0, 300.0)


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "function").mkdir(parents=True)
    result = subprocess.run([sys.executable, "-m", "measure.run_times", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no run found" in result.stderr


def test_half_time_out_is_flagged(tmp_path):
    top = tmp_path / "ninecell"
    make_run(top / "spec" / "decoder" / "ss", 0, 16 * 60)
    config = tmp_path / "bench.toml"
    config.write_text('[[bench]]\nname = "decoder"\ndeck = "d.sp"\nminutes = 30\n')
    result = subprocess.run([sys.executable, "-m", "measure.run_times", str(top), "--config", str(config)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    line = next(line for line in result.stdout.splitlines() if line.startswith("decoder"))
    assert "over half its time-out" in line
    assert float(line.split()[2]) == pytest.approx(16.0)
