"""ngspice runner tests"""

import numpy as np
import pytest

from montile import spice
from montile.spice import SimulationError


def test_complete_log_passes():
    spice.check_log("Doing analysis\nmontile run complete\n")


@pytest.mark.parametrize(
    "log",
    [
        "Doing analysis\n",
        "Error: unknown subckt: xring\nmontile run complete\n",
        "doAnalyses: TRAN:  Timestep too small\nmontile run complete\n",
        "simulation(s) aborted\nmontile run complete\n",
    ],
)
def test_failed_logs_raise(log):
    with pytest.raises(SimulationError):
        spice.check_log(log)


def test_tolerance_warnings_pass():
    spice.check_log("Warning: reltol changed\nmontile run complete\n")


def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" 0.0 0.1\n 1e-9 0.2\n 2e-9 0.3\n")
    data = spice.read_table(path, columns=2)
    assert data.shape == (3, 2)
    assert data[2, 1] == pytest.approx(0.3)


@pytest.mark.parametrize("text", ["", "0.0 0.1\n", "0.0 abc\n1.0 2.0\n", "0 1\n1 nan\n"])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        spice.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.read_table(tmp_path / "absent.txt")


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(SimulationError):
        spice.read_table(path, columns=2)


def test_figure_format(capsys):
    spice.figure("phase_error_ps", 12.345678)
    assert capsys.readouterr().out == "phase_error_ps = 12.3457\n"


def test_figure_refuses_nan():
    with pytest.raises(SimulationError):
        spice.figure("power_mw", float("nan"))


def test_signoff_inputs_need_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SimulationError):
        spice.signoff_inputs()


def test_signoff_inputs_read_files(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".temp 25\n")
    netlist.write_text(".subckt ring a b\n.ends\n")
    for name, value in {
        "SIGNOFF_HEADER": header,
        "SIGNOFF_NETLIST": netlist,
        "SIGNOFF_DIR": tmp_path,
        "SIGNOFF_CORNER": "tt_0v70_25c",
        "SIGNOFF_VDD": "0.7",
        "SIGNOFF_TEMP": "25",
    }.items():
        monkeypatch.setenv(name, str(value))
    inputs = spice.signoff_inputs()
    assert inputs.vdd == pytest.approx(0.7)
    assert ".subckt ring" in inputs.netlist
    netlist.write_text("* nothing\n")
    with pytest.raises(SimulationError):
        spice.signoff_inputs()
