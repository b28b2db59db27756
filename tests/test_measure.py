"""Waveform measurement tests"""

import numpy as np
import pytest

from montile import measure
from montile.measure import MeasurementError


def square(frequency, duty, stop, step=1e-13, low=0.0, high=0.7, delay=0.0):
    t = np.arange(0.0, stop, step)
    phase = ((t - delay) * frequency) % 1.0
    return t, np.where(phase < duty, high, low)


def test_crossings_known_times():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75, 3.75])
    assert measure.crossings(t, v, 0.25, "both").size == 4


def test_frequency_of_a_clock():
    t, v = square(3.0e9, 0.5, 10e-9)
    rises = measure.edges(t, v, 0.35)
    assert measure.frequency(rises) == pytest.approx(3.0e9, rel=1e-3)


def test_duty_cycle_tells_high_from_low():
    t, v = square(1.0e9, 0.3, 20e-9, step=1e-12)
    assert measure.duty_cycle(t, v, 0.35) == pytest.approx(0.3, abs=0.005)
    assert measure.duty_cycle(t, 0.7 - v, 0.35) == pytest.approx(0.7, abs=0.005)


def test_phase_error_sign():
    ref = np.arange(10) * 4e-9
    late = ref + 100e-12
    early = ref - 30e-12
    assert measure.phase_errors(ref, late) == pytest.approx(np.full(10, 100e-12))
    assert measure.phase_errors(ref, early) == pytest.approx(np.full(10, -30e-12))


def test_largest_magnitude_either_order():
    assert measure.largest_magnitude([3.0, -5.0]) == -5.0
    assert measure.largest_magnitude([-5.0, 3.0]) == -5.0
    assert measure.largest_magnitude([2.0, -1.0]) == 2.0
    assert measure.largest_magnitude([-1.0, 2.0]) == 2.0


def test_tone_amplitude_ignores_drift_and_other_tones():
    t = np.linspace(0, 40e-9, 40001)
    v = 0.45 + 2e3 * t + 1e-3 * np.cos(2 * np.pi * 250e6 * t) + 4e-3 * np.cos(2 * np.pi * 500e6 * t)
    assert measure.tone_amplitude(t, v, 250e6, 4e-9, 8) == pytest.approx(1e-3, rel=0.02)
    assert measure.tone_amplitude(t, v, 500e6, 4e-9, 16) == pytest.approx(4e-3, rel=0.02)


def test_spur_of_a_known_ripple():
    # A 1 mV ripple at 250 MHz on 7.5 GHz/V swings 7.5 MHz, beta 0.03, sidebands at -36.5 dBc
    assert measure.spur_dbc(1e-3, 7.5e9, 250e6) == pytest.approx(-36.48, abs=0.02)
    assert measure.spur_dbc(2e-3, 7.5e9, 250e6) == pytest.approx(-30.46, abs=0.02)


def test_average_power():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, 1e-3, 3e-3)
    assert measure.average_power(t, current, 0.7, 0, 10e-9) == pytest.approx(1.4e-3, rel=1e-3)
    assert measure.average_power(t, current, 0.7, 6e-9, 10e-9) == pytest.approx(2.1e-3, rel=1e-3)


@pytest.mark.parametrize(
    "t, v",
    [
        ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
        ([0.0, 1.0], [0.0, float("nan")]),
        ([0.0], [0.0]),
        ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ],
)
def test_garbled_waveforms_fail(t, v):
    with pytest.raises(MeasurementError):
        measure.crossings(t, v, 0.5)


def test_flat_waveform_has_no_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        measure.edges(t, np.zeros_like(t), 0.35)


def test_window_outside_waveform_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        measure.tone_amplitude(t, np.zeros_like(t), 250e6, 0.5e-9, 1)
    with pytest.raises(MeasurementError):
        measure.average_power(t, np.ones_like(t), 0.7, 0, 2e-9)


def test_phase_errors_need_edges():
    with pytest.raises(MeasurementError):
        measure.phase_errors([], [1.0])
    with pytest.raises(MeasurementError):
        measure.phase_errors([1.0, 2.0], [2.0, 1.0])


def test_count_between_known_counts():
    edges = np.arange(30) * 1.0
    assert list(measure.count_between(edges, [0.5, 12.5, 25.5])) == [12, 13]
    # An edge on a mark belongs to the interval that the mark opens
    assert list(measure.count_between(edges, [0.0, 12.0, 24.0])) == [12, 12]


def test_count_between_garbled_fails():
    with pytest.raises(MeasurementError):
        measure.count_between([1.0, 2.0], [3.0])
    with pytest.raises(MeasurementError):
        measure.count_between([1.0, 2.0], [3.0, 1.0])
    with pytest.raises(MeasurementError):
        measure.count_between([2.0, 1.0], [0.0, 3.0])
    with pytest.raises(MeasurementError):
        measure.count_between([1.0, float("nan")], [0.0, 3.0])


def test_window_means_known_answers():
    t = np.linspace(0, 10e-9, 10001)
    ramp = t * 1e8
    ripple = 0.4 + 0.1 * np.sin(2 * np.pi * 1e9 * t)
    means = measure.window_means(t, np.column_stack([ramp, ripple]), [1e-9, 2.3e-9], [3e-9, 5.3e-9])
    assert means[:, 0] == pytest.approx([0.2, 0.38])
    assert means[:, 1] == pytest.approx([0.4, 0.4], abs=1e-6)
    single = measure.window_means(t, ramp, 4e-9, 6e-9)
    assert single.shape == (1, 1) and single[0, 0] == pytest.approx(0.5)


def test_window_means_outside_or_garbled_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        measure.window_means(t, t, [0.5e-9], [2e-9])
    with pytest.raises(MeasurementError):
        measure.window_means(t, t, [0.6e-9], [0.5e-9])
    with pytest.raises(MeasurementError):
        measure.window_means(t, t[:-1], [0.1e-9], [0.5e-9])
    with pytest.raises(MeasurementError):
        measure.window_means(t[::-1], t, [0.1e-9], [0.5e-9])
