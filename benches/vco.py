"""montile oscillator tuning bench"""

import csv
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from montile import oscillator  # noqa: E402
from montile.spice import SimulationError, background, figure, progress, signoff_inputs  # noqa: E402


def main():
    background()
    started = time.monotonic()
    inputs = signoff_inputs()
    folder = inputs.folder
    progress(f"vco bench at {inputs.corner}, {inputs.temp:g} C")

    # Window: pump compliance within the regulator's input range
    held = {}
    window, _ = oscillator.usable_window(inputs.header, inputs.netlist_path, folder, inputs.vdd, held=held)
    points = oscillator.window_points(window)
    progress(f"window {window[0]:.3f} to {window[1]:.3f} V")

    # Band 7 sized from its held steps at the window's top where they ran there, then every run
    # sized from the frequencies found before it
    top = oscillator.held_frequency(held, window[1])
    lows, centre, highs = oscillator.tuning_points(inputs.header, inputs.netlist_path, folder, points, inputs.vdd,
                                                   high_edge_hz=top)

    # Frequencies, one row a band
    table = [[lows[band]["frequency"], centre[band]["frequency"], highs[band]["frequency"]]
             for band in oscillator.BANDS]
    results = oscillator.band_figures(points, table)
    write_csv(folder / "tuning.csv", points, (lows, centre, highs))

    # ck's duty over every point
    duty = oscillator.worst_duty([point["duty"] for point in lows + centre + highs])

    for band in oscillator.BANDS:
        progress(f"band {band}: {table[band][0] / 1e9:.3f} / {table[band][1] / 1e9:.3f} / "
                 f"{table[band][2] / 1e9:.3f} GHz, gain {results['gains'][band]:.2f} f0/V")
    figure("f_low_ghz", results["f_low_ghz"])
    figure("f_high_ghz", results["f_high_ghz"])
    figure("overlap_min_pct", results["overlap_min_pct"])
    figure("gain_min_f0_per_v", results["gain_min_f0_per_v"])
    figure("tuning_min_ratio", results["tuning_min_ratio"])
    figure("window_low_v", window[0])
    figure("window_high_v", window[1])
    figure("window_mv", 1000 * (window[1] - window[0]))
    figure("ck_duty_pct", 100 * duty)
    report_time("vco bench", started)


def write_csv(path, points, measured):
    """Tuning table for the plot script: band, vctrl, frequency, vreg and supply current.

    measured holds the low-edge, middle and high-edge points, each a list by band.
    """
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_hz", "vreg_v", "supply_current_a", "duty"])
        for band in oscillator.BANDS:
            for vctrl, point in zip(points, (column[band] for column in measured)):
                writer.writerow([band, f"{vctrl:.5f}", f"{point['frequency']:.6e}", f"{point['vreg']:.5f}",
                                 f"{point['supply_current']:.5e}", f"{point['duty']:.4f}"])


def report_time(name, started):
    """Print the bench's wall time and the CPU time of its simulations."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"{name} done in {time.monotonic() - started:.0f} s, {usage.ru_utime + usage.ru_stime:.0f} s of child CPU")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, oscillator.TuningError) as error:
        progress(f"vco bench failed: {error}")
        sys.exit(1)
