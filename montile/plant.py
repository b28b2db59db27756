"""Time-domain loop plant"""

import heapq
import math
from collections import namedtuple
from dataclasses import replace

import numpy as np

from montile.measure import phase_errors
from montile.parameters import ParameterError

Event = namedtuple("Event", "time_s kind")

# Largest move of vreg over which the ring's gain is taken as constant
VREG_STEP_V = 2e-3
SHORTEST_STEP_S = 5e-12

# Pump compliance: a source stops within this much of its rail
PUMP_HEADROOM_V = 0.05

# vreg cannot rise closer to vdd than the pass device's dropout
DROPOUT_V = 0.06

# Lowest ring frequency, as a share of the band's lowest measured one, so that the phase always advances
FREQUENCY_FLOOR = 0.1

DIVIDE_RANGE = (4, 15)


class PlantError(ValueError):
    """An input the plant cannot take"""


class _Network:
    """Filter (R, C1, C2) with the regulator pole as one linear system in modal form.

    The state is x = (vctrl, vC1, vreg). dx/dt = A x + e0 (current + preset conductance times
    preset voltage) / C2, where e0 selects vctrl. Each mode j then evolves on its own with
    eigenvalue l_j and drive w_j = W[j][0] / C2.
    """

    def __init__(self, r_ohm, c1_f, c2_f, pole_hz, preset_siemens):
        g = 1.0 / r_ohm
        regulator = 2 * math.pi * pole_hz
        a = np.array([
            [-(g + preset_siemens) / c2_f, g / c2_f, 0.0],
            [g / c1_f, -g / c1_f, 0.0],
            [regulator, 0.0, -regulator],
        ])
        eigenvalues, vectors = np.linalg.eig(a)
        if np.any(np.abs(eigenvalues.imag) > 0):
            raise ParameterError("filter and regulator give complex modes")
        order = np.argsort(-eigenvalues.real)
        eigenvalues = eigenvalues.real[order]
        vectors = vectors.real[:, order]
        spread = np.abs(np.diff(eigenvalues)) / np.maximum(np.abs(eigenvalues[1:]), 1.0)
        if np.any(spread < 1e-6):
            raise ParameterError("regulator pole coincides with the filter pole")
        inverse = np.linalg.inv(vectors)

        # Treat the integrating mode of the bare filter as exactly zero
        eigenvalues[np.abs(eigenvalues) < 1e-3] = 0.0
        self.eigenvalues = [float(value) for value in eigenvalues]
        self.vectors = vectors.tolist()
        self.inverse = inverse.tolist()
        self.drive = [float(inverse[j][0]) / c2_f for j in range(3)]
        self.to_vreg = [float(vectors[2][j]) for j in range(3)]
        self.to_vctrl = [float(vectors[0][j]) for j in range(3)]
        self._forced = {}

    def forced(self, current):
        """Eigenvalues, drives and settled modes under a constant current, cached by current.

        The pump and preset give few distinct currents, and the plant asks for them at every step.
        """
        terms = self._forced.get(current)
        if terms is None:
            r0, r1, r2 = self.eigenvalues
            d0, d1, d2 = self.drive
            f0, f1, f2 = d0 * current, d1 * current, d2 * current
            s0 = 0.0 if r0 == 0.0 else -f0 / r0
            s1 = -f1 / r1
            s2 = -f2 / r2
            terms = self._forced[current] = (r0, r1, r2, f0, f1, f2, s0, s1, s2)
        return terms

    def modes(self, state):
        w = self.inverse
        return [w[j][0] * state[0] + w[j][1] * state[1] + w[j][2] * state[2] for j in range(3)]

    def state(self, modes):
        v = self.vectors
        return [v[i][0] * modes[0] + v[i][1] * modes[1] + v[i][2] * modes[2] for i in range(3)]


class Plant:
    """The loop's analog part, stepped from event to event.

    Inputs band, trim and preset take effect at once. After each "fb" event the caller may call
    load_word with the word that the logic holds after that edge; it sets the interval from the
    next fb edge to the one after, as the divider's load point does.

    With divider_limit_hz set, the divider drops every fb pulse that ends an interval while the
    ring runs above that frequency. It still counts the interval, so the pulses return once the
    ring has slowed below the limit. leak_a is a constant current into vctrl, positive upwards,
    as a fault in the pump or the filter would draw; it stops at the pump's compliance.

    A caller that reads the word only at the next fb edge calls owe_word after the edge instead.
    The interval that the word sets then stays open until load_word, which must come before the
    ring could have finished that interval.
    """

    def __init__(self, parameters, band=3, trim=6, vctrl_v=None, divide=12, phase_error_s=0.0, drift=1.0):
        p = parameters
        if not p.has_sampler:
            raise PlantError("the parameters hold no sampler figures, so late can't be decided")
        self.parameters = p
        self.band = band
        self.trim = trim
        self.preset = 0
        self.late = 0
        self._check_word(divide)
        self._word = int(divide)
        self._length = int(divide)
        self._word_owed = False
        self._length_owed = False
        self._divider_limit_hz = None
        self.dropped_pulses = 0
        self.leak_a = 0.0
        self._factor = 1.0
        self.drift(drift)
        self._period = 1.0 / p.reference_hz
        self._floors = [FREQUENCY_FLOOR * float(f[0]) for f in p.band_frequency_hz]
        self._vreg_top = p.vdd_v - DROPOUT_V
        self._up_a = [float(value) for value in p.pump_up_a]
        self._down_a = [float(value) for value in p.pump_down_a]

        # Networks with the preset off and on
        pole = p.regulator_pole()
        self._off = _Network(p.filter_r_ohm, p.filter_c1_f, p.filter_c2_f, pole, 0.0)
        self._on = _Network(p.filter_r_ohm, p.filter_c1_f, p.filter_c2_f, pole, 1.0 / p.preset_ohm)
        self._network = self._off
        self._network_preset = 0

        # Settled start
        if vctrl_v is None:
            vctrl_v = 0.5 * (p.window_v[0] + p.window_v[1])
        self._modes = self._off.modes([vctrl_v, vctrl_v, vctrl_v])
        self._time = 0.0

        # Phase detector and sampler
        self._up = False
        self._down = False
        self._reset_pending = False
        self._fb_rises = ((-math.inf, -math.inf), (-math.inf, -math.inf))
        self._last_ref = -math.inf
        self._phase_error = 0.0

        # Ring phase in cycles since the last load-point edge, placed for the first fb edge
        first_ref = self._period
        self._next_ref = first_ref
        count_edge = first_ref + phase_error_s - p.divider_delay_s
        if count_edge <= 0:
            raise PlantError("the start error puts the first fb edge before time zero")
        frequency = self.frequency_hz
        self._phase = self._length - frequency * count_edge

        # Scheduled events: (time, order, kind)
        self._queue = []
        self._order = 0
        self._schedule(first_ref, "ref")

    # Inputs
    @property
    def band(self):
        return self._band

    @band.setter
    def band(self, value):
        if int(value) != value or not 0 <= value <= 7:
            raise PlantError(f"band {value} is outside 0 to 7")
        self._band = int(value)

    @property
    def trim(self):
        return self._trim

    @trim.setter
    def trim(self, value):
        if int(value) != value or not 0 <= value <= 15:
            raise PlantError(f"trim code {value} is outside 0 to 15")
        self._trim = int(value)

    @property
    def preset(self):
        return self._preset

    @preset.setter
    def preset(self, value):
        if int(value) != value or not 0 <= value <= 3:
            raise PlantError(f"preset {value} is not 0 to 3")
        self._preset = int(value)

    # Public state
    @property
    def vctrl_v(self):
        return self._network.state(self._modes)[0]

    @property
    def vreg_v(self):
        row = self._network.vectors[2]
        modes = self._modes
        return row[0] * modes[0] + row[1] * modes[1] + row[2] * modes[2]

    @property
    def c1_v(self):
        return self._network.state(self._modes)[1]

    @property
    def frequency_hz(self):
        return self._frequency(self.vreg_v)[0]

    @property
    def phase_error_s(self):
        """The latest fb edge less the nearest ref edge."""
        return self._phase_error

    @property
    def time_s(self):
        return self._time

    @property
    def divider_limit_hz(self):
        return self._divider_limit_hz

    @divider_limit_hz.setter
    def divider_limit_hz(self, value):
        if value is not None and not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise PlantError(f"divider limit {value!r} is not a positive frequency")
        self._divider_limit_hz = None if value is None else float(value)

    def drift(self, factor):
        """Scale every band's frequency by factor from now on (not cumulative)."""
        if not factor > 0:
            raise PlantError("drift factor must be positive")
        self._factor = float(factor)

    def load_word(self, n):
        self._check_word(n)
        if self._length_owed:
            if self._phase >= n:
                raise PlantError(f"the word {n} came after the ring had run {self._phase:.3f} cycles of its interval")
            self._length = int(n)
            self._length_owed = False
        self._word = int(n)
        self._word_owed = False

    def owe_word(self):
        """Let the word of the last fb edge come later, through load_word."""
        if self._word_owed or self._length_owed:
            raise PlantError("the word of an earlier fb edge is still owed")
        self._word_owed = True

    # Event loop
    def advance(self):
        """Run to the next ref, fb or late event and return it."""
        queue = self._queue
        while True:
            if self._preset != self._network_preset:
                self._apply_preset()
            time, _, kind = queue[0]

            # A load-point edge of the ring may come first
            crossing = None
            while self._time < time:
                crossing = self._segment(time - self._time)
                if crossing is not None:
                    break
            if crossing is not None:
                self._count_edge(crossing)
                continue
            self._time = time
            heapq.heappop(queue)
            reported = self._handle(time, kind)
            if reported is not None:
                return reported

    def _handle(self, time, kind):
        p = self.parameters
        if kind == "ref":
            self._last_ref = time
            self._next_ref = time + self._period
            self._schedule(time + self._period, "ref")
            self._schedule(time + p.pfd_delay_s, "up")
            self._schedule(time + p.tau_th_s + p.sampler_delay_s, "late")
            return Event(time, "ref")
        if kind == "fb":
            self._fb_rises = (self._fb_rises[1], (time, time + p.fb_high_cycles / self.frequency_hz))
            self._schedule(time + p.pfd_delay_s, "down")
            before = time - self._last_ref
            after = self._next_ref - time
            self._phase_error = before if abs(before) <= abs(after) else -after
            return Event(time, "fb")
        if kind == "up":
            self._up = True
            self._arm_reset(time)
            return None
        if kind == "down":
            self._down = True
            self._arm_reset(time)
            return None
        if kind == "reset":
            self._up = False
            self._down = False
            self._reset_pending = False
            return None
        if kind == "late":
            # Sample fb at the delayed ref edge: late when it is low there
            sample = time - p.sampler_delay_s
            high = any(rise <= sample < fall for rise, fall in self._fb_rises)
            self.late = 0 if high else 1
            return Event(time, "late")
        raise AssertionError(kind)

    def _arm_reset(self, time):
        if self._up and self._down and not self._reset_pending:
            self._reset_pending = True
            self._schedule(time + self.parameters.pfd_reset_s, "reset")

    def _count_edge(self, time):
        """Load-point edge: the next interval takes the word launched on the last fb edge."""
        self._phase = 0.0

        # Drop the pulse above the divider's limit, counting on with the same word
        limit = self._divider_limit_hz
        if limit is not None and self.frequency_hz > limit:
            if self._word_owed:
                raise PlantError("the divider dropped a pulse while the word of the last fb edge was still owed; "
                                 "hand each word over right after its edge")
            self._length = self._word
            self.dropped_pulses += 1
            return
        if self._word_owed:
            # Hold the interval open, so that no load-point edge comes before the word
            self._length = math.inf
            self._length_owed = True
            self._word_owed = False
        else:
            self._length = self._word
        self._schedule(time + self.parameters.divider_delay_s, "fb")

    def _schedule(self, time, kind):
        self._order += 1
        heapq.heappush(self._queue, (time, self._order, kind))

    def _check_word(self, n):
        if int(n) != n or not DIVIDE_RANGE[0] <= n <= DIVIDE_RANGE[1]:
            raise PlantError(f"divider word {n} is outside {DIVIDE_RANGE[0]} to {DIVIDE_RANGE[1]}")

    # Analog state
    def _apply_preset(self):
        if self.preset == self._network_preset:
            return
        state = self._network.state(self._modes)
        self._network = self._on if self.preset else self._off
        self._network_preset = self.preset
        self._modes = self._network.modes(state)

    def _frequency(self, vreg):
        """Ring frequency and its slope at vreg, with the dropout and the floor."""
        p = self.parameters
        band = self._band
        if vreg > self._vreg_top:
            frequency, _ = p._curves[band](self._vreg_top)
            slope = 0.0
        else:
            frequency, slope = p._curves[band](vreg)
        if frequency < self._floors[band]:
            return self._floors[band] * self._factor, 0.0
        return frequency * self._factor, slope * self._factor

    def _segment(self, step):
        """Advance by up to step with constant drive; return the time of a load-point edge, or None.

        The step is cut where vreg would move by more than VREG_STEP_V, since the ring's
        frequency is linearised about vreg at the start of the step.
        """
        network = self._network
        m0, m1, m2 = self._modes
        w0, w1, w2 = network.to_vreg

        # Pump and preset current into vctrl
        p = self.parameters
        row = network.to_vctrl
        vctrl = row[0] * m0 + row[1] * m1 + row[2] * m2
        current = 0.0
        if self._up and vctrl < p.vdd_v - PUMP_HEADROOM_V:
            current += self._up_a[self._trim]
        if self._down and vctrl > PUMP_HEADROOM_V:
            current -= self._down_a[self._trim]
        if self._preset:
            current += p.preset_v[self._preset] / p.preset_ohm
        if self.leak_a > 0 and vctrl < p.vdd_v - PUMP_HEADROOM_V or self.leak_a < 0 and vctrl > PUMP_HEADROOM_V:
            current += self.leak_a

        r0, r1, r2, f0, f1, f2, s0, s1, s2 = network.forced(current)
        vreg0 = w0 * m0 + w1 * m1 + w2 * m2

        frequency, slope = self._frequency(vreg0)
        expm1 = math.expm1

        # Modes, vreg and the phase gained after a time t
        def after(t):
            if r0 == 0.0:
                e0 = m0 + f0 * t
                a0 = m0 * t + 0.5 * f0 * t * t
            else:
                x = expm1(r0 * t)
                e0 = m0 + (m0 - s0) * x
                a0 = s0 * t + (m0 - s0) * x / r0
            x = expm1(r1 * t)
            e1 = m1 + (m1 - s1) * x
            a1 = s1 * t + (m1 - s1) * x / r1
            x = expm1(r2 * t)
            e2 = m2 + (m2 - s2) * x
            a2 = s2 * t + (m2 - s2) * x / r2
            vreg = w0 * e0 + w1 * e1 + w2 * e2
            area = w0 * a0 + w1 * a1 + w2 * a2
            return e0, e1, e2, vreg, frequency * t + slope * (area - vreg0 * t)

        # Shorten the step while vreg moves too far
        while True:
            e0, e1, e2, vreg, gained = after(step)
            moved = vreg - vreg0
            if -VREG_STEP_V <= moved <= VREG_STEP_V or step <= SHORTEST_STEP_S:
                break
            step = max(SHORTEST_STEP_S, 0.8 * step * VREG_STEP_V / abs(moved))

        need = self._length - self._phase
        if gained < need:
            self._modes = [e0, e1, e2]
            self._phase += gained
            self._time += step
            return None

        # Newton on the phase, which rises monotonically
        t = min(step, need / frequency)
        for _ in range(40):
            e0, e1, e2, vreg, gained = after(t)
            speed = max(frequency + slope * (vreg - vreg0), 1e-3 * frequency)
            t_next = min(max(t - (gained - need) / speed, 0.0), step)
            if abs(t_next - t) < 1e-18:
                break
            t = t_next
        e0, e1, e2, vreg, gained = after(t)
        self._modes = [e0, e1, e2]
        self._time += t
        self._phase = self._length
        return self._time


def start_vctrl(parameters, band, divide, frequency_error=0.0):
    """vctrl at which a band runs at divide x fref (1 + frequency_error)."""
    return parameters.vctrl_for(band, divide * parameters.reference_hz * (1 + frequency_error))


def with_gain(parameters, scale):
    """The parameters with the loop gain scaled by scale, through every pump current."""
    if not (np.isfinite(scale) and scale > 0):
        raise PlantError(f"gain scale {scale!r} is not a positive number")
    if scale == 1:
        return parameters
    return replace(parameters, pump_up_a=parameters.pump_up_a * scale, pump_down_a=parameters.pump_down_a * scale)


def phase_step(parameters, band, trim, divide, vctrl_v, start_error_s, frequency_error, cycles, gain_scale=1.0):
    """Signed phase error (fb less ref, seconds) at each reference edge after a phase and frequency step.

    With vctrl_v None the loop starts settled at the vctrl where the ring runs at
    divide x fref (1 + frequency_error). With vctrl_v given it starts there, and the ring's
    curve is scaled so that it runs at that frequency there, which keeps the gain of that point.
    gain_scale scales the loop gain through the pump currents.
    """
    if cycles < 2:
        raise PlantError("need at least two cycles")
    parameters = with_gain(parameters, gain_scale)
    target = divide * parameters.reference_hz * (1 + frequency_error)
    if vctrl_v is None:
        vctrl_v = start_vctrl(parameters, band, divide, frequency_error)
        factor = 1.0
    else:
        factor = target / parameters.frequency_hz(band, vctrl_v)
    # Give the drift at construction, so that the first fb edge is placed at the scaled frequency
    plant = Plant(parameters, band=band, trim=trim, vctrl_v=vctrl_v, divide=divide, phase_error_s=start_error_s,
                  drift=factor)

    # Collect edges until one fb edge beyond the last ref edge
    ref_edges, fb_edges = [], []
    while len(ref_edges) < cycles or len(fb_edges) <= len(ref_edges):
        event = plant.advance()
        if event.kind == "ref":
            ref_edges.append(event.time_s)
        elif event.kind == "fb":
            fb_edges.append(event.time_s)
        if len(ref_edges) > cycles + 4:
            break
    return phase_errors(np.array(ref_edges[:cycles]), np.array(fb_edges))


# Gain fit: scales searched on a log grid, then refined between the grid's neighbours
FIT_SCALES = (0.25, 4.0)
FIT_GRID = 41


def gain_fit(parameters, band, trim, divide, measured_s, frequency_error):
    """Loop gain, as a scale of the model's, whose phase step best fits a measured trajectory.

    The model starts at the measured start error and frequency error and runs as many edges.
    Each trial leaves a free constant offset, so that a static phase error of another size
    does not pull the gain. Returns the scale, the offset in seconds and the rms misfit.
    """
    from scipy.optimize import minimize_scalar

    measured = np.asarray(measured_s, dtype=float)
    if measured.ndim != 1 or measured.size < 4:
        raise PlantError(f"a trajectory of {measured.size} edges is too short to fit")
    if not np.all(np.isfinite(measured)):
        raise PlantError("the trajectory holds a value that is not finite")
    if measured[0] == 0:
        raise PlantError("the trajectory has no start error")

    # Misfit with the best offset at one scale
    def misfit(log_scale):
        modelled = np.asarray(phase_step(parameters, band, trim, divide, None, measured[0], frequency_error,
                                         measured.size, gain_scale=math.exp(log_scale)))
        residual = measured - modelled
        return float(np.sqrt(np.mean((residual - residual.mean()) ** 2))), float(residual.mean())

    # Search the grid, then refine about its best point
    grid = np.linspace(math.log(FIT_SCALES[0]), math.log(FIT_SCALES[1]), FIT_GRID)
    costs = [misfit(value)[0] for value in grid]
    best = int(np.argmin(costs))
    if best in (0, grid.size - 1):
        raise PlantError(f"the best gain scale lies at the end of the search, {math.exp(grid[best]):.3g}")
    found = minimize_scalar(lambda value: misfit(value)[0], bounds=(grid[best - 1], grid[best + 1]),
                            method="bounded", options={"xatol": 1e-5})
    rms, offset = misfit(found.x)
    return math.exp(found.x), offset, rms


def gain_error_pct(scale):
    """Model's loop gain against the gain fitted to the transistors, |model / fitted - 1|, in percent."""
    if not (np.isfinite(scale) and scale > 0):
        raise PlantError(f"fitted gain scale {scale!r} is not a positive number")
    return float(100 * abs(1 / scale - 1))
