"""Self-test driver"""

from dataclasses import dataclass, field
from types import SimpleNamespace

import numpy as np
from scipy.optimize import least_squares, minimize
from scipy.signal import lfilter

from montile import loop
from montile.model import loop_delay_s

# Bandwidth that the trim aims for
TARGET_HZ = 10e6

# Register scale of an amplitude: A* x 8192
AMPLITUDE_SCALE = 8192
AMPLITUDE_LIMIT = 0.5
AMPLITUDE_CODES = 4096

# Fewest tones for three free parameters and one degree of freedom
LEAST_TONES = 4

# Largest rms misfit of log A* that still counts as the loop's own form. Readings carry the
# spread of the late count and the amplitude's steps, several percent each.
MISFIT_LIMIT = 0.10

# A reading at the smallest amplitudes crossed with almost no tone, so it says nothing of the loop
AMPLITUDE_FLOOR = 2 / 8192

# Start grid of the first, textbook fit: bandwidth-like gain and zero frequency
START_BANDWIDTHS_HZ = np.geomspace(1e6, 60e6, 12)
START_ZERO_RATIOS = (0.02, 0.06, 0.2)

# Self-test registers of the readings that the driver fits and of the trim's readings
# Both use the gate of 1/32 VCO cycle (gate field 1 of AMPLITUDE_BITS). A count threshold of 32
# in eight windows of 256 cycles looks past the tail of the quantisation error that the loop
# leaves, so that a reading at N = 6 keeps rising with the trim code. Each window holds whole
# periods of every tone on the fref / 256 grid, so that a reading doesn't depend on where the
# logic starts its windows after the tone's phase wraps. The trim reads with exactly the fit's
# settings at one of the fit's tones, so that its readings and the target that the driver
# predicts for them can't disagree on window, threshold or resolution.
GATE_32 = 1 << 4
FIT_REGISTERS = {"WINDOW": 256, "SETTLE": 48, "TEST_SETTLE": 512, "AMPLITUDE_BITS": 10 | GATE_32, "COUNT_THRESHOLD": 32}
TRIM_REGISTERS = dict(FIT_REGISTERS)

# Modulator arithmetic, in units of 2^-25 VCO cycle
ACCUMULATOR = 1 << 25
HALF = 1 << 24
GATE_LIMIT = 1 << 21
SEED_STEP = 1 << 21
SEEDS = 8
TONE_STEPS = 65536
TABLE = np.round(4095 * np.sin(np.pi / 2 * (np.arange(64) + 0.5) / 64)).astype(np.int64)

# Evaluations of the fit on whole searches after the quick fit on held gates, and the first
# steps of its simplex in log loop gain, log zero and log tau_th/T_vco
FULL_EVALUATIONS = 120
SIMPLEX_STEPS = (0.3, 0.3, 0.05)
POLISH_STARTS = ((0.0, 0.0, 0.0), (0.4, 0.4, -0.05), (-0.4, -0.4, 0.05))

# Cycles each seed's run settles before it counts, and the cycles it counts
SETTLE_CYCLES = 768
COUNTED_CYCLES = 2048


class FitError(ValueError):
    """Readings that are missing, garbled or do not fit the loop's form"""


@dataclass(frozen=True)
class Procedure:
    """The threshold counter's settings for one kind of reading."""

    window: int
    count_threshold: int
    amplitude_bits: int
    gate: int

    @classmethod
    def from_registers(cls, registers):
        """Settings from register values, as the logic's user page defines them."""
        try:
            window = int(registers["WINDOW"])
            threshold = int(registers["COUNT_THRESHOLD"])
            field_value = int(registers["AMPLITUDE_BITS"])
        except (KeyError, TypeError, ValueError) as error:
            raise FitError(f"self-test registers need WINDOW, COUNT_THRESHOLD and AMPLITUDE_BITS: {error}") from error
        if not (0 <= window < 65536 and 0 <= threshold < 65536 and 0 <= field_value < 65536):
            raise FitError("a self-test register lies outside 16 bits")
        bits = field_value & 15
        return cls(window=max(window, 1), count_threshold=threshold,
                   amplitude_bits=12 if bits == 0 or bits > 12 else bits, gate=(field_value >> 4) & 3)

    @property
    def resolution(self):
        return 1 << (12 - self.amplitude_bits)

    @property
    def first_trial(self):
        return max(self.resolution, 16)

    @property
    def gate_limit(self):
        return GATE_LIMIT >> self.gate

    def crossing_share(self, counted):
        """Late gated cycles over counted cycles of all seeds at which a reading crosses.

        A reading crosses when its count over eight windows exceeds the threshold, and the
        expected count sits half a count above the threshold there.
        """
        return (self.count_threshold + 0.5) * counted / self.window


FIT_PROCEDURE = Procedure.from_registers(FIT_REGISTERS)
TRIM_PROCEDURE = Procedure.from_registers(TRIM_REGISTERS)


@dataclass(frozen=True)
class Fit:
    """The loop's full form fitted to self-test readings."""

    loop_gain: float
    zero_hz: float
    tau_over_tvco: float
    divide: int
    cap_ratio: float
    regulator_pole_hz: float
    delay_s: float
    reference_hz: float
    misfit: float
    sampling_delay_s: float = 0.0
    procedure: Procedure = field(default=FIT_PROCEDURE)

    @property
    def loop(self):
        return _loop(self.loop_gain, self.zero_hz, self.cap_ratio, self.regulator_pole_hz, self.delay_s)

    def h(self, f):
        """Jitter transfer H at frequencies f."""
        return loop.closed_loop(self.loop, f)

    def error(self, f):
        """Phase error transfer 1 - H at frequencies f."""
        return 1 / (1 + loop.open_loop(self.loop, f))

    @property
    def bandwidth_hz(self):
        return loop.bandwidth(self.loop)

    @property
    def peaking_db(self):
        return loop.peaking_db(self.loop)

    def a_star(self, tone_hz):
        """Textbook threshold amplitude: (tau_th/T_vco) 2 sin(pi f_m/f_ref) / |1 - H(f_m)|."""
        return a_star(self.tau_over_tvco, tone_hz, self.reference_hz, self.error(tone_hz))

    def reading(self, tone_hz, registers=None):
        """The reading (A*) that the threshold counter gives at a tone, from the modulator's arithmetic."""
        procedure = self.procedure if registers is None else Procedure.from_registers(registers)
        sampled = SampledLoop(self.loop_gain, self.zero_hz, self.cap_ratio, self.regulator_pole_hz,
                              self.sampling_delay_s, self.reference_hz)
        step = tone_step(tone_hz, self.reference_hz)
        return predict_reading(sampled, step, procedure, self.tau_over_tvco) / AMPLITUDE_SCALE


def _loop(loop_gain, zero_hz, cap_ratio, pole_hz, delay_s):
    """G(s) = K (1 + s/wz) / (s^2 (1 + s/wp)) / (1 + s/wr) e^(-s Td), with wp = (1 + C1/C2) wz.

    K stands in the pump's place, and the filter is scaled to C1 + C2 = 1 F.
    """
    c1 = cap_ratio / (1 + cap_ratio)
    c2 = 1 / (1 + cap_ratio)
    r = 1 / (2 * np.pi * zero_hz * c1)
    return loop.Loop(pump_a=loop_gain, gain_hz_per_v=1.0, divide=1.0, r_ohm=r, c1_f=c1, c2_f=c2,
                     regulator_pole_hz=pole_hz, delay_s=delay_s)


def a_star(tau_over_tvco, tone_hz, reference_hz, error_transfer):
    return tau_over_tvco * 2 * np.sin(np.pi * np.asarray(tone_hz) / reference_hz) / np.abs(error_transfer)


def tone_step(tone_hz, reference_hz):
    """TONE_STEP of a tone, as the campaign rounds it."""
    step = int(round(tone_hz / reference_hz * TONE_STEPS))
    if not 0 < step < TONE_STEPS // 2:
        raise FitError(f"tone {tone_hz:g} Hz has no step below half the reference")
    return step


# Modulator
def tone_table(step, cycles):
    """The sine generator's table value c[k] for each cycle, from tone phase 0."""
    phase = (np.arange(cycles, dtype=np.int64) * step) % TONE_STEPS
    index = (phase >> 8) & 63
    address = np.where(phase & 0x4000, index, 63 - index)
    negative = ((phase >> 15) ^ (phase >> 14)) & 1
    return np.where(negative == 1, -TABLE[address], TABLE[address])


def modulator_runs(step, amplitude_code, cycles=SETTLE_CYCLES + COUNTED_CYCLES, seeds=SEEDS):
    """Tone phase and quantisation error of a tone test, one run for each seed.

    Returns the divider phase that the tone adds (VCO cycles per amplitude code, one row) and
    the MASH 1-1's phase error e2[k] - e2[k-1] (units of 2^-25 VCO cycle, a row a seed). An fb
    edge trails its ideal place by the tone's phase less the phase error, plus seed / 16.
    """
    table = tone_table(step, cycles)
    x = HALF + amplitude_code * table
    first = (np.arange(seeds, dtype=np.int64) * SEED_STEP)[:, None] + np.cumsum(x)[None, :]
    residue = first % ACCUMULATOR
    second = np.cumsum(residue, axis=1)
    carries = np.diff(second // ACCUMULATOR, axis=1, prepend=0)
    phase_error = residue - carries * ACCUMULATOR
    tone = np.cumsum(table) / ACCUMULATOR
    return tone, phase_error


# Sampled loop
class SampledLoop:
    """The loop as the PFD samples it: one charge a reference cycle, seen at each fb edge.

    The charge of cycle j, the pump current times the phase error e[j], moves the ring's phase
    at fb edge k by T g((k - j) T - t_d), where g is the impulse response of
    K (1 + s/wz) / (s^2 (1 + s/wp) (1 + s/wr)) and t_d the PFD's and the divider's delay. The
    error transfer E/U = 1 / (1 + G(z)) is then exact in discrete time, with no half-period
    delay standing in for the sampling.
    """

    def __init__(self, loop_gain, zero_hz, cap_ratio, pole_hz, delay_s, reference_hz):
        period = 1 / reference_hz
        wz = 2 * np.pi * zero_hz
        wp = wz * (1 + cap_ratio)
        wr = 2 * np.pi * pole_hz
        if abs(wr / wp - 1) < 1e-6:
            wr *= 1 + 1e-5
        k = loop_gain

        # Partial fractions of the impulse response
        ramp = k
        constant = k * (1 / wz - 1 / wp - 1 / wr)
        filter_part = k * wr * (1 - wp / wz) / (wp * (wr - wp))
        regulator_part = k * wp * (1 - wr / wz) / (wr * (wp - wr))
        rp, rr = np.exp(-wp * period), np.exp(-wr * period)

        # Sum over cycles n >= 1 of T g(n T - t_d), as polynomials in 1/z
        integrator = np.array([1.0, -1.0])
        filter_pole = np.array([1.0, -rp])
        regulator_pole = np.array([1.0, -rr])
        delay = np.array([0.0, 1.0])
        terms = [
            (period * ramp * period, [filter_pole, regulator_pole]),
            (period * (constant - ramp * delay_s), [integrator, filter_pole, regulator_pole]),
            (period * filter_part * np.exp(wp * delay_s) * rp, [integrator, integrator, regulator_pole]),
            (period * regulator_part * np.exp(wr * delay_s) * rr, [integrator, integrator, filter_pole]),
        ]
        denominator = np.convolve(np.convolve(np.convolve(integrator, integrator), filter_pole), regulator_pole)
        numerator = np.zeros(denominator.size)
        for weight, others in terms:
            product = weight * delay
            for factor in others:
                product = np.convolve(product, factor)
            numerator[:product.size] += product
        self.b = denominator
        self.a = denominator + numerator
        self.stable = bool(np.all(np.abs(np.roots(self.a)) < 1))

    def error(self, phase):
        """Phase error at each fb edge for a divider phase, both in VCO cycles."""
        return lfilter(self.b, self.a, phase, axis=-1)


# Reading
class Sequences:
    """The modulator's runs of each tone and amplitude code, kept for reuse, since no loop changes them."""

    def __init__(self):
        self._runs = {}
        self._tones = {}

    def tone(self, step):
        if step not in self._tones:
            self._tones[step] = modulator_runs(step, 0, seeds=1)[0]
        return self._tones[step]

    def run(self, step, code, procedure):
        key = (step, code, procedure.gate_limit)
        if key not in self._runs:
            _, phase_error = modulator_runs(step, code)
            gated = (np.abs(phase_error) < procedure.gate_limit)[:, SETTLE_CYCLES:]
            self._runs[key] = (-phase_error / ACCUMULATOR, gated)
        return self._runs[key]


def late_counts(sampled, step, code, procedure, tau_over_tvco, sequences=None, tone_error=None):
    """Expected count of one reading at an amplitude code: late gated cycles over eight windows."""
    sequences = sequences or Sequences()
    if tone_error is None:
        tone_error = sampled.error(sequences.tone(step))
    quantisation, gated = sequences.run(step, code, procedure)
    error = code * tone_error[None, SETTLE_CYCLES:] + sampled.error(quantisation)[:, SETTLE_CYCLES:]
    return procedure.window * np.count_nonzero(gated & (error > tau_over_tvco)) / COUNTED_CYCLES


def predict_reading(sampled, step, procedure, tau_over_tvco, sequences=None):
    """The amplitude code that the search for A* ends on, from expected counts.

    The search runs as the threshold counter runs it, and a trial crosses when its expected
    count exceeds the threshold by half a count. Between the last amplitude that did not cross
    and the first that did, the crossing is placed where the expected count passes that level,
    and the reading then lies half a resolution step above it on average.
    """
    if not sampled.stable:
        return float(AMPLITUDE_CODES)
    sequences = sequences or Sequences()
    tone_error = sampled.error(sequences.tone(step))
    limit = procedure.count_threshold + 0.5
    counts = {0: 0.0}

    def count(code):
        if code not in counts:
            counts[code] = late_counts(sampled, step, code, procedure, tau_over_tvco, sequences, tone_error)
        return counts[code]

    trial, lower, upper, rising = procedure.first_trial, 0, AMPLITUDE_CODES, True
    while True:
        if count(trial) > limit:
            upper, rising = trial, False
        else:
            lower = trial
            if rising and trial == 2048:
                rising = False
        if rising:
            trial <<= 1
        elif upper - lower <= procedure.resolution:
            break
        else:
            trial = (lower + upper) >> 1
    if upper == AMPLITUDE_CODES:
        return float(AMPLITUDE_CODES)
    low, high = count(lower), count(upper)
    share = 1.0 if high <= low else float(np.clip((limit - low) / (high - low), 0.0, 1.0))
    return lower + share * (upper - lower) + 0.5 * procedure.resolution


class _Tone:
    """One reading's sequences at its measured amplitude, kept through the fit."""

    def __init__(self, step, code, procedure):
        tone, phase_error = modulator_runs(step, code)
        self.tone = tone
        self.quantisation = -phase_error / ACCUMULATOR
        self.gated = (np.abs(phase_error) < procedure.gate_limit)[:, SETTLE_CYCLES:]
        self.need = procedure.crossing_share(COUNTED_CYCLES)
        self.half_step = 0.5 * procedure.resolution

    def crossing(self, sampled, tau_over_tvco):
        """Amplitude code at which the expected count meets the threshold, gates held as measured."""
        slope = sampled.error(self.tone)[SETTLE_CYCLES:]
        rest = sampled.error(self.quantisation)[:, SETTLE_CYCLES:]
        slope = np.broadcast_to(slope, rest.shape)[self.gated]
        rest = rest[self.gated]
        rising = slope > 0
        falling = slope < 0
        bounds_up = np.sort((tau_over_tvco - rest[rising]) / slope[rising])
        bounds_down = np.sort((tau_over_tvco - rest[falling]) / slope[falling])
        always = np.count_nonzero((slope == 0) & (rest > tau_over_tvco))

        # Count late gated cycles at an amplitude code
        def late(code):
            return (np.searchsorted(bounds_up, code) + bounds_down.size - np.searchsorted(bounds_down, code) + always)

        low, high = 0.0, float(AMPLITUDE_CODES)
        if late(low) > self.need:
            return 0.0
        if late(high) <= self.need:
            return high
        for _ in range(40):
            middle = 0.5 * (low + high)
            if late(middle) > self.need:
                high = middle
            else:
                low = middle
        return high


def _readings(readings, reference_hz):
    """Tones and amplitudes as sorted arrays, refusing anything garbled."""
    try:
        table = np.array([(float(tone), float(amplitude)) for tone, amplitude in readings], dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError(f"readings must be (tone_hz, a_star) pairs: {error}") from error
    if table.ndim != 2 or table.shape[0] < LEAST_TONES:
        raise FitError(f"need at least {LEAST_TONES} readings, got {table.shape[0] if table.ndim == 2 else 0}")
    if not np.all(np.isfinite(table)):
        raise FitError("a reading is not finite")
    table = table[np.argsort(table[:, 0])]
    tones, amplitudes = table[:, 0], table[:, 1]
    if np.any(tones <= 0) or np.any(tones >= reference_hz / 2):
        raise FitError("tones must lie between 0 and half the reference")
    if np.any(np.diff(tones) <= 0):
        raise FitError("a tone is repeated")
    if np.any(amplitudes <= 0) or np.any(amplitudes >= AMPLITUDE_LIMIT):
        raise FitError(f"A* must lie between 0 and {AMPLITUDE_LIMIT}")
    if np.any(amplitudes <= AMPLITUDE_FLOOR):
        raise FitError("a reading lies at the smallest amplitudes, where the count crosses with no tone")
    return tones, amplitudes


def _textbook_start(tones, amplitudes, reference_hz, fixed):
    """Loop gain, zero and tau_th/T_vco of the textbook formula, the start of the exact fit."""
    measured = np.log(amplitudes)
    sine = np.log(2 * np.sin(np.pi * tones / reference_hz))

    # Residuals with the best tau_th/T_vco for a gain and a zero, which is a mean in logs
    def shape(log_gain, log_zero):
        candidate = _loop(np.exp(log_gain), np.exp(log_zero), fixed["cap_ratio"], fixed["pole_hz"], fixed["delay_s"])
        gain = loop.open_loop(candidate, tones)
        return sine + np.log(np.abs(1 + gain))

    def residuals(x):
        values = measured - shape(*x)
        return values - values.mean()

    starts = []
    for bandwidth in START_BANDWIDTHS_HZ:
        for ratio in START_ZERO_RATIOS:
            zero = ratio * bandwidth
            starts.append((np.log((2 * np.pi) ** 2 * bandwidth * zero), np.log(zero)))
    costs = [np.sum(residuals(start) ** 2) for start in starts]
    best = None
    for index in np.argsort(costs)[:4]:
        result = least_squares(residuals, starts[index], x_scale=1.0, xtol=1e-12, ftol=1e-14, gtol=1e-14)
        if best is None or result.cost < best.cost:
            best = result
    log_gain, log_zero = best.x
    offset = float(np.mean(measured - shape(log_gain, log_zero)))
    return np.array([log_gain, log_zero, offset])


def fit(readings, divide, parameters, registers=None):
    """Fit loop gain, zero frequency and tau_th/T_vco to (tone_hz, a_star) readings.

    The C2 pole at (1 + C1/C2) times the zero, the loop delay and the lowest regulator pole
    come from the parameters and stay fixed. Each reading is predicted from the modulator's
    arithmetic and the sampled loop: the gate and the threshold counter's settings as
    registers give them (FIT_REGISTERS by default).
    """
    reference_hz = parameters.reference_hz
    tones, amplitudes = _readings(readings, reference_hz)
    if int(divide) != divide or not 4 <= divide <= 15:
        raise FitError(f"divide ratio {divide} is outside 4 to 15")
    procedure = FIT_PROCEDURE if registers is None else Procedure.from_registers(registers)
    sampling_delay = parameters.pfd_delay_s + parameters.divider_delay_s
    fixed = dict(cap_ratio=parameters.filter_c1_f / parameters.filter_c2_f,
                 pole_hz=parameters.regulator_pole(), delay_s=loop_delay_s(parameters))

    # Sequences at each measured amplitude, which set the gated cycles
    codes = np.round(amplitudes * AMPLITUDE_SCALE).astype(int)
    held = [_Tone(tone_step(tone, reference_hz), int(code), procedure) for tone, code in zip(tones, codes)]
    measured = np.log(codes.astype(float))

    def sampled_loop(x):
        return SampledLoop(np.exp(x[0]), np.exp(x[1]), fixed["cap_ratio"], fixed["pole_hz"], sampling_delay, reference_hz)

    # Crossings with each reading's gated cycles held as at its measured amplitude, a quick first fit
    def held_residuals(x):
        sampled = sampled_loop(x)
        if not sampled.stable:
            return np.full(len(held), 10.0)
        crossings = np.array([tone.crossing(sampled, np.exp(x[2])) + tone.half_step for tone in held])
        return np.log(np.maximum(crossings, 0.5)) - measured

    # Readings as the search for A* finds them, trial by trial
    sequences = Sequences()
    steps = [tone_step(tone, reference_hz) for tone in tones]

    def residuals(x):
        sampled = sampled_loop(x)
        if not sampled.stable:
            return np.full(len(held), 10.0)
        predicted = np.array([predict_reading(sampled, step, procedure, np.exp(x[2]), sequences) for step in steps])
        return np.log(predicted) - measured

    # Start from the textbook formula, then fit the held crossings, then the readings themselves
    start = _textbook_start(tones, amplitudes, reference_hz, fixed)
    best = None
    for shift in (0.0, 0.3, -0.3):
        guess = start + np.array([0.0, 0.0, shift])
        result = least_squares(held_residuals, guess, diff_step=2e-3, x_scale=1.0, xtol=1e-6, ftol=1e-8, max_nfev=200)
        if best is None or result.cost < best.cost:
            best = result
        if np.sqrt(2 * best.cost / len(held)) < 0.01:
            break
    held_fit = best.x

    # Nelder-Mead copes with the small steps that the counts leave in the readings
    def cost(x):
        return float(np.sum(residuals(x) ** 2))

    best = SimpleNamespace(x=held_fit, fun=cost(held_fit))
    for shift in POLISH_STARTS:
        start = held_fit + np.array(shift)
        simplex = start + np.vstack([np.zeros(3), np.diag(SIMPLEX_STEPS)])
        polished = minimize(cost, start, method="Nelder-Mead",
                            options={"initial_simplex": simplex, "xatol": 2e-3, "fatol": 1e-7, "maxfev": FULL_EVALUATIONS})
        if polished.fun < best.fun:
            best = polished
    log_gain, log_zero, log_tau = best.x
    misfit = float(np.sqrt(np.mean(residuals(best.x) ** 2)))
    if not np.isfinite(misfit) or misfit > MISFIT_LIMIT:
        raise FitError(f"the readings do not follow the loop's form (rms misfit {misfit:.3f} in log A*)")
    result = Fit(loop_gain=float(np.exp(log_gain)), zero_hz=float(np.exp(log_zero)), tau_over_tvco=float(np.exp(log_tau)),
                 divide=int(divide), cap_ratio=fixed["cap_ratio"], regulator_pole_hz=fixed["pole_hz"],
                 delay_s=fixed["delay_s"], reference_hz=reference_hz, misfit=misfit,
                 sampling_delay_s=sampling_delay, procedure=procedure)

    # A loop that never falls 3 dB has no bandwidth to report
    try:
        result.bandwidth_hz
    except ValueError as error:
        raise FitError(f"the fitted loop has no -3 dB frequency: {error}") from error
    return result


def trim_target(fit_result, tone_hz, divide, registers=None):
    """Register value (A* x 8192) that the trim's reading at tone_hz must equal for a 10 MHz loop.

    The target loop keeps the fitted zero and scales the loop gain to 10 MHz. tau_th/T_vco
    scales with the mean divide ratio of a test, N + 1/2, when divide differs from the fit's.
    The target is the reading that the threshold counter gives on that loop with the trim's
    own settings (TRIM_REGISTERS by default) and tone.
    """
    if not 0 < tone_hz < fit_result.reference_hz / 2:
        raise FitError(f"tone {tone_hz:g} Hz lies outside the test's range")
    if int(divide) != divide or not 4 <= divide <= 15:
        raise FitError(f"divide ratio {divide} is outside 4 to 15")
    procedure = TRIM_PROCEDURE if registers is None else Procedure.from_registers(registers)
    tau_over_tvco = fit_result.tau_over_tvco * (divide + 0.5) / (fit_result.divide + 0.5)

    # Loop gain for 10 MHz, found on a log scale
    def bandwidth_at(log_gain):
        return loop.bandwidth(_loop(np.exp(log_gain), fit_result.zero_hz, fit_result.cap_ratio,
                                    fit_result.regulator_pole_hz, fit_result.delay_s))

    low, high = np.log(fit_result.loop_gain) - 6.0, np.log(fit_result.loop_gain) + 6.0
    if not bandwidth_at(low) < TARGET_HZ < bandwidth_at(high):
        raise FitError("no loop gain near the fitted one gives 10 MHz")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if bandwidth_at(middle) < TARGET_HZ:
            low = middle
        else:
            high = middle
    sampled = SampledLoop(np.exp(0.5 * (low + high)), fit_result.zero_hz, fit_result.cap_ratio,
                          fit_result.regulator_pole_hz, fit_result.sampling_delay_s, fit_result.reference_hz)
    code = predict_reading(sampled, tone_step(tone_hz, fit_result.reference_hz), procedure, tau_over_tvco)
    if not 0 < code < AMPLITUDE_CODES:
        raise FitError(f"the target A* of {code / AMPLITUDE_SCALE:.3f} at {tone_hz / 1e6:g} MHz lies outside the modulator's range")
    return int(round(code))
