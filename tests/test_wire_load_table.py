"""Wire-load margin table"""

import json
from pathlib import Path

import pytest
from script_module import load_script

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wire_load"
CONFIG = CASES / "signoff" / "montile.toml"

wire_load_table = load_script("scripts/wire_load_table.py", "wire_load_table")
TableError = wire_load_table.TableError


def run_table(tmp_path, before, after, config=CONFIG):
    """Table lines from the command, with its exit status."""
    out = tmp_path / "table.md"
    status = wire_load_table.main(["--config", str(config), "--before", str(before), "--after", str(after),
                                   "--out", str(out)])
    return status, out.read_text().splitlines() if out.exists() else []


def cells(lines, row, where):
    """The cells of one row and place, by column name."""
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    found = [line for line in lines[2:] if line.startswith(f"| {row} | {where} |")]
    assert len(found) == 1, f"{row} at {where}: {len(found)} lines"
    return dict(zip(header, [cell.strip() for cell in found[0].strip("|").split("|")]))


@pytest.fixture
def table(tmp_path):
    print("table of the known pair of reports")
    status, lines = run_table(tmp_path, CASES / "before" / "report.json", CASES / "after" / "report.json")
    assert status == 0
    return lines


def test_known_pair_gives_known_table(table):
    assert table == (CASES / "table.md").read_text().splitlines()


def test_met_before_and_unmet_after_is_marked(table):
    delay = cells(table, "delay", "ss_0v665_125c")
    print("delay at ss:", delay)
    assert (delay["Margin before"], delay["Margin after"]) == ("+2", "-1")
    assert "now unmet" in delay["Mark"]
    assert cells(table, "delay", "tt_0v70_25c")["Mark"] == ""


def test_margin_signs_of_max_and_min_rows(table):
    print("max row delay at tt, min row window at tt")
    delay = cells(table, "delay", "tt_0v70_25c")
    assert (delay["Margin before"], delay["Margin before (% of limit)"]) == ("+10", "+33.3 %")
    window = cells(table, "window", "tt_0v70_25c")
    assert (window["Margin before"], window["Margin before (% of limit)"]) == ("+20", "+13.3 %")
    assert wire_load_table.margin(35.0, {"min": None, "max": 30.0}) == (-5.0, 30.0)
    assert wire_load_table.margin(140.0, {"min": 150.0, "max": None}) == (-10.0, 150.0)


def test_two_sided_row_takes_the_nearer_limit_either_way():
    row = {"min": 40.0, "max": 60.0}
    print("reset row at 45 and 58 ps")
    assert wire_load_table.margin(45.0, row) == (5.0, 40.0)
    assert wire_load_table.margin(58.0, row) == (2.0, 60.0)


def test_limit_at_the_figure_is_met_and_a_move_is_marked(table):
    window = cells(table, "window", "ss_0v665_125c")
    print("window at ss:", window)
    assert window["Margin after"] == "+0"
    assert window["Mark"] == "moved over 10 %"


def test_row_missing_on_one_side_says_not_run(table):
    for where in ("tt_0v70_25c", "ss_0v665_125c"):
        gain = cells(table, "gain", where)
        print("gain at", where, gain)
        assert gain["After"] == gain["Margin after"] == gain["Margin after (% of limit)"] == "not run"
        assert gain["Before"] != "not run"
    jitter = cells(table, "jitter", "every corner")
    assert jitter["Before"] == jitter["After"] == "not run"


def test_figures_file_gives_the_same_table(tmp_path, table):
    figures = tmp_path / "before.json"
    print("figures file of the report before")
    assert wire_load_table.main(["--figures", str(figures), "--source", "the test's report before",
                                 str(CASES / "before" / "report.json")]) == 0
    data = json.loads(figures.read_text())
    assert next(iter(data)) == "generated"
    assert data["generated"].startswith("by scripts/wire_load_table.py from the test's report before")
    status, lines = run_table(tmp_path, figures, CASES / "after" / "report.json")
    assert status == 0
    assert lines == table


@pytest.mark.parametrize("case", ["garbled", "mismatched", "garbled_values"])
def test_garbled_report_fails(tmp_path, case):
    print("report", case)
    with pytest.raises(TableError):
        wire_load_table.read_figures(CASES / case / "report.json")
    status, lines = run_table(tmp_path, CASES / case / "report.json", CASES / "after" / "report.json")
    assert status == 1 and lines == []


def test_report_without_its_values_fails(tmp_path):
    print("report copied away from its spec/values.csv")
    lone = tmp_path / "report.json"
    lone.write_text((CASES / "before" / "report.json").read_text())
    with pytest.raises(TableError, match="values.csv"):
        wire_load_table.read_figures(lone)


def test_disagreeing_runs_of_one_side_fail(tmp_path):
    print("two runs before with different delays at tt")
    figures = wire_load_table.read_figures(CASES / "before" / "report.json")
    changed = json.loads(json.dumps(figures))
    changed["delay"]["values"]["tt_0v70_25c"] = 22.0
    with pytest.raises(TableError, match="delay"):
        wire_load_table.merge([figures, changed], "before")


def test_values_table_of_a_bench_run_gives_the_same_table(tmp_path, table):
    print("values.csv in place of the report before, as signoff sim leaves it")
    status, lines = run_table(tmp_path, CASES / "before" / "spec" / "values.csv", CASES / "after" / "report.json")
    assert status == 0
    assert lines == table


def test_both_keeps_only_places_that_both_runs_have(tmp_path, table):
    print("table with --both")
    out = tmp_path / "both.md"
    assert wire_load_table.main(["--config", str(CONFIG), "--before", str(CASES / "before" / "report.json"),
                                 "--after", str(CASES / "after" / "report.json"), "--both", "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert [line for line in lines if "not run" in line] == []
    assert lines == [line for line in table if "not run" not in line]


def test_named_runs_mark_the_table_generated(tmp_path):
    print("table marked as generated")
    out = tmp_path / "table.md"
    status = wire_load_table.main(["--config", str(CONFIG), "--before", str(CASES / "before" / "report.json"),
                                   "--after", str(CASES / "after" / "report.json"), "--out", str(out),
                                   "--source", "two known runs"])
    lines = out.read_text().splitlines()
    assert status == 0
    assert lines[0] == "<!-- Generated by scripts/wire_load_table.py from two known runs. Do not edit. -->"
    assert lines[2:] == (CASES / "table.md").read_text().splitlines()
