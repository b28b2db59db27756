"""Linear loop response"""

from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

F_REF = 250e6

# Filter zero and pole ratio kept from the first sizing
ZERO_TIME_S = 2.7e3 * 90e-12
CAP_RATIO = 100.0


@dataclass(frozen=True)
class Loop:
    """One operating point of the charge-pump loop"""

    pump_a: float
    gain_hz_per_v: float
    divide: float
    r_ohm: float
    c1_f: float
    c2_f: float
    regulator_pole_hz: float = np.inf
    delay_s: float = 0.5 / F_REF


def pump_current(code):
    """Pump current of a trim code, (code + 4) x 2.5 uA."""
    if not 0 <= code <= 15 or int(code) != code:
        raise ValueError(f"trim code {code} is outside 0 to 15")
    return (code + 4) * 2.5e-6


def impedance(loop, s):
    """Series R and C1 with shunt C2."""
    c_sum = loop.c1_f + loop.c2_f
    pole_time = loop.r_ohm * loop.c1_f * loop.c2_f / c_sum
    return (1 + s * loop.r_ohm * loop.c1_f) / (s * c_sum * (1 + s * pole_time))


def open_loop(loop, f):
    """Loop gain at frequencies f."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    regulator = 1 / (1 + s / (2 * np.pi * loop.regulator_pole_hz))
    delay = np.exp(-s * loop.delay_s)
    return loop.pump_a * impedance(loop, s) * loop.gain_hz_per_v * regulator * delay / (loop.divide * s)


def closed_loop(loop, f):
    """Jitter transfer H, normalised to 1 at low frequency."""
    gain = open_loop(loop, f)
    return gain / (1 + gain)


def bandwidth(loop, f_low=1e4, f_high=2e9):
    """The -3 dB frequency of H, searching above its peak."""
    f = np.logspace(np.log10(f_low), np.log10(f_high), 4000)
    magnitude = np.abs(closed_loop(loop, f))
    peak = int(np.argmax(magnitude))
    below = np.flatnonzero(magnitude[peak:] < 1 / np.sqrt(2))
    if below.size == 0:
        raise ValueError("H stays above -3 dB up to the search limit")
    index = peak + below[0]

    # Refine between the bracketing points
    def excess(frequency):
        return np.abs(closed_loop(loop, frequency)) - 1 / np.sqrt(2)

    return float(brentq(excess, f[index - 1], f[index]))


def peaking_db(loop):
    f = np.logspace(4, np.log10(2e9), 4000)
    return float(20 * np.log10(np.max(np.abs(closed_loop(loop, f)))))


def phase_margin_deg(loop):
    """Phase margin at the unity-gain crossing of the loop gain."""
    def excess(frequency):
        return np.abs(open_loop(loop, frequency)) - 1

    f = np.logspace(4, np.log10(2e9), 4000)
    above = np.abs(open_loop(loop, f)) >= 1
    crossing = np.flatnonzero(above[:-1] & ~above[1:])
    if crossing.size == 0:
        raise ValueError("loop gain never crosses unity")
    unity = brentq(excess, f[crossing[-1]], f[crossing[-1] + 1])
    return float(180 + np.degrees(np.angle(open_loop(loop, unity))))


def derive_filter(gain_hz_per_v, divide, target_hz=10e6, code=6, regulator_pole_hz=np.inf):
    """Filter for a -3 dB bandwidth of target_hz at a trim code, from a measured gain.

    The zero time constant and C1/C2 stay as first sized, and R sets the bandwidth.
    """
    if gain_hz_per_v <= 0 or divide <= 0:
        raise ValueError("gain and divide ratio must be positive")

    def loop_for(r_ohm):
        c1 = ZERO_TIME_S / r_ohm
        return Loop(pump_current(code), gain_hz_per_v, divide, r_ohm, c1, c1 / CAP_RATIO, regulator_pole_hz)

    def excess(r_ohm):
        return bandwidth(loop_for(r_ohm)) - target_hz

    r_ohm = brentq(excess, 100.0, 100e3, xtol=0.1)
    return loop_for(r_ohm)


def with_code(loop, code):
    return replace(loop, pump_a=pump_current(code))


# Filter as drawn in the loopfilter cell, before the corner's spread
FILTER_R_OHM = 1.85e3
FILTER_C1_F = 131e-12
FILTER_C2_F = 1.31e-12
