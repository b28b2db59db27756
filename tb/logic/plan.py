"""Expectations and orders of the logic bench's cases"""

import dataclasses

import numpy as np

from montile import driver, loop, model
from montile.measure import MeasurementError
from montile.parameters import BANDS, PRESET_MIDDLE

SEARCH_OFFSET = 0.25
SEARCH_COUNT = 64
TONE_STEPS = 65536
AMPLITUDE_SCALE = 8192

# Self-test settings of the bench and the campaign
# The driver owns them, because it predicts each reading from the same settings. The trim reads
# with the fit's own settings.
FIT_REGISTERS = dict(driver.FIT_REGISTERS)
TRIM_REGISTERS = dict(driver.TRIM_REGISTERS)


def search_counts(parameters, divide, drift=1.0, preset=PRESET_MIDDLE):
    """The count of each band over 64 reference cycles at a preset, with the ring at N + 1/4."""
    goal = (divide + SEARCH_OFFSET) * parameters.reference_hz
    vctrl = parameters.preset_v[preset]
    return np.array([SEARCH_COUNT * drift * parameters.frequency_hz(band, vctrl) / goal for band in range(BANDS)])


def expected_bands(parameters, divide, drift=1.0, slack=1.0):
    """Bands whose count lies within slack counts of the count nearest 64."""
    distance = np.abs(search_counts(parameters, divide, drift) - SEARCH_COUNT)
    return {int(band) for band in np.flatnonzero(distance <= distance.min() + slack)}


def tone_step(tone_hz, reference_hz):
    """TONE_STEP for a tone, and the tone that the rounded step gives."""
    step = int(round(tone_hz / reference_hz * TONE_STEPS))
    if not 0 < step < TONE_STEPS // 2:
        raise MeasurementError(f"tone {tone_hz:g} Hz has no step below half the reference")
    return step, step * reference_hz / TONE_STEPS


def euler_walk(values):
    """A closed walk that takes every ordered pair of distinct values once, from the first value."""
    values = list(values)
    if len(values) < 2 or len(set(values)) != len(values):
        raise MeasurementError("need two or more distinct values")
    unused = {value: [other for other in reversed(values) if other != value] for value in values}

    # Hierholzer's algorithm on the complete directed graph
    stack, walk = [values[0]], []
    while stack:
        here = stack[-1]
        if unused[here]:
            stack.append(unused[here].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    return list(zip(walk[:-1], walk[1:]))


def grid_falls(first_fs, last_fs, period_fs):
    """Falling reference edges, half a period after each rising edge on the grid, around a span."""
    start = (first_fs // period_fs - 1) * period_fs + period_fs // 2
    return np.arange(start, last_fs + period_fs, period_fs)


def test_bandwidth_hz(parameters, band, trim, divide):
    """-3 dB bandwidth of the loop in a self-test: mean divide N + 1/2, at the vctrl where the ring runs there."""
    vctrl = parameters.vctrl_for(band, (divide + 0.5) * parameters.reference_hz)
    operating = model.operating_loop(parameters, band, trim, divide, vctrl)
    return loop.bandwidth(dataclasses.replace(operating, divide=divide + 0.5))
