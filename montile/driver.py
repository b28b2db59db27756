"""Self-test driver"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from montile import loop
from montile.model import loop_delay_s

# Bandwidth that the trim aims for
TARGET_HZ = 10e6

# Register scale of an amplitude: A* x 8192
AMPLITUDE_SCALE = 8192
AMPLITUDE_LIMIT = 0.5

# Fewest tones for three free parameters and one degree of freedom
LEAST_TONES = 4

# Largest rms misfit of log A* that still counts as the loop's own form. Readings carry the
# spread of the late count and the amplitude's steps, several percent each.
MISFIT_LIMIT = 0.10

# A reading at the smallest amplitudes crossed with almost no tone, so it says nothing of the loop
AMPLITUDE_FLOOR = 2 / 8192

# Start grid of the fit: bandwidth-like gain and zero frequency
START_BANDWIDTHS_HZ = np.geomspace(1e6, 60e6, 12)
START_ZERO_RATIOS = (0.02, 0.06, 0.2)


class FitError(ValueError):
    """Readings that are missing, garbled or do not fit the loop's form"""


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
        """Threshold amplitude at a tone: (tau_th/T_vco) 2 sin(pi f_m/f_ref) / |1 - H(f_m)|."""
        return a_star(self.tau_over_tvco, tone_hz, self.reference_hz, self.error(tone_hz))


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


def fit(readings, divide, parameters):
    """Fit loop gain, zero frequency and tau_th/T_vco to (tone_hz, a_star) readings.

    The C2 pole at (1 + C1/C2) times the zero, the loop delay and the lowest regulator pole
    come from the parameters and stay fixed.
    """
    reference_hz = parameters.reference_hz
    tones, amplitudes = _readings(readings, reference_hz)
    if int(divide) != divide or not 4 <= divide <= 15:
        raise FitError(f"divide ratio {divide} is outside 4 to 15")
    fixed = dict(cap_ratio=parameters.filter_c1_f / parameters.filter_c2_f,
                 pole_hz=parameters.regulator_pole(), delay_s=loop_delay_s(parameters))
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

    # Start from a grid, then refine
    starts = []
    for bandwidth in START_BANDWIDTHS_HZ:
        for ratio in START_ZERO_RATIOS:
            zero = ratio * bandwidth
            gain = (2 * np.pi) ** 2 * bandwidth * zero
            starts.append((np.log(gain), np.log(zero)))
    costs = [np.sum(residuals(start) ** 2) for start in starts]
    best = None
    for index in np.argsort(costs)[:4]:
        result = least_squares(residuals, starts[index], x_scale=1.0, xtol=1e-12, ftol=1e-14, gtol=1e-14)
        if best is None or result.cost < best.cost:
            best = result
    log_gain, log_zero = best.x
    offset = float(np.mean(measured - shape(log_gain, log_zero)))
    misfit = float(np.sqrt(np.mean(residuals(best.x) ** 2)))
    if not np.isfinite(misfit) or misfit > MISFIT_LIMIT:
        raise FitError(f"the readings do not follow the loop's form (rms misfit {misfit:.3f} in log A*)")
    result = Fit(loop_gain=float(np.exp(log_gain)), zero_hz=float(np.exp(log_zero)), tau_over_tvco=float(np.exp(offset)),
                 divide=int(divide), cap_ratio=fixed["cap_ratio"], regulator_pole_hz=fixed["pole_hz"],
                 delay_s=fixed["delay_s"], reference_hz=reference_hz, misfit=misfit)

    # A loop that never falls 3 dB has no bandwidth to report
    try:
        result.bandwidth_hz
    except ValueError as error:
        raise FitError(f"the fitted loop has no -3 dB frequency: {error}") from error
    return result


def trim_target(fit_result, tone_hz, divide):
    """Register value (A* x 8192) that the reading at tone_hz must equal for a 10 MHz loop.

    The target loop keeps the fitted zero and scales the loop gain to 10 MHz. tau_th/T_vco
    scales with the mean divide ratio of a test, N + 1/2, when divide differs from the fit's.
    """
    if not 0 < tone_hz < fit_result.reference_hz / 2:
        raise FitError(f"tone {tone_hz:g} Hz lies outside the test's range")
    if int(divide) != divide or not 4 <= divide <= 15:
        raise FitError(f"divide ratio {divide} is outside 4 to 15")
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
    target = _loop(np.exp(0.5 * (low + high)), fit_result.zero_hz, fit_result.cap_ratio,
                   fit_result.regulator_pole_hz, fit_result.delay_s)
    error = 1 / (1 + loop.open_loop(target, tone_hz))
    amplitude = float(a_star(tau_over_tvco, tone_hz, fit_result.reference_hz, error))
    if not 0 < amplitude < AMPLITUDE_LIMIT:
        raise FitError(f"the target A* of {amplitude:.3f} at {tone_hz / 1e6:g} MHz lies outside the modulator's range")
    return int(round(amplitude * AMPLITUDE_SCALE))
