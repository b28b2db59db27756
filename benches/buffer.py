"""montile spine buffer bench"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from montile import bias_feed, lock_points, measure, oscillator, spine  # noqa: E402
from montile.spice import SimulationError, background, figure, progress, read_table, run_ngspice, signoff_inputs  # noqa: E402

# Clock frequencies: the plan's top, where power is judged, and its bottom
TARGETS_HZ = {"fast": 3.0e9, "slow": 1.5e9}

# vctrl at which the band search is mimicked, near every corner's window middle
SEARCH_VCTRL = 0.50
PROBE_STEP_V = 0.04

# Settling before cycles count, run length and step of the buffer runs
SETTLE_S = 3e-9
STOP_S = 12e-9
STEP_S = 1e-12

# Largest frequency error of a buffer run before its vctrl is corrected once
FREQUENCY_TOLERANCE = 0.02

BUFFER_LINES = """* Spine buffer on its own supply, as the ring's second clock load
vmeter_buffer vdd vdd_buffer 0
xbuffer ck near far vdd_buffer 0 buffer"""


def buffer_deck(header_text, netlist_path, band, vctrl, name):
    """Regulator and ring driving the divider's input and the spine buffer."""
    deck = oscillator.oscillator_deck(header_text, netlist_path, band, vctrl, name, STOP_S, STEP_S,
                                      extra_saves="v(far) i(vmeter_buffer) v(near)")
    old = "xbuffer_input ck vdd 0 clock_load"
    if deck.count(old) != 1:
        raise SimulationError(f"buffer deck: cannot find the line {old!r}")
    return deck.replace(old, BUFFER_LINES)


def buffer_run(inputs, band, vctrl, name):
    """One run of the ring and the buffer, measured."""
    run_ngspice(buffer_deck(inputs.header, inputs.netlist_path, band, vctrl, name), inputs.folder, name)
    table = read_table(inputs.folder / f"{name}.txt", columns=16)
    return spine.spine_figures(table, inputs.vdd, SETTLE_S)


def clock_point(inputs, label, band, middle_hz, target_hz):
    """The buffer at the ring's target frequency in the band the search picks.

    A probe run below the search vctrl gives the band's slope, the buffer runs at the vctrl
    that it predicts, and runs once more where the ring misses the target by over 2 %.
    """
    probe_v = SEARCH_VCTRL - PROBE_STEP_V
    probe = oscillator.run_point(inputs.header, inputs.netlist_path, inputs.folder, band, probe_v, inputs.vdd,
                                 0.6 * middle_hz, f"{label}_probe", highest_hz=middle_hz)
    slope = (middle_hz - probe["frequency"]) / PROBE_STEP_V
    if not slope > 0:
        raise oscillator.TuningError(f"band {band} does not tune upwards below {SEARCH_VCTRL} V")
    vctrl = SEARCH_VCTRL + (target_hz - middle_hz) / slope
    for attempt in range(2):
        point = buffer_run(inputs, band, vctrl, f"{label}_{attempt}")
        error = point["frequency"] / target_hz - 1
        progress(f"{label}: band {band} at {vctrl:.4f} V, ring {point['frequency'] / 1e9:.4f} GHz ({100 * error:+.2f} %), "
                 f"ck duty {100 * point['ck_duty']:.2f} %, far end {100 * point['far_duty_min']:.2f} to "
                 f"{100 * point['far_duty_max']:.2f} %")
        if abs(error) <= FREQUENCY_TOLERANCE:
            return point
        vctrl += (target_hz - point["frequency"]) / slope
    raise oscillator.TuningError(f"{label}: the ring stays {100 * error:+.2f} % from {target_hz / 1e9:g} GHz")


def main():
    background()
    inputs = signoff_inputs()
    progress(f"buffer bench at {inputs.corner}, {inputs.temp:g} C")

    # Feed the regulator through the bias splitter
    inputs.netlist = bias_feed.with_splitter(inputs.netlist, blocks=("regulator",))
    inputs.netlist_path = inputs.folder / "cells_biased.spice"
    inputs.netlist_path.write_text(inputs.netlist)

    # Band search at a fixed middle vctrl
    middles = lock_points.search_middles(inputs.header, inputs.netlist_path, inputs.folder, inputs.vdd, SEARCH_VCTRL)
    bands = {label: oscillator.choose_band(middles, target) for label, target in TARGETS_HZ.items()}

    # Ring and buffer at each clock, side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        points = dict(zip(TARGETS_HZ, pool.map(
            lambda label: clock_point(inputs, label, bands[label], middles[bands[label]], TARGETS_HZ[label]),
            TARGETS_HZ)))

    # Far-end duty over both clocks, power and edges at 3.0 GHz
    figure("duty_min_pct", 100 * min(point["far_duty_min"] for point in points.values()))
    figure("duty_max_pct", 100 * max(point["far_duty_max"] for point in points.values()))
    fast = points["fast"]
    figure("power_uw", 1e6 * fast["power"])
    figure("swing_pct", 100 * fast["swing"])
    figure("ck_edge_ps", 1e12 * fast["ck_edge"])
    for label, point in points.items():
        figure(f"band_{label}", bands[label])
        figure(f"ring_{label}_ghz", point["frequency"] / 1e9)
        figure(f"ck_duty_{label}_pct", 100 * point["ck_duty"])
        figure(f"far_duty_min_{label}_pct", 100 * point["far_duty_min"])
        figure(f"far_duty_max_{label}_pct", 100 * point["far_duty_max"])
    figure("ck_duty_in_pct", 100 * min(point["ck_duty"] for point in points.values()))
    progress("buffer bench done")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, oscillator.TuningError, measure.MeasurementError, bias_feed.BiasFeedError) as error:
        progress(f"buffer bench failed: {error}")
        sys.exit(1)
