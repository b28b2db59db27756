"""Datasheet from a CI run"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402
import selftest_curves  # noqa: E402
from montile.parameters import ParameterError  # noqa: E402

CORNERS = selftest_curves.CORNERS
TEMPLATE = ROOT / "doc" / "datasheet.in.rst"
OUTPUT = ROOT / "doc" / "datasheet.rst"
PLOTS = ROOT / "doc" / "plots"

# Project files that the run's commit gives, and the placeholder that each limit file's rows fill
LIMIT_FILES = (("signoff/montile.limits.toml", "SPEC"), ("signoff/montile.toml", "OWN"))
PENDING = "signoff/pending"
WIRE_LOAD = "doc/wire_load_table.md"

# Files of the run's build folder, build/signoff/montile
REPORT = Path("report.json")
VALUES = Path("spec") / "values.csv"
MODEL_RUNS = Path("spec") / "model"
LOOP_RUNS = Path("spec") / "loop"
NETLISTS = Path("netlists")

PLACEHOLDER = re.compile(r"\{\{\s*(\w*)\s*\}\}")

# Placeholders that text may quote more than once
INLINE = ("COMMIT", "VERDICT", "NOISE_CORNER")

# Units as the page prints them
UNITS = {"us": "µs", "deg": "°", "um2": "µm²"}

# Units whose margin in percent of the limit means nothing
NO_PERCENT_UNITS = ("%", "dB", "dBc")

# Endings of a row's description that the Source column already gives
SOURCE_ENDINGS = (", transistors", ", model with the logic", ", model estimate", ", model")

# Benches that run once, with no corner
NO_CORNER_BENCHES = ("logic", "flow")

# Rows of the loop bench by its two runs
SETTLING_ROWS = ("lock_typical", "lock_corners", "lock_start", "loop_settled")
MODEL_AGAINST_ROWS = ("model_agreement",)

# Jitter figures of the model bench's log, in the page's order
JITTER_SOURCES = (("ring", "Ring"), ("regulator", "Regulator"), ("pump", "Pump"),
                  ("resistor", "Filter resistor"), ("reference", "Reference"), ("rms", "Total"))
OPERATING_POINT = re.compile(r"jitter estimate at 3\.00 GHz: band (\d+), trim (\d+), vctrl (\S+) V, "
                             r"bandwidth (\S+) MHz")

# Figures of the loop bench's log by run, each as (key, label, format)
LOOP_FIGURES = (
    ("Settling run", (
        ("settle_band", "Band, from the model's search", "{:.0f}"),
        ("settle_trim", "Trim code, from the model", "{:.0f}"),
        ("settle_preset_mv", "Middle preset (mV)", "{:.1f}"),
        ("settle_start_error_ps", "Phase error at the first reference edge (ps)", "{:+.1f}"),
        ("release_freq_error_pct", "Frequency error at release (%)", "{:+.2f}"),
        ("settle_time_ns", "Settled into 20 ps after (ns)", "{:.0f}"),
        ("settle_phase_error_ps", "Residual over the last 20 reference cycles (ps)", "{:.1f}"),
    )),
    ("Transistor run", (
        ("band", "Band, from the window's middle", "{:.0f}"),
        ("trim_code", "Trim code", "{:.0f}"),
        ("step_start_error_ps", "Phase step at the first reference edge (ps)", "{:+.1f}"),
        ("step_error_ps", "Residual over the last 20 of 32 reference cycles (ps)", "{:.1f}"),
        ("count_errors", "Count errors", "{:.0f}"),
        ("correction_sign", "Correction (1 right, -1 wrong)", "{:.0f}"),
        ("power_mw", "Power with the spine buffer (mW)", "{:.3f}"),
    )),
    ("Model against the transistor run", (
        ("model_error_pct", "Model's loop gain against the fitted one (%)", "{:.1f}"),
        ("model_largest_pct", "Largest difference of the trajectories (%)", "{:.1f}"),
    )),
)

# Blocks of the area table, in the page's order
BLOCKS = {"bias": "``bias``", "buffer": "``buffer`` (spine driver)", "chargepump": "``chargepump``",
          "divider": "``divider``", "loopfilter": "``loopfilter``", "pfd": "``pfd``", "regulator": "``regulator``",
          "ring": "``ring``", "sampler": "``sampler``"}
FIN_PITCH_M = 27e-9
GATE_PITCH_M = 54e-9

# Count a device nfin + 2 fin pitches high and nf + 1 gate pitches wide, for the gap and the diffusion break
EXTRA_FINS = 2
EXTRA_GATES = 1

# SPICE scale suffixes, longest first
SUFFIXES = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("k", 1e3),
            ("g", 1e9), ("t", 1e12))
PASSIVE_VALUE = re.compile(r"^\{?\s*([0-9.]+(?:e[+-]?\d+)?)([a-z]*)\s*(?:\*\s*(?:res|cap)_spread)?\s*\}?$", re.I)


class DatasheetError(ValueError):
    """A run folder or template that cannot give the page"""


def progress(message):
    print(f"[datasheet] {message}", file=sys.stderr, flush=True)


def number(value):
    """A figure with as many digits as the page shows."""
    if value == 0:
        return "0"
    if float(value).is_integer() and abs(value) < 1e4:
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:.0f}"
    if abs(value) >= 100:
        return f"{value:.1f}"
    return f"{value:.4g}"


def unit_text(spec):
    unit = spec.get("unit", "")
    return UNITS.get(unit, unit)


def has_limit(spec):
    return spec.get("min") is not None or spec.get("max") is not None


def excess(spec, value):
    """How far a figure lies beyond its nearer limit, negative inside."""
    terms = []
    if spec.get("min") is not None:
        terms.append(spec["min"] - value)
    if spec.get("max") is not None:
        terms.append(value - spec["max"])
    return max(terms)


def limit_text(spec):
    low, high, unit = spec.get("min"), spec.get("max"), unit_text(spec)
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)} {unit}"
    elif low is not None:
        text = f"≥ {number(low)} {unit}"
    elif high is not None:
        text = f"≤ {number(high)} {unit}"
    else:
        return "none"
    return text.strip()


def source_text(spec):
    """Model, schematic or estimate, as the row's figure is made."""
    about, bench = spec["about"], bench_of(spec)
    if bench == "logic":
        return "RTL in Icarus" + (" around the model" if "model" in about else "")
    if bench == "flow":
        return "routed logic layout"
    if "estimate" in about:
        return "estimate, model"
    if "model with the logic" in about:
        return "model with the logic"
    if bench in ("model", "untrimmed"):
        return "model"
    if spec["name"] in MODEL_AGAINST_ROWS:
        return "model against schematic"
    if bench == "loop" and spec["name"] in SETTLING_ROWS:
        return "schematic, behavioural oscillator and divider"
    return "schematic"


def run_text(spec, commit):
    """The run that made a row's figure."""
    bench, name = bench_of(spec), spec["name"]
    if bench == "loop" and name in SETTLING_ROWS:
        run = "``loop`` settling run"
    elif bench == "loop" and name in MODEL_AGAINST_ROWS:
        run = "``loop`` transistor run and model"
    elif bench == "loop":
        run = "``loop`` transistor run"
    else:
        run = f"``{bench}``"
    return f"{run}, {commit}"


def about_text(spec):
    about = spec["about"]
    for ending in SOURCE_ENDINGS:
        if about.endswith(ending):
            about = about[:-len(ending)]
    return about + (" (stretch)" if spec.get("stretch") else "")


def bench_of(spec):
    return spec["figure"].split(".")[0]


def read_specs(source):
    """Rows of each limit file at the run's commit, by placeholder."""
    specs = {}
    for name, key in LIMIT_FILES:
        text = source.read(name)
        try:
            rows = tomllib.loads(text).get("spec", [])
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"garbled {name} at {source.commit}: {error}") from error
        for row in rows:
            missing = [field for field in ("name", "about", "figure") if field not in row]
            if missing:
                raise DatasheetError(f"{name}: row {row.get('name', '?')} has no {', '.join(missing)}")
        specs[key] = rows
        progress(f"read {len(rows)} rows from {name} at {source.commit}")
    return specs


def read_values(path, known_rows):
    """Figures of values.csv by row and corner, each as (where, value)."""
    if not path.is_file():
        raise DatasheetError(f"no file {path}")
    figures = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no header with the columns row, where and value")
        for line, record in enumerate(reader, start=2):
            row, where, text = record.get("row"), record.get("where"), record.get("value")

            # Refuse a short line, an unknown row or corner and a value that is not a finite number
            if None in (row, where, text) or None in record:
                raise DatasheetError(f"{path} line {line} does not have the header's columns")
            if row not in known_rows:
                raise DatasheetError(f"{path} line {line} holds row {row!r}, which no limit file has")
            corner = where.split()[0] if where.split() else ""
            if corner not in CORNERS:
                raise DatasheetError(f"{path} line {line} holds corner {where!r}, not one of {', '.join(CORNERS)}")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path} line {line} holds value {text!r}, not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {line} holds value {text!r}, not a finite number")
            figures.setdefault(row, {}).setdefault(corner, []).append((where, value))
    if not figures:
        raise DatasheetError(f"{path} holds no figures")
    progress(f"read {sum(len(v) for rows in figures.values() for v in rows.values())} figures from {path}")
    return figures


def missing_cell(spec, figures):
    """What a corner without a figure shows."""
    if not figures:
        return "not run" if bench_of(spec) in NO_CORNER_BENCHES else "no figure"
    if bench_of(spec) in NO_CORNER_BENCHES:
        return "no corner"
    if spec.get("corners"):
        return "typical only" if list(spec["corners"]) == [CORNERS[0]] else "not judged here"
    return "no figure"


def margin_text(spec, worst):
    """Distance of the worst figure to its limit, in the row's unit and in percent of that limit."""
    margin = -excess(spec, worst)
    low, high = spec.get("min"), spec.get("max")

    # Take the nearer limit of a row with both as the one the percent refers to
    if high is not None and (low is None or worst > (low + high) / 2):
        limit = high
    else:
        limit = low
    unit = unit_text(spec)
    text = number(margin)
    if unit:
        text += " " + ("dB" if unit == "dBc" else unit)
    if limit and margin != 0 and spec.get("unit") not in NO_PERCENT_UNITS:
        text += f" ({100 * margin / abs(limit):.0f} %)"
    if margin < 0:
        text += ", missed"
    return text


def row_cells(spec, figures):
    """Corner cells and margin of one row from its figures by corner."""
    cells, worst, incomplete = [], None, False
    for corner in CORNERS:
        here = figures.get(corner, [])
        if not here:
            cell = missing_cell(spec, figures)
            incomplete = incomplete or cell == "no figure"
            cells.append(cell)
            continue
        if not has_limit(spec):
            cells.append(number(here[0][1]))
            continue

        # Take the worst figure of the corner, with its temperature where the bench sweeps it
        where, value = max(here, key=lambda figure: excess(spec, figure[1]))
        temperature = where.split("temp=")[1] + " °C" if "temp=" in where else ""
        cells.append(number(value) + (f" ({temperature})" if temperature else ""))
        if worst is None or excess(spec, value) > excess(spec, worst):
            worst = value

    # Give no margin without a limit or a figure, and mark one that leaves a corner out
    if worst is None and figures:
        margin = "no limit"
    elif worst is None:
        margin = "not run" if bench_of(spec) in NO_CORNER_BENCHES else "no figure"
    else:
        margin = margin_text(spec, worst) + (", incomplete" if incomplete else "")
    return cells, margin


def row_table(specs, figures, commit):
    """list-table rows of the limit rows, without the header that the template holds."""
    lines = []
    for spec in specs:
        cells, margin = row_cells(spec, figures.get(spec["name"], {}))
        lines.append(f"   * - {about_text(spec)}")
        lines += [f"     - {cell}" for cell in [limit_text(spec)] + cells + [margin, source_text(spec)]]
        lines.append(f"     - {run_text(spec, commit)}")
    return "\n".join(lines)


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def log_figure(log, path, key):
    """One 'name = value' line of a bench log, which must occur once."""
    found = re.findall(rf"^{re.escape(key)} = (\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise DatasheetError(f"{path} holds {len(found)} lines of {key}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise DatasheetError(f"{path}: {key} is {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {key} is {found[0]!r}, not a finite number")
    return value


def corner_jitter(path):
    """Jitter by source and the trimmed loop at N = 12 from one model bench log."""
    if not path.is_file():
        raise DatasheetError(f"no file {path}")
    log = path.read_text()
    jitter = {key: log_figure(log, path, f"jitter_{key}_ps") for key, _ in JITTER_SOURCES}
    found = OPERATING_POINT.findall(log)
    if len(found) != 1:
        raise DatasheetError(f"{path} holds {len(found)} lines of the jitter estimate's loop, not one")
    band, trim, _, bandwidth = found[0]
    return jitter, f"{band}, {trim}, {bandwidth} MHz"


def jitter_table(build):
    columns = {}
    for corner in CORNERS:
        path = build / MODEL_RUNS / corner / "command.log"
        columns[corner] = corner_jitter(path)
        progress(f"{corner}: total jitter {columns[corner][0]['rms']:.2f} ps (estimate)")
    rows = [[name] + [f"{columns[corner][0][key]:.2f}" for corner in CORNERS] for key, name in JITTER_SOURCES]
    rows.append(["Band, trim code, bandwidth at N = 12"] + [columns[corner][1] for corner in CORNERS])
    return list_table(["Source, rms jitter in ps (estimate)"] + list(CORNERS), rows, [40, 20, 20, 20])


def read_model_corner(build, corner):
    folder = build / MODEL_RUNS / corner
    if not folder.is_dir():
        raise DatasheetError(f"no model bench folder {folder}")
    parameters, campaign = selftest_curves.read_corner(folder)
    if parameters.corner != corner or campaign.get("corner") != corner:
        raise DatasheetError(f"{folder} holds corner {parameters.corner} and campaign {campaign.get('corner')}")
    return parameters, campaign


def selftest_tables(build):
    """The self-test readings with their bandwidths, the trim codes across N, and the curves to plot."""
    reading_rows, trim_rows, tones, curves_by_corner = [], [], None, {}
    for corner in CORNERS:
        parameters, campaign = read_model_corner(build, corner)
        curves_by_corner[corner] = []
        for divide in selftest_curves.TEST_DIVIDES:
            record = campaign.get("fits", {}).get(str(divide)) if isinstance(campaign.get("fits"), dict) else None
            if isinstance(record, dict) and "error" in record:
                raise DatasheetError(f"{corner}: the driver could not fit the readings at N0 = {divide} "
                                     f"({record['error']}), so the page has no self-test curve there")
            curves = selftest_curves.corner_curves(parameters, campaign, divide)
            curves_by_corner[corner].append(curves)

            # Refuse tones that differ from the header's
            here = [f"{tone / 1e6:.2f}" for tone in curves.tones_hz]
            if tones is None:
                tones = here
            elif here != tones:
                raise DatasheetError(f"{corner}, N0 = {divide}: tones {', '.join(here)} MHz, "
                                     f"not {', '.join(tones)} MHz as at the first corner")
            reading_rows.append([corner, str(divide), str(curves.band), str(curves.trim)]
                                + [f"{amplitude:.4f}" for amplitude in curves.readings]
                                + [f"{curves.fitted_bandwidth_hz / 1e6:.2f}", f"{curves.model_bandwidth_hz / 1e6:.2f}",
                                   f"{100 * curves.error:+.1f} %"])
            progress(f"{corner}, N0 = {divide}: fitted {curves.fitted_bandwidth_hz / 1e6:.2f} MHz, "
                     f"model {curves.model_bandwidth_hz / 1e6:.2f} MHz")

        # List band, trim code with the model's bandwidth, and target of each N
        rows = selftest_curves.trim_rows(parameters, campaign)
        trim_rows.append([f"{corner}, band"] + [str(band) for _, band, _, _ in rows])
        trim_rows.append([f"{corner}, trim code (MHz)"] + [f"{trim} ({bandwidth / 1e6:.2f})"
                                                           for _, _, trim, bandwidth in rows])
        targets = [selftest_curves.integer_entry(campaign, "targets", divide, 65535)
                   for divide in selftest_curves.DIVIDES]
        trim_rows.append([f"{corner}, ``TRIM_TARGET``"] + [str(target) for target in targets])
        progress(f"{corner}: trim codes {', '.join(str(trim) for _, _, trim, _ in rows)}")

    header = ["Corner", "N0", "Band", "Trim"] + tones + ["Fitted", "Model", "Read"]
    readings = list_table(header, reading_rows, [16, 5, 6, 6] + [8] * len(tones) + [9] * 3)
    trim = list_table(["Corner"] + [f"N = {divide}" for divide in selftest_curves.DIVIDES], trim_rows,
                      [25] + [10] * len(selftest_curves.DIVIDES))
    return readings, trim, curves_by_corner


def loop_table(build):
    """Lock figures of the loop bench's two runs at every corner."""
    logs = {}
    for corner in CORNERS:
        path = build / LOOP_RUNS / corner / "command.log"
        if not path.is_file():
            raise DatasheetError(f"no file {path}")
        logs[corner] = (path, path.read_text(errors="replace"))
    rows = []
    for run, entries in LOOP_FIGURES:
        for key, label, form in entries:
            cells = [form.format(log_figure(text, path, key)) for path, text in logs.values()]
            rows.append([f"{run}: {label[0].lower()}{label[1:]}"] + cells)
        progress(f"loop, {run.lower()}: {len(entries)} figures at each corner")
    return list_table(["Run and figure"] + list(CORNERS), rows, [52, 16, 16, 16])


def read_report(path):
    """Verdict, spec items by name and fault items of report.json."""
    if not path.is_file():
        raise DatasheetError(f"no file {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"garbled {path}: {error}") from error
    try:
        verdict = report["verdict"]
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        faults = [(item["name"], item["status"], item["text"]) for item in report["checks"]["faults"]["items"]]
        statuses = [(item["status"], item["text"]) for item in items.values()]
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path} lacks the verdict, the spec items or the fault items: {error!r}") from None
    if not isinstance(verdict, str) or not items:
        raise DatasheetError(f"{path} holds no verdict or no spec item")
    if not all(isinstance(status, str) and isinstance(text, str) for status, text in statuses):
        raise DatasheetError(f"{path} holds a spec item without a status or a text")
    progress(f"read {path}: SIGNOFF {verdict}, {len(items)} spec items, {len(faults)} faults")
    return verdict, items, faults


def verdict_text(verdict, items):
    met = sum(1 for item in items.values() if item["status"] == "pass")
    return f"SIGNOFF {verdict}, with {met} of {len(items)} spec items met"


def faults_table(faults):
    if not faults:
        raise DatasheetError("report.json holds no planted fault")
    rows = [[f"``{name}``", "caught" if status == "pass" else f"not caught ({status})", text]
            for name, status, text in faults]
    return list_table(["Fault", "Result", "Sign-off's report"], rows, [20, 15, 65])


def spice_value(text):
    """The nominal value of a passive's SPICE value, spread factor left out."""
    found = PASSIVE_VALUE.match(text.strip())
    if not found:
        raise DatasheetError(f"passive value {text!r} is not a number with a scale and a spread")
    number_text, suffix = found.groups()
    scale = 1.0
    if suffix:
        matches = [factor for name, factor in SUFFIXES if suffix.lower().startswith(name)]
        if not matches:
            raise DatasheetError(f"passive value {text!r} has an unknown scale {suffix!r}")
        scale = matches[0]
    return float(number_text) * scale


def netlist_passives(path):
    """Capacitors and resistors of one netlist as {name: (value, multiplier)}."""
    capacitors, resistors = {}, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) < 4 or words[0][0] not in "CR":
            continue
        multiplier = device_field(line, path, "m", default=1)
        value = spice_value(words[3])
        (capacitors if words[0][0] == "C" else resistors)[words[0]] = (value, multiplier)
    return capacitors, resistors


def device_field(line, path, name, default=None):
    found = re.search(rf"\b{name}=(\d+)\b", line)
    if found:
        return int(found.group(1))
    if default is None:
        raise DatasheetError(f"{path}: device without {name}: {line.strip()}")
    return default


def netlist_devices(path):
    """Device count, fins times fingers and footprint in m² of one netlist's transistors."""
    devices = fin_fingers = 0
    footprint = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "NM":
            continue
        fins = device_field(line, path, "nfin")
        fingers = device_field(line, path, "nf")
        multiplier = device_field(line, path, "m", default=1)
        devices += multiplier
        fin_fingers += fins * fingers * multiplier
        footprint += multiplier * (fins + EXTRA_FINS) * FIN_PITCH_M * (fingers + EXTRA_GATES) * GATE_PITCH_M
    return devices, fin_fingers, footprint


def area_table(build):
    """Each block's devices, footprint estimate and ideal capacitance, and the loop filter's values."""
    folder = build / NETLISTS
    paths = sorted(folder.glob("*.spice"))
    if not paths:
        raise DatasheetError(f"no netlists in {folder}")
    counts, filter_values = {}, None
    for path in paths:
        block = path.name.split(".")[0]
        if block not in BLOCKS:
            raise DatasheetError(f"{path} is a block that the area table does not list")
        devices, fin_fingers, footprint = netlist_devices(path)
        capacitors, resistors = netlist_passives(path)
        capacitance = sum(value * multiplier for value, multiplier in capacitors.values())
        counts[block] = (devices, fin_fingers, footprint * 1e12, capacitance * 1e12)
        progress(f"{block}: {devices} devices, {footprint * 1e12:.2f} um2, {capacitance * 1e12:.3f} pF")
        if block == "loopfilter":
            try:
                filter_values = (resistors["R1"][0], capacitors["C1"][0], capacitors["C2"][0])
            except KeyError as error:
                raise DatasheetError(f"{path} has no element {error}") from None
    missing = [block for block in BLOCKS if block not in counts]
    if missing:
        raise DatasheetError(f"no netlist of {', '.join(missing)} in {folder}")

    # Sum the footprints as printed, so that the total adds up on the page
    rows = [[BLOCKS[block], str(devices), str(fin_fingers), f"{footprint:.2f}", f"{capacitance:.2f}"]
            for block, (devices, fin_fingers, footprint, capacitance) in ((b, counts[b]) for b in BLOCKS)]
    rows.append(["Total", str(sum(c[0] for c in counts.values())), str(sum(c[1] for c in counts.values())),
                 f"{sum(float(row[3]) for row in rows):.1f}", f"{sum(float(row[4]) for row in rows):.1f}"])
    table = list_table(["Block", "Devices", "Fins x fingers", "Device footprint (µm², estimate)",
                        "Capacitance (pF, ideal)"], rows, [30, 14, 16, 20, 20])
    resistance, c1, c2 = filter_values
    text = (f"The loop filter is R = {number(resistance / 1e3)} kOhm in series with C1 = {number(c1 * 1e12)} pF, "
            f"and C2 = {number(c2 * 1e12)} pF in shunt, each scaled by the corner's spread.")
    return table, text


def logic_area_text(figures):
    """The routed logic's area from the flow bench, or that the flow was not run."""
    here = figures.get("logic_area", {})
    values = [value for found in here.values() for _, value in found]
    if not values:
        return None
    return f"{number(max(values))} µm²"


def markdown_table(text, name):
    """Header and rows of the one pipe table in a Markdown page."""
    lines = [line for line in text.splitlines() if line.startswith("|")]

    def cells_of(line):
        return [cell.strip() for cell in line.strip().strip("|").split("|")]

    # Refuse a table without a separator line that matches its header
    if len(lines) < 3:
        raise DatasheetError(f"{name} holds no pipe table with a header")
    header, separator = cells_of(lines[0]), cells_of(lines[1])
    if len(separator) != len(header) or not all(re.fullmatch(r":?-+:?", cell) for cell in separator):
        raise DatasheetError(f"{name} holds no pipe table with a header")
    rows = []
    for number_, line in enumerate(lines[2:], start=3):
        cells = cells_of(line)
        if len(cells) != len(header):
            raise DatasheetError(f"{name}: table line {number_} has {len(cells)} cells, not {len(header)}")
        rows.append(cells)
    return header, rows


def wire_load_table(source):
    """The wire-load page's margin table as a csv-table."""
    header, rows = markdown_table(source.read(WIRE_LOAD), WIRE_LOAD)
    marked = sum(1 for row in rows if row[-1])
    progress(f"{WIRE_LOAD}: {len(rows)} lines, {marked} marked")

    def quoted(cells):
        return ", ".join('"' + cell.replace('"', '""') + '"' for cell in cells)

    lines = [".. csv-table::", f"   :header: {quoted(header)}", f"   :widths: {' '.join(['8'] * len(header))}", ""]
    lines += [f"   {quoted(row)}" for row in rows]
    return "\n".join(lines)


def pending_items(source):
    """Key and reason of each open item at the run's commit."""
    items = []
    for number_, line in enumerate(source.read(PENDING).splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{PENDING} line {number_} has a key and no reason")
        items.append((parts[0], parts[1].strip()))
    return items


def not_run_text(specs, figures, pending, commit):
    """Rows without a figure and the open items of the run."""
    lines = []
    for rows in specs.values():
        for spec in rows:
            here = figures.get(spec["name"], {})
            gaps = [corner for corner in CORNERS if not here.get(corner) and missing_cell(spec, here) == "no figure"]
            if here and gaps:
                lines.append(f"- Row {spec['name']} ({about_text(spec)}) has no figure at {', '.join(gaps)} "
                             f"in the CI run of commit {commit}.")
            if here:
                continue
            listed = f"montile:spec:{spec['name']}" in dict(pending)
            lines.append(f"- Row {spec['name']} ({about_text(spec)}) has no figure in the CI run of commit {commit}."
                         + (" Its open item is in the table below." if listed else ""))
    if lines:
        progress(f"{len(lines)} rows lack a figure at one corner or more")
    table = list_table(["Open item", "Reason"], [[f"``{key}``", reason] for key, reason in pending], [25, 75])
    return "\n".join(lines) if lines else "- Every row has a figure in this run.", table


class RunSource:
    """Project files at the commit that the CI run ran."""

    def __init__(self, build, commit):
        self.build = build
        in_clone = (len(build.parents) > 2 and build.parent.name == "signoff" and build.parents[1].name == "build"
                    and (build.parents[2] / ".git").exists())
        self.clone = build.parents[2] if in_clone else None
        if commit is None and self.clone is None:
            raise DatasheetError(f"{build} does not lie in a clone, so give the run's commit")
        self.repositories = [ROOT] + ([self.clone] if self.clone else [])
        self.commit = self.resolve(commit or "HEAD", [self.clone] if commit is None else self.repositories)

        # Refuse a clone that sits at another commit than the one given
        if self.clone and commit is not None:
            head = self.resolve("HEAD", [self.clone])
            if head != self.commit:
                raise DatasheetError(f"{build} lies in a clone at commit {head}, not at {self.commit}")

    def resolve(self, name, repositories):
        for repository in repositories:
            result = subprocess.run(["git", "-C", str(repository), "rev-parse", "--verify", "--short=7",
                                     f"{name}^{{commit}}"], capture_output=True, text=True)
            if result.returncode == 0 and result.stdout.strip():
                return result.stdout.strip()
        raise DatasheetError(f"no commit {name} in {', '.join(str(r) for r in repositories)}")

    def read(self, relative):
        """A file's text at the run's commit."""
        for repository in self.repositories:
            result = subprocess.run(["git", "-C", str(repository), "show", f"{self.commit}:{relative}"],
                                    capture_output=True, text=True)
            if result.returncode == 0:
                return result.stdout
        raise DatasheetError(f"no file {relative} at commit {self.commit}")


def generated_text(commit):
    return (f"The figures, tables and plots on this page are generated by ``scripts/datasheet.py`` from its "
            f"template ``doc/datasheet.in.rst`` and the build folder of the whole CI run of commit {commit} "
            f"(``python3 scripts/datasheet.py --build CLONE/build/signoff/montile``). "
            f"Edit the template rather than this page, and run the script again.")


def check_template(template):
    """Refuse a template that quotes a run's commit in its text rather than through its placeholder."""
    named = sorted(set(re.findall(r"CI run of commit ([0-9a-f]{7,})", template)))
    if named:
        raise DatasheetError(f"the template quotes the CI run of commit {', '.join(named)} in its text, "
                             "where it should use {{COMMIT}}")


def fill(template, parts):
    """The template with every placeholder filled, a table exactly once and an inline figure at least once."""
    found = PLACEHOLDER.findall(template)
    unknown = sorted(set(found) - set(parts))
    if unknown:
        raise DatasheetError(f"the template holds placeholders that nothing fills: {', '.join(unknown)}")
    for key in parts:
        count = found.count(key)
        if count == 0 or (count > 1 and key not in INLINE):
            raise DatasheetError(f"the template holds {{{{{key}}}}} {count} times, not once")
    text = PLACEHOLDER.sub(lambda match: parts[match.group(1)], template)
    left = PLACEHOLDER.findall(text)
    if left:
        raise DatasheetError(f"placeholders left unfilled: {', '.join(left)}")
    return text


def compose(build, commit, template, plots):
    """The page from the template and the run's build folder, drawing its plots into the folder plots."""
    if not build.is_dir():
        raise DatasheetError(f"no build folder {build}")
    check_template(template)
    source = RunSource(build, commit)
    progress(f"run in {build} is of commit {source.commit}")

    # Read the report and the rows
    verdict, items, faults = read_report(build / REPORT)
    specs = read_specs(source)
    known = {spec["name"] for rows in specs.values() for spec in rows}
    figures = read_values(build / VALUES, known)
    parts = {"GENERATED": generated_text(source.commit), "COMMIT": source.commit,
             "VERDICT": verdict_text(verdict, items), "FAULTS": faults_table(faults)}
    for key, rows in specs.items():
        parts[key] = row_table(rows, figures, source.commit)

    # Build the bench folders' tables
    parts["LOOP"] = loop_table(build)
    parts["JITTER"] = jitter_table(build)
    parts["READINGS"], parts["TRIM"], curves = selftest_tables(build)
    parts["AREA"], parts["FILTER"] = area_table(build)
    logic_area = logic_area_text(figures)
    parts["LOGIC_AREA"] = (f"The routed logic takes {logic_area} in the OpenROAD flow of the same run (layout)."
                           if logic_area else "The logic's OpenROAD flow has no figure in this run, so its area "
                           "is not known.")
    parts["WIRE_LOAD"] = wire_load_table(source)
    parts["NOT_RUN"], parts["PENDING"] = not_run_text(specs, figures, pending_items(source), source.commit)

    # Draw the plots last, since they take the longest
    parts["NOISE_CORNER"] = datasheet_plots.draw_all(build, curves, plots)
    return fill(template, parts)


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet and its plots from a whole CI run's build folder")
    parser.add_argument("--build", type=Path, required=True, help="the run's build/signoff/montile folder")
    parser.add_argument("--commit", help="the commit that the run ran, if its build folder lies in no clone")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--plots", type=Path, default=PLOTS)
    parser.add_argument("--template", type=Path, default=TEMPLATE)
    arguments = parser.parse_args()

    # Compose the whole page and its plots before writing any of them
    try:
        if not arguments.template.is_file():
            raise DatasheetError(f"no template {arguments.template}")
        with tempfile.TemporaryDirectory(prefix="datasheet-") as scratch:
            text = compose(arguments.build.resolve(), arguments.commit, arguments.template.read_text(), Path(scratch))
            datasheet_plots.install(Path(scratch), arguments.plots)
    except (DatasheetError, selftest_curves.CurveError, ParameterError, datasheet_plots.PlotError) as error:
        progress(f"failed: {error}")
        sys.exit(1)

    arguments.out.write_text(text)
    progress(f"wrote {arguments.out} ({len(text)} characters)")


if __name__ == "__main__":
    main()
