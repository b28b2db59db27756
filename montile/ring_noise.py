"""Ring impulse sensitivity and device noise"""

import re
import resource
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from montile import oscillator
from montile.spice import progress, read_table, run_ngspice

NODES = ("phase0", "phase1", "phase2", "phase3", "phase4")

# Time steps a cycle in both transients
STEPS_PER_CYCLE = 200

# Bias points of the noise run over one period
PHASE_POINTS = 20

# Kicks a node: nine phases of each of the five stage outputs, and a single and a doubled kick
# on phase0 where it falls through mid-swing, make 47 in one transient. Gamma is carried onto
# the bias points by periodic interpolation.
KICK_POINTS = 9

# Kick charge, about 1.5 % of q_max in band 7 at 3.0 GHz, and its triangular pulse: 1 ps up and
# 1 ps down against a stage delay near 33 ps
KICK_CHARGE_C = 0.2e-15
KICK_HALF_WIDTH_S = 1e-12

# Time after a kick's end before a ck edge counts, as a fraction of the period. A kick on
# phase1, the node farthest upstream of ck, showed its whole shift within 2 fs at ck's edge
# 0.27 periods after it, in band 7 at ss_0v665_125c and 125 C.
SETTLE_FRACTION = 0.35

# Gap between a counted edge and either kick, as a fraction of the period. It is four times
# the largest lag of the kicked run behind the reference seen there (1.7 ps), so that the lag
# never moves an edge past a kick.
EDGE_GUARD_FRACTION = 0.02

# First kick. The ring's period still drifts for several nanoseconds after its start, and the
# same kick's shift grew by 8 % over that time. From 5 ns on it stayed within 1.5 % of its
# value at 10 to 20 ns (phase0, band 7, ss_0v665_125c, 125 C).
KICK_START_S = 5e-9

# Kicks are planned on ck edges extrapolated from a short kick-free run to this many periods
# past the first kick, fitted over its last PLAN_FIT_PERIODS periods. The period still
# lengthens there, so a longer run extrapolates better. With 8 periods past the first kick the
# line missed the edges by up to 11.7 ps in band 7 at ss_0v665_125c, with 12 by 6.6 ps.
PLAN_PERIODS = 12
PLAN_FIT_PERIODS = 8

# Gap between a planned edge and either kick, as a fraction of the period. It covers the
# extrapolation's error and EDGE_GUARD_FRACTION, and the runs keep their length up to 0.09.
PLAN_GUARD_FRACTION = 0.08

# Shift of the doubled kick against twice the single kick's, and the least single shift that
# can show it against the runs' edge scatter of a few femtoseconds
LINEARITY_TOLERANCE = 0.05
LINEARITY_LEAST_SHIFT_S = 100e-15

# Noise sweep: flicker dominates at its bottom, and the fit stops at 1 GHz, above which the
# density of a held node rises again
NOISE_SWEEP = "dec 2 1e3 1e10"
FIT_TOP_HZ = 1.01e9
FIT_WORST_RESIDUAL = 0.5

# Frequency at which a held node's admittance is read for its capacitance
CAPACITANCE_HZ = 1e10

# Every operating point of the noise deck ends in gmin stepping after ngspice's first Newton
# iterations fail, so the deck starts with gmin stepping. At the three corners' N = 12 points
# this cut the deck's CPU by 20 to 40 % and moved no density by more than 4e-7.
NOISE_OPTIONS = " noopiter"

# Frequency window that counts as near 3.0 GHz
FREQUENCY_RANGE_HZ = (2.7e9, 3.3e9)

# Largest distance of a band decoder node from the rail that the band code sets. With noopiter
# an operating point can land on another DC solution, which once put a decoder node 0.63 V from
# its rail. At the regulator's cycle noise points of every corner and temperature, bands 0 and
# 7, no node lay more than 2.6 mV from its rail.
DECODER_TOLERANCE_V = 0.05

DEFAULT_NOISE_NOTE = "BSIM-CMG default noise parameters (the kit's cards set none)"


class RingNoiseError(ValueError):
    """A kick, noise or ISF table that gives no answer"""


class LinearityError(RingNoiseError):
    """The doubled kick did not shift the phase twice as far"""


class OperatingPointError(RingNoiseError):
    """An operating point that is not the intended DC solution, or whose check was not printed"""


def cpu_seconds():
    """CPU time of finished child processes (the ngspice runs)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _array(values, name, ndim=1, least=1):
    """A finite float array of the given rank, or RingNoiseError."""
    array = np.asarray(values, dtype=float)
    if array.ndim != ndim:
        raise RingNoiseError(f"{name} must have {ndim} dimension(s), has {array.ndim}")
    if array.size < least:
        raise RingNoiseError(f"{name} holds {array.size} values, needs {least}")
    if not np.all(np.isfinite(array)):
        raise RingNoiseError(f"{name} holds a value that is not finite")
    return array


# Edges

def rising_edges(t, v, level):
    """Rising crossings of level, each refined by a cubic through the four nearest points.

    On ck's 5 ps edges at 200 steps a cycle, a cubic through four points kept the scatter of
    edge times between two runs near 2 fs, against about 5 fs for a straight line.
    """
    t = _array(t, "time", least=4)
    v = _array(v, "waveform", least=4)
    if t.shape != v.shape:
        raise RingNoiseError("time and waveform differ in shape")
    if np.any(np.diff(t) <= 0):
        raise RingNoiseError("time does not increase")

    # Bracket each rise
    above = v >= level
    rises = np.flatnonzero(~above[:-1] & above[1:])
    rises = rises[(rises >= 1) & (rises + 2 < t.size)]

    # Refine within the bracket
    times = []
    for i in rises:
        origin, width = t[i], t[i + 1] - t[i]
        coefficients = np.polyfit(t[i - 1:i + 3] - origin, v[i - 1:i + 3] - level, 3)
        roots = np.roots(coefficients)
        roots = roots[np.abs(roots.imag) < 1e-6 * width].real
        roots = roots[(roots >= 0) & (roots <= width)]
        if roots.size == 1:
            times.append(origin + roots[0])
        else:
            times.append(origin - (v[i] - level) * width / (v[i + 1] - v[i]))
    return np.array(times)


# Kicks

@dataclass(frozen=True)
class Kick:
    """One charge kick on one node"""

    node: int
    index: float
    time_s: float
    charge_c: float


def kick_order(node_count, points, least_step=SETTLE_FRACTION + 2 * EDGE_GUARD_FRACTION):
    """(node, phase index) of every single kick, stepping the phase by about least_step of a period.

    A step just over the settling time lets most kicks follow their forerunner within
    1 + least_step periods while a settled ck edge still falls between them.
    """
    stride = max(1, int(np.ceil(least_step * points)))
    while np.gcd(stride, points) != 1:
        stride += 1
    return [(node, (n * stride) % points) for node in range(node_count) for n in range(points)]


def extrapolated_edges(edges, fit_from_s, count):
    """count rising ck edges: the run's own, then a straight line through those from fit_from_s on."""
    edges = _array(edges, "edges", least=3)
    if np.any(np.diff(edges) <= 0):
        raise RingNoiseError("edges must be in time order")
    fitted = np.flatnonzero(edges >= fit_from_s)
    if fitted.size < 3:
        raise RingNoiseError(f"the short run holds {fitted.size} edges after {fit_from_s * 1e9:.3f} ns, needs 3")
    slope, origin = np.polyfit(fitted, edges[fitted], 1)
    later = origin + slope * np.arange(edges.size, max(count, edges.size))
    return np.concatenate([edges, later])[:count]


def kick_schedule(edges, order, points, charge_c, double=None, start_s=0.0,
                  settle_fraction=SETTLE_FRACTION, half_width_s=KICK_HALF_WIDTH_S,
                  guard_fraction=EDGE_GUARD_FRACTION):
    """Kicks at the given phase indices, each in the earliest period that leaves a settled edge.

    edges are rising ck edges, run or extrapolated, and a kick at index i falls at phase
    2 pi i / points after one of them. double, where given, is a (node, index) kicked with
    twice the charge right after a single kick at the same point, so that both strike the ring
    in the same state. An index of the order uses that kick as the single one, and any other
    index, which need not be whole, adds a single kick after the node's last.
    """
    edges = _array(edges, "edges", least=3)
    wanted = [(node, index, charge_c) for node, index in order]
    if double is not None:
        keys = [(node, index) for node, index, _ in wanted]
        double = (int(double[0]), double[1])
        if double in keys:
            wanted.insert(keys.index(double) + 1, (*double, 2 * charge_c))
        else:
            nodes = [number for number, key in enumerate(keys) if key[0] == double[0]]
            if not nodes:
                raise RingNoiseError(f"the order kicks no node {double[0]}")
            wanted[nodes[-1] + 1:nodes[-1] + 1] = [(*double, charge_c), (*double, 2 * charge_c)]
    kicks = []
    earliest = start_s
    cycle = int(np.searchsorted(edges, start_s))
    for node, index, charge in wanted:
        while True:
            if cycle + 1 >= edges.size:
                raise RingNoiseError(f"the reference run holds too few periods for {len(wanted)} kicks")
            period = edges[cycle + 1] - edges[cycle]
            time = edges[cycle] + index / points * period
            if time - half_width_s - guard_fraction * period >= earliest:
                break
            cycle += 1
        kicks.append(Kick(node, index, float(time), charge))

        # Next kick only after a settled edge
        settled = time + half_width_s + (settle_fraction + guard_fraction) * period
        cycle = int(np.searchsorted(edges, settled))
        if cycle >= edges.size:
            raise RingNoiseError(f"the reference run holds too few periods for {len(wanted)} kicks")
        earliest = edges[cycle]
    return kicks


def kick_shifts(reference_edges, kicked_edges, kick_times, settle_s, half_width_s=KICK_HALF_WIDTH_S):
    """Edge shift of every kick in seconds (later is positive) and the phase at which it struck.

    Both runs' rising ck edges are paired by count. A kick's shift is the step in the kicked
    run's lag behind the reference between the last edge before the kick and the first edge
    settle_s after its end. Its phase is measured from the kicked run's own last edge, in the
    reference's period there, which the kick itself does not stretch.
    """
    reference = _array(reference_edges, "reference edges", least=3)
    kicked = _array(kicked_edges, "kicked edges", least=3)
    times = _array(kick_times, "kick times")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(kicked) <= 0) or np.any(np.diff(times) <= 0):
        raise RingNoiseError("edges and kicks must be in time order")
    count = min(reference.size, kicked.size)
    lag = kicked[:count] - reference[:count]
    period = np.median(np.diff(reference))
    if np.max(np.abs(lag)) > period / 4:
        raise RingNoiseError("the kicked run lost track of the reference by more than a quarter period")

    shifts, phases = [], []
    for number, time in enumerate(times):
        before = int(np.searchsorted(kicked[:count], time - half_width_s)) - 1
        after = int(np.searchsorted(kicked[:count], time + half_width_s + settle_s))
        if before < 0 or after >= count:
            raise RingNoiseError(f"kick {number} at {time * 1e9:.3f} ns has no edge on one side")
        if number + 1 < times.size and kicked[after] >= times[number + 1] - half_width_s:
            raise RingNoiseError(f"kick {number + 1} comes before kick {number} has settled")
        shifts.append(lag[after] - lag[before])
        local = reference[before + 1] - reference[before]
        phases.append(2 * np.pi * ((time - kicked[before]) / local % 1.0))
    return np.array(shifts), np.array(phases)


def phase_shift(edge_shift_s, period_s):
    """Phase shift in radians of an edge shift: a later edge is a phase lag."""
    return -2 * np.pi * np.asarray(edge_shift_s, dtype=float) / period_s


def isf_on_grid(phases, gamma, points):
    """Gamma at 2 pi m / points from kicks at the given phases, by trigonometric interpolation.

    A Fourier series with as many harmonics as the kicks allow, (count - 1) // 2, is fitted
    through the kicks. In band 6 at tt_0v70_25c and 25 C, nine kicks a node gave S_phi at 1 and
    10 MHz within 3 % of twenty kicks a node, where straight lines between the kicks gave 9 %
    less, because they cut the ISF's plateaus short.
    """
    phases = _array(phases, "kick phases", least=3)
    gamma = _array(gamma, "Gamma", least=3)
    if phases.shape != gamma.shape:
        raise RingNoiseError("kick phases and Gamma differ in shape")
    distinct = np.unique(np.round(np.mod(phases, 2 * np.pi), 9)).size
    if distinct < 3:
        raise RingNoiseError("kicks need at least three distinct phases")
    harmonics = (distinct - 1) // 2

    # Least squares on a constant and a cosine and sine a harmonic
    def basis(x):
        columns = [np.ones_like(x)]
        for h in range(1, harmonics + 1):
            columns += [np.cos(h * x), np.sin(h * x)]
        return np.column_stack(columns)

    weights = np.linalg.lstsq(basis(phases), gamma, rcond=None)[0]
    grid = 2 * np.pi * np.arange(points) / points
    return basis(grid) @ weights


def check_linearity(single_shift_s, double_shift_s, tolerance=LINEARITY_TOLERANCE,
                    least_s=LINEARITY_LEAST_SHIFT_S):
    """Ratio of the doubled kick's shift to the single kick's, which must be 2 within tolerance."""
    single = float(single_shift_s)
    double = float(double_shift_s)
    if not (np.isfinite(single) and np.isfinite(double)):
        raise RingNoiseError("kick shifts must be finite")
    if abs(single) < least_s:
        raise LinearityError(f"the single kick moved ck by {single * 1e15:.1f} fs, too little to show linearity")
    ratio = double / single
    if abs(ratio / 2 - 1) > tolerance:
        raise LinearityError(f"the doubled kick moved ck {ratio:.3f} times as far as the single kick, "
                             f"not 2 within {tolerance:.0%}")
    return ratio


# Noise

def fit_noise(frequency, density, top_hz=FIT_TOP_HZ):
    """Thermal A in A^2/Hz and flicker K in A^2 of S(f) = A + K / f, fitted to relative error.

    Both parts are held non-negative. A fit whose rms relative residual exceeds
    FIT_WORST_RESIDUAL fails, since the density then is not thermal plus flicker.
    """
    frequency = _array(frequency, "noise frequencies", least=4)
    density = _array(density, "noise density", least=4)
    if frequency.shape != density.shape:
        raise RingNoiseError("noise frequencies and density differ in shape")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise RingNoiseError("noise frequencies and density must be positive")
    used = frequency <= top_hz
    if np.count_nonzero(used) < 4:
        raise RingNoiseError(f"the sweep holds fewer than four points up to {top_hz:g} Hz")
    f, s = frequency[used], density[used]

    # Scale the columns, then solve A / S + K / (f S) = 1
    scale = np.array([s.mean(), s.mean() * f.min()])
    matrix = np.column_stack([np.full_like(f, scale[0]), scale[1] / f]) / s[:, None]
    solution, _ = nnls(matrix, np.ones_like(f))
    thermal, flicker = solution * scale

    residual = np.sqrt(np.mean(((thermal + flicker / f) / s - 1) ** 2))
    if residual > FIT_WORST_RESIDUAL:
        raise RingNoiseError(f"thermal plus flicker misses the density by {residual:.0%} rms")
    return float(thermal), float(flicker)


def node_capacitance(gain_low, gain_high, frequency_hz=CAPACITANCE_HZ):
    """Capacitance of a held node from its admittance magnitude at a low and a high frequency.

    The low reading is the node's conductance alone, the high one adds omega C in quadrature.
    """
    low, high = float(gain_low), float(gain_high)
    if not (np.isfinite(low) and np.isfinite(high)) or low < 0 or high <= low:
        raise RingNoiseError("admittance must be finite and rise with frequency")
    return float(np.sqrt(high**2 - low**2) / (2 * np.pi * frequency_hz))


def full_swing_charge(voltage, capacitance):
    """Charge that one full swing of a node moves: half the integral of C |dV| over a period."""
    voltage = _array(voltage, "node voltage", least=3)
    capacitance = _array(capacitance, "node capacitance", least=3)
    if voltage.shape != capacitance.shape:
        raise RingNoiseError("node voltage and capacitance differ in shape")
    if np.any(capacitance <= 0):
        raise RingNoiseError("node capacitance must be positive")
    middle = 0.5 * (capacitance[1:] + capacitance[:-1])
    return float(0.5 * np.sum(middle * np.abs(np.diff(voltage))))


# Result

@dataclass
class RingNoise:
    """ISF and cyclostationary device noise of the ring's stage outputs at one operating point

    Every noise figure rests on BSIM-CMG's default noise parameters, since the kit's model
    cards carry none, and the phase noise that follows is an estimate.
    """

    frequency_hz: float
    nodes: list
    phase: np.ndarray
    isf: np.ndarray
    q_max_c: np.ndarray
    thermal_a2_per_hz: np.ndarray
    flicker_a2: np.ndarray
    pull_up: np.ndarray
    run: str = ""
    figures: dict = field(default_factory=dict)

    def __post_init__(self):
        self.frequency_hz = float(self.frequency_hz)
        if not (np.isfinite(self.frequency_hz) and self.frequency_hz > 0):
            raise RingNoiseError("ring frequency must be positive and finite")
        self.nodes = [str(node) for node in self.nodes]
        self.phase = _array(self.phase, "phase grid", least=4)
        points = self.phase.size
        if np.any(np.diff(self.phase) <= 0) or self.phase[0] < 0 or self.phase[-1] >= 2 * np.pi:
            raise RingNoiseError("phase grid must rise within 0 to 2 pi")
        shape = (len(self.nodes), points)
        self.isf = _array(self.isf, "isf", ndim=2)
        self.thermal_a2_per_hz = _array(self.thermal_a2_per_hz, "thermal density", ndim=2)
        self.flicker_a2 = _array(self.flicker_a2, "flicker coefficient", ndim=2)
        self.pull_up = np.asarray(self.pull_up, dtype=bool)
        self.q_max_c = _array(self.q_max_c, "q_max")
        for name in ("isf", "thermal_a2_per_hz", "flicker_a2", "pull_up"):
            if getattr(self, name).shape != shape:
                raise RingNoiseError(f"{name} has shape {getattr(self, name).shape}, not {shape}")
        if self.q_max_c.shape != (len(self.nodes),) or np.any(self.q_max_c <= 0):
            raise RingNoiseError("q_max needs one positive value a node")
        if np.any(self.thermal_a2_per_hz < 0) or np.any(self.flicker_a2 < 0):
            raise RingNoiseError("noise densities must not be negative")

    def gamma_rms(self):
        """Gamma_rms of each node."""
        return np.sqrt(np.mean(self.isf**2, axis=1))

    def gamma_dc(self):
        """Gamma_dc, the mean of Gamma, of each node."""
        return np.mean(self.isf, axis=1)

    def thermal_weight(self):
        """(1/2 pi) integral of Gamma^2 S_thermal over the period, over q_max^2, for each node."""
        return np.mean(self.isf**2 * self.thermal_a2_per_hz, axis=1) / self.q_max_c**2

    def flicker_weight(self):
        """Sum over pull-up and pull-down of Gamma_dc,eff^2 K, over q_max^2, for each node.

        Each pair's flicker is one source whose amplitude follows sqrt(K) over the part of the
        period where its stage input turns it on, so its effective Gamma_dc is the mean of
        Gamma sqrt(K) there. The two pairs are independent devices and add in power.
        """
        root = np.sqrt(self.flicker_a2)
        up = np.mean(self.isf * root * self.pull_up, axis=1)
        down = np.mean(self.isf * root * ~self.pull_up, axis=1)
        return (up**2 + down**2) / self.q_max_c**2

    def phase_noise_parts(self, f):
        """Thermal and flicker parts of S_phi(f) in rad^2/Hz, as phase_noise sums them."""
        f = np.asarray(f, dtype=float)
        if not np.all(np.isfinite(f)) or np.any(f <= 0):
            raise RingNoiseError("offset frequencies must be positive and finite")
        omega = 2 * np.pi * f
        thermal = np.sum(self.thermal_weight()) / omega**2
        flicker = np.sum(self.flicker_weight()) / (omega**2 * f)
        return thermal, flicker

    def phase_noise(self, f):
        """Free-running S_phi(f) of ck in rad^2/Hz, single-sided, an estimate.

        With omega = 2 pi f, summed over the stage outputs,
            S_phi(f) = sum_k <Gamma_k^2 A_k> / (q_max,k^2 omega^2)
                     + sum_k sum_pair <Gamma_k sqrt(K_k)>_pair^2 / (q_max,k^2 omega^2 f)
        where <.> is the mean over the period. The single-sideband phase noise is
        L(f) = S_phi(f) / 2.
        """
        thermal, flicker = self.phase_noise_parts(f)
        return thermal + flicker

    def to_dict(self):
        """JSON-able copy."""
        return {
            "frequency_hz": self.frequency_hz,
            "nodes": list(self.nodes),
            "phase": self.phase.tolist(),
            "isf": self.isf.tolist(),
            "q_max_c": self.q_max_c.tolist(),
            "thermal_a2_per_hz": self.thermal_a2_per_hz.tolist(),
            "flicker_a2": self.flicker_a2.tolist(),
            "pull_up": self.pull_up.tolist(),
            "run": self.run,
            "figures": dict(self.figures),
        }

    @classmethod
    def from_dict(cls, data):
        """Rebuild from to_dict's output."""
        try:
            return cls(**{name: data[name] for name in (
                "frequency_hz", "nodes", "phase", "isf", "q_max_c", "thermal_a2_per_hz", "flicker_a2", "pull_up")},
                run=data.get("run", ""), figures=data.get("figures", {}))
        except (KeyError, TypeError) as error:
            raise RingNoiseError(f"ring noise record is incomplete: {error}") from error


# Operating point

def decoder_levels(band):
    """Rail and logic level of each node of the ring's band decoder that a band code sets.

    Returns a dict of node to (rail, level), with rail "vdd" for the decoder's gates, "vreg" for
    the drivers of the load plates and level 0 or 1. A stack node is listed only where the
    device between it and its rail conducts, as any10_p1 at vdd while band1 is low.
    """
    high2, high1, high0 = oscillator.band_levels(band)
    low2, low1, low0 = 1 - high2, 1 - high1, 1 - high0
    pair10 = 1 - (high1 & high0)
    any10 = 1 - (high1 | high0)

    # Gates off0 to off6, each driving an inverter on vreg into its plate switches
    gates = [1 - (low2 & low1 & low0), 1 - (low2 & low1), 1 - (low2 & pair10), high2,
             1 - (low2 | any10), 1 - (low2 | low1), 1 - (low2 | low1 | low0)]
    levels = {"band2_n": ("vdd", low2), "band1_n": ("vdd", low1), "band0_n": ("vdd", low0),
              "pair10": ("vdd", pair10), "any10": ("vdd", any10)}
    for k, gate in enumerate(gates):
        levels[f"off{k}"] = ("vdd", gate)
        levels[f"load{k}"] = ("vreg", 1 - gate)
    if not high1:
        levels["any10_p1"] = ("vdd", 1)
    return levels


def decoder_nodes(band, instance="xring"):
    """Label and node path of each decoder node that decoder_levels sets."""
    return {node: f"{instance}.{node}" for node in decoder_levels(band)}


def decoder_windows(band, vdd, vreg, tolerance=DECODER_TOLERANCE_V):
    """Voltage window of each decoder node at a band code, its rail within tolerance."""
    rails = {"vdd": float(vdd), "vreg": float(vreg)}
    if not all(np.isfinite(value) and value > 0 for value in rails.values()):
        raise OperatingPointError("rails must be positive and finite")
    return {node: (level * rails[rail] - tolerance, level * rails[rail] + tolerance)
            for node, (rail, level) in decoder_levels(band).items()}


def decision_lines(point, nodes):
    """Control lines that keep and print each labelled node after an operating point."""
    names = [f"point{point:02d}_{label}" for label in nodes]
    lines = [f"let {name} = v({node})" for name, node in zip(names, nodes.values())]
    return lines + ["print " + " ".join(names)]


def read_decisions(log, count, labels):
    """Voltage of each labelled node at every point, from the lines that decision_lines prints."""
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        key = parts[0].strip()
        if len(parts) != 2 or not re.fullmatch(r"point\d{2}_\w+", key):
            continue
        try:
            values[key] = float(parts[1])
        except ValueError as error:
            raise OperatingPointError(f"unreadable operating point line {line.strip()!r}") from error
    readings = []
    for point in range(count):
        missing = [label for label in labels if f"point{point:02d}_{label}" not in values]
        if missing:
            raise OperatingPointError(f"the log lacks point {point}'s {', '.join(missing)}, so its operating "
                                      "point can't be checked")
        readings.append({label: values[f"point{point:02d}_{label}"] for label in labels})
    return readings


def check_operating_point(reading, windows, where):
    """Refuse an operating point with a deciding node outside its window, naming every such node."""
    if not windows:
        raise OperatingPointError(f"{where}: no node to check")
    wrong = []
    for label, (low, high) in windows.items():
        if label not in reading:
            raise OperatingPointError(f"{where}: {label} was not read")
        value = reading[label]
        if not (np.isfinite(value) and low <= value <= high):
            wrong.append(f"{label} at {value:.4f} V, not {low:.4f} to {high:.4f} V")
    if wrong:
        raise OperatingPointError(f"{where}: the operating point is not the intended DC solution: "
                                  + "; ".join(wrong))


def check_noise_log(log, band, vdd, bias):
    """Check the band decoder at every bias point of the ring's noise deck against the band code."""
    labels = list(decoder_levels(band))
    readings = read_decisions(log, len(bias), labels)
    for point, ((vreg, _), reading) in enumerate(zip(bias, readings)):
        check_operating_point(reading, decoder_windows(band, vdd, vreg), f"ring noise bias point {point}")
    return readings


# Decks

def transient_deck(header_text, netlist_path, band, vctrl_v, name, stop_s, step_s, kicks=(), saved=("ck",)):
    """The oscillator deck with a current source of charge kicks on each kicked stage output.

    Kicks of zero charge keep their sources, so the run takes the same breakpoints as a kicked
    run without disturbing the ring.
    """
    deck = oscillator.oscillator_deck(header_text, netlist_path, band, vctrl_v, name, stop_s, step_s,
                                      options=" method=trap")

    # Save the wanted nodes only
    vectors = " ".join(f"v(xring.{node})" if node in NODES else f"v({node})" for node in saved)
    deck, count = re.subn(rf"^wrdata {re.escape(name)}\.txt .*$", f"wrdata {name}.txt {vectors}", deck,
                          flags=re.MULTILINE)
    if count != 1:
        raise RingNoiseError("the oscillator deck has no single wrdata line")

    # Triangular current pulses into the node
    lines = []
    for node in sorted({kick.node for kick in kicks}):
        points = ["0 0"]
        for kick in (kick for kick in kicks if kick.node == node):
            peak = kick.charge_c / KICK_HALF_WIDTH_S
            points += [f"{kick.time_s - KICK_HALF_WIDTH_S:.9e} 0", f"{kick.time_s:.9e} {peak:.6e}",
                       f"{kick.time_s + KICK_HALF_WIDTH_S:.9e} 0"]
        body = "\n+ ".join(" ".join(points[i:i + 6]) for i in range(0, len(points), 6))
        lines.append(f"ikick_{NODES[node]} 0 xring.{NODES[node]} pwl(\n+ {body})")
    if lines:
        deck = deck.replace("\n.control\n", "\n* Charge kicks\n" + "\n".join(lines) + "\n\n.control\n", 1)
    return deck


def noise_deck(header_text, netlist_path, band, bias, vdd_name="vdd"):
    """Ring with vreg and every stage output held by sources, .noise of each source's current.

    bias is a list of (vreg, [phase0 .. phase4]) in volts. Each output is a current-controlled
    voltage source of 1 Ohm transresistance on a holding source, so the output reads in A/rtHz
    and no holding element adds noise. Between noise runs only the input source has an AC
    value, since ngspice's noise gain counts every AC source. The nodes inside each stage's
    stacks and the load plates are left free, because holding them would short their devices'
    noise, and they take their DC values with the outputs held.

    An operating point at each bias point prints the band decoder's nodes, which check_noise_log
    compares with the band code. Each .noise after it solves the same circuit again from the same
    start: with the operating points added, the decks of the whole CI run of commit d4da10d at
    its three corners each wrote their 100 noise tables the same to the last digit.
    """
    band_lines = [f"vband{bit} band{bit} 0 {{{level}*{vdd_name}}}"
                  for bit, level in zip((2, 1, 0), oscillator.band_levels(band))]
    vreg0, phases0 = bias[0]
    holds = [f"vhold_{node} xring.{node} 0 dc {phases0[k]:.6f} ac 0" for k, node in enumerate(NODES)]
    senses = [f"hsense_{node} sense_{node} 0 vhold_{node} 1" for node in NODES]
    control = []
    for point, (vreg, phases) in enumerate(bias):
        control.append(f"alter vhold_vreg dc = {vreg:.6f}")
        control += [f"alter vhold_{node} dc = {phases[k]:.6f}" for k, node in enumerate(NODES)]
        control += ["op", *decision_lines(point, decoder_nodes(band)), "destroy all"]
        for node in NODES:
            control += [f"alter @vhold_{node}[acmag] = 1",
                        f"noise v(sense_{node}) vhold_{node} {NOISE_SWEEP}",
                        "setplot noise1",
                        f"wrdata bias{point:02d}_{node}.txt onoise_spectrum inoise_spectrum",
                        "destroy all",
                        f"alter @vhold_{node}[acmag] = 0"]
    return f"""* montile ring noise at {len(bias)} bias points, band {band}
{header_text}
.include {Path(netlist_path).resolve()}

* Shunt every node through 10 GOhm, which cut the deck's CPU by a fifth and moved no
* density by more than 2e-5, and go straight to gmin stepping
.option{oscillator.START_OPTIONS}{NOISE_OPTIONS}

* Supplies, vreg held at its transient value
vdd vdd 0 {{vdd}}
vhold_vreg vreg 0 dc {vreg0:.6f}
{chr(10).join(band_lines)}

xring vreg band2 band1 band0 ck vdd 0 ring

{oscillator.CLOCK_LOAD}
xdivider_input ck vdd 0 clock_load
xbuffer_input ck vdd 0 clock_load

* Stage outputs held, their currents read as voltages
{chr(10).join(holds)}
{chr(10).join(senses)}

.control
{chr(10).join(control)}
echo montile run complete
.endc
.end
"""


def noise_frequencies():
    """Points of NOISE_SWEEP, for checking what ngspice wrote."""
    _, per_decade, low, high = NOISE_SWEEP.split()
    count = int(round(np.log10(float(high) / float(low)) * int(per_decade))) + 1
    return np.logspace(np.log10(float(low)), np.log10(float(high)), count)


def read_noise(path):
    """Frequency, current noise density in A^2/Hz and |Y| of the held node from one wrdata file."""
    table = read_table(path, columns=4)
    frequency = table[:, 0]
    expected = noise_frequencies()
    if frequency.size != expected.size or np.max(np.abs(frequency / expected - 1)) > 1e-6:
        raise RingNoiseError(f"{path} does not hold the sweep {NOISE_SWEEP}")
    output, referred = table[:, 1], table[:, 3]
    if np.any(output <= 0) or np.any(referred <= 0):
        raise RingNoiseError(f"{path} holds a density that is not positive")
    return frequency, output**2, output / referred


def run_label(header_text):
    """Corner and temperature from the header's title line."""
    first = header_text.strip().splitlines()[0] if header_text.strip() else ""
    return first.lstrip("* ").strip() or "unnamed corner"


# Measurement

def measure(header_text, netlist_path, folder, band, vctrl_v, vdd):
    """ISF and device noise of the ring at one band and vctrl, ngspice runs in folder.

    The runs are a short oscillator run for the frequency, a short kick-free transient of
    regulator and ring at 200 trap steps a cycle that places the kicks, then the kicked
    transient beside a blank run of equal length and step whose kicks carry no charge, and one
    .noise deck of the ring held at PHASE_POINTS bias points of the blank run's last period. Every
    stage output takes KICK_POINTS kicks of KICK_CHARGE_C, one at a time, and phase0 one more
    of twice the charge, whose shift must be twice the single kick's.

    The blank run keeps the kicks' breakpoints, because each breakpoint shortens a few steps and
    so moved ck's later edges by up to 20 fs against a run without it. Against a kick-free run
    without the kick sources the doubled kick's ratio read 1.80 in band 2 at ff_0v735_m40c, and
    against the blank run 2.00.

    q_max of a node is the charge of one full swing, half the integral of C |dV| over the
    period, with C read from the held node's admittance at each bias point (so q_max / swing
    is the node's mean capacitance over a swing). The phase noise depends on Gamma / q_max
    only, so this choice of q_max scales Gamma but leaves S_phi alone.

    Noise uses BSIM-CMG's default noise parameters, since the kit's model cards carry none,
    and vreg is held ideal, so the regulator's own noise is left to its separate source.
    """
    folder = Path(folder)
    start = cpu_seconds()
    run = run_label(header_text)
    progress(f"ring noise at {run}, band {band}, vctrl {vctrl_v:.4f} V; {DEFAULT_NOISE_NOTE}")

    # Frequency, for the step and the run's length
    point = oscillator.run_point(header_text, netlist_path, folder, band, vctrl_v, vdd,
                                 oscillator.guess_frequency(band, vctrl_v), name="ring_frequency")
    period = 1 / point["frequency"]
    if not FREQUENCY_RANGE_HZ[0] <= point["frequency"] <= FREQUENCY_RANGE_HZ[1]:
        raise RingNoiseError(f"the ring runs at {point['frequency'] / 1e9:.4f} GHz, not near 3.0 GHz")
    step = 0.99 * period / STEPS_PER_CYCLE

    # Short kick-free run that places the kicks
    plan_stop = KICK_START_S + PLAN_PERIODS * period
    progress(f"ring noise: kick-free start, {plan_stop * 1e9:.1f} ns at {step * 1e12:.3f} ps")
    run_ngspice(transient_deck(header_text, netlist_path, band, vctrl_v, "ring_start", plan_stop, step,
                               saved=("ck", "phase0")), folder, "ring_start")
    table = read_table(folder / "ring_start.txt", columns=4)
    t = table[:, 0]
    level = vdd / 2
    start_edges = rising_edges(t, table[:, 1], level)
    if start_edges.size < PLAN_FIT_PERIODS + 3:
        raise RingNoiseError(f"the kick-free start holds {start_edges.size} ck edges, "
                             f"needs {PLAN_FIT_PERIODS + 3}")

    # Doubled kick where phase0 falls through mid-swing
    last = start_edges[-3], start_edges[-2]
    one = (t >= last[0]) & (t < last[1])
    phase0 = table[one, 3]
    falling = np.flatnonzero((phase0[:-1] > 0.5 * np.max(phase0)) & (phase0[1:] <= 0.5 * np.max(phase0)))
    if falling.size != 1:
        raise RingNoiseError("phase0 does not fall once in a period")

    # Take the bias points' finer grid for it, nearer mid-swing than the nine kick phases
    fraction = (t[one][falling[0]] - last[0]) / (last[1] - last[0])
    double_index = (round(fraction * PHASE_POINTS) % PHASE_POINTS) * KICK_POINTS / PHASE_POINTS

    # Kicks on extrapolated edges, and the runs' length
    order = kick_order(len(NODES), KICK_POINTS)
    fit_from = start_edges[-PLAN_FIT_PERIODS - 1]
    planned_edges = extrapolated_edges(start_edges, fit_from, start_edges.size + 5 * len(order) + 8)
    kicks = kick_schedule(planned_edges, order, KICK_POINTS, KICK_CHARGE_C, double=(0, double_index),
                          start_s=KICK_START_S, guard_fraction=PLAN_GUARD_FRACTION)
    stop = kicks[-1].time_s + 4 * period
    progress(f"ring noise: kick-free start took {cpu_seconds() - start:.0f} s of CPU so far")

    # Kicked run beside its blank run
    progress(f"ring noise: {len(kicks)} kicks of {KICK_CHARGE_C * 1e15:.2f} fC and a blank run, "
             f"{stop * 1e9:.1f} ns at {step * 1e12:.3f} ps each")
    blank_kicks = [Kick(kick.node, kick.index, kick.time_s, 0.0) for kick in kicks]
    saved = ("ck",) + NODES + ("vreg",)
    with ThreadPoolExecutor(max_workers=2) as pool:
        kicked_job = pool.submit(run_ngspice, transient_deck(header_text, netlist_path, band, vctrl_v, "ring_kicked",
                                                             stop, step, kicks=kicks), folder, "ring_kicked")
        blank_job = pool.submit(run_ngspice, transient_deck(header_text, netlist_path, band, vctrl_v, "ring_blank",
                                                            stop, step, kicks=blank_kicks, saved=saved),
                                folder, "ring_blank")
        blank_job.result()

        # Blank run's edges and bias points
        table = read_table(folder / "ring_blank.txt", columns=2 * len(saved))
        t = table[:, 0]
        waves = table[:, 1::2]
        reference_edges = rising_edges(t, waves[:, 0], level)
        late = reference_edges[reference_edges >= KICK_START_S]
        frequency = (late.size - 1) / (late[-1] - late[0])
        period = 1 / frequency
        if np.max(np.diff(t)) > period / STEPS_PER_CYCLE * 1.001:
            raise RingNoiseError("the blank run took a step longer than a two-hundredth of a period")
        if kicks[-1].time_s > t[-1] - 2 * period:
            raise RingNoiseError("the blank run ended before the last kick settled")

        # Planned edges against the blank run's
        compared = min(planned_edges.size, reference_edges.size)
        ahead = reference_edges[:compared] - planned_edges[:compared]
        allowed = (PLAN_GUARD_FRACTION - EDGE_GUARD_FRACTION) * period
        if np.max(np.abs(ahead)) > allowed:
            raise RingNoiseError(f"the blank run's ck edges strayed {np.max(np.abs(ahead)) * 1e12:.1f} ps from the "
                                 f"planned ones, more than {allowed * 1e12:.1f} ps")

        # Bias points over the last whole period
        last = reference_edges[-3], reference_edges[-2]
        grid = 2 * np.pi * np.arange(PHASE_POINTS) / PHASE_POINTS
        bias_times = last[0] + grid / (2 * np.pi) * (last[1] - last[0])
        bias_voltage = np.array([np.interp(bias_times, t, waves[:, column]) for column in range(1, 7)])
        bias = [(bias_voltage[5, m], list(bias_voltage[:5, m])) for m in range(PHASE_POINTS)]
        swing_window = (t >= last[0]) & (t <= last[1])
        progress(f"ring noise: blank run done, planned edges within {np.max(np.abs(ahead)) * 1e12:.1f} ps; "
                 f".noise at {PHASE_POINTS} bias points; {DEFAULT_NOISE_NOTE}")

        # Noise deck beside the kicked run's end
        noise_job = pool.submit(run_ngspice, noise_deck(header_text, netlist_path, band, bias), folder, "ring_bias")
        kicked_job.result()
        noise_log = noise_job.result()

    # Refuse a noise run whose operating points left the band code's DC solution
    check_noise_log(noise_log, band, vdd, bias)
    progress(f"ring noise: the band decoder sits on its rails at all {PHASE_POINTS} bias points")
    kicked_table = read_table(folder / "ring_kicked.txt", columns=2)
    kicked_edges = rising_edges(kicked_table[:, 0], kicked_table[:, 1], level)

    # Shifts, linearity and Gamma
    shifts, struck = kick_shifts(reference_edges, kicked_edges, [kick.time_s for kick in kicks],
                                 SETTLE_FRACTION * period)
    doubled = next(number for number, kick in enumerate(kicks) if kick.charge_c > KICK_CHARGE_C)
    ratio = check_linearity(shifts[doubled - 1], shifts[doubled])
    progress(f"ring noise: doubled kick on phase0 at {double_index / KICK_POINTS:.2f} of a period moved ck "
             f"{shifts[doubled] * 1e15:.1f} fs against {shifts[doubled - 1] * 1e15:.1f} fs, ratio {ratio:.4f}")

    # Noise density, fit and node capacitance at every bias point
    thermal = np.zeros((len(NODES), PHASE_POINTS))
    flicker = np.zeros_like(thermal)
    capacitance = np.zeros_like(thermal)
    for m in range(PHASE_POINTS):
        for k, node in enumerate(NODES):
            f, density, admittance = read_noise(folder / f"bias{m:02d}_{node}.txt")
            thermal[k, m], flicker[k, m] = fit_noise(f, density)
            high = int(np.argmin(np.abs(np.log(f / CAPACITANCE_HZ))))
            capacitance[k, m] = node_capacitance(admittance[0], admittance[high], f[high])

    # q_max from the charge of a full swing, C interpolated over the period
    q_max = np.zeros(len(NODES))
    window_phase = 2 * np.pi * (t[swing_window] - last[0]) / (last[1] - last[0])
    for k in range(len(NODES)):
        c_along = np.interp(window_phase, grid, capacitance[k], period=2 * np.pi)
        q_max[k] = full_swing_charge(waves[swing_window, k + 1], c_along)

    # Gamma from each node's kicks
    isf = np.zeros((len(NODES), PHASE_POINTS))
    for k in range(len(NODES)):
        mine = [number for number, kick in enumerate(kicks) if kick.node == k and number != doubled]
        gamma = phase_shift(shifts[mine], period) * q_max[k] / KICK_CHARGE_C
        isf[k] = isf_on_grid(struck[mine], gamma, PHASE_POINTS)

    # Pull-up on where the stage's input sits below mid-swing
    inputs = np.roll(bias_voltage[:5], 1, axis=0)
    pull_up = inputs < 0.5 * bias_voltage[5][None, :]

    swing = np.ptp(waves[swing_window, 1:6], axis=0)
    cpu = cpu_seconds() - start
    noise = RingNoise(frequency, list(NODES), grid, isf, q_max, thermal, flicker, pull_up,
                      run=f"ring_noise.measure at {run}, band {band}, vctrl {vctrl_v:.4f} V, schematic",
                      figures={"linearity_ratio": ratio, "kick_charge_c": KICK_CHARGE_C, "kicks": len(kicks),
                               "swing_v": swing.tolist(), "node_capacitance_f": (q_max / swing).tolist(),
                               "cpu_s": cpu, "noise_parameters": DEFAULT_NOISE_NOTE})
    for k, node in enumerate(NODES):
        progress(f"ring noise: {node} Gamma_rms {noise.gamma_rms()[k]:.4f}, Gamma_dc {noise.gamma_dc()[k]:+.4f}, "
                 f"q_max {q_max[k] * 1e15:.2f} fC, mean thermal {np.mean(thermal[k]):.3e} A^2/Hz, "
                 f"mean flicker K {np.mean(flicker[k]):.3e} A^2")
    for offset in (1e6, 10e6):
        thermal_part, flicker_part = (float(part) for part in noise.phase_noise_parts(offset))
        s_phi = thermal_part + flicker_part
        progress(f"ring noise: free-running S_phi({offset / 1e6:g} MHz) {s_phi:.3e} rad^2/Hz "
                 f"(thermal {thermal_part:.3e}, flicker {flicker_part:.3e}), L {10 * np.log10(s_phi / 2):.1f} dBc/Hz, "
                 f"an estimate ({DEFAULT_NOISE_NOTE})")
    progress(f"ring noise took {cpu:.0f} s of ngspice CPU")
    return noise


# Plot

def plot_isf(noise, path):
    """Gamma over the period, one line per node, as a small PNG."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=75)
    turns = np.append(noise.phase, 2 * np.pi) / (2 * np.pi)
    for k, node in enumerate(noise.nodes):
        axes.plot(turns, np.append(noise.isf[k], noise.isf[k, 0]), marker=".", markersize=3, linewidth=1,
                  label=f"{node} (rms {noise.gamma_rms()[k]:.3f}, dc {noise.gamma_dc()[k]:+.3f})")
    axes.axhline(0, color="0.6", linewidth=0.6)
    axes.set_xlabel("phase after ck's rising edge (periods)")
    axes.set_ylabel("Gamma (rad per q_max)")
    axes.set_xlim(0, 1)
    axes.legend(fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=3, frameon=False)
    axes.set_title(f"Ring ISF, {noise.run}\n{noise.frequency_hz / 1e9:.3f} GHz, estimate; "
                   f"noise from {DEFAULT_NOISE_NOTE}", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, pil_kwargs={"optimize": True})
    plt.close(figure)
