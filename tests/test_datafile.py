# ---------------------------------------------------------------
# test_datafile.py: reader for ngspice wrdata files
# ---------------------------------------------------------------
import os

import pytest

from measure.datafile import DataError, load, run

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_columns_are_read_by_name():
    data = load(case("datafile_good.dat"), ["v(b)", "v-sweep"])
    assert sorted(data) == ["v(b)", "v-sweep"]
    assert list(data["v-sweep"]) == [1.35, 1.0, 0.5]
    assert list(data["v(b)"]) == [2e-3, -3e-3, 4e-3]


@pytest.mark.parametrize("name, words", [
    ("datafile_absent.dat", "cannot be read"),
    ("datafile_header_only.dat", "fewer than two rows"),
    ("datafile_short_row.dat", "line 3 has 2 of 3"),
    ("datafile_text.dat", "line 3 is not numeric"),
    ("datafile_nan.dat", "line 3 is not finite"),
    ("datafile_unsorted.dat", "not strictly monotonic"),
])
def test_bad_files_raise(name, words):
    with pytest.raises(DataError, match=words):
        load(case(name), ["time", "v(a)"])


def test_missing_column_raises():
    with pytest.raises(DataError, match="no column v\\(c\\)"):
        load(case("datafile_good.dat"), ["v(a)", "v(c)"])


def test_run_turns_data_error_into_exit_status(capsys):
    def failing():
        raise DataError("no sweep")

    assert run(failing) == 1
    assert "no sweep" in capsys.readouterr().err
    assert run(lambda: None) == 0
