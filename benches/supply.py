"""montile oscillator supply pushing bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from montile import measure, oscillator  # noqa: E402
from montile.spice import SimulationError, figure, progress, signoff_inputs  # noqa: E402

# Lowest band and a middle one
BANDS = {"band0": 0, "band4": 4}

# A fine fixed step and many cycles, since the figure rests on a 0.2 % frequency difference
STEP_S = 1e-12
CYCLES = 10


def main():
    inputs = signoff_inputs()
    folder = inputs.folder
    progress(f"supply bench at {inputs.corner}, {inputs.temp:g} C")

    # Mid-window vctrl, held while vdd steps
    window, _, _ = oscillator.usable_window(inputs.header, inputs.netlist_path, folder, inputs.vdd)
    middle = (window[0] + window[1]) / 2
    progress(f"window {window[0]:.3f} to {window[1]:.3f} V, vctrl held at {middle:.4f} V")

    # Both supply steps in both bands, with identical steps and lengths
    jobs = []
    for label, band in BANDS.items():
        guess = oscillator.guess_frequency(band, middle)
        for sign, scale in (("high", 1 + oscillator.SUPPLY_STEP), ("low", 1 - oscillator.SUPPLY_STEP)):
            jobs.append((oscillator.run_point, (inputs.header, inputs.netlist_path, folder, band, middle, inputs.vdd,
                                                guess, f"{label}_{sign}"),
                         {"vdd_scale": scale, "step_s": STEP_S, "cycles": CYCLES}))
    points = oscillator.run_points(jobs)

    # Pushing in each band, worst of the two
    results = {}
    for index, label in enumerate(BANDS):
        high, low = points[2 * index], points[2 * index + 1]
        results[label] = oscillator.pushing(high["frequency"], low["frequency"], oscillator.SUPPLY_STEP)
        progress(f"{label}: {low['frequency'] / 1e9:.5f} to {high['frequency'] / 1e9:.5f} GHz, "
                 f"vreg {low['vreg']:.5f} to {high['vreg']:.5f} V")
    # Magnitudes, since a limit on pushing holds either way
    figure("pushing_pct_per_pct", max(abs(value) for value in results.values()))
    figure("pushing_band0_pct_per_pct", abs(results["band0"]))
    figure("pushing_band4_pct_per_pct", abs(results["band4"]))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, oscillator.TuningError, measure.MeasurementError) as error:
        progress(f"supply bench failed: {error}")
        sys.exit(1)
