"""montile regulator bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from montile import bias_feed, lock_points, measure, oscillator, regulator_noise  # noqa: E402
from montile.spice import SimulationError, background, figure, progress, read_table, run_ngspice, signoff_inputs  # noqa: E402

# vctrl step for the settling run, and the band it runs in
STEP_V = 0.01
STEP_BAND = 4
STEP_AT_S = 3e-9
STEP_STOP_S = 8e-9
STEP_SOURCE_OHM = 200
SETTLE_SHARE = 0.02

# The ring's lightest and heaviest loads: band 0 at the window's bottom, band 7 at its top
LOADS = {"light": (0, 0), "heavy": (7, 1)}


def loop_checks(inputs, label, band, vctrl):
    """Loop gain, response and noise of the regulator with the ring as its load.

    The ring never rests, so the loop is measured in a transient with the ring running: small
    tones at vctrl and in series with the feedback gates, read over whole cycles, give the
    closed-loop response and the loop gain about the true, cycle-averaged operating point. The
    tones stay below 0.7 of the ring's frequency. Where the loop's crossover or the follower's
    -3 dB point lies above them (band 0 at the window's bottom at 25 and -40 C), an AC run about
    the DC operating point with the ring's stages at threshold takes their place and is flagged.
    In band 0 that run reads the crossover at about 0.7 of the tones' value, so it errs low, and
    the phase margin 4 to 7 degrees above that of an AC run on a load fitted to the running ring.
    """
    folder = inputs.folder / label

    # Ring's frequency for the tones
    ring = oscillator.run_point(inputs.header, inputs.netlist_path, folder, band, vctrl, inputs.vdd,
                                oscillator.guess_frequency(band, vctrl), "ring")

    # Tones with the ring running
    tones = oscillator.small_signal(inputs.header, inputs.netlist_path, folder, band, vctrl, inputs.vdd,
                                    ring["frequency"], "tones")
    try:
        crossover, margin = oscillator.tone_margin(tones["loop_tones"], tones["loop_gain"])
        bandwidth = oscillator.tone_bandwidth(tones["response_tones"], tones["response"])
        by_tones = True
    except oscillator.BeyondTones as error:
        progress(f"{label} load: {error}, so the AC run about the operating point stands in")
        crossover, margin, bandwidth = oscillator.operating_point_ac(inputs.header, inputs.netlist_path, folder,
                                                                     band, vctrl, "operating_ac")
        by_tones = False

    # Output noise over the running ring's cycle, and at its DC trip point for comparison
    cycle = regulator_noise.cycle_noise(inputs.header, inputs.netlist_path, folder, band, vctrl, inputs.vdd,
                                        ring["frequency"], "cycle_noise")
    trip, operating = oscillator.regulator_noise(inputs.header, inputs.netlist_path, folder, band, vctrl, "noise")

    method = "tones" if by_tones else "AC about the operating point"
    progress(f"{label} load, band {band} at {vctrl:.3f} V: ring {tones['ring_frequency'] / 1e9:.3f} GHz, "
             f"vreg {tones['vreg']:.4f} V, crossover {crossover / 1e6:.0f} MHz, margin {margin:.1f} deg, "
             f"bandwidth {bandwidth / 1e6:.0f} MHz ({method})")
    noise = cycle["average"]
    progress(f"{label} load: noise at vreg over the cycle {noise[0] * 1e9:.2f} nV/rtHz at 1 MHz, "
             f"{noise[1] * 1e9:.2f} at 10 MHz ({cycle['every_other'][1] * 1e9:.2f} from every other point)")
    progress(f"{label} load: noise at the trip point {trip[0] * 1e9:.2f} nV/rtHz at 1 MHz, {trip[1] * 1e9:.2f} "
             f"at 10 MHz, about vreg {operating['v(vreg)']:.4f} V with the ring at "
             f"{operating['v(xring.phase0)']:.3f} V")
    return {
        "crossover": crossover,
        "margin": margin,
        "bandwidth": bandwidth,
        "by_tones": by_tones,
        "vreg": tones["vreg"],
        "noise": noise,
        "noise_half": cycle["every_other"],
        "noise_trip": trip,
    }


def step_deck(header_text, netlist_path, vctrl, name):
    """Regulator and ring with a vctrl step through a preset-like source resistance."""
    deck = oscillator.oscillator_deck(header_text, netlist_path, STEP_BAND, vctrl, name, STEP_STOP_S,
                                      oscillator.step_for(3e9))
    stepped = (f"vset set 0 pwl 0 {vctrl:.6f} {STEP_AT_S:.4e} {vctrl:.6f} "
               f"{STEP_AT_S + 20e-12:.4e} {vctrl + STEP_V:.6f}")
    changes = {
        f"vset set 0 {vctrl:.6f}": stepped,
        "rfilter set vctrl {" + oscillator.FILTER_R + "}": f"rfilter set vctrl {{{STEP_SOURCE_OHM}*res_spread}}",
        "cfilter vctrl 0 {" + oscillator.FILTER_C2 + "}": "cfilter vctrl 0 {0.15f*cap_spread}",
    }

    # Swap the filter's drive for the step source, failing if a line has moved
    for old, new in changes.items():
        if deck.count(old) != 1:
            raise SimulationError(f"step deck: cannot find the line {old!r}")
        deck = deck.replace(old, new)
    return deck


def main():
    background()
    inputs = signoff_inputs()
    folder = inputs.folder
    progress(f"regulator bench at {inputs.corner}, {inputs.temp:g} C")

    # Feed the regulator and the pump through the bias splitter, 10 uA into each splitter
    inputs.netlist = bias_feed.with_splitter(inputs.netlist)
    inputs.netlist_path = folder / "cells_biased.spice"
    inputs.netlist_path.write_text(inputs.netlist)

    # Window and the regulator's input range
    held = {}
    window, input_range = oscillator.usable_window(inputs.header, inputs.netlist_path, folder, inputs.vdd, held=held)
    progress(f"window {window[0]:.3f} to {window[1]:.3f} V")

    # Loop and noise at the lightest and the heaviest ring load
    checks = {label: loop_checks(inputs, label, band, window[edge]) for label, (band, edge) in LOADS.items()}
    bandwidths = [check["bandwidth"] for check in checks.values()]
    headroom = inputs.vdd - checks["heavy"]["vreg"]

    # DC supply rejection at the lock points and at band 7's 3.2 GHz
    points = lock_points.rejection_points(inputs.header, inputs.netlist_path, folder / "lock_points", inputs.vdd,
                                          window, oscillator.held_frequency(held, window[1]))
    worst_label, worst_rejection = lock_points.worst({label: point["rejection"] for label, point in points.items()})
    progress(f"least rejection {worst_rejection:.1f} dB at {worst_label}")

    # Settling of vreg after a vctrl step, with the ring itself as load
    middle = (window[0] + window[1]) / 2
    name = "step"
    run_ngspice(step_deck(inputs.header, inputs.netlist_path, middle, name), folder, name)
    table = read_table(folder / f"{name}.txt", columns=10)
    settle = oscillator.settling_time(table[:, 0], table[:, 3], STEP_AT_S, STEP_V, SETTLE_SHARE)
    progress(f"vreg settles within {SETTLE_SHARE * 100:g} % in {settle * 1e9:.2f} ns")

    # Worst of the two loads for the rows, each load's own for the model and the records
    figure("bw_mhz", min(bandwidths) / 1e6)
    figure("pm_deg", min(check["margin"] for check in checks.values()))
    figure("crossover_mhz", min(check["crossover"] for check in checks.values()) / 1e6)
    figure("psrr_db", worst_rejection)
    figure("headroom_mv", 1000 * headroom)
    figure("pole_low_mhz", min(bandwidths) / 1e6)
    figure("pole_high_mhz", max(bandwidths) / 1e6)
    for label, check in checks.items():
        figure(f"bw_{label}_mhz", check["bandwidth"] / 1e6)
        figure(f"by_tones_{label}", int(check["by_tones"]))
        figure(f"crossover_{label}_mhz", check["crossover"] / 1e6)
        figure(f"pm_{label}_deg", check["margin"])
    for label, point in points.items():
        figure(f"psrr_{label}_db", point["rejection"])
        figure(f"band_{label}", point["band"])
        figure(f"vctrl_{label}_v", point["vctrl"])
        figure(f"frequency_{label}_ghz", point["frequency"] / 1e9)
        figure(f"inside_{label}", int(point["inside"]))

    # Noise with the kit's cards, which set no noise parameters, so the model's defaults apply
    for suffix, key in (("", "noise"), ("_half", "noise_half"), ("_trip", "noise_trip")):
        worst = regulator_noise.worst_of_loads({label: check[key] for label, check in checks.items()})
        figure(f"noise_1mhz{suffix}_nv", 1e9 * worst[0])
        figure(f"noise_10mhz{suffix}_nv", 1e9 * worst[1])
    for label, check in checks.items():
        figure(f"noise_10mhz_{label}_nv", 1e9 * check["noise"][1])
    figure("input_low_v", input_range[0])
    figure("input_high_v", input_range[1])
    figure("settle_ns", settle * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, oscillator.TuningError, measure.MeasurementError, lock_points.LockPointError,
            bias_feed.BiasFeedError, regulator_noise.RegulatorNoiseError) as error:
        progress(f"regulator bench failed: {error}")
        sys.exit(1)
