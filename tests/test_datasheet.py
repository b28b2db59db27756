"""Datasheet generator"""

import json
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
import datasheet_plots  # noqa: E402

PLACEHOLDERS = ("GENERATED", "COMMIT", "VERDICT", "FAULTS", "SPEC", "OWN", "LOOP", "JITTER", "NOISE_CORNER",
                "READINGS", "TRIM", "WIRE_LOAD", "LOGIC_AREA", "AREA", "FILTER", "NOT_RUN", "PENDING")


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
    assert cells == ["not run"] * 3
    assert margin == "not run"


def test_row_of_a_bench_without_corners():
    spec = {"name": "failures", "about": "Failed checks", "figure": "logic.failures", "max": 0,
            "corners": ["tt_0v70_25c"]}
    cells, margin = datasheet.row_cells(spec, {"tt_0v70_25c": [("tt_0v70_25c", 0.0)]})
    assert cells == ["0", "no corner", "no corner"]
    assert margin == "0"
    assert datasheet.row_cells(spec, {}) == (["not run"] * 3, "not run")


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


def test_template_fills_every_placeholder():
    template = (ROOT / "doc" / "datasheet.in.rst").read_text()
    datasheet.check_template(template)
    text = datasheet.fill(template, {key: f"<{key}>" for key in PLACEHOLDERS})
    assert text.index("<GENERATED>") < text.index("Ports\n")
    assert "{{" not in text


def test_placeholder_left_unfilled_or_repeated_fails():
    template = (CASES / "template_unfilled.rst").read_text()
    with pytest.raises(datasheet.DatasheetError, match="SPARE"):
        datasheet.fill(template, {key: "" for key in ("GENERATED", "SPEC", "COMMIT")})
    with pytest.raises(datasheet.DatasheetError, match="SPEC"):
        datasheet.fill("{{GENERATED}}\n", {"GENERATED": "", "SPEC": ""})
    with pytest.raises(datasheet.DatasheetError, match="2 times"):
        datasheet.fill("{{SPEC}} {{SPEC}}", {"SPEC": ""})
    assert datasheet.fill("{{COMMIT}} and {{COMMIT}}", {"COMMIT": "abc1234"}) == "abc1234 and abc1234"


def test_template_quoting_a_commit_fails():
    with pytest.raises(datasheet.DatasheetError, match="abc1234"):
        datasheet.check_template("Every figure comes from the CI run of commit abc1234.")
    datasheet.check_template("Every figure comes from the CI run of commit {{COMMIT}}.")


def test_missing_build_folder_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no build folder"):
        datasheet.compose(tmp_path / "absent", "HEAD", "", tmp_path / "plots")

    # Run the script itself, which must exit non-zero and write nothing
    out = tmp_path / "datasheet.rst"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet.py"), "--build",
                             str(tmp_path / "absent"), "--out", str(out), "--plots", str(tmp_path / "plots")],
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "no build folder" in result.stderr
    assert not out.exists() and not (tmp_path / "plots").exists()


def test_commit_of_the_run():
    build = ROOT / "build" / "signoff" / "montile"
    source = datasheet.RunSource(build, "HEAD")
    print(f"HEAD is {source.commit}")
    assert len(source.commit) == 7
    assert "[[spec]]" in source.read("signoff/montile.toml")
    with pytest.raises(datasheet.DatasheetError, match="no file"):
        source.read("signoff/absent.toml")
    with pytest.raises(datasheet.DatasheetError, match="no commit"):
        datasheet.RunSource(build, "0000000")


def test_build_folder_outside_a_clone_needs_a_commit(tmp_path):
    build = tmp_path / "build" / "signoff" / "montile"
    build.mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="give the run's commit"):
        datasheet.RunSource(build, None)


def report(items=None, faults=None, verdict="OPEN"):
    items = items if items is not None else [{"name": "a", "status": "pass", "text": "1 ps"},
                                             {"name": "b", "status": "fail", "text": "no bench"},
                                             {"name": "c", "status": "pass", "text": "2 ps"}]
    faults = faults if faults is not None else [{"name": "fault_x", "status": "pass", "text": "caught by spec:a"}]
    return {"verdict": verdict, "checks": {"spec": {"items": items}, "faults": {"items": faults}}}


def test_report_known_answer(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report()))
    verdict, items, faults = datasheet.read_report(path)
    text = datasheet.verdict_text(verdict, items)
    print(text)
    assert text == "SIGNOFF OPEN, with 2 of 3 spec items met"
    assert "caught" in datasheet.faults_table(faults)
    with pytest.raises(datasheet.DatasheetError, match="no planted fault"):
        datasheet.faults_table([])


@pytest.mark.parametrize("text, message", [(None, "no file"), ("{\"verdict\": ", "garbled"),
                                           (json.dumps({"verdict": "OPEN"}), "lacks"),
                                           (json.dumps(report(items=[])), "no spec item"),
                                           (json.dumps(report(items=[{"name": "a", "status": 1, "text": ""}])),
                                            "without a status")])
def test_missing_or_garbled_report_fails(tmp_path, text, message):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_report(path)


LOOP_LOG = """\
[montile] settling run: start error +163.8 ps
settle_band = {band}
settle_trim = 6
settle_preset_mv = 499.413
settle_start_error_ps = 163.76
release_freq_error_pct = -3.42364
settle_time_ns = {settle}
settle_phase_error_ps = 3.27415
band = 6
trim_code = 5
step_start_error_ps = 117.295
step_error_ps = 5.12262
count_errors = 0
correction_sign = 1
power_mw = 1.2072
model_error_pct = 7.47549
model_largest_pct = 2.22258
"""


def loop_build(tmp_path, texts):
    build = tmp_path / "montile"
    for corner, text in zip(datasheet.CORNERS, texts):
        folder = build / "spec" / "loop" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return build


def test_loop_table_known_answer(tmp_path):
    texts = [LOOP_LOG.format(band=5, settle=920), LOOP_LOG.format(band=7, settle=1448),
             LOOP_LOG.format(band=2, settle=588)]
    table = datasheet.loop_table(loop_build(tmp_path, texts))
    print(table)
    assert "* - Settling run: settled into 20 ps after (ns)\n     - 920\n     - 1448\n     - 588" in table
    assert "* - Settling run: band, from the model's search\n     - 5\n     - 7\n     - 2" in table
    assert "* - Settling run: frequency error at release (%)\n     - -3.42" in table
    assert "* - Transistor run: phase step at the first reference edge (ps)\n     - +117.3" in table


@pytest.mark.parametrize("broken, message", [("settle_time_ns = 920\n", "0 lines of settle_time_ns"),
                                             ("settle_time_ns = 920\nsettle_time_ns = 921\n", "2 lines"),
                                             ("settle_time_ns = slow\n", "not a number")])
def test_loop_log_with_a_missing_or_garbled_figure_fails(tmp_path, broken, message):
    good = LOOP_LOG.format(band=5, settle=920)
    bad = good.replace("settle_time_ns = 920\n", "" if "0 lines" in message else broken)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.loop_table(loop_build(tmp_path, [good, bad, good]))


def test_loop_log_missing_at_a_corner_fails(tmp_path):
    build = loop_build(tmp_path, [LOOP_LOG.format(band=5, settle=920)] * 2)
    with pytest.raises(datasheet.DatasheetError, match="no file .*ff_0v735_m40c"):
        datasheet.loop_table(build)


@pytest.mark.parametrize("text, value", [("{1.85k*res_spread}", 1850.0), ("{131p*cap_spread}", 131e-12),
                                         ("{0.30f*cap_spread}", 0.30e-15), ("2.5meg", 2.5e6), ("1e-12", 1e-12),
                                         ("{ 65p * cap_spread }", 65e-12)])
def test_passive_value_known_answer(text, value):
    assert datasheet.spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{1.85k*res_spread*2}", "{abc}", "1q", "{R_value}"])
def test_garbled_passive_value_fails(text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spice_value(text)


def test_netlist_passives():
    capacitors, resistors = datasheet.netlist_passives(CASES / "block.spice")
    print(capacitors, resistors)
    assert capacitors == {"C1": (1e-15, 1)}
    assert resistors == {}


def test_logic_area_present_and_absent():
    assert datasheet.logic_area_text({"logic_area": {"tt_0v70_25c": [("tt_0v70_25c", 1234.5)]}}) == "1234 µm²"
    assert datasheet.logic_area_text({}) is None


MARKDOWN = """<!-- Generated -->

| Row | Where | Mark |
|---|---|---|
| lock | tt_0v70_25c | moved over 10 % |
| power | tt_0v70_25c |  |
"""


def test_wire_load_table_known_answer():
    header, rows = datasheet.markdown_table(MARKDOWN, "page")
    assert header == ["Row", "Where", "Mark"]
    assert rows == [["lock", "tt_0v70_25c", "moved over 10 %"], ["power", "tt_0v70_25c", ""]]


@pytest.mark.parametrize("text, message", [(MARKDOWN.replace("| power | tt_0v70_25c |  |", "| power | tt |"),
                                            "line 4 has 2 cells"),
                                           ("No table here\n", "no pipe table"),
                                           (MARKDOWN.replace("|---|---|---|", "| - |"), "no pipe table")])
def test_garbled_wire_load_table_fails(text, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.markdown_table(text, "page")


class Source:
    commit = "abc1234"

    def __init__(self, text):
        self.text = text

    def read(self, relative):
        return self.text


def test_pending_items_and_rows_without_figures():
    pending = datasheet.pending_items(Source("# open items\nmontile:spec:area   the flow has not run\n\n"
                                             "fault_layout   not written\n"))
    assert pending == [("montile:spec:area", "the flow has not run"), ("fault_layout", "not written")]
    with pytest.raises(datasheet.DatasheetError, match="line 2 has a key and no reason"):
        datasheet.pending_items(Source("a reason\nlonely_key\n"))
    rows = {"SPEC": list(specs().values())}
    text, table = datasheet.not_run_text(rows, figures(), pending, "abc1234")
    print(text)
    assert text.count("- Row") == 1
    assert "Row area (Routed logic area (stretch)) has no figure in the CI run of commit abc1234" in text
    assert "``fault_layout``" in table

    # List a row that lacks one corner's figure
    text, _ = datasheet.not_run_text(rows, figures("values_missing_corner.csv"), pending, "abc1234")
    print(text)
    assert "Row settle (Phase error after lock) has no figure at ss_0v665_125c" in text


def noise_estimate(rms):
    return {"jitter_rms_s": rms}


@pytest.mark.parametrize("reverse", [False, True])
def test_noise_plot_takes_the_largest_jitter(reverse):
    estimates = {"tt_0v70_25c": noise_estimate(2.38e-12), "ss_0v665_125c": noise_estimate(2.88e-12),
                 "ff_0v735_m40c": noise_estimate(1.93e-12)}
    if reverse:
        estimates = dict(reversed(list(estimates.items())))
    assert datasheet_plots.worst_noise_corner(estimates) == "ss_0v665_125c"


def test_garbled_noise_file_fails(tmp_path):
    path = tmp_path / "noise.json"
    with pytest.raises(datasheet_plots.PlotError, match="no file"):
        datasheet_plots.read_noise(path)
    path.write_text(json.dumps({"frequency_hz": [1, 2], "spectra": {}}))
    with pytest.raises(datasheet_plots.PlotError, match="garbled"):
        datasheet_plots.read_noise(path)


def test_optimised_plot_is_a_smaller_palette_image(tmp_path):
    path = tmp_path / "plot.png"
    x = np.linspace(0, 1, 400)
    image = np.clip(np.stack([x[None, :] * np.ones((300, 1))] * 3, axis=-1) * 255, 0, 255).astype(np.uint8)
    Image.fromarray(image).save(path)
    before = path.stat().st_size
    datasheet_plots.optimise(path)
    with Image.open(path) as small:
        print(f"{before} to {path.stat().st_size} bytes, mode {small.mode}, {len(small.getcolors())} colours")
        assert small.mode == "P"
        assert len(small.getcolors()) <= datasheet_plots.PALETTE_COLOURS
    assert path.stat().st_size < before


def model_build(tmp_path):
    """A build folder with the model bench's campaign and parameters of the CI run of commit 0744544."""
    build = tmp_path / "montile"
    for corner in datasheet.CORNERS:
        folder = build / "spec" / "model" / corner
        folder.mkdir(parents=True)
        for name in ("campaign.json", "parameters.json"):
            (folder / name).write_text((CASES / "model" / corner / name).read_text())
    return build


def test_selftest_tables_known_answer(tmp_path):
    readings, trim, curves = datasheet.selftest_tables(model_build(tmp_path))
    print(readings)
    print(trim)
    assert "* - tt_0v70_25c\n     - 6\n     - 1\n     - 3\n     - 0.0269" in readings
    assert "     - 6.79\n     - 6.98\n     - -2.8 %" in readings
    assert "* - tt_0v70_25c, trim code (MHz)\n     - 5 (10.33)\n     - 5 (10.17)" in trim
    assert [test.divide for test in curves["ss_0v665_125c"]] == [6, 12]


def test_selftest_without_a_fit_or_a_campaign_fails(tmp_path):
    build = model_build(tmp_path)
    path = build / "spec" / "model" / "ss_0v665_125c" / "campaign.json"
    campaign = json.loads(path.read_text())
    campaign["fits"]["12"] = {"error": "the fit did not converge"}
    path.write_text(json.dumps(campaign))
    with pytest.raises(datasheet.DatasheetError, match="ss_0v665_125c: the driver could not fit the readings at N0 = 12"):
        datasheet.selftest_tables(build)
    path.unlink()
    with pytest.raises(datasheet.selftest_curves.CurveError, match="no file"):
        datasheet.selftest_tables(build)
