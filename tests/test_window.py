"""Pump window and pump measurement tests"""

import numpy as np
import pytest

from montile import window
from montile.window import WindowError


def ramp_table(low_fall, high_fall, vdd=0.7, points=141):
    """Flat 25 uA currents that fall linearly to zero past the given edges."""
    v = np.linspace(0.0, vdd, points)
    current = np.full(points, 25e-6)
    current = np.where(v < low_fall, 25e-6 * v / low_fall, current)
    current = np.where(v > high_fall, 25e-6 * (vdd - v) / (vdd - high_fall), current)
    return v, current


def test_window_of_known_ramps():
    print("window: known edges")
    # Each current falls to 90 % a tenth of the way down its ramp
    v, up = ramp_table(0.10, 0.60)
    _, down = ramp_table(0.20, 0.65)
    low, high = window.window_from_table(v, up, down, 0.7)
    assert low == pytest.approx(0.18, abs=1e-3)
    assert high == pytest.approx(0.61, abs=1e-3)


def test_window_takes_the_narrower_current_either_way():
    print("window: either current may set an edge")
    v, first = ramp_table(0.10, 0.60)
    _, second = ramp_table(0.20, 0.65)
    assert window.window_from_table(v, first, second, 0.7) == window.window_from_table(v, second, first, 0.7)

    # The lower edge from one current, the upper from the other
    _, third = ramp_table(0.30, 0.68)
    low, high = window.window_from_table(v, first, third, 0.7)
    assert low == pytest.approx(0.27, abs=1e-3)
    assert high == pytest.approx(0.61, abs=1e-3)


def test_window_edge_from_one_current_where_the_other_holds():
    print("window: one current flat to a rail")
    v, up = ramp_table(0.10, 0.60)
    down = np.where(v < 0.6, 25e-6, up)
    low, high = window.window_from_table(v, down, up, 0.7)
    assert low == pytest.approx(0.09, abs=1e-3)
    assert high == pytest.approx(0.61, abs=1e-3)


def test_window_in_either_sweep_direction():
    v, up = ramp_table(0.10, 0.60)
    _, down = ramp_table(0.20, 0.65)
    forward = window.window_from_table(v, up, down, 0.7)
    backward = window.window_from_table(v[::-1], up[::-1], down[::-1], 0.7)
    assert forward == pytest.approx(backward)


def test_window_ignores_a_slope_within_tolerance():
    v, up = ramp_table(0.10, 0.60)
    _, down = ramp_table(0.10, 0.60)
    tilted = up * (1 + 0.05 * (v - 0.35) / 0.35)
    low, high = window.window_from_table(v, tilted, down, 0.7)
    assert low == pytest.approx(0.0934, abs=1e-3)
    assert high == pytest.approx(0.61, abs=1e-3)


def test_window_garbled_tables_fail():
    print("window: garbled tables")
    v, up = ramp_table(0.10, 0.60)
    _, down = ramp_table(0.20, 0.65)
    with pytest.raises(WindowError):
        window.window_from_table(v[:-1], up, down, 0.7)
    with pytest.raises(WindowError):
        window.window_from_table(v, np.where(v > 0.5, np.nan, up), down, 0.7)
    with pytest.raises(WindowError):
        window.window_from_table(v, -up, down, 0.7)
    with pytest.raises(WindowError):
        window.window_from_table(v[:40], up[:40], down[:40], 0.7)
    with pytest.raises(WindowError):
        window.window_from_table(np.concatenate((v[:5], v[4:-1])), up, down, 0.7)
    flat = np.full(v.size, 25e-6)
    with pytest.raises(WindowError):
        window.window_from_table(v, flat, flat, 0.7)


def test_trim_levels():
    assert window.trim_levels(6) == "vss vdd vdd vss"
    assert window.trim_levels(9) == "vdd vss vss vdd"
    with pytest.raises(ValueError):
        window.trim_levels(16)


def test_cycle_charges_of_known_pulses():
    print("charges: known pulses")
    t = np.linspace(0, 12e-9, 120001)
    current = np.zeros_like(t)
    current[(t >= 1e-9) & (t < 1.05e-9)] = 25e-6
    current[(t >= 5e-9) & (t < 5.02e-9)] = -25e-6
    charges = window.cycle_charges(t, current, [0.5e-9, 4.5e-9, 8.5e-9])
    assert charges == pytest.approx([1.25e-15, -0.5e-15], rel=0.01, abs=0)


def test_cycle_charges_garbled_fail():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(WindowError):
        window.cycle_charges(t, np.zeros(100), [1e-9, 2e-9])
    with pytest.raises(WindowError):
        window.cycle_charges(t, np.zeros(101), [2e-9, 1e-9])
    with pytest.raises(WindowError):
        window.cycle_charges(t, np.zeros(101), [1e-9, 20e-9])
    with pytest.raises(WindowError):
        window.cycle_charges(t, np.full(101, np.nan), [1e-9, 2e-9])


def charge(offset, up=25e-6, down=24e-6, reset=50e-12, extra=0.0):
    """Net charge per cycle of a tristate PFD and pump with fb late by offset."""
    return up * (reset + max(offset, 0.0)) - down * (reset - min(offset, 0.0)) + extra


def test_balance_offset_of_a_mismatched_pump():
    print("balance: both signs")
    # Up stronger, so the balance needs fb early by (up - down) x reset / down
    early, zero, late = -8e-12, 0.0, 8e-12
    found = window.balance_offset(zero, charge(zero), early, charge(early), late, charge(late))
    assert found == pytest.approx(-50e-12 * 1e-6 / 24e-6, rel=1e-6, abs=0)

    # Down stronger: fb must come late by (down - up) x reset / up
    found = window.balance_offset(
        zero, charge(zero, 24e-6, 25e-6), early, charge(early, 24e-6, 25e-6), late, charge(late, 24e-6, 25e-6)
    )
    assert found == pytest.approx(50e-12 * 1e-6 / 24e-6, rel=1e-6, abs=0)


def test_balance_offset_garbled_fails():
    with pytest.raises(WindowError):
        window.balance_offset(0.0, 0.0, 8e-12, 1e-16, -8e-12, -1e-16)
    with pytest.raises(WindowError):
        window.balance_offset(0.0, 0.0, -8e-12, 1e-16, 8e-12, -1e-16)
    with pytest.raises(WindowError):
        window.balance_offset(0.0, np.nan, -8e-12, 1e-16, 8e-12, 2e-16)


def test_preset_zones():
    print("preset zones: misses counted")
    inside = {"low": 0.41, "mid": 0.475, "high": 0.54}
    assert window.preset_zone_misses(0.40, 0.55, inside) == 0
    assert window.preset_zone_misses(0.40, 0.55, dict(inside, low=0.395)) == 1
    assert window.preset_zone_misses(0.40, 0.55, dict(inside, mid=0.52, high=0.56)) == 2
    assert window.preset_zone_misses(0.40, 0.55, {"low": 0.54, "mid": 0.475, "high": 0.41}) == 2
    edges = window.zone_edges(0.40, 0.56)
    assert edges["mid"] == pytest.approx((0.456, 0.504))


def test_preset_zones_garbled_fail():
    with pytest.raises(WindowError):
        window.preset_zone_misses(0.55, 0.40, {"low": 0.41, "mid": 0.475, "high": 0.54})
    with pytest.raises(WindowError):
        window.preset_zone_misses(0.40, 0.55, {"low": 0.41, "mid": 0.475})
    with pytest.raises(WindowError):
        window.preset_zone_misses(0.40, 0.55, {"low": 0.41, "mid": np.nan, "high": 0.54})


def test_worst_mismatch_keeps_sign_in_either_order():
    print("mismatch over the window: worst point")
    v = np.linspace(0.0, 0.7, 141)
    up = np.full(v.size, 25e-6)
    down = np.full(v.size, 25e-6)
    down[v > 0.6] = 20e-6
    up[(v > 0.3) & (v < 0.32)] = 26e-6
    assert window.worst_mismatch(v, up, down, 0.1, 0.55) == pytest.approx(1 / 25.5, rel=1e-6)
    assert window.worst_mismatch(v, down, up, 0.1, 0.55) == pytest.approx(-1 / 25.5, rel=1e-6)
    assert window.worst_mismatch(v, up, down, 0.1, 0.65) == pytest.approx(5 / 22.5, rel=1e-6)


def test_worst_mismatch_garbled_fails():
    v = np.linspace(0.0, 0.7, 141)
    up = np.full(v.size, 25e-6)
    with pytest.raises(WindowError):
        window.worst_mismatch(v, up, up[:-1], 0.1, 0.5)
    with pytest.raises(WindowError):
        window.worst_mismatch(v, up, up, 0.5, 0.1)
    with pytest.raises(WindowError):
        window.worst_mismatch(v, up, np.full(v.size, np.nan), 0.1, 0.5)
