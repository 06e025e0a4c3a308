# ---------------------------------------------------------------
# test_ngspice.py: command benches' ngspice runs
# ---------------------------------------------------------------
import pytest

from measure import ngspice

CORNER = {"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
          "SIGNOFF_VDD": "1.35"}
SIGNOFF_INIT = ["set num_threads=1", "set ngbehavior=hsa"]
DIVIDER = ["Divider", "V1 a 0 1.5", "R1 a b 1k", "R2 b 0 2k",
           ".control", "op", "let half = v(b)", "echo \"b_v = $&half\"", ".endc", ".end"]


def init(tmp_path, monkeypatch, lines):
    """An init folder whose .spiceinit holds the given lines, or none."""
    folder = tmp_path / "spice"
    folder.mkdir()
    if lines is not None:
        (folder / ".spiceinit").write_text("".join(line + "\n" for line in lines))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))


def deck_env(tmp_path, monkeypatch, lines=SIGNOFF_INIT):
    """A run folder whose header and netlist are empty includes, run with
    an init of the given lines."""
    init(tmp_path, monkeypatch, lines)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return {"dir": str(tmp_path), "header": str(tmp_path / "header.spice"),
            "netlist": str(tmp_path / "cells.spice"), "vdd": 1.35}


def test_environment_reads_the_corner(tmp_path, monkeypatch):
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)
    init(tmp_path, monkeypatch, SIGNOFF_INIT)
    assert ngspice.environment() == {"dir": "/tmp", "header": "header.spice",
                                     "netlist": "cells.spice", "vdd": 1.35}


@pytest.mark.parametrize("missing", ["SPICE_USERINIT_DIR", "SIGNOFF_VDD"])
def test_environment_without_a_variable_fails(tmp_path, monkeypatch, missing):
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)
    init(tmp_path, monkeypatch, SIGNOFF_INIT)
    monkeypatch.delenv(missing)
    with pytest.raises(ngspice.SimulationError):
        ngspice.environment()


def test_printed_figures_come_back(tmp_path, monkeypatch):
    values = ngspice.run_deck(deck_env(tmp_path, monkeypatch), "divider", DIVIDER, ["b_v"])
    assert values["b_v"] == pytest.approx(1.0)
    assert (tmp_path / "divider.log").exists()


def test_figure_not_printed_fails(tmp_path, monkeypatch):
    body = ["Divider", "V1 a 0 1.5", "R1 a 0 1k", ".control", "op", ".endc", ".end"]
    with pytest.raises(ngspice.SimulationError, match="no figure b_v"):
        ngspice.run_deck(deck_env(tmp_path, monkeypatch), "divider", body, ["b_v"])


def test_ngspice_error_exit_fails(tmp_path, monkeypatch):
    body = ["Divider", "V1 a 0 1.5", "R1 a 0 1k", ".control", "quit 1", ".endc", ".end"]
    with pytest.raises(ngspice.SimulationError, match="exited with 1"):
        ngspice.run_deck(deck_env(tmp_path, monkeypatch), "divider", body, [])


def test_init_folder_without_spiceinit_fails(tmp_path, monkeypatch):
    with pytest.raises(ngspice.SimulationError, match="holds no .spiceinit"):
        ngspice.run_deck(deck_env(tmp_path, monkeypatch, None), "divider", DIVIDER, ["b_v"])
    assert not (tmp_path / "divider.log").exists()


def test_run_without_compatibility_note_fails(tmp_path, monkeypatch):
    env = deck_env(tmp_path, monkeypatch, ["set num_threads=1"])
    with pytest.raises(ngspice.SimulationError, match="without signoff's init"):
        ngspice.run_deck(env, "divider", DIVIDER, ["b_v"])
