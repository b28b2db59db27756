"""Linear loop tests"""

import numpy as np
import pytest

from montile import loop as L


def classic(pump_a, gain, divide, r_ohm, c_f):
    """Second-order type-2 loop with no C2, delay or regulator pole."""
    return L.Loop(pump_a, gain, divide, r_ohm, c_f, c_f * 1e-9, np.inf, 0.0)


def test_bandwidth_of_a_second_order_loop():
    loop = classic(25e-6, 7.5e9, 12, 2.7e3, 90e-12)
    wn = np.sqrt(loop.pump_a * loop.gain_hz_per_v / (loop.divide * loop.c1_f))
    zeta = loop.pump_a * loop.gain_hz_per_v * loop.r_ohm / loop.divide / (2 * wn)
    a = 1 + 2 * zeta**2
    expected = wn * np.sqrt(a + np.sqrt(a**2 + 1)) / (2 * np.pi)
    assert L.bandwidth(loop) == pytest.approx(expected, rel=1e-3)


def test_bandwidth_grows_with_gain_and_falls_with_divide():
    base = classic(25e-6, 7.5e9, 12, 2.7e3, 90e-12)
    faster = classic(25e-6, 15e9, 12, 2.7e3, 90e-12)
    slower = classic(25e-6, 7.5e9, 24, 2.7e3, 90e-12)
    assert L.bandwidth(faster) > 1.5 * L.bandwidth(base)
    assert L.bandwidth(slower) < L.bandwidth(base) / 1.5


def test_plan_loop_near_ten_megahertz():
    loop = L.Loop(L.pump_current(6), 7.5e9, 12, 2.7e3, 90e-12, 0.9e-12, 300e6)
    assert 8.5e6 < L.bandwidth(loop) < 11e6
    assert L.phase_margin_deg(loop) > 65
    assert L.peaking_db(loop) < 1


def test_delay_costs_phase_margin():
    loop = L.Loop(L.pump_current(6), 7.5e9, 12, 2.7e3, 90e-12, 0.9e-12, np.inf, 0.0)
    delayed = L.Loop(L.pump_current(6), 7.5e9, 12, 2.7e3, 90e-12, 0.9e-12, np.inf, 2e-9)
    assert L.phase_margin_deg(delayed) < L.phase_margin_deg(loop) - 2


def test_derived_filter_meets_target_and_scales_with_gain():
    low = L.derive_filter(5e9, 12)
    high = L.derive_filter(10e9, 12)
    assert L.bandwidth(low) == pytest.approx(10e6, rel=1e-3)
    assert L.bandwidth(high) == pytest.approx(10e6, rel=1e-3)
    assert low.r_ohm == pytest.approx(2 * high.r_ohm, rel=1e-3)
    assert low.c1_f * low.r_ohm == pytest.approx(L.ZERO_TIME_S)
    assert low.c1_f / low.c2_f == pytest.approx(L.CAP_RATIO)


def test_pump_codes():
    assert L.pump_current(0) == pytest.approx(10e-6)
    assert L.pump_current(15) == pytest.approx(47.5e-6)
    with pytest.raises(ValueError):
        L.pump_current(16)
    with pytest.raises(ValueError):
        L.pump_current(-1)


def test_bad_gain_fails():
    with pytest.raises(ValueError):
        L.derive_filter(-1.0, 12)
