"""Datasheet generator"""

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402

PLACEHOLDERS = ("GENERATED", "SPEC", "OWN", "JITTER", "READINGS", "TRIM", "AREA")


def specs():
    rows = tomllib.loads((CASES / "limits.toml").read_text())["spec"]
    return {row["name"]: row for row in rows}


def figures(name="values.csv", reverse=False):
    """Figures of a case file, with each corner's figures in file order or reversed."""
    table = datasheet.read_values(CASES / name, set(specs()))
    if reverse:
        table = {row: {corner: list(reversed(values)) for corner, values in reversed(list(corners.items()))}
                 for row, corners in table.items()}
    return table


def cells_of(row, name="values.csv", reverse=False):
    cells, margin = datasheet.row_cells(specs()[row], figures(name, reverse).get(row, {}))
    print(f"{row}: {cells}, margin {margin}")
    return cells, margin


@pytest.mark.parametrize("reverse", [False, True])
def test_row_with_a_max_takes_the_highest(reverse):
    cells, margin = cells_of("settle", reverse=reverse)
    assert cells == ["19.4", "25", "14.9"]
    assert margin == "5 ps (17 %)"


@pytest.mark.parametrize("reverse", [False, True])
def test_row_with_a_min_takes_the_lowest(reverse):
    cells, margin = cells_of("swing", reverse=reverse)
    assert cells == ["106", "120", "131"]
    assert margin == "6 mV (6 %)"


@pytest.mark.parametrize("reverse", [False, True])
def test_row_with_both_takes_the_nearer_limit(reverse):
    cells, margin = cells_of("pulse_low", reverse=reverse)
    assert cells == ["50.2", "55.3", "43.1"]
    assert margin == "3.1 ps (8 %)"
    cells, margin = cells_of("pulse_high", reverse=reverse)
    assert margin == "2.5 ps (4 %)"
    assert datasheet.limit_text(specs()["pulse_low"]) == "40 to 60 ps"


@pytest.mark.parametrize("reverse", [False, True])
def test_swept_temperature_gives_the_worst_and_a_miss(reverse):
    cells, margin = cells_of("top", reverse=reverse)
    assert cells == ["3.2 (125 °C)", "2.9 (125 °C)", "3.45 (125 °C)"]
    assert margin == "-0.1 GHz (-3 %), missed"


def test_typical_row_and_row_not_run():
    cells, margin = cells_of("power")
    assert cells == ["9.1", "typical only", "typical only"]
    assert margin == "3.9 mW (30 %)"
    cells, margin = cells_of("area")
    assert cells == ["not yet run"] * 3
    assert margin == "not yet run"


def test_figure_missing_at_one_corner_is_shown():
    cells, margin = cells_of("settle", "values_missing_corner.csv")
    assert cells == ["19.4", "no figure", "14.9"]
    assert margin == "10.6 ps (35 %), incomplete"
    assert datasheet.row_cells(specs()["settle"], {}) == (["no figure"] * 3, "no figure")


@pytest.mark.parametrize("name, message", [("values_garbled.csv", "not a number"),
                                           ("values_no_value_column.csv", "no header"),
                                           ("absent.csv", "no file")])
def test_garbled_or_missing_values_fail(name, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        figures(name)


def test_unknown_row_fails():
    with pytest.raises(datasheet.DatasheetError, match="no limit file"):
        datasheet.read_values(CASES / "values.csv", {"settle"})


def test_jitter_log_known_answer_and_missing_line():
    jitter, operating = datasheet.corner_jitter(CASES / "command.log")
    print(f"jitter {jitter}, loop {operating}")
    assert jitter["rms"] == 2.5 and jitter["ring"] == 1.25 and jitter["pump"] == 0.4
    assert operating == "5, 6, 9.89 MHz"
    with pytest.raises(datasheet.DatasheetError, match="jitter_pump_ps"):
        datasheet.corner_jitter(CASES / "command_missing.log")


def test_netlist_footprint():
    devices, fin_fingers, footprint = datasheet.netlist_devices(CASES / "block.spice")
    print(f"{devices} devices, {fin_fingers} fin-fingers, {footprint * 1e12:.6f} um2")
    assert devices == 3
    assert fin_fingers == 4 + 2 * 2 * 3
    expected_um2 = (6 * 0.027 * 2 * 0.054) + 2 * (4 * 0.027 * 4 * 0.054)
    assert footprint * 1e12 == pytest.approx(expected_um2, rel=1e-9, abs=0)


def test_template_fills_every_placeholder_once():
    template = (ROOT / "doc" / "datasheet.in.rst").read_text()
    text = datasheet.fill(template, {key: f"<{key}>" for key in PLACEHOLDERS})
    assert text.index("<GENERATED>") < text.index("Ports\n")
    assert "{{" not in text


def test_placeholder_left_unfilled_fails():
    template = (CASES / "template_unfilled.rst").read_text()
    with pytest.raises(datasheet.DatasheetError, match="SPARE"):
        datasheet.fill(template, {key: "" for key in PLACEHOLDERS})
    with pytest.raises(datasheet.DatasheetError, match="SPEC"):
        datasheet.fill("{{GENERATED}}\n", {"GENERATED": "", "SPEC": ""})


def test_run_of_another_commit_fails():
    template = (CASES / "template_unfilled.rst").read_text()
    datasheet.check_commit(template, "abc1234")
    with pytest.raises(datasheet.DatasheetError, match="abc1234"):
        datasheet.check_commit(template, "0123abc")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no run folder"):
        datasheet.compose(tmp_path / "absent", "")

    # Run the script itself, which must exit non-zero and write nothing
    out = tmp_path / "datasheet.rst"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet.py"), "--run", str(tmp_path / "absent"),
                             "--out", str(out)], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "no run folder" in result.stderr
    assert not out.exists()
