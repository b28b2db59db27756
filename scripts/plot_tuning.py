"""Tuning curves at typical"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
OUTPUT = ROOT / "doc" / "plots" / "tuning_tt.png"
COLUMNS = ["band", "vctrl_v", "frequency_hz", "vreg_v", "supply_current_a", "duty"]


def progress(message):
    print(f"[plot_tuning] {message}", file=sys.stderr, flush=True)


def latest_table():
    """Newest tuning.csv that the vco bench left at the typical corner, 25 C."""
    found = sorted(RUNS.glob("*/spec/vco/tt_0v70_25c*/tuning.csv"), key=lambda path: path.stat().st_mtime)
    found = [path for path in found if "temp_-40" not in str(path) and "temp_125" not in str(path)]
    if not found:
        raise SystemExit("no tuning.csv from a vco run at tt_0v70_25c under build/signoff: run the vco bench first")
    return found[-1]


def read_curves(path):
    """Band number to a sorted list of (vctrl, frequency in GHz)."""
    curves = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise SystemExit(f"{path}: unexpected columns {header}")
        for row in reader:
            if len(row) != len(COLUMNS):
                raise SystemExit(f"{path}: garbled row {row}")
            band, vctrl, frequency = int(row[0]), float(row[1]), float(row[2])
            curves.setdefault(band, []).append((vctrl, frequency / 1e9))
    if sorted(curves) != list(range(8)):
        raise SystemExit(f"{path}: bands {sorted(curves)} found, need 0 to 7")
    return {band: sorted(points) for band, points in curves.items()}


def main():
    parser = argparse.ArgumentParser(description="Draw the tuning curves of all bands at typical")
    parser.add_argument("table", nargs="?", type=Path, help="tuning.csv from a vco run (default: the newest at tt)")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    table = arguments.table or latest_table()
    progress(f"reading {table}")
    curves = read_curves(table)

    # One line a band, window edges and the range ends
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band, points in curves.items():
        vctrl, frequency = zip(*points)
        axes.plot(vctrl, frequency, marker="o", markersize=3, label=f"band {band}")
    low = curves[0][0][0]
    high = curves[0][-1][0]
    for edge in (low, high):
        axes.axvline(edge, color="grey", linestyle="--", linewidth=0.8)
    for level in (1.5, 3.2):
        axes.axhline(level, color="black", linestyle=":", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ck frequency (GHz)")
    axes.set_title("Oscillator tuning, tt_0v70_25c, schematic")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    figure.tight_layout()

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)
    progress(f"wrote {arguments.output} ({arguments.output.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
