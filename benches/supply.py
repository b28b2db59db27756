"""montile oscillator supply pushing bench"""

import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from montile import measure, oscillator  # noqa: E402
from montile.spice import SimulationError, background, figure, progress, signoff_inputs  # noqa: E402

# Lowest band and a middle one at mid-window, and the top band at the window's top, where vreg
# comes nearest vdd and the regulator rejects the supply least
BANDS = {"band0": (0, "middle"), "band4": (4, "middle"), "band7": (7, "top")}

# A fixed step and many cycles, since the figure rests on a 0.2 % frequency difference. A 2 ps
# step read every band's pushing within 1.5 % of a 1 ps step at tt_0v70_25c, and the bench
# took 394 s of CPU against 642 s.
STEP_S = 2e-12
CYCLES = 10

# Settle past the regulator's own settling before cycles count
SETTLE_S = 6e-9


def main():
    background()
    started = time.monotonic()
    inputs = signoff_inputs()
    folder = inputs.folder
    progress(f"supply bench at {inputs.corner}, {inputs.temp:g} C")

    # vctrl held at mid-window or at the window's top while vdd steps
    window, _ = oscillator.usable_window(inputs.header, inputs.netlist_path, folder, inputs.vdd)
    held = {"middle": (window[0] + window[1]) / 2, "top": window[1]}
    progress(f"window {window[0]:.3f} to {window[1]:.3f} V, vctrl held at {held['middle']:.4f} and {held['top']:.4f} V")

    # Both supply steps in every band, with identical steps and lengths
    jobs = []
    for label, (band, place) in BANDS.items():
        vctrl = held[place]
        guess = oscillator.guess_frequency(band, vctrl)
        for sign, scale in (("high", 1 + oscillator.SUPPLY_STEP), ("low", 1 - oscillator.SUPPLY_STEP)):
            jobs.append((oscillator.run_point, (inputs.header, inputs.netlist_path, folder, band, vctrl, inputs.vdd,
                                                guess, f"{label}_{sign}"),
                         {"vdd_scale": scale, "step_s": STEP_S, "cycles": CYCLES, "settle_s": SETTLE_S}))
    points = oscillator.run_points(jobs)

    # Pushing in each band, and the worst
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
    figure("pushing_band7_pct_per_pct", abs(results["band7"]))
    report_time("supply bench", started)


def report_time(name, started):
    """Print the bench's wall time and the CPU time of its simulations."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"{name} done in {time.monotonic() - started:.0f} s, {usage.ru_utime + usage.ru_stime:.0f} s of child CPU")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, oscillator.TuningError, measure.MeasurementError) as error:
        progress(f"supply bench failed: {error}")
        sys.exit(1)
