"""Spine buffer measurements"""

import numpy as np

from montile import measure
from montile.measure import MeasurementError


def cycle_duties(t, v, level, after_s):
    """Duty cycle of each whole cycle that starts after after_s, as shares of the period."""
    rises = measure.crossings(t, v, level, "rise")
    rises = rises[rises >= after_s]
    falls = measure.crossings(t, v, level, "fall")
    if rises.size < 3:
        raise MeasurementError(f"found {rises.size} rising edges after {after_s * 1e9:g} ns, need 3")
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasurementError(f"cycle at {start * 1e9:.3f} ns has {inside.size} falling edges")
        duties.append((inside[0] - start) / (stop - start))
    return np.array(duties)


def edge_time(t, v, low, high, after_s):
    """Mean 10 to 90 % time of the rising and falling edges after after_s."""
    times = []
    for direction, first, second in (("rise", low, high), ("fall", high, low)):
        starts = measure.crossings(t, v, first, direction)
        ends = measure.crossings(t, v, second, direction)
        starts = starts[starts >= after_s]
        if starts.size < 1:
            raise MeasurementError(f"no {direction} edge after {after_s * 1e9:g} ns")
        for start in starts:
            later = ends[ends > start]
            if later.size:
                times.append(later[0] - start)
    if not times:
        raise MeasurementError("no whole edge")
    return float(np.mean(times))


def spine_figures(table, vdd, settle_s):
    """Ring and spine figures from a run of the regulator, ring, buffer and spine.

    Columns pair time and value: ck, vreg, the three regulator and ring meters, then the far
    end, the buffer's supply meter and the near end.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 16:
        raise MeasurementError("need a table of 16 columns")
    t, ck, far, supply, near = table[:, 0], table[:, 1], table[:, 11], table[:, 13], table[:, 15]
    level = vdd / 2

    # Whole cycles of the far end after settling
    far_duties = cycle_duties(t, far, level, settle_s)
    rises = measure.crossings(t, far, level, "rise")
    rises = rises[rises >= settle_s]
    start, stop = rises[0], rises[-1]
    window = (t >= start) & (t <= stop)

    return {
        "frequency": measure.frequency(rises),
        "ck_duty": float(np.mean(cycle_duties(t, ck, level, settle_s))),
        "far_duty_min": float(np.min(far_duties)),
        "far_duty_max": float(np.max(far_duties)),
        "near_duty": float(np.mean(cycle_duties(t, near, level, settle_s))),
        "power": measure.average_power(t, supply, vdd, start, stop),
        "swing": float((np.max(far[window]) - np.min(far[window])) / vdd),
        "ck_edge": edge_time(t, ck, 0.1 * vdd, 0.9 * vdd, settle_s),
    }
