"""Logic bench measurements"""

import numpy as np

from montile.measure import MeasurementError


def _edge_times(times, name):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise MeasurementError(f"no {name} edges")
    if not np.all(np.isfinite(times)):
        raise MeasurementError(f"{name} edges hold a time that is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError(f"{name} edges are not in time order")
    return times


def least_spacing(fb_edges, ref_falls):
    """Least distance from an fb rising edge to its nearest ref_clk falling edge, in seconds."""
    fb_edges = _edge_times(fb_edges, "fb")
    ref_falls = _edge_times(ref_falls, "ref_clk falling")

    # Nearest falling edge on each side of every fb edge
    after = np.searchsorted(ref_falls, fb_edges)
    before = np.clip(after - 1, 0, ref_falls.size - 1)
    after = np.clip(after, 0, ref_falls.size - 1)
    spacing = np.minimum(np.abs(fb_edges - ref_falls[before]), np.abs(ref_falls[after] - fb_edges))
    return float(np.min(spacing))


def paired_count(gate, late, shift=0):
    """Cycles counted when the gate bit of cycle k meets the late flag of cycle k + shift."""
    gate = np.asarray(gate)
    late = np.asarray(late)
    if gate.ndim != 1 or gate.shape != late.shape or gate.size == 0:
        raise MeasurementError("gate and late sequences differ in length or are empty")
    if not (np.isin(gate, (0, 1)).all() and np.isin(late, (0, 1)).all()):
        raise MeasurementError("gate and late must hold only 0 and 1")
    if abs(shift) >= gate.size:
        raise MeasurementError(f"shift {shift} exceeds the {gate.size} cycles")

    # Overlap the shifted sequences
    if shift >= 0:
        return int(np.sum(gate[: gate.size - shift] & late[shift:]))
    return int(np.sum(gate[-shift:] & late[: late.size + shift]))


def pairing_differences(gate, late, shift):
    """Gated cycles k whose late flag differs from that of cycle k + shift.

    A pairing off by shift counts exactly these cycles differently, whatever the totals.
    """
    gate = np.asarray(gate)
    late = np.asarray(late)
    if shift == 0:
        raise MeasurementError("a shift of 0 compares a pairing with itself")
    paired_count(gate, late, shift)
    if shift > 0:
        return int(np.sum(gate[: gate.size - shift] & (late[: late.size - shift] ^ late[shift:])))
    return int(np.sum(gate[-shift:] & (late[-shift:] ^ late[: late.size + shift])))


def time_high(changes, level, start, end):
    """Time between start and end during which a signal was 1.

    changes holds (time, value) pairs in time order, each the signal's value from that time on.
    level is its value at start. Changes outside the span are left out.
    """
    if level not in (0, 1):
        raise MeasurementError(f"level {level} is not 0 or 1")
    if not end >= start:
        raise MeasurementError(f"the span ends at {end}, before its start at {start}")
    times = [time for time, _ in changes]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError("changes are not in time order")
    if any(value not in (0, 1) for _, value in changes):
        raise MeasurementError("changes must hold only 0 and 1")

    # Sum the stretches at 1 inside the span
    edges = [(start, level)] + [(time, value) for time, value in changes if start < time < end] + [(end, None)]
    return sum(later - time for (time, value), (later, _) in zip(edges, edges[1:]) if value == 1)
