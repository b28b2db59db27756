"""Regulator rejection at the lock points"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from montile import oscillator
from montile.spice import progress

# Lock points of the frequency plan's ends, and band 7 at the top band's least frequency
DIVIDES = (6, 12)
TOP_BAND = 7
TOP_FREQUENCY_HZ = 3.2e9

# Point runs at a time, one ngspice thread each
POINT_WORKERS = 2

# Largest frequency error of a held point before its vctrl is corrected, and the corrections allowed
FREQUENCY_TOLERANCE = 0.01
CORRECTIONS = 2

# Settling of a held point's supply steps. At tt_0v70_25c and 25 C the rejection read over 3 ns
# windows of 8 ns runs moved by 0.03 dB at most from 1 ns on, at N = 6 and at band 7's 3.2 GHz.
HELD_SETTLE_S = 4e-9


class LockPointError(ValueError):
    """Tuning figures that give no lock point"""


def plan(middle_frequencies, reference_hz=oscillator.REFERENCE_HZ):
    """Points to read as (label, band, frequency), the bands chosen as the band search chooses."""
    points = []
    for divide in DIVIDES:
        target = divide * reference_hz
        points.append((f"n{divide}", oscillator.choose_band(middle_frequencies, target, reference_hz), target))
    points.append((f"band{TOP_BAND}", TOP_BAND, TOP_FREQUENCY_HZ))
    return points


def bands_to_read(frequencies, goals):
    """Bands whose mid-window frequencies decide the band search for each goal, from a table of
    known or estimated frequencies by band (0 to 7).

    A band's frequency rises with its code, so the band nearest a goal is one of the two that
    bracket it, or band 0 or band 7 where the goal lies beyond them.
    """
    table = np.asarray(frequencies, dtype=float)
    if table.shape != (len(oscillator.BANDS),):
        raise LockPointError(f"need a frequency for each of {len(oscillator.BANDS)} bands")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise LockPointError("band frequencies must be positive and finite")
    if np.any(np.diff(table) <= 0):
        raise LockPointError("band frequencies must rise with the band code")
    needed = set()
    for goal in goals:
        if not (np.isfinite(goal) and goal > 0):
            raise LockPointError("a search frequency must be positive and finite")
        below = int(np.searchsorted(table, goal, side="right")) - 1
        needed |= {band for band in (below, below + 1) if 0 <= band < table.size}
    return needed


def chosen_band(measured, goal):
    """Band whose measured mid-window frequency lies nearest goal, from a dict by band that holds
    the bands that bracket it; the same band that the search picks from all eight."""
    bands = sorted(measured)
    values = np.array([measured[band] for band in bands], dtype=float)
    if not bands or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise LockPointError("need positive, finite mid-window frequencies")
    if np.any(np.diff(values) <= 0):
        raise LockPointError("mid-window frequency does not rise with the band code")
    below = [band for band, value in zip(bands, values) if value <= goal]
    above = [band for band, value in zip(bands, values) if value > goal]
    low = below[-1] if below else None
    high = above[0] if above else None

    # The bracket must be a pair of neighbours, or an end band with the goal beyond it
    if low is not None and high is not None and high != low + 1:
        raise LockPointError(f"bands {low} and {high} leave a band between them unread")
    if low is None and high != 0 or high is None and low != len(oscillator.BANDS) - 1:
        raise LockPointError(f"the bands read do not bracket {goal / 1e9:.4f} GHz")
    candidates = [band for band in (low, high) if band is not None]
    return min(candidates, key=lambda band: abs(measured[band] - goal))


def measured_plan(measured, reference_hz=oscillator.REFERENCE_HZ):
    """The points of plan from the mid-window frequencies of the bracketing bands, a dict by band."""
    points = []
    for divide in DIVIDES:
        target = divide * reference_hz
        points.append((f"n{divide}", chosen_band(measured, oscillator.search_frequency(target, reference_hz)), target))
    points.append((f"band{TOP_BAND}", TOP_BAND, TOP_FREQUENCY_HZ))
    return points


def curve_edge(middle_hz, target_hz):
    """The window edge whose run a lock point needs: the low one for a target below the band's
    mid-window frequency, the high one otherwise."""
    if not (np.isfinite(middle_hz) and middle_hz > 0 and np.isfinite(target_hz) and target_hz > 0):
        raise LockPointError("mid-window and target frequencies must be positive and finite")
    return "low" if target_hz < middle_hz else "high"


def lock_vctrl(segment_v, frequencies, target_hz):
    """vctrl at which a band runs at target_hz, from its frequencies at the two ends of a segment
    of the window: its low edge and middle, or its middle and high edge.

    Interpolates linearly. A target beyond the segment is held at its end on that side, and the
    second value says whether the target lay inside.
    """
    vctrl = np.asarray(segment_v, dtype=float)
    frequency = np.asarray(frequencies, dtype=float)
    if vctrl.shape != (2,) or frequency.shape != (2,):
        raise LockPointError("need the two ends of a window segment and their frequencies")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise LockPointError("a vctrl or frequency is not finite")
    if not vctrl[0] < vctrl[1]:
        raise LockPointError("segment ends must rise")
    if not 0 < frequency[0] < frequency[1]:
        raise LockPointError("the band's frequency must be positive and rise with vctrl")
    if not target_hz > 0:
        raise LockPointError("target frequency must be positive")
    if target_hz < frequency[0]:
        return float(vctrl[0]), False
    if target_hz > frequency[1]:
        return float(vctrl[1]), False
    return float(np.interp(target_hz, frequency, vctrl)), True


def corrected_vctrl(vctrl, frequency_hz, target_hz, segment_v, frequencies):
    """vctrl moved by the frequency error over the segment's slope, held inside the segment."""
    segment = np.asarray(segment_v, dtype=float)
    curve = np.asarray(frequencies, dtype=float)
    if segment.shape != (2,) or curve.shape != (2,):
        raise LockPointError("need the two ends of a window segment and their frequencies")
    slope = (curve[1] - curve[0]) / (segment[1] - segment[0])
    if not slope > 0:
        raise LockPointError("the band's frequency does not rise with vctrl")
    return float(np.clip(vctrl + (target_hz - frequency_hz) / slope, segment[0], segment[1]))


def worst(rejections):
    """Label and figure of the least rejection in dB."""
    if not rejections:
        raise LockPointError("no rejection figures")
    values = {label: float(value) for label, value in rejections.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise LockPointError("a rejection figure is not finite")
    label = min(values, key=values.get)
    return label, values[label]


def search_middles(header_text, netlist_path, folder, vdd, middle):
    """Every band's frequency at mid-window, band 7 first and the others sized from it."""
    top = oscillator.run_point(header_text, netlist_path, folder, TOP_BAND, middle, vdd,
                               oscillator.guess_frequency(TOP_BAND, middle), f"search_band{TOP_BAND}")["frequency"]

    # Run the lower bands two at a time
    def band_run(band):
        estimate = top / oscillator.BAND_STEP ** (TOP_BAND - band)
        return oscillator.run_point(header_text, netlist_path, folder, band, middle, vdd, 0.8 * estimate,
                                    f"search_band{band}", highest_hz=1.25 * estimate)["frequency"]

    with ThreadPoolExecutor(max_workers=POINT_WORKERS) as pool:
        return list(pool.map(band_run, range(TOP_BAND))) + [top]


def bracket_middles(header_text, netlist_path, folder, vdd, middle, goals, top_expected_hz=None):
    """Mid-window frequencies of band 7 and of the bands that decide the search for each goal,
    as a dict by band.

    Band 7 runs first, sized from top_expected_hz where that is given and from its guess
    otherwise, and the other bands' estimates follow from it by the nominal band step.
    The bands that bracket each goal among the frequencies known so far run next, sized from
    their estimates, until every bracket rests on measured bands. Should the measured frequencies
    not rise with the band code, every band is read.
    """
    name = f"search_band{TOP_BAND}"
    if top_expected_hz is None:
        top = oscillator.run_point(header_text, netlist_path, folder, TOP_BAND, middle, vdd,
                                   oscillator.guess_frequency(TOP_BAND, middle), name)["frequency"]
    else:
        top = oscillator.sized_point(header_text, netlist_path, folder, TOP_BAND, middle, vdd, top_expected_hz,
                                     name)["frequency"]
    measured = {TOP_BAND: top}

    # Run each missing band, two at a time, sized from its estimate
    def band_run(band):
        estimate = top / oscillator.BAND_STEP ** (TOP_BAND - band)
        return oscillator.sized_point(header_text, netlist_path, folder, band, middle, vdd, estimate,
                                      f"search_band{band}")["frequency"]

    with ThreadPoolExecutor(max_workers=POINT_WORKERS) as pool:
        for _ in oscillator.BANDS:
            table = [measured.get(band, top / oscillator.BAND_STEP ** (TOP_BAND - band)) for band in oscillator.BANDS]
            if np.any(np.diff(table) <= 0):
                progress("lock points: mid-window frequencies do not rise with the band code, so every band runs")
                missing = [band for band in oscillator.BANDS if band not in measured]
            else:
                missing = sorted(bands_to_read(table, goals) - set(measured))
            if not missing:
                return measured
            measured.update(zip(missing, pool.map(band_run, missing)))
    raise LockPointError("the band search's brackets did not settle")


def band_curves(header_text, netlist_path, folder, vdd, window, middles, edges):
    """Frequencies at the window's edges that the lock points need, keyed by (band, edge).

    edges holds (band, "low" or "high") pairs.
    """
    low, middle, high = oscillator.window_points(window)
    jobs = sorted(set(edges))
    if any(edge not in ("low", "high") for _, edge in jobs):
        raise LockPointError("an edge must be low or high")

    # Run each edge, sized from its band's mid-window frequency moved along the power of vctrl,
    # which put every edge within 0.8 to 1.2 times its expectation in the CI run of commit 0744544
    def edge_run(job):
        band, edge = job
        vctrl = low if edge == "low" else high
        expected = oscillator.scaled_frequency(middles[band], middle, vctrl)
        return oscillator.sized_point(header_text, netlist_path, folder, band, vctrl, vdd, expected,
                                      f"curve_band{band}_{edge}")["frequency"]

    with ThreadPoolExecutor(max_workers=POINT_WORKERS) as pool:
        return dict(zip(jobs, pool.map(edge_run, jobs)))


def held_point(header_text, netlist_path, folder, vdd, label, band, target_hz, segment_v, segment_hz):
    """Supply steps at the point where the band runs at target_hz, its vctrl corrected from the run.

    segment_v and segment_hz are the ends of the window's half that holds the target, and the
    band's frequencies there.
    """
    vctrl, inside = lock_vctrl(segment_v, segment_hz, target_hz)
    if not inside:
        progress(f"{label}: {target_hz / 1e9:.3f} GHz lies outside band {band}'s "
                 f"{segment_hz[0] / 1e9:.3f} to {segment_hz[1] / 1e9:.3f} GHz from {segment_v[0]:.3f} to "
                 f"{segment_v[1]:.3f} V, so the point stays at the window's edge")
    for attempt in range(CORRECTIONS + 1):
        expected = float(np.interp(vctrl, segment_v, segment_hz))
        high, low, rejection = oscillator.supply_steps(header_text, netlist_path, folder, band, vctrl, vdd,
                                                       f"{label}_{attempt}", settle_s=HELD_SETTLE_S,
                                                       frequency_hz=expected)
        frequency = 0.5 * (high["frequency"] + low["frequency"])
        error = frequency / target_hz - 1
        progress(f"{label}: band {band} at {vctrl:.4f} V runs at {frequency / 1e9:.4f} GHz "
                 f"({100 * error:+.2f} %), rejection {rejection:.1f} dB")
        if not inside or abs(error) <= FREQUENCY_TOLERANCE or attempt == CORRECTIONS:
            break
        vctrl = corrected_vctrl(vctrl, frequency, target_hz, segment_v, segment_hz)
    return {"band": band, "vctrl": vctrl, "frequency": frequency, "target": target_hz,
            "inside": inside, "rejection": rejection}


def rejection_points(header_text, netlist_path, folder, vdd, window, high_edge_hz=None):
    """Rejection at the lock points of N = 6 and 12 in the searched bands and at band 7's 3.2 GHz.

    high_edge_hz, where given, is band 7's frequency at the window's high edge from an earlier
    run, which sizes band 7's run at mid-window.
    """
    folder = Path(folder)
    low, middle, high = oscillator.window_points(window)
    top_expected = None
    if high_edge_hz is not None:
        top_expected = oscillator.MIDDLE_FROM_TOP * oscillator.scaled_frequency(high_edge_hz, high, middle)

    # Band search at the window's middle, on the bands that bracket each search frequency
    goals = [oscillator.search_frequency(divide * oscillator.REFERENCE_HZ) for divide in DIVIDES]
    progress(f"lock points: the bands about {', '.join(f'{goal / 1e9:.4f}' for goal in goals)} GHz "
             f"at mid-window {middle:.3f} V")
    middles = bracket_middles(header_text, netlist_path, folder, vdd, middle, goals, top_expected)
    points = measured_plan(middles)
    sides = {label: curve_edge(middles[band], target) for label, band, target in points}
    for label, band, target in points:
        progress(f"lock points: {label} at {target / 1e9:.3f} GHz in band {band}, below or above mid-window "
                 f"{middles[band] / 1e9:.3f} GHz, so its curve runs to the window's {sides[label]} edge")

    # The window's edge on each target's side, then held supply steps at each point, whose two runs
    # go side by side
    found = band_curves(header_text, netlist_path, folder, vdd, window, middles,
                        [(band, sides[label]) for label, band, _ in points])
    results = {}
    for label, band, target in points:
        edge = found[band, sides[label]]
        if sides[label] == "low":
            segment_v, segment_hz = (low, middle), (edge, middles[band])
        else:
            segment_v, segment_hz = (middle, high), (middles[band], edge)
        results[label] = held_point(header_text, netlist_path, folder, vdd, label, band, target, segment_v,
                                    segment_hz)
    return results
