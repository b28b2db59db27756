"""Datasheet from a CI run"""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import selftest_curves  # noqa: E402
from montile.parameters import ParameterError  # noqa: E402

CORNERS = selftest_curves.CORNERS
TEMPLATE = ROOT / "doc" / "datasheet.in.rst"
OUTPUT = ROOT / "doc" / "datasheet.rst"

# Limit files and the placeholder that each one's rows fill
LIMIT_FILES = (("signoff/montile.limits.toml", "SPEC"), ("signoff/montile.toml", "OWN"))
RESULTS = Path("build/signoff/montile")
VALUES = RESULTS / "spec" / "values.csv"
MODEL_RUNS = RESULTS / "spec" / "model"
NETLISTS = RESULTS / "netlists"

PLACEHOLDER = re.compile(r"\{\{\s*(\w*)\s*\}\}")

# Units as the page prints them
UNITS = {"us": "µs", "deg": "°", "um2": "µm²"}

# Units whose margin in percent of the limit means nothing
NO_PERCENT_UNITS = ("%", "dB", "dBc")

# Endings of a row's description that the Source column already gives
SOURCE_ENDINGS = (", transistors", ", model with the logic", ", model estimate", ", model")

# Jitter figures of the model bench's log, in the page's order
JITTER_SOURCES = (("ring", "Ring"), ("regulator", "Regulator"), ("pump", "Pump"),
                  ("resistor", "Filter resistor"), ("reference", "Reference"), ("rms", "Total"))
OPERATING_POINT = re.compile(r"jitter estimate at 3\.00 GHz: band (\d+), trim (\d+), vctrl (\S+) V, "
                             r"bandwidth (\S+) MHz")

# Blocks of the area table, in the page's order
BLOCKS = {"bias": "``bias``", "buffer": "``buffer`` (spine driver)", "chargepump": "``chargepump``",
          "divider": "``divider``", "pfd": "``pfd``", "regulator": "``regulator``", "ring": "``ring``",
          "sampler": "``sampler``"}
FIN_PITCH_M = 27e-9
GATE_PITCH_M = 54e-9

# Count a device nfin + 2 fin pitches high and nf + 1 gate pitches wide, for the gap and the diffusion break
EXTRA_FINS = 2
EXTRA_GATES = 1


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
    about, bench = spec["about"], bench_of(spec)
    if bench == "logic":
        return "RTL in Icarus" + (" around the model" if "model" in about else "")
    if bench == "flow":
        return "flow"
    if "estimate" in about:
        return "model, estimate"
    if "model with the logic" in about:
        return "model with the logic"
    if bench in ("model", "untrimmed"):
        return "model"
    if bench == "loop" and "model" in about.lower() and "against" in about:
        return "model against schematic"
    return "schematic"


def about_text(spec):
    about = spec["about"]
    for ending in SOURCE_ENDINGS:
        if about.endswith(ending):
            about = about[:-len(ending)]
    return about + (" (stretch)" if spec.get("stretch") else "")


def bench_of(spec):
    return spec["figure"].split(".")[0]


def read_specs(run_root):
    """Rows of each limit file, by placeholder."""
    specs = {}
    for name, key in LIMIT_FILES:
        path = run_root / name
        if not path.is_file():
            raise DatasheetError(f"no file {path}")
        try:
            rows = tomllib.loads(path.read_text()).get("spec", [])
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"garbled {path}: {error}") from error
        for row in rows:
            missing = [field for field in ("name", "about", "figure") if field not in row]
            if missing:
                raise DatasheetError(f"{path}: row {row.get('name', '?')} has no {', '.join(missing)}")
        specs[key] = rows
        progress(f"read {len(rows)} rows from {path}")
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
    if not figures and bench_of(spec) == "flow":
        return "not yet run"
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
        margin = "none"
    elif worst is None:
        margin = "not yet run" if bench_of(spec) == "flow" else "no figure"
    else:
        margin = margin_text(spec, worst) + (", incomplete" if incomplete else "")
    return cells, margin


def row_table(specs, figures):
    """list-table rows of the limit rows, without the header that the template holds."""
    lines = []
    for spec in specs:
        cells, margin = row_cells(spec, figures.get(spec["name"], {}))
        lines.append(f"   * - {about_text(spec)}")
        lines += [f"     - {cell}" for cell in [limit_text(spec)] + cells + [margin, source_text(spec)]]
        lines.append(f"     - ``{bench_of(spec)}``")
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


def jitter_table(run_root):
    columns = {}
    for corner in CORNERS:
        path = run_root / MODEL_RUNS / corner / "command.log"
        columns[corner] = corner_jitter(path)
        progress(f"{corner}: total jitter {columns[corner][0]['rms']:.2f} ps (estimate)")
    rows = [[name] + [f"{columns[corner][0][key]:.2f}" for corner in CORNERS] for key, name in JITTER_SOURCES]
    rows.append(["Band, trim code, bandwidth at N = 12"] + [columns[corner][1] for corner in CORNERS])
    return list_table(["Source, rms jitter in ps (estimate)"] + list(CORNERS), rows, [40, 20, 20, 20])


def read_model_corner(run_root, corner):
    folder = run_root / MODEL_RUNS / corner
    if not folder.is_dir():
        raise DatasheetError(f"no model bench folder {folder}")
    parameters, campaign = selftest_curves.read_corner(folder)
    if parameters.corner != corner or campaign.get("corner") != corner:
        raise DatasheetError(f"{folder} holds corner {parameters.corner} and campaign {campaign.get('corner')}")
    return parameters, campaign


def selftest_tables(run_root):
    """The self-test readings with their bandwidths, and the trim codes across N."""
    reading_rows, trim_rows, tones = [], [], None
    for corner in CORNERS:
        parameters, campaign = read_model_corner(run_root, corner)
        for divide in selftest_curves.TEST_DIVIDES:
            curves = selftest_curves.corner_curves(parameters, campaign, divide)

            # Refuse tones that differ from the header's
            here = [f"{tone / 1e6:.2f}" for tone in curves.tones_hz]
            if tones is None:
                tones = here
            elif here != tones:
                raise DatasheetError(f"{corner}, N0 = {divide}: tones {', '.join(here)} MHz, "
                                     f"not {', '.join(tones)} MHz as at the first corner")
            reading_rows.append([corner, str(divide)] + [f"{amplitude:.4f}" for amplitude in curves.readings]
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

    header = ["Corner", "N0"] + tones + ["Fitted", "Model", "Read"]
    readings = ("The readings behind the plot, A* at each tone in MHz, and the bandwidths in MHz:\n\n"
                + list_table(header, reading_rows, [20, 5] + [8] * len(tones) + [9] * 3))
    trim = list_table(["Corner"] + [f"N = {divide}" for divide in selftest_curves.DIVIDES], trim_rows,
                      [25] + [10] * len(selftest_curves.DIVIDES))
    return readings, trim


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


def area_table(run_root):
    folder = run_root / NETLISTS
    paths = sorted(folder.glob("*.spice"))
    if not paths:
        raise DatasheetError(f"no netlists in {folder}")
    counts = {}
    for path in paths:
        block = path.name.split(".")[0]
        devices, fin_fingers, footprint = netlist_devices(path)

        # Leave out a block without transistors, and refuse one that the table does not list
        if block not in BLOCKS:
            if devices:
                raise DatasheetError(f"{path} holds {devices} transistors, but the area table has no block {block}")
            progress(f"{block}: no transistors, left out of the area")
            continue
        counts[block] = (devices, fin_fingers, footprint * 1e12)
        progress(f"{block}: {devices} devices, {footprint * 1e12:.2f} um2")
    missing = [block for block in BLOCKS if block not in counts]
    if missing:
        raise DatasheetError(f"no netlist of {', '.join(missing)} in {folder}")
    counts = {block: counts[block] for block in BLOCKS}

    # Sum the footprints as printed, so that the total adds up on the page
    rows = [[BLOCKS[block]] + [str(devices), str(fin_fingers), f"{footprint:.2f}"]
            for block, (devices, fin_fingers, footprint) in counts.items()]
    total = sum(float(row[3]) for row in rows)
    rows.append(["Total", str(sum(c[0] for c in counts.values())), str(sum(c[1] for c in counts.values())),
                 f"{total:.1f}"])
    return list_table(["Block", "Devices", "Fins x fingers", "Footprint (µm²)"], rows, [40, 20, 20, 20])


def run_commit(run_root):
    result = subprocess.run(["git", "-C", str(run_root), "log", "-1", "--format=%h"], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise DatasheetError(f"no commit of the run in {run_root}: {result.stderr.strip()}")
    return result.stdout.strip()


def generated_text(run_root, commit):
    return (f"The tables on this page are generated by ``scripts/datasheet.py`` from its template "
            f"``doc/datasheet.in.rst`` and the whole CI run of commit {commit}, a clean clone after ``.ci/run`` "
            f"(``python3 scripts/datasheet.py --run CLONE``). "
            f"Edit the template rather than this page, and run the script again.")


def check_commit(template, commit):
    """Refuse a run other than the one whose figures the template's text quotes."""
    named = sorted(set(re.findall(r"CI run of commit ([0-9a-f]+)", template)))
    if commit not in named:
        raise DatasheetError(f"the template's text quotes the CI runs of commits {', '.join(named) or 'none'}, "
                             f"not the run's commit {commit}")


def fill(template, parts):
    """The template with every placeholder filled, each exactly once."""
    found = PLACEHOLDER.findall(template)
    unknown = sorted(set(found) - set(parts))
    if unknown:
        raise DatasheetError(f"the template holds placeholders that nothing fills: {', '.join(unknown)}")
    for key in parts:
        if found.count(key) != 1:
            raise DatasheetError(f"the template holds {{{{{key}}}}} {found.count(key)} times, not once")
    text = PLACEHOLDER.sub(lambda match: parts[match.group(1)], template)
    left = PLACEHOLDER.findall(text)
    if left:
        raise DatasheetError(f"placeholders left unfilled: {', '.join(left)}")
    return text


def compose(run_root, template):
    """The page from the template and the run in run_root."""
    if not run_root.is_dir():
        raise DatasheetError(f"no run folder {run_root}")

    # Check the run's commit against the text
    commit = run_commit(run_root)
    progress(f"run in {run_root} is of commit {commit}")
    check_commit(template, commit)

    # Build the row tables
    specs = read_specs(run_root)
    known = {spec["name"] for rows in specs.values() for spec in rows}
    figures = read_values(run_root / VALUES, known)
    parts = {"GENERATED": generated_text(run_root, commit)}
    for key, rows in specs.items():
        parts[key] = row_table(rows, figures)

    # Build the model's and the netlists' tables
    parts["JITTER"] = jitter_table(run_root)
    parts["READINGS"], parts["TRIM"] = selftest_tables(run_root)
    parts["AREA"] = area_table(run_root)
    return fill(template, parts)


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet from its template and a whole CI run")
    parser.add_argument("--run", type=Path, required=True, help="root of a clean clone after a whole CI run")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--template", type=Path, default=TEMPLATE)
    arguments = parser.parse_args()

    # Compose the whole page before writing any of it
    try:
        if not arguments.template.is_file():
            raise DatasheetError(f"no template {arguments.template}")
        text = compose(arguments.run.resolve(), arguments.template.read_text())
    except (DatasheetError, selftest_curves.CurveError, ParameterError) as error:
        progress(f"failed: {error}")
        sys.exit(1)

    arguments.out.write_text(text)
    progress(f"wrote {arguments.out} ({len(text)} characters)")


if __name__ == "__main__":
    main()
