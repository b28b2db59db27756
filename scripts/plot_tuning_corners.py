"""Tuning curves at every corner"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from plot_tuning import read_curves  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "plots" / "tuning_corners.png"

# Each corner at its own temperature, as the corner names it
CORNERS = (("tt_0v70_25c", 25), ("ss_0v665_125c", 125), ("ff_0v735_m40c", -40))


def progress(message):
    print(f"[plot_tuning_corners] {message}", file=sys.stderr, flush=True)


def main():
    parser = argparse.ArgumentParser(description="Draw the tuning curves of all bands at every corner")
    parser.add_argument("run", type=Path, help="a vco bench's spec folder holding CORNER_temp_T folders")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    # Read every table first, so that a missing one writes no plot
    tables = {}
    for corner, temperature in CORNERS:
        path = arguments.run / f"{corner}_temp_{temperature}" / "tuning.csv"
        if not path.is_file():
            raise SystemExit(f"no tuning table {path}")
        progress(f"reading {path}")
        tables[corner] = read_curves(path)

    # One panel a corner, window edges and the range ends
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(12, 3.8), dpi=72, sharey=True)
    for panel, (corner, temperature) in zip(axes, CORNERS):
        curves = tables[corner]
        for band, points in curves.items():
            vctrl, frequency = zip(*points)
            panel.plot(vctrl, frequency, marker="o", markersize=3, label=f"band {band}")
        for edge in (curves[0][0][0], curves[0][-1][0]):
            panel.axvline(edge, color="grey", linestyle="--", linewidth=0.8)
        for level in (1.5, 3.2):
            panel.axhline(level, color="black", linestyle=":", linewidth=0.8)
        panel.set_xlabel("vctrl (V)")
        panel.set_title(f"{corner}, {temperature} C, schematic", fontsize=9)
        panel.grid(True, linewidth=0.3)
    axes[0].set_ylabel("ck frequency (GHz)")
    axes[0].legend(fontsize=7, ncol=2, loc="upper left")
    figure.tight_layout()

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)
    progress(f"wrote {arguments.output} ({arguments.output.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
