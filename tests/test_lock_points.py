"""Lock point tests"""

import pytest

from montile import lock_points, oscillator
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


# Bands that decide the search

MIDDLES = [1.30, 1.51, 1.75, 2.03, 2.36, 2.75, 3.21, 3.75]


def test_bands_to_read_bracket_each_goal():
    print("lock points: the bands on either side of each search frequency")
    table = [value * GHZ for value in MIDDLES]
    assert lock_points.bands_to_read(table, [1.5625 * GHZ, 3.0625 * GHZ]) == {1, 2, 5, 6}
    assert lock_points.bands_to_read(table, [1.2 * GHZ]) == {0}
    assert lock_points.bands_to_read(table, [4.0 * GHZ]) == {7}
    assert lock_points.bands_to_read(table, [2.03 * GHZ]) == {3, 4}


@pytest.mark.parametrize("table, goals", [
    (MIDDLES[:7], [2.0]),
    (MIDDLES[:6] + [float("nan"), 3.75], [2.0]),
    (MIDDLES[:6] + [3.8, 3.75], [2.0]),
    (MIDDLES, [-1.0]),
])
def test_bands_to_read_fails_on_garbled_tables(table, goals):
    print(f"lock points: garbled table {table} or goal {goals} fails")
    with pytest.raises(LockPointError):
        lock_points.bands_to_read([value * GHZ for value in table], [goal * GHZ for goal in goals])


def test_chosen_band_takes_the_nearer_of_the_bracket_either_way():
    print("lock points: the nearer bracketing band wins, whichever side it lies on")
    assert lock_points.chosen_band({1: 1.51 * GHZ, 2: 1.75 * GHZ, 7: 3.75 * GHZ}, 1.5625 * GHZ) == 1
    assert lock_points.chosen_band({1: 1.51 * GHZ, 2: 1.58 * GHZ, 7: 3.75 * GHZ}, 1.5625 * GHZ) == 2
    assert lock_points.chosen_band({0: 2.0 * GHZ, 7: 5.3 * GHZ}, 1.5625 * GHZ) == 0
    assert lock_points.chosen_band({6: 3.0 * GHZ, 7: 3.05 * GHZ}, 3.0625 * GHZ) == 7


def test_chosen_band_fails_without_a_whole_bracket():
    print("lock points: a gap in the bracket, a missing end or falling frequencies fail")
    with pytest.raises(LockPointError):
        lock_points.chosen_band({1: 1.51 * GHZ, 3: 2.03 * GHZ, 7: 3.75 * GHZ}, 1.8 * GHZ)
    with pytest.raises(LockPointError):
        lock_points.chosen_band({2: 1.75 * GHZ, 7: 3.75 * GHZ}, 1.5 * GHZ)
    with pytest.raises(LockPointError):
        lock_points.chosen_band({1: 1.75 * GHZ, 2: 1.51 * GHZ, 7: 3.75 * GHZ}, 1.6 * GHZ)
    with pytest.raises(LockPointError):
        lock_points.chosen_band({}, 1.6 * GHZ)


def test_measured_plan_agrees_with_the_full_plan():
    print("lock points: the bracketing bands give the plan that all eight give")
    for scale in (0.7, 1.0, 1.4):
        table = [scale * value * GHZ for value in MIDDLES]
        goals = [oscillator.search_frequency(divide * oscillator.REFERENCE_HZ) for divide in lock_points.DIVIDES]
        measured = {band: table[band] for band in lock_points.bands_to_read(table, goals) | {7}}
        assert lock_points.measured_plan(measured) == lock_points.plan(table)


def test_bracket_middles_reads_only_the_deciding_bands(monkeypatch, tmp_path):
    print("lock points: band 7 first, then the bracketing bands, sized from band 7")
    runs = []

    def fake_point(header, netlist, folder, band, vctrl, vdd, guess, name=None, **options):
        runs.append((band, guess, options.get("highest_hz")))
        return {"frequency": MIDDLES[band] * GHZ}

    monkeypatch.setattr(oscillator, "run_point", fake_point)
    goals = [1.5625 * GHZ, 3.0625 * GHZ]
    measured = lock_points.bracket_middles("", "", tmp_path, 0.7, 0.49, goals)
    assert sorted(measured) == [1, 2, 5, 6, 7]
    assert runs[0][0] == 7
    estimate = MIDDLES[7] * GHZ / oscillator.BAND_STEP ** 6
    band1 = [run for run in runs if run[0] == 1][0]
    assert band1[1] == pytest.approx(oscillator.EXPECTED_SHARE * estimate)
    assert band1[2] == pytest.approx(oscillator.SIZED_HIGHEST * estimate)


def test_bracket_middles_sizes_band_seven_from_an_expectation(monkeypatch, tmp_path):
    print("lock points: band 7 sized from the expected frequency where one is given")
    runs = {}

    def fake_point(header, netlist, folder, band, vctrl, vdd, guess, name=None, **options):
        runs[band] = (guess, options.get("highest_hz"))
        return {"frequency": MIDDLES[band] * GHZ}

    monkeypatch.setattr(oscillator, "run_point", fake_point)
    lock_points.bracket_middles("", "", tmp_path, 0.7, 0.49, [1.5625 * GHZ], top_expected_hz=3.5 * GHZ)
    assert runs[7] == pytest.approx((oscillator.EXPECTED_SHARE * 3.5 * GHZ, oscillator.SIZED_HIGHEST * 3.5 * GHZ))
    with pytest.raises(TuningError):
        lock_points.bracket_middles("", "", tmp_path, 0.7, 0.49, [1.5625 * GHZ], top_expected_hz=float("nan"))


def test_band_curves_size_each_edge_along_the_power_of_vctrl(monkeypatch, tmp_path):
    print("lock points: each edge run sized from its band's middle moved to the edge")
    runs = {}

    def fake_point(header, netlist, folder, band, vctrl, vdd, guess, name=None, **options):
        runs[name] = (guess, options.get("highest_hz"))
        return {"frequency": MIDDLES[band] * GHZ * (vctrl / 0.5) ** 2}

    monkeypatch.setattr(oscillator, "run_point", fake_point)
    middles = {band: MIDDLES[band] * GHZ for band in (1, 7)}
    found = lock_points.band_curves("", "", tmp_path, 0.7, [0.4, 0.6], middles, [(1, "low"), (7, "high"), (1, "low")])
    assert sorted(found) == [(1, "low"), (7, "high")]
    low = MIDDLES[1] * GHZ * 0.8 ** oscillator.VCTRL_POWER
    high = MIDDLES[7] * GHZ * 1.2 ** oscillator.VCTRL_POWER
    assert runs["curve_band1_low"] == pytest.approx((oscillator.EXPECTED_SHARE * low, oscillator.SIZED_HIGHEST * low))
    assert runs["curve_band7_high"] == pytest.approx((oscillator.EXPECTED_SHARE * high,
                                                      oscillator.SIZED_HIGHEST * high))
    with pytest.raises(LockPointError):
        lock_points.band_curves("", "", tmp_path, 0.7, [0.4, 0.6], middles, [(1, "middle")])
