"""Lock run: start state and lock figures"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from montile.measure import MeasurementError, count_between, phase_errors, window_means

# Hold window and settling band for the lock figures
HOLD_CYCLES = 20
SETTLE_BAND_S = 20e-12

# Slow nodes: least move between averages that counts as drift, and the range of
# ratios between successive moves that an exponential settling can give
DRIFT_LEAST_V = 0.2e-3
RATIO_RANGE = (0.05, 0.95)


@dataclass(frozen=True)
class Lock:
    start_error_s: float
    phase_error_s: float
    settled: bool
    settle_s: float
    hold_start: int
    errors_s: np.ndarray
    ref_edges_s: np.ndarray

    @property
    def hold_cycles(self):
        return self.errors_s.size - self.hold_start


def analyse(ref_edges, fb_edges, hold_cycles=HOLD_CYCLES, band_s=SETTLE_BAND_S):
    """Start error, settling point and the residual error over the run's last hold_cycles edges.

    Errors are fb minus ref at each reference edge, so a late feedback edge is positive.
    The loop has settled at the first reference edge from which every error stays within
    band_s to the end of the run, and at least hold_cycles edges must follow it. The residual
    is the largest error over the last hold_cycles edges, settled or not; a run that has not
    settled has settled False and no settling time.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < hold_cycles + 2:
        raise MeasurementError(f"{ref_edges.size} reference edges, need {hold_cycles + 2}")
    if fb_edges.size < hold_cycles + 2:
        raise MeasurementError(f"{fb_edges.size} feedback edges, need {hold_cycles + 2}")

    # Pair edges and reject a missing feedback cycle
    errors = phase_errors(ref_edges, fb_edges)
    period = float(np.median(np.diff(ref_edges)))
    if np.any(np.abs(errors) > period / 2):
        first = int(np.flatnonzero(np.abs(errors) > period / 2)[0])
        raise MeasurementError(f"reference edge {first} has no feedback edge within half a period")

    # First edge after the last one outside the band
    outside = np.flatnonzero(np.abs(errors) > band_s)
    start = int(outside[-1] + 1) if outside.size else 0
    settled = errors.size - start >= hold_cycles
    if not settled:
        start = errors.size - hold_cycles

    return Lock(
        start_error_s=float(errors[0]),
        phase_error_s=float(np.max(np.abs(errors[-hold_cycles:]))),
        settled=bool(settled),
        settle_s=float(ref_edges[start] - ref_edges[0]) if settled else float("nan"),
        hold_start=start,
        errors_s=errors,
        ref_edges_s=ref_edges,
    )


def count_errors(ref_edges, fb_edges, ck_edges, window, divide):
    """Wrong counts in a window: fb cycles without exactly divide ck rises, and unmatched edges.

    window is (start, stop) in seconds. Every fb cycle that lies wholly inside it must hold
    divide rising ck edges, and the window must hold as many reference as feedback edges.
    Returns the number of wrong cycles plus the difference of the edge counts.
    """
    start, stop = (float(value) for value in window)
    if not stop > start:
        raise MeasurementError("the count window is empty")
    ref_edges, fb_edges, ck_edges = (np.asarray(edges, dtype=float) for edges in (ref_edges, fb_edges, ck_edges))
    fb_inside = fb_edges[(fb_edges >= start) & (fb_edges < stop)]
    ref_inside = ref_edges[(ref_edges >= start) & (ref_edges < stop)]
    if fb_inside.size < 2:
        raise MeasurementError(f"{fb_inside.size} feedback edges in the count window, need 2")
    if ck_edges.size == 0 or ck_edges[0] > fb_inside[0] or ck_edges[-1] < fb_inside[-1]:
        raise MeasurementError("the ck edges do not cover the count window")
    counts = count_between(ck_edges, fb_inside)
    return int(np.count_nonzero(counts != divide)) + abs(int(ref_inside.size) - int(fb_inside.size))


def correction_sign(errors_s, c1_v, cycles=3, least_s=20e-12):
    """+1 when the loop corrects a start error the right way, -1 when it does not.

    errors_s are the phase errors (fb less ref) and c1_v the voltage on the filter's C1 at the
    same reference edges. A late feedback edge must charge C1 over the first cycles edges, and
    the error there must lie nearer zero on the start's side; an early one likewise with the
    signs swapped.
    """
    errors = np.asarray(errors_s, dtype=float)
    c1 = np.asarray(c1_v, dtype=float)
    if errors.ndim != 1 or errors.shape != c1.shape or errors.size <= cycles or cycles < 1:
        raise MeasurementError(f"{errors.size} errors and {c1.size} C1 values, need {cycles + 1} of each")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(c1))):
        raise MeasurementError("an error or C1 value is not finite")
    start = errors[0]
    if abs(start) < least_s:
        raise MeasurementError(f"a start error of {start * 1e12:.1f} ps is too small to show a correction")
    sign = np.sign(start)
    closer = 0 <= sign * errors[cycles] < abs(start) or abs(errors[cycles]) < least_s
    pumped = sign * (c1[cycles] - c1[0]) > 0
    return 1 if closer and pumped else -1


def model_error_pct(measured_s, modelled_s):
    """Largest difference of two phase-error trajectories, as a share of the measured start error."""
    measured = np.asarray(measured_s, dtype=float)
    modelled = np.asarray(modelled_s, dtype=float)
    if measured.ndim != 1 or measured.shape != modelled.shape or measured.size < 2:
        raise MeasurementError(f"trajectories of {measured.size} and {modelled.size} edges do not match")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise MeasurementError("a trajectory holds a value that is not finite")
    if measured[0] == 0:
        raise MeasurementError("the measured start error is zero")
    return float(100 * np.max(np.abs(measured - modelled)) / abs(measured[0]))


def read_raw(path):
    """Names and values of an ngspice binary raw file, one column a vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing raw file {path}")
    blob = path.read_bytes()
    head, marker, body = blob.partition(b"Binary:\n")
    if not marker:
        raise MeasurementError(f"{path} is not a binary raw file")
    lines = head.decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasurementError(f"garbled raw header in {path}") from error
    if len(body) < 8 * count * points or points < 2:
        raise MeasurementError(f"{path} holds fewer than {points} points of {count} vectors")
    data = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    if names[0] != "time" or np.any(np.diff(data[:, 0]) <= 0) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} is not a clean transient")
    return names, data


def settling_shift(averages, spacing_s, span_s):
    """Move that takes each node from its value at the last window's end to its settled value.

    averages holds three rows of node averages over windows of span_s whose ends lie spacing_s
    apart. A node whose successive moves shrink by a ratio r within RATIO_RANGE settles as
    exp(-t / tau) with tau = spacing_s / ln(1 / r), and its remaining move is the sum of the
    geometric series (Aitken's extrapolation), scaled from the window's mean to its end. Nodes
    that hardly move, or move otherwise, are left where they are.
    """
    averages = np.asarray(averages, dtype=float)
    if averages.ndim != 2 or averages.shape[0] != 3:
        raise MeasurementError("need three rows of averages")
    if not np.all(np.isfinite(averages)):
        raise MeasurementError("an average is not finite")
    if not (spacing_s > 0 and span_s > 0):
        raise MeasurementError("spacing and span must be positive")
    first = averages[1] - averages[0]
    second = averages[2] - averages[1]
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(first != 0, second / first, 0.0)
    slow = (np.abs(second) >= DRIFT_LEAST_V) & (ratio >= RATIO_RANGE[0]) & (ratio <= RATIO_RANGE[1])
    shift = np.zeros_like(second)
    r = ratio[slow]
    span_over_tau = span_s * np.log(1 / r) / spacing_s
    end_share = span_over_tau / np.expm1(span_over_tau)
    shift[slow] = second[slow] * r / (1 - r) * end_share
    return shift


def settled_frequency(edges_s, spacing_s, periods):
    """Frequency that a clock settles to, from its rising edges, and its frequency at the end.

    The frequency over the last `periods` whole periods is read at the last edge and at the
    edges nearest one and two spacings before it. A frequency whose successive moves shrink by
    a ratio within RATIO_RANGE is extrapolated by Aitken's sum; any other is taken as it ends.
    """
    edges = np.asarray(edges_s, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("edges must be finite and rise in time")
    if not (spacing_s > 0 and periods >= 1):
        raise MeasurementError("spacing and periods must be positive")
    if edges.size < periods + 3:
        raise MeasurementError(f"{edges.size} edges, need more than {periods + 2}")

    # Step back by the whole periods nearest one spacing
    shift = max(1, int(round(spacing_s / np.mean(np.diff(edges)))))
    if edges.size < periods + 2 * shift + 1:
        raise MeasurementError(f"{edges.size} edges cover fewer than {periods} periods and two spacings")
    ends = edges.size - 1 - shift * np.arange(2, -1, -1)
    frequencies = periods / (edges[ends] - edges[ends - periods])

    # Sum the remaining moves where they shrink geometrically
    first, second = np.diff(frequencies)
    last = float(frequencies[-1])
    if first == 0:
        return last, last
    ratio = second / first
    if not RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]:
        return last, last
    return float(last + second * ratio / (1 - ratio)), last


def settled_state(names, data, period_s, spacing_s, periods=3):
    """Node voltages at the last point, with slow nodes moved to their settled values.

    Averages over whole periods of the ring are taken at the end and at one and two spacings
    before it, and settling_shift gives each node's remaining move. Returns a dict of node
    name to voltage, for node voltages only, and the shift of each.
    """
    t = data[:, 0]
    span = periods * period_s
    stops = np.array([t[-1] - 2 * spacing_s, t[-1] - spacing_s, t[-1]])
    if stops[0] - span < t[0]:
        raise MeasurementError("the run is too short for three averages")
    columns = [k for k, name in enumerate(names) if name.startswith("v(") and "#" not in name]
    averages = window_means(t, data[:, columns], stops - span, stops)
    shift = settling_shift(averages, spacing_s, span)
    state = {names[k][2:-1]: float(data[-1, k] + move) for k, move in zip(columns, shift)}
    moved = {names[k][2:-1]: float(move) for k, move in zip(columns, shift) if move != 0}
    return state, moved


def initial_conditions(state, exclude=()):
    """.ic lines that hold every node of a state, except those named in exclude."""
    lines = [f".ic v({name})={value:.9g}" for name, value in sorted(state.items()) if name not in set(exclude)]
    if not lines:
        raise MeasurementError("no node left to set")
    return "\n".join(lines)
