"""Lock point tests"""

import pytest

from montile import lock_points
from montile.lock_points import LockPointError
from montile.oscillator import TuningError

GHZ = 1e9
WINDOW = [0.40, 0.50, 0.60]


# Band plan

def test_plan_picks_the_search_bands():
    print("lock points: bands nearest (N + 1/4) fref at mid-window")
    middles = [1.0, 1.2, 1.45, 1.7, 2.0, 2.4, 2.9, 3.1]
    plan = lock_points.plan([value * GHZ for value in middles])
    assert plan == [("n6", 2, 1.5 * GHZ), ("n12", 7, 3.0 * GHZ), ("band7", 7, 3.2 * GHZ)]


def test_plan_fails_on_a_short_table():
    print("lock points: a table without every band fails")
    with pytest.raises(TuningError):
        lock_points.plan([1 * GHZ] * 7)


# Lock vctrl

def test_curve_edge_takes_the_targets_side():
    print("lock points: a target below mid-window needs the low edge, above it the high edge")
    assert lock_points.curve_edge(3.0 * GHZ, 2.9 * GHZ) == "low"
    assert lock_points.curve_edge(2.9 * GHZ, 3.0 * GHZ) == "high"
    with pytest.raises(LockPointError):
        lock_points.curve_edge(float("nan"), 3.0 * GHZ)
    with pytest.raises(LockPointError):
        lock_points.curve_edge(3.0 * GHZ, -1.0)


def test_lock_vctrl_interpolates():
    print("lock points: vctrl at a known frequency, on either half of the window")
    vctrl, inside = lock_points.lock_vctrl(WINDOW[:2], [2.0 * GHZ, 3.0 * GHZ], 2.5 * GHZ)
    assert inside
    assert vctrl == pytest.approx(0.45, abs=1e-9)
    vctrl, _ = lock_points.lock_vctrl(WINDOW[1:], [3.0 * GHZ, 3.5 * GHZ], 3.25 * GHZ)
    assert vctrl == pytest.approx(0.55, abs=1e-9)


def test_lock_vctrl_holds_at_the_window_edges():
    print("lock points: a target beyond the band stays at the window's edge")
    assert lock_points.lock_vctrl(WINDOW[:2], [2e9, 3e9], 1.5e9) == (0.40, False)
    assert lock_points.lock_vctrl(WINDOW[1:], [3e9, 4e9], 4.5e9) == (0.60, False)


@pytest.mark.parametrize("segment, frequencies", [
    (WINDOW, [2e9, 3e9, 4e9]),
    ([0.4], [2e9]),
    ([0.5, 0.4], [2e9, 3e9]),
    ([0.4, 0.5], [3e9, 2e9]),
    ([0.4, 0.5], [2e9, float("nan")]),
    ([0.4, 0.5], [-1e9, 3e9]),
])
def test_lock_vctrl_fails_on_garbled_curves(segment, frequencies):
    print(f"lock points: garbled curve {segment} {frequencies} fails")
    with pytest.raises(LockPointError):
        lock_points.lock_vctrl(segment, frequencies, 3e9)


def test_correction_moves_towards_the_target():
    print("lock points: a slow point moves up, a fast one down, and stays inside its half")
    assert lock_points.corrected_vctrl(0.45, 2.4e9, 2.5e9, WINDOW[:2], [2e9, 3e9]) == pytest.approx(0.46)
    assert lock_points.corrected_vctrl(0.45, 2.6e9, 2.5e9, WINDOW[:2], [2e9, 3e9]) == pytest.approx(0.44)
    assert lock_points.corrected_vctrl(0.59, 2.0e9, 4.0e9, WINDOW[1:], [3e9, 4e9]) == pytest.approx(0.60)
    with pytest.raises(LockPointError):
        lock_points.corrected_vctrl(0.45, 2.4e9, 2.5e9, WINDOW, [2e9, 3e9, 4e9])


# Worst rejection

def test_worst_picks_the_least_in_either_order():
    print("lock points: the least rejection wins in both orders")
    assert lock_points.worst({"n6": 41.0, "n12": 31.5, "band7": 35.0}) == ("n12", 31.5)
    assert lock_points.worst({"band7": 35.0, "n12": 43.0, "n6": 31.5}) == ("n6", 31.5)


def test_worst_fails_on_missing_or_garbled_figures():
    print("lock points: no figure or a NaN fails")
    with pytest.raises(LockPointError):
        lock_points.worst({})
    with pytest.raises(LockPointError):
        lock_points.worst({"n6": float("nan"), "n12": 40.0})
