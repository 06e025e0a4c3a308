# ---------------------------------------------------------------
# test_datafile.py: reader for ngspice wrdata files
# ---------------------------------------------------------------
import os

import pytest

from measure.datafile import DataError, load, printed_figures, run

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


def test_printed_figures_reads_only_name_number_lines():
    text = "\n".join(["Circuit: setup and hold",
                      "setup_data_ns = -0.109375",
                      "  hold_data_ns = 3.4375e-01  ",
                      "search 0 run 1 pin at 1.5E-09 s: correct 0",
                      "Total CPU time (seconds) = 12.5",
                      "storage_pairs = nan_text"])
    assert printed_figures(text) == {"setup_data_ns": -0.109375, "hold_data_ns": 0.34375}


def test_printed_figures_keeps_the_last_value_of_a_name():
    assert printed_figures("margin_ps = 12\nmargin_ps = 7\n") == {"margin_ps": 7.0}
