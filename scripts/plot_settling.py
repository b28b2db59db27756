"""Acquisition plot of the settling run"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from montile import lock, settling, spice  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_lock import save_figure  # noqa: E402

DEFAULT_RUN = Path("build/signoff/montile.sim.loop/spec/loop/tt_0v70_25c")


def settling_plot(run, output, corner):
    """Phase error at each reference edge from the preset's release, its last 20 edges shaded, and vctrl."""
    path = run / "settling" / "settling_errors.txt"
    spice.progress(f"reading {path}")
    edges, errors, vctrl = settling.read_table(path)
    residual, settled, edge = settling.residual(errors, lock.HOLD_CYCLES, lock.SETTLE_BAND_S)
    time_us = (edges - edges[0]) * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(time_us, errors * 1e12, linewidth=0.8)
    top.axhline(0, color="gray", linewidth=0.5)
    top.axvspan(time_us[-lock.HOLD_CYCLES], time_us[-1], color="tab:green", alpha=0.15,
                label=f"last {lock.HOLD_CYCLES} edges, residual {residual * 1e12:.1f} ps")
    if settled:
        top.axvline(time_us[edge], color="tab:green", linewidth=0.8, linestyle="--",
                    label=f"inside 20 ps after {time_us[edge] * 1e3:.0f} ns")
    top.legend(loc="upper right", fontsize=8)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"montile acquisition from the middle preset, {corner}\n"
                  "behavioural oscillator and divider, PFD, pump and filter schematic", fontsize=9)
    bottom.plot(time_us, vctrl * 1e3, linewidth=0.8)
    bottom.set_ylabel("vctrl at ref edges (mV)")
    bottom.set_xlabel("time after the first reference edge (us)")
    save_figure(figure, output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, nargs="?", default=DEFAULT_RUN, help="loop run folder")
    parser.add_argument("--corner", default="typical corner", help="corner named in the title")
    parser.add_argument("--output", type=Path, default=Path("doc/plots/settling_tt.png"))
    args = parser.parse_args()

    # Draw the acquisition
    settling_plot(args.run, args.output, args.corner)


if __name__ == "__main__":
    main()
