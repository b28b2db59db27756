"""Lock figures from reference and feedback edges"""

from dataclasses import dataclass

import numpy as np

from montile.measure import MeasurementError, phase_errors

# Window and band for the lock figures
LAST_CYCLES = 20
SETTLE_BAND_S = 20e-12


@dataclass(frozen=True)
class Lock:
    start_error_s: float
    phase_error_s: float
    settle_s: float
    errors_s: np.ndarray
    ref_edges_s: np.ndarray


def analyse(ref_edges, fb_edges, last_cycles=LAST_CYCLES, band_s=SETTLE_BAND_S):
    """Start error, the largest error over the last cycles, and settling time.

    Errors are fb minus ref at each reference edge that has a feedback edge
    within half a reference period. Settling is the time from the first
    reference edge to the first edge after which every error stays within band_s.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < last_cycles + 2:
        raise MeasurementError(f"{ref_edges.size} reference edges, need {last_cycles + 2}")
    if fb_edges.size < last_cycles + 2:
        raise MeasurementError(f"{fb_edges.size} feedback edges, need {last_cycles + 2}")

    # Pair edges and reject a missing feedback cycle
    errors = phase_errors(ref_edges, fb_edges)
    period = float(np.median(np.diff(ref_edges)))
    if np.any(np.abs(errors) > period / 2):
        first = int(np.flatnonzero(np.abs(errors) > period / 2)[0])
        raise MeasurementError(f"reference edge {first} has no feedback edge within half a period")

    # Time of the last edge outside the band
    outside = np.flatnonzero(np.abs(errors) > band_s)
    if outside.size and outside[-1] >= errors.size - last_cycles:
        settle = np.inf
    elif outside.size:
        settle = ref_edges[outside[-1] + 1] - ref_edges[0]
    else:
        settle = 0.0

    return Lock(
        start_error_s=float(errors[0]),
        phase_error_s=float(np.max(np.abs(errors[-last_cycles:]))),
        settle_s=float(settle),
        errors_s=errors,
        ref_edges_s=ref_edges,
    )
