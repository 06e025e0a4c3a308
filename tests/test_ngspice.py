# ---------------------------------------------------------------
# test_ngspice.py: command benches' ngspice runs
# ---------------------------------------------------------------
import pytest

from measure import ngspice

CORNER = {"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
          "SIGNOFF_VDD": "1.35", "SPICE_USERINIT_DIR": "/tmp"}


def deck_env(tmp_path):
    """A run folder whose header and netlist are empty includes."""
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return {"dir": str(tmp_path), "header": str(tmp_path / "header.spice"),
            "netlist": str(tmp_path / "cells.spice"), "vdd": 1.35}


def test_environment_reads_the_corner(monkeypatch):
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)
    assert ngspice.environment() == {"dir": "/tmp", "header": "header.spice",
                                     "netlist": "cells.spice", "vdd": 1.35}


@pytest.mark.parametrize("missing", ["SPICE_USERINIT_DIR", "SIGNOFF_VDD"])
def test_environment_without_a_variable_fails(monkeypatch, missing):
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    with pytest.raises(ngspice.SimulationError):
        ngspice.environment()


def test_printed_figures_come_back(tmp_path):
    body = ["Divider", "V1 a 0 1.5", "R1 a b 1k", "R2 b 0 2k",
            ".control", "op", "let half = v(b)", "echo \"b_v = $&half\"", ".endc", ".end"]
    values = ngspice.run_deck(deck_env(tmp_path), "divider", body, ["b_v"])
    assert values["b_v"] == pytest.approx(1.0)
    assert (tmp_path / "divider.log").exists()


def test_figure_not_printed_fails(tmp_path):
    body = ["Divider", "V1 a 0 1.5", "R1 a 0 1k", ".control", "op", ".endc", ".end"]
    with pytest.raises(ngspice.SimulationError, match="no figure b_v"):
        ngspice.run_deck(deck_env(tmp_path), "divider", body, ["b_v"])


def test_ngspice_error_exit_fails(tmp_path):
    body = ["Divider", "V1 a 0 1.5", "R1 a 0 1k", ".control", "quit 1", ".endc", ".end"]
    with pytest.raises(ngspice.SimulationError, match="exited with 1"):
        ngspice.run_deck(deck_env(tmp_path), "divider", body, [])
