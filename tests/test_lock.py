"""Lock analysis tests"""

import numpy as np
import pytest

from montile import lock
from montile.measure import MeasurementError

PERIOD = 4e-9


def decaying(start, tau_cycles, cycles=80):
    ref = np.arange(cycles) * PERIOD + 1e-9
    error = start * np.exp(-np.arange(cycles) / tau_cycles)
    return ref, ref + error


def test_settling_loop():
    ref, fb = decaying(150e-12, 5.0)
    result = lock.analyse(ref, fb)
    assert result.start_error_s == pytest.approx(150e-12)
    assert result.phase_error_s < 1e-15
    # 150 ps falls under 20 ps after ln(7.5) x 5 = 10.07 cycles, so edge 11 is the first inside
    assert result.settle_s == pytest.approx(11 * PERIOD)


def test_early_feedback_keeps_its_sign():
    ref, fb = decaying(-120e-12, 5.0)
    result = lock.analyse(ref, fb)
    assert result.start_error_s == pytest.approx(-120e-12)


def test_late_disturbance_reads_as_unsettled():
    ref, fb = decaying(150e-12, 5.0)
    fb[-5] += 40e-12
    result = lock.analyse(ref, fb)
    assert result.phase_error_s == pytest.approx(40e-12, rel=1e-6)
    assert np.isinf(result.settle_s)


def test_largest_error_either_sign():
    ref, fb = decaying(150e-12, 5.0)
    fb[-3] -= 25e-12
    fb[-7] += 15e-12
    assert lock.analyse(ref, fb).phase_error_s == pytest.approx(25e-12, rel=1e-6)
    ref, fb = decaying(150e-12, 5.0)
    fb[-3] += 15e-12
    fb[-7] -= 25e-12
    assert lock.analyse(ref, fb).phase_error_s == pytest.approx(25e-12, rel=1e-6)


def test_missing_feedback_cycle_fails():
    ref, fb = decaying(150e-12, 5.0)
    fb = np.delete(fb, 30)
    with pytest.raises(MeasurementError):
        lock.analyse(ref, fb)


def test_too_few_edges_fail():
    ref, fb = decaying(150e-12, 5.0, cycles=15)
    with pytest.raises(MeasurementError):
        lock.analyse(ref, fb)
