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


def lock_vctrl(window_v, frequencies, target_hz):
    """vctrl at which a band runs at target_hz, from its frequencies at the window's edges and middle.

    Interpolates linearly between the three points. A target beyond the band's span is held at the
    window's edge on that side, and the second value says whether the target lay inside.
    """
    vctrl = np.asarray(window_v, dtype=float)
    frequency = np.asarray(frequencies, dtype=float)
    if vctrl.shape != (3,) or frequency.shape != (3,):
        raise LockPointError("need the window's low edge, middle and high edge and their frequencies")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise LockPointError("a vctrl or frequency is not finite")
    if not (vctrl[0] < vctrl[1] < vctrl[2]):
        raise LockPointError("window points must rise")
    if not (0 < frequency[0] < frequency[1] < frequency[2]):
        raise LockPointError("the band's frequency must be positive and rise with vctrl")
    if not target_hz > 0:
        raise LockPointError("target frequency must be positive")
    if target_hz < frequency[0]:
        return float(vctrl[0]), False
    if target_hz > frequency[2]:
        return float(vctrl[2]), False
    return float(np.interp(target_hz, frequency, vctrl)), True


def corrected_vctrl(vctrl, frequency_hz, target_hz, window_v, frequencies):
    """vctrl moved by the frequency error over the band's local slope, held inside the window."""
    window = np.asarray(window_v, dtype=float)
    curve = np.asarray(frequencies, dtype=float)
    segment = int(np.clip(np.searchsorted(window, vctrl) - 1, 0, 1))
    slope = (curve[segment + 1] - curve[segment]) / (window[segment + 1] - window[segment])
    if not slope > 0:
        raise LockPointError("the band's frequency does not rise with vctrl")
    return float(np.clip(vctrl + (target_hz - frequency_hz) / slope, window[0], window[2]))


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


def band_curves(header_text, netlist_path, folder, vdd, window, middles, bands):
    """Each band's frequencies at the window's low edge, middle and high edge."""
    low, middle, high = oscillator.window_points(window)
    jobs = [(band, edge, vctrl) for band in sorted(set(bands)) for edge, vctrl in (("low", low), ("high", high))]

    # Run each band's edges, sized from its mid-window frequency
    def edge_run(job):
        band, edge, vctrl = job
        guess, highest = (0.5, 1.0) if edge == "low" else (0.9, 2.0)
        return oscillator.run_point(header_text, netlist_path, folder, band, vctrl, vdd, guess * middles[band],
                                    f"curve_band{band}_{edge}", highest_hz=highest * middles[band])["frequency"]

    with ThreadPoolExecutor(max_workers=POINT_WORKERS) as pool:
        found = dict(zip(jobs, pool.map(edge_run, jobs)))
    return {band: [found[band, "low", low], middles[band], found[band, "high", high]] for band in set(bands)}


def held_point(header_text, netlist_path, folder, vdd, window, label, band, target_hz, curve):
    """Supply steps at the point where the band runs at target_hz, its vctrl corrected from the run."""
    window_v = oscillator.window_points(window)
    vctrl, inside = lock_vctrl(window_v, curve, target_hz)
    if not inside:
        progress(f"{label}: {target_hz / 1e9:.3f} GHz lies outside band {band}'s "
                 f"{curve[0] / 1e9:.3f} to {curve[2] / 1e9:.3f} GHz, so the point stays at the window's edge")
    for attempt in range(CORRECTIONS + 1):
        high, low, rejection = oscillator.supply_steps(header_text, netlist_path, folder, band, vctrl, vdd,
                                                       f"{label}_{attempt}")
        frequency = 0.5 * (high["frequency"] + low["frequency"])
        error = frequency / target_hz - 1
        progress(f"{label}: band {band} at {vctrl:.4f} V runs at {frequency / 1e9:.4f} GHz "
                 f"({100 * error:+.2f} %), rejection {rejection:.1f} dB")
        if not inside or abs(error) <= FREQUENCY_TOLERANCE or attempt == CORRECTIONS:
            break
        vctrl = corrected_vctrl(vctrl, frequency, target_hz, window_v, curve)
    return {"band": band, "vctrl": vctrl, "frequency": frequency, "target": target_hz,
            "inside": inside, "rejection": rejection}


def rejection_points(header_text, netlist_path, folder, vdd, window):
    """Rejection at the lock points of N = 6 and 12 in the searched bands and at band 7's 3.2 GHz."""
    folder = Path(folder)
    low, middle, high = oscillator.window_points(window)

    # Band search at the window's middle
    progress(f"lock points: every band at mid-window {middle:.3f} V")
    middles = search_middles(header_text, netlist_path, folder, vdd, middle)
    points = plan(middles)
    for label, band, target in points:
        progress(f"lock points: {label} at {target / 1e9:.3f} GHz in band {band}")

    # Curves of the bands in use, then held supply steps at each point, whose two runs go side by side
    curves = band_curves(header_text, netlist_path, folder, vdd, window, middles, [band for _, band, _ in points])
    return {label: held_point(header_text, netlist_path, folder, vdd, window, label, band, target, curves[band])
            for label, band, target in points}
