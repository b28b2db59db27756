"""Spine and trim code measurement tests"""

import numpy as np
import pytest

from montile import spine, trim_codes
from montile.measure import MeasurementError
from montile.trim_codes import TrimCodeError

VDD = 0.7


def square(t, period, duty, delay=0.0, edge=10e-12):
    """A trapezoid clock of known duty, measured at half swing."""
    phase = np.mod(t - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((duty * period + edge - phase) / edge, 0, 1)
    return VDD * np.minimum(rising, falling)


def spine_table(duty_far, period=333e-12, stop=6e-9, power_a=1e-3, duty_ck=0.48):
    """A 16-column run table: ck, vreg, three meters, far end, buffer meter, near end."""
    t = np.arange(0, stop, 0.5e-12)
    columns = [square(t, period, duty_ck), np.full_like(t, 0.5), np.zeros_like(t), np.zeros_like(t),
               np.zeros_like(t), square(t, period, duty_far, 40e-12), np.full_like(t, power_a),
               square(t, period, duty_far, 20e-12)]
    table = np.empty((t.size, 16))
    for k, column in enumerate(columns):
        table[:, 2 * k] = t
        table[:, 2 * k + 1] = column
    return table


# Spine figures

def test_cycle_duties_known_answer():
    print("spine: a 45 % clock reads 45 % in every cycle")
    t = np.arange(0, 4e-9, 0.5e-12)
    duties = spine.cycle_duties(t, square(t, 500e-12, 0.45), VDD / 2, 0.6e-9)
    assert duties.size >= 5
    assert np.allclose(duties, 0.45, atol=2e-3)


def test_spine_figures_known_answer():
    print("spine: duty, frequency and power of a known table")
    figures = spine.spine_figures(spine_table(0.47, power_a=1e-3), VDD, 1e-9)
    assert figures["far_duty_min"] == pytest.approx(0.47, abs=2e-3)
    assert figures["far_duty_max"] == pytest.approx(0.47, abs=2e-3)
    assert figures["ck_duty"] == pytest.approx(0.48, abs=2e-3)
    assert figures["frequency"] == pytest.approx(1 / 333e-12, rel=1e-3)
    assert figures["power"] == pytest.approx(0.7e-3, rel=1e-6)
    assert figures["swing"] == pytest.approx(1.0, abs=1e-6)
    assert figures["ck_edge"] == pytest.approx(8e-12, rel=0.05)


def test_spine_figures_fail_on_a_short_or_garbled_table():
    print("spine: a table without three cycles or with the wrong columns fails")
    with pytest.raises(MeasurementError):
        spine.spine_figures(spine_table(0.47)[:, :12], VDD, 1e-9)
    with pytest.raises(MeasurementError):
        spine.spine_figures(spine_table(0.47, stop=1.5e-9), VDD, 1e-9)
    flat = spine_table(0.47)
    flat[:, 11] = 0.1
    with pytest.raises(MeasurementError):
        spine.spine_figures(flat, VDD, 1e-9)


# Worst over trim codes

def test_largest_picks_the_greatest_in_either_order():
    print("trim codes: the greatest figure wins in both orders")
    assert trim_codes.largest({0: 12.0, 6: 3.0, 15: -7.0}) == (0, 12.0)
    assert trim_codes.largest({0: -7.0, 6: 3.0, 15: 12.0}) == (15, 12.0)
    assert trim_codes.largest({0: -60.0, 6: -78.0, 15: -70.0}) == (0, -60.0)


def test_largest_fails_on_missing_or_garbled_figures():
    print("trim codes: no figure, a NaN or a bad code fails")
    with pytest.raises(TrimCodeError):
        trim_codes.largest({})
    with pytest.raises(TrimCodeError):
        trim_codes.largest({0: float("nan"), 6: 1.0})
    with pytest.raises(TrimCodeError):
        trim_codes.largest({16: 1.0})
