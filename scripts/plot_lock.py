"""Lock transient plot"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from montile import lock, measure, spice  # noqa: E402

DEFAULT_RUN = Path("build/signoff/montile.sim.loop/spec/loop/tt_0v70_25c")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, nargs="?", default=DEFAULT_RUN, help="loop run folder")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--output", type=Path, default=Path("doc/plots/lock_tt.png"))
    args = parser.parse_args()

    # Read the loop run
    spice.progress(f"reading {args.run / 'loop.txt'}")
    data = spice.read_table(args.run / "loop.txt")
    t = data[:, 0]
    ref_edges = measure.edges(t, data[:, 1], args.vdd / 2)
    fb_edges = measure.edges(t, data[:, 3], args.vdd / 2)
    result = lock.analyse(ref_edges, fb_edges)

    # Draw phase error and vctrl
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(result.ref_edges_s * 1e9, result.errors_s * 1e12, ".-", markersize=3)
    top.axhline(0, color="gray", linewidth=0.5)
    top.set_ylabel("phase error (ps)")
    top.set_title("montile lock at 3.0 GHz, typical corner (schematic)")
    bottom.plot(t * 1e9, data[:, 5] * 1e3, linewidth=0.6)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=90)
    spice.progress(f"wrote {args.output}")


if __name__ == "__main__":
    main()
