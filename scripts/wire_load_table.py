"""Margin table before and after a wire-load change"""

import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "montile.toml"
FIGURES_FORMAT = "montile figures 1"
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]

# Mark a margin that moves by more than this share of its value before
MOVE_SHARE = 0.10

NOT_RUN = "not run"


class TableError(ValueError):
    """A report, figures file or configuration that the table cannot read"""


def progress(message):
    print(f"[wire_load_table] {message}", file=sys.stderr, flush=True)


def number(value, what):
    """A finite float, or TableError."""
    if isinstance(value, bool):
        raise TableError(f"{what}: {value!r} is not a number")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise TableError(f"{what}: {value!r} is not a number") from None
    if not math.isfinite(result):
        raise TableError(f"{what}: {value!r} is not finite")
    return result


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def read_config(path, root=None):
    """Corner names and [[spec]] rows of a configuration, included files first.

    Include paths are relative to the project's root, which is the folder above the
    configuration's own (signoff/) unless root is given.
    """
    path = Path(path)
    root = Path(root) if root is not None else path.resolve().parent.parent
    config = load_toml(path)
    corners, rows = [], []

    # Read included files first
    include = config.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        more_corners, more_rows = read_config(root / name, root)
        corners += more_corners
        rows += more_rows

    # Add own corners and rows
    for corner in config.get("corner", []):
        corners.append(str(corner["name"]))
    for spec in config.get("spec", []):
        if not isinstance(spec.get("name"), str):
            raise TableError(f"{path}: a [[spec]] row has no name")
        row = {"name": spec["name"], "unit": str(spec.get("unit", "")), "stretch": bool(spec.get("stretch", False))}
        for bound in ("min", "max"):
            row[bound] = number(spec[bound], f"{path}: {spec['name']}.{bound}") if bound in spec else None
        rows.append(row)
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise TableError(f"{path}: a [[spec]] row name appears twice")
    return corners, rows


def load_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: not JSON ({error})") from None


def read_values(path):
    """Every row's figure at every corner and point from signoff's spec/values.csv."""
    rows = {}
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}; the table needs the figures of every "
                         "corner, which signoff writes beside report.json") from None
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_COLUMNS:
            raise TableError(f"{path}: columns {header}, expected {VALUES_COLUMNS}")
        for line, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_COLUMNS):
                raise TableError(f"{path}, line {line}: {len(fields)} fields, expected {len(VALUES_COLUMNS)}")
            name, where, value, unit, netlist = fields
            if not name or not where:
                raise TableError(f"{path}, line {line}: no row name or place")
            row = rows.setdefault(name, {"unit": unit, "netlist": netlist, "values": {}})
            if where in row["values"]:
                raise TableError(f"{path}, line {line}: {name} at {where} appears twice")
            row["values"][where] = number(value, f"{path}, line {line}")
    return rows


def figures_from_report(path, data):
    """Rows from a signoff report.json, with the corners' figures from spec/values.csv beside it."""
    try:
        spec = data["checks"]["spec"]
        items = spec["items"]
        worst = data["figures"]
    except (KeyError, TypeError):
        raise TableError(f"{path}: no checks.spec.items or figures, not a signoff report") from None
    if not isinstance(items, list) or not isinstance(worst, dict):
        raise TableError(f"{path}: checks.spec.items or figures has the wrong type")
    rows = read_values(Path(path).parent / "spec" / "values.csv")

    # Check that the values table belongs to this report
    reported = {}
    for key, value in worst.items():
        if not key.startswith("spec."):
            continue
        reported[key[5:]] = number(value, f"{path}: figures.{key}")
    if set(reported) != set(rows):
        missing = sorted(set(reported) ^ set(rows))
        raise TableError(f"{path}: the report and spec/values.csv disagree on the rows {missing}")
    for name, value in reported.items():
        if not any(math.isclose(value, other, rel_tol=1e-5, abs_tol=1e-12) for other in rows[name]["values"].values()):
            raise TableError(f"{path}: {name} is {value:g} in the report but not in spec/values.csv")
    return rows


def figures_from_file(path, data):
    """Rows from a figures file that --figures wrote."""
    rows = data.get("rows")
    if not isinstance(rows, dict):
        raise TableError(f"{path}: no rows")
    checked = {}
    for name, row in rows.items():
        if not isinstance(row, dict) or not isinstance(row.get("values"), dict) or not row["values"]:
            raise TableError(f"{path}: row {name} has no values")
        checked[name] = {
            "unit": str(row.get("unit", "")),
            "netlist": str(row.get("netlist", "")),
            "values": {str(where): number(value, f"{path}: {name} at {where}") for where, value in row["values"].items()},
        }
    return checked


def read_figures(path):
    """Rows of a signoff report.json, a figures file or signoff sim's values.csv, as {row: {unit, netlist, values}}."""
    if Path(path).suffix == ".csv":
        rows = read_values(path)
        progress(f"{path}: {len(rows)} rows, {sum(len(row['values']) for row in rows.values())} figures")
        return rows
    data = load_json(path)
    if not isinstance(data, dict):
        raise TableError(f"{path}: not a signoff report or a figures file")
    if "checks" in data:
        rows = figures_from_report(path, data)
    elif data.get("format") == FIGURES_FORMAT:
        rows = figures_from_file(path, data)
    else:
        raise TableError(f"{path}: not a signoff report or a figures file")
    progress(f"{path}: {len(rows)} rows, {sum(len(row['values']) for row in rows.values())} figures")
    return rows


def merge(sets, side):
    """One side's rows from several files; a figure given twice must agree."""
    merged = {}
    for rows in sets:
        for name, row in rows.items():
            into = merged.setdefault(name, {"unit": row["unit"], "netlist": row["netlist"], "values": {}})
            for where, value in row["values"].items():
                if where in into["values"] and not math.isclose(into["values"][where], value, rel_tol=1e-9):
                    raise TableError(f"{side}: {name} at {where} is {into['values'][where]:g} in one file "
                                     f"and {value:g} in another")
                into["values"][where] = value
    return merged


def write_figures(report, out, source):
    """Write the small figures file of one report."""
    rows = read_figures(report)
    data = {
        "generated": f"by scripts/wire_load_table.py from {source}; do not edit",
        "format": FIGURES_FORMAT,
        "rows": {name: rows[name] for name in sorted(rows)},
    }
    Path(out).write_text(json.dumps(data, indent=1) + "\n")
    progress(f"wrote {out}")


def margin(value, row):
    """Signed margin to the nearer limit and that limit; positive when met, None without a limit."""
    candidates = []
    if row["min"] is not None:
        candidates.append((value - row["min"], row["min"]))
    if row["max"] is not None:
        candidates.append((row["max"] - value, row["max"]))
    return min(candidates) if candidates else None


def limit_text(row):
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}"
    if row["max"] is not None:
        return f"at most {row['max']:g}"
    if row["min"] is not None:
        return f"at least {row['min']:g}"
    return "none"


def margin_cells(value, row):
    """The margin in the row's unit and in percent of its limit, as text."""
    if value is None:
        return NOT_RUN, NOT_RUN
    found = margin(value, row)
    if found is None:
        return "no limit", "no limit"
    amount, limit = found
    percent = f"{100 * amount / abs(limit):+.1f} %" if limit != 0 else "limit is 0"
    return f"{amount:+.4g}", percent


def mark(before, after, row):
    """Words for a margin that moved by more than MOVE_SHARE of itself, or a row that changed state."""
    if before is None or after is None:
        return ""
    found_before, found_after = margin(before, row), margin(after, row)
    if found_before is None:
        return ""
    words = []
    if found_before[0] >= 0 > found_after[0]:
        words.append("now unmet")
    elif found_after[0] >= 0 > found_before[0]:
        words.append("now met")
    if abs(found_after[0] - found_before[0]) > MOVE_SHARE * abs(found_before[0]):
        words.append(f"moved over {100 * MOVE_SHARE:g} %")
    return ", ".join(words)


def places(corners, *sides):
    """Every corner and point that either side has, in corner order."""
    seen = []
    for values in sides:
        for where in values:
            if where not in seen:
                seen.append(where)

    def key(where):
        corner = where.split(" ")[0]
        return (corners.index(corner) if corner in corners else len(corners), seen.index(where))
    return sorted(seen, key=key)


def table(corners, rows, before, after, names=None, both=False):
    """Markdown lines of the margin table; both keeps only the places that both runs have."""
    lines = [
        "| Row | Where | Limit | Unit | Before | After | Margin before | Margin after "
        "| Margin before (% of limit) | Margin after (% of limit) | Mark |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        if names is not None and row["name"] not in names:
            continue
        values_before = before.get(row["name"], {}).get("values", {})
        values_after = after.get(row["name"], {}).get("values", {})
        name = row["name"] + (" (stretch)" if row["stretch"] else "")

        # Give a row that neither run has a single line
        if not values_before and not values_after and not both:
            lines.append(f"| {name} | every corner | {limit_text(row)} | {row['unit']} | {NOT_RUN} | {NOT_RUN} "
                         f"| {NOT_RUN} | {NOT_RUN} | {NOT_RUN} | {NOT_RUN} |  |")
            continue

        # Compare each corner and point
        for where in places(corners, values_before, values_after):
            value_before, value_after = values_before.get(where), values_after.get(where)
            if both and (value_before is None or value_after is None):
                continue
            amount_before, percent_before = margin_cells(value_before, row)
            amount_after, percent_after = margin_cells(value_after, row)
            shown = [NOT_RUN if value is None else f"{value:.5g}" for value in (value_before, value_after)]
            lines.append(f"| {name} | {where} | {limit_text(row)} | {row['unit']} | {shown[0]} | {shown[1]} "
                         f"| {amount_before} | {amount_after} | {percent_before} | {percent_after} "
                         f"| {mark(value_before, value_after, row)} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--before", action="append", default=[], metavar="REPORT",
                        help="signoff report.json, figures file or signoff sim's spec/values.csv of the run before; "
                             "repeat to merge runs")
    parser.add_argument("--after", action="append", default=[], metavar="REPORT",
                        help="the same for the run after")
    parser.add_argument("--config", default=str(CONFIG), help="signoff configuration with its limits")
    parser.add_argument("--rows", help="only these rows, with commas between them")
    parser.add_argument("--both", action="store_true", help="only the places that both runs have")
    parser.add_argument("--out", help="write the table here instead of to stdout")
    parser.add_argument("--figures", metavar="OUT.json", help="write the figures of one REPORT to OUT.json")
    parser.add_argument("--source", help="with --figures: the run that made REPORT, for the file's first key; "
                                         "with a table: the runs compared, for a first line that marks the file generated")
    parser.add_argument("report", nargs="?", help="with --figures: the report to extract")
    args = parser.parse_args(argv)

    try:
        # Extract one report's figures
        if args.figures:
            if not args.report or not args.source or args.before or args.after:
                parser.error("--figures takes one REPORT and --source, and no --before or --after")
            write_figures(args.report, args.figures, args.source)
            return 0

        # Compare two runs
        if not args.before or not args.after or args.report:
            parser.error("the table needs --before and --after")
        corners, rows = read_config(args.config)
        progress(f"{args.config}: {len(rows)} rows, corners {', '.join(corners)}")
        names = None
        if args.rows:
            names = set(args.rows.split(","))
            unknown = names - {row["name"] for row in rows}
            if unknown:
                raise TableError(f"no [[spec]] rows named {sorted(unknown)}")
        before = merge([read_figures(path) for path in args.before], "before")
        after = merge([read_figures(path) for path in args.after], "after")

        # Refuse rows that the configuration does not have
        for side, figures in (("before", before), ("after", after)):
            strangers = set(figures) - {row["name"] for row in rows}
            if strangers:
                raise TableError(f"{side}: rows {sorted(strangers)} are not in {args.config}")
        lines = table(corners, rows, before, after, names, args.both)
    except TableError as error:
        progress(f"error: {error}")
        return 1

    # Write the table, marked as generated where the runs are named
    count = len(lines) - 2
    if args.source:
        lines = [f"<!-- Generated by scripts/wire_load_table.py from {args.source}. Do not edit. -->", ""] + lines
    text = "\n".join(lines) + "\n"
    if args.out:
        Path(args.out).write_text(text)
        progress(f"wrote {count} lines to {args.out}")
    else:
        sys.stdout.write(text)
        progress(f"wrote {count} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
