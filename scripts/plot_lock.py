"""Lock transient and model plots"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from montile import lock, measure, spice  # noqa: E402

DEFAULT_RUN = Path("build/signoff/montile.sim.loop/spec/loop/tt_0v70_25c")


def save_figure(figure, output, dpi=80):
    """Lay out, write and close a figure."""
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=dpi)
    plt.close(figure)
    spice.progress(f"wrote {output}")


def lock_plot(run, vdd, output, corner):
    """Phase error at each reference edge of the transistor run, its last 20 edges shaded, and vctrl."""
    spice.progress(f"reading {run / 'loop.txt'}")
    data = spice.read_table(run / "loop.txt")
    t = data[:, 0]
    ref_edges = measure.edges(t, data[:, 1], vdd / 2)
    fb_edges = measure.edges(t, data[:, 3], vdd / 2)
    ref_edges = ref_edges[ref_edges < t[-1] - 2e-9]
    result = lock.analyse(ref_edges, fb_edges)
    last = result.ref_edges_s[-lock.HOLD_CYCLES:] * 1e9

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(result.ref_edges_s * 1e9, result.errors_s * 1e12, ".-", markersize=3)
    top.axhline(0, color="gray", linewidth=0.5)
    top.axvspan(last[0], last[-1], color="tab:green", alpha=0.12,
                label=f"last {lock.HOLD_CYCLES} edges, residual {result.phase_error_s * 1e12:.1f} ps")
    top.legend(loc="upper right", fontsize=8)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"montile phase step in lock at 3.0 GHz, {corner} (schematic)", fontsize=10)
    bottom.plot(t * 1e9, data[:, 5] * 1e3, linewidth=0.6)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    save_figure(figure, output, dpi=90)


def model_plot(run, output, corner):
    """Transistor and model phase-error trajectories from the same start."""
    path = run / "model_errors.txt"
    spice.progress(f"reading {path}")
    table = spice.read_table(path, columns=4)
    largest_pct = lock.model_error_pct(table[:, 1], table[:, 2])

    figure, axes = plt.subplots(figsize=(4.5, 2.8))
    axes.plot(table[:, 0], table[:, 1], ".-", markersize=3, label="transistors (schematic)")
    axes.plot(table[:, 0], table[:, 2], "--", linewidth=1.2, label="model")
    axes.plot(table[:, 0], table[:, 3], ":", linewidth=1.2, label="model at the fitted gain")
    axes.axhline(0, color="gray", linewidth=0.5)
    axes.set_xlabel("reference edge")
    axes.set_ylabel("phase error (ps)")
    axes.set_title(f"Phase step, {corner}: largest difference {largest_pct:.1f} %", fontsize=9)
    axes.legend(fontsize=8)
    save_figure(figure, output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, nargs="?", default=DEFAULT_RUN, help="loop run folder")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--corner", default="typical corner", help="corner named in the titles")
    parser.add_argument("--output", type=Path, default=Path("doc/plots/lock_tt.png"))
    parser.add_argument("--model-output", type=Path, default=Path("doc/plots/model_tt.png"))
    args = parser.parse_args()

    # Draw the lock transient, then the model comparison
    lock_plot(args.run, args.vdd, args.output, args.corner)
    model_plot(args.run, args.model_output, args.corner)


if __name__ == "__main__":
    main()
