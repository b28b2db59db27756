"""Self-test driver"""

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import minimize_scalar
from scipy.signal import lfilter

from montile import loop
from montile.model import loop_delay_s

# Bandwidth that the trim aims for
TARGET_HZ = 10e6

# Register scale of an amplitude: A* x 8192
AMPLITUDE_SCALE = 8192
AMPLITUDE_LIMIT = 0.5
AMPLITUDE_CODES = 4096

# Fewest tones: the two highest for tau_th/T_vco, and two or more below them for the loop gain
TAU_TONES = 2
LEAST_TONES = 4

# Loop filter of the design, which fixes the zero at 1/(2 pi R C1) and the C2 pole at (1 + C1/C2) times it
DESIGN_R_OHM = 1850.0
DESIGN_C1_F = 131e-12
DESIGN_C2_F = 1.31e-12

# Largest rms misfit of log A* that still counts as the loop's own form. Readings carry the
# spread of the late count and the amplitude's steps, several percent each.
MISFIT_LIMIT = 0.10

# A reading at the smallest amplitudes crossed with almost no tone, so it says nothing of the loop
AMPLITUDE_FLOOR = 2 / 8192

# Loop gains that the fit scans, as factors of the textbook formula's, and the search's tolerance in log gain
GAIN_SPAN = 1.5
GAIN_GRID = 31
GAIN_TOLERANCE = 1e-3

# Iterations of tau_th/T_vco on the highest tone, and the log tolerance that ends them
TAU_ITERATIONS = 12
TAU_TOLERANCE = 1e-4

# Self-test registers of the readings that the driver fits and of the trim's readings
# Both use the gate of 1/32 VCO cycle (gate field 1 of AMPLITUDE_BITS). A count threshold of 64
# in eight windows of 512 cycles looks past the tail of the quantisation error that the loop
# leaves, and counts twice the gated cycles of a 256-cycle window, so that a single reading
# scatters less about its expected value. Each window holds whole periods of every tone on the
# fref / 256 grid, and the sweep takes it once through every accumulator offset. The trim reads
# with exactly the fit's settings at one of the fit's tones, so that its readings and the target
# that the driver predicts for them can't disagree on window, threshold or resolution.
GATE_32 = 1 << 4
FIT_REGISTERS = {"WINDOW": 512, "SETTLE": 48, "TEST_SETTLE": 512, "AMPLITUDE_BITS": 10 | GATE_32, "COUNT_THRESHOLD": 64}
TRIM_REGISTERS = dict(FIT_REGISTERS)

# Modulator arithmetic, in units of 2^-25 VCO cycle
ACCUMULATOR_BITS = 25
ACCUMULATOR = 1 << ACCUMULATOR_BITS
HALF = 1 << 24
GATE_LIMIT = 1 << 21
SEED_STEP = 1 << 21
SEEDS = 8
TONE_STEPS = 65536

# Sweep of the first accumulator in a tone, in units of 1/4096 a cycle, as the logic ties it
SWEEP = 8
SWEEP_UNIT = 1 << 13

# Accumulator offsets of the predicted runs, evenly spread over half a cycle. The sweep takes every
# window of the logic through all offsets, so the prediction averages over more of them than the
# logic's eight seeds, which only makes its expected count less lumpy.
OFFSETS = 32
TABLE = np.round(4095 * np.sin(np.pi / 2 * (np.arange(64) + 0.5) / 64)).astype(np.int64)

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


def modulator_input(step, amplitude_code, cycles, sweep=SWEEP):
    """The MASH 1-1's input in a tone, 1/2 + d[k] + sweep / 4096, saturated below one."""
    x = HALF + amplitude_code * tone_table(step, cycles) + sweep * SWEEP_UNIT
    return np.minimum(x, ACCUMULATOR - 1)


def modulator_runs(step, amplitude_code, cycles=SETTLE_CYCLES + COUNTED_CYCLES, offsets=OFFSETS, sweep=SWEEP):
    """Tone phase, quantisation error and sweep of a tone test, one run for each accumulator offset.

    Returns the divider phase that the tone adds (VCO cycles per amplitude code, one row), the
    MASH 1-1's phase error e2[k] - e2[k-1] (units of 2^-25 VCO cycle, a row an offset) and the
    rest of the divider phase, the sweep's ramp and any saturation (VCO cycles, one row). An fb
    edge trails its ideal place by the tone's phase and the ramp less the phase error, plus the
    offset. The offsets lie evenly over half a cycle, since the input stays near 1/2.
    """
    table = tone_table(step, cycles)
    x = modulator_input(step, amplitude_code, cycles, sweep)
    start = np.arange(offsets, dtype=np.int64) * (HALF // offsets)

    # Take the accumulators' residues and carries by mask and shift, which the power-of-two
    # modulus makes the same as % and // (for negative values too) at a fraction of the time
    first = start[:, None] + np.cumsum(x)[None, :]
    residue = first & (ACCUMULATOR - 1)
    second = np.cumsum(residue, axis=1) >> ACCUMULATOR_BITS
    carries = np.empty_like(second)
    carries[:, 0] = second[:, 0]
    np.subtract(second[:, 1:], second[:, :-1], out=carries[:, 1:])
    phase_error = residue - (carries << ACCUMULATOR_BITS)
    tone = np.cumsum(table) / ACCUMULATOR
    ramp = (np.cumsum(x - HALF) - amplitude_code * np.cumsum(table)) / ACCUMULATOR
    return tone, phase_error, ramp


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
        self._trial_errors = {}

    def error(self, phase):
        """Phase error at each fb edge for a divider phase, both in VCO cycles."""
        return lfilter(self.b, self.a, phase, axis=-1)

    def trial_error(self, step, code, procedure, sequences):
        """Phase errors of the gated counted cycles of every run at a tone and amplitude code, sorted,
        and the number of runs.

        A search for A* and the fit's iterations on tau_th/T_vco try the same codes again with
        another threshold only, so the filtered runs are kept for the loop's lifetime, sorted so
        that a count above a threshold is a search.
        """
        key = (step, code, procedure.gate_limit)
        if key not in self._trial_errors:
            tone_key = ("tone", step)
            if tone_key not in self._trial_errors:
                self._trial_errors[tone_key] = self.error(sequences.tone(step))
            tone_error = self._trial_errors[tone_key]
            quantisation, gated = sequences.run(step, code, procedure)
            error = code * tone_error[None, SETTLE_CYCLES:] + self.error(quantisation)[:, SETTLE_CYCLES:]
            self._trial_errors[key] = (np.sort(error[gated]), gated.shape[0])
        return self._trial_errors[key]


# Reading
class Sequences:
    """The modulator's runs of each tone and amplitude code, kept for reuse, since no loop changes them."""

    def __init__(self):
        self._runs = {}
        self._tones = {}

    def tone(self, step):
        if step not in self._tones:
            self._tones[step] = modulator_runs(step, 0, offsets=1)[0]
        return self._tones[step]

    def run(self, step, code, procedure):
        key = (step, code, procedure.gate_limit)
        if key not in self._runs:
            _, phase_error, ramp = modulator_runs(step, code)
            gated = (np.abs(phase_error) < procedure.gate_limit)[:, SETTLE_CYCLES:]
            self._runs[key] = (ramp[None, :] - phase_error / ACCUMULATOR, gated)
        return self._runs[key]


def late_counts(sampled, step, code, procedure, tau_over_tvco, sequences=None):
    """Expected count of one reading at an amplitude code: late gated cycles over eight windows."""
    errors, runs = sampled.trial_error(step, code, procedure, sequences or Sequences())
    late = errors.size - int(np.searchsorted(errors, tau_over_tvco, side="right"))
    return SEEDS * procedure.window * late / (runs * COUNTED_CYCLES)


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
    limit = procedure.count_threshold + 0.5
    counts = {0: 0.0}

    def count(code):
        if code not in counts:
            counts[code] = late_counts(sampled, step, code, procedure, tau_over_tvco, sequences)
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


def design_zero_hz():
    """Zero of the design's filter, 1/(2 pi R C1)."""
    return 1 / (2 * np.pi * DESIGN_R_OHM * DESIGN_C1_F)


def _fixed_form(parameters):
    """The parts of the loop's form that the fit holds: the design's filter, the regulator pole and the delay."""
    return dict(zero_hz=design_zero_hz(), cap_ratio=DESIGN_C1_F / DESIGN_C2_F,
                pole_hz=parameters.regulator_pole(), delay_s=loop_delay_s(parameters))


def _textbook_gain(tones, amplitudes, reference_hz, fixed):
    """Log loop gain of the textbook formula, with tau_th/T_vco as a mean in logs: the centre of the fit's scan."""
    measured = np.log(amplitudes) - np.log(2 * np.sin(np.pi * tones / reference_hz))

    # Spread of the implied tau_th/T_vco over the tones at one gain
    def spread(log_gain):
        candidate = _loop(np.exp(log_gain), fixed["zero_hz"], fixed["cap_ratio"], fixed["pole_hz"], fixed["delay_s"])
        values = measured - np.log(np.abs(1 + loop.open_loop(candidate, tones)))
        return float(np.var(values))

    grid = np.log((2 * np.pi) ** 2 * np.geomspace(1e6, 60e6, 60) * fixed["zero_hz"])
    costs = [spread(value) for value in grid]
    best = int(np.argmin(costs))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    return float(minimize_scalar(spread, bounds=(low, high), method="bounded", options={"xatol": 1e-4}).x)


def fit(readings, divide, parameters, registers=None):
    """Fit the loop gain to (tone_hz, a_star) readings, with tau_th/T_vco from the highest tones.

    The zero at 1/(2 pi R C1) and the C2 pole at (1 + C1/C2) times it come from the design's
    filter, the loop delay and the lowest regulator pole from the parameters, and all stay fixed.
    Each reading is predicted from the modulator's arithmetic and the sampled loop, with the gate
    and the threshold counter's settings as registers give them (FIT_REGISTERS by default). For
    each loop gain, tau_th/T_vco is set so that the two highest tones' readings are met on
    average, where the readings hardly depend on the gain, and the gain then fits the lower
    tones, whose readings rise steadily with it.
    """
    reference_hz = parameters.reference_hz
    tones, amplitudes = _readings(readings, reference_hz)
    if int(divide) != divide or not 4 <= divide <= 15:
        raise FitError(f"divide ratio {divide} is outside 4 to 15")
    procedure = FIT_PROCEDURE if registers is None else Procedure.from_registers(registers)
    sampling_delay = parameters.pfd_delay_s + parameters.divider_delay_s
    fixed = _fixed_form(parameters)
    measured = np.log(amplitudes * AMPLITUDE_SCALE)
    steps = [tone_step(tone, reference_hz) for tone in tones]
    sequences = Sequences()

    # Keep each gain's loop, since the last steps return to gains that the search has tried
    loops = {}

    def sampled_loop(log_gain):
        if log_gain not in loops:
            loops[log_gain] = SampledLoop(np.exp(log_gain), fixed["zero_hz"], fixed["cap_ratio"], fixed["pole_hz"],
                                          sampling_delay, reference_hz)
        return loops[log_gain]

    # Meet the highest tones' readings, which grow nearly as tau_th/T_vco
    def tau_for(sampled, log_tau):
        for _ in range(TAU_ITERATIONS):
            predicted = [predict_reading(sampled, step, procedure, np.exp(log_tau), sequences) for step in steps[-TAU_TONES:]]
            change = float(np.mean(measured[-TAU_TONES:] - np.log(predicted)))
            log_tau += change
            if abs(change) < TAU_TOLERANCE:
                break
        return log_tau

    # Misfit of the lower tones at one loop gain
    textbook = _textbook_gain(tones, amplitudes, reference_hz, fixed)
    first_tau = float(np.log(amplitudes[-1] / (2 * np.sin(np.pi * tones[-1] / reference_hz))))
    taus = {}

    def cost(log_gain):
        sampled = sampled_loop(log_gain)
        if not sampled.stable:
            return 1e3
        taus[log_gain] = tau_for(sampled, first_tau)
        predicted = [predict_reading(sampled, step, procedure, np.exp(taus[log_gain]), sequences)
                     for step in steps[:-TAU_TONES]]
        return float(np.sum((np.log(predicted) - measured[:-TAU_TONES]) ** 2))

    # Scan the gain, then refine between the best point's neighbours
    grid = textbook + np.linspace(-GAIN_SPAN, GAIN_SPAN, GAIN_GRID)
    costs = [cost(value) for value in grid]
    best = int(np.argmin(costs))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    refined = minimize_scalar(cost, bounds=(low, high), method="bounded", options={"xatol": GAIN_TOLERANCE})
    log_gain = float(refined.x) if refined.fun <= costs[best] else float(grid[best])
    cost(log_gain)
    log_tau = taus[log_gain]
    sampled = sampled_loop(log_gain)
    predicted = [predict_reading(sampled, step, procedure, np.exp(log_tau), sequences) for step in steps]
    misfit = float(np.sqrt(np.mean((np.log(predicted) - measured) ** 2)))
    if not np.isfinite(misfit) or misfit > MISFIT_LIMIT:
        raise FitError(f"the readings do not follow the loop's form (rms misfit {misfit:.3f} in log A*)")
    result = Fit(loop_gain=float(np.exp(log_gain)), zero_hz=fixed["zero_hz"], tau_over_tvco=float(np.exp(log_tau)),
                 divide=int(divide), cap_ratio=fixed["cap_ratio"], regulator_pole_hz=fixed["pole_hz"],
                 delay_s=fixed["delay_s"], reference_hz=reference_hz, misfit=misfit,
                 sampling_delay_s=sampling_delay, procedure=procedure)

    # A loop that never falls 3 dB has no bandwidth to report
    try:
        result.bandwidth_hz
    except ValueError as error:
        raise FitError(f"the fitted loop has no -3 dB frequency: {error}") from error
    return result


def operating_ratio(parameters, band, divide):
    """Loop gain in normal operation over the loop gain in a test, at the same trim code.

    A test runs at a mean divide of N + 1/2, with vctrl where the band gives (N + 1/2) fref,
    so the gain in normal operation is (N + 1/2) / N times the test's, times the oscillator
    gain at the lock vctrl over the gain at the test's vctrl.
    """
    try:
        lock_v = parameters.vctrl_for(band, divide * parameters.reference_hz)
        test_v = parameters.vctrl_for(band, (divide + 0.5) * parameters.reference_hz)
        lock_gain = parameters.gain_hz_per_v(band, lock_v)
        test_gain = parameters.gain_hz_per_v(band, test_v)
    except ValueError as error:
        raise FitError(f"band {band} has no operating point at N = {divide}: {error}") from error
    if not (lock_gain > 0 and test_gain > 0):
        raise FitError(f"band {band} has no positive oscillator gain at N = {divide}")
    return (divide + 0.5) / divide * lock_gain / test_gain


def trim_target(fit_result, tone_hz, divide, parameters, band, registers=None):
    """Register value (A* x 8192) that the trim's reading at tone_hz must equal for 10 MHz in normal operation.

    The trim reads in the test's loop at N + 1/2, but the loop must give 10 MHz at N with its
    lock vctrl. The target loop keeps the fitted form and takes the gain that gives 10 MHz,
    divided by the operating ratio of the band at N. tau_th/T_vco scales with the mean divide
    ratio of a test, N + 1/2, when divide differs from the fit's. The target is the reading that
    the threshold counter gives on that test loop with the trim's own settings
    (TRIM_REGISTERS by default) and tone.
    """
    if not 0 < tone_hz < fit_result.reference_hz / 2:
        raise FitError(f"tone {tone_hz:g} Hz lies outside the test's range")
    if int(divide) != divide or not 4 <= divide <= 15:
        raise FitError(f"divide ratio {divide} is outside 4 to 15")
    procedure = TRIM_PROCEDURE if registers is None else Procedure.from_registers(registers)
    tau_over_tvco = fit_result.tau_over_tvco * (divide + 0.5) / (fit_result.divide + 0.5)
    ratio = operating_ratio(parameters, band, divide)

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
    test_gain = np.exp(0.5 * (low + high)) / ratio
    sampled = SampledLoop(test_gain, fit_result.zero_hz, fit_result.cap_ratio,
                          fit_result.regulator_pole_hz, fit_result.sampling_delay_s, fit_result.reference_hz)
    code = predict_reading(sampled, tone_step(tone_hz, fit_result.reference_hz), procedure, tau_over_tvco)
    if not 0 < code < AMPLITUDE_CODES:
        raise FitError(f"the target A* of {code / AMPLITUDE_SCALE:.3f} at {tone_hz / 1e6:g} MHz lies outside the modulator's range")
    return int(round(code))
