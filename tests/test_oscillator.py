"""Oscillator tuning and regulator measurement tests"""

import numpy as np
import pytest

from montile import oscillator
from montile.oscillator import TuningError
from montile.spice import SimulationError

GHZ = 1e9


def geometric_bands(bottom, step):
    """Mid-window frequencies of eight bands with a fixed ratio between neighbours."""
    return [bottom * step**band for band in range(8)]


# Band levels and search frequency

def test_band_levels_are_binary():
    print("oscillator: band code bits")
    assert oscillator.band_levels(0) == [0, 0, 0]
    assert oscillator.band_levels(5) == [1, 0, 1]
    assert oscillator.band_levels(6) == [1, 1, 0]
    with pytest.raises(TuningError):
        oscillator.band_levels(8)


def test_search_frequency_at_a_quarter_above():
    print("oscillator: band search counts at N0 + 1/4")
    assert oscillator.search_frequency(3.0e9) == pytest.approx(3.0625e9)
    assert oscillator.search_frequency(1.5e9) == pytest.approx(1.5625e9)
    with pytest.raises(TuningError):
        oscillator.search_frequency(3.1e9)


# Band choice

def test_choose_band_picks_nearest_search_frequency():
    print("oscillator: band choice from a known table")
    # 3.0625 GHz lies nearer 2.914 (band 5) than 3.422 (band 6)
    middles = [1.364, 1.583, 1.839, 2.142, 2.496, 2.914, 3.422, 4.028]
    assert oscillator.choose_band([m * GHZ for m in middles], 3.0e9) == 5

    # Moving band 6 down to 3.10 GHz makes it the nearer one
    middles[6] = 3.10
    assert oscillator.choose_band([m * GHZ for m in middles], 3.0e9) == 6


def test_choose_band_uses_the_quarter_offset_not_the_target():
    print("oscillator: band choice at (N0 + 1/4) / N0, not at the target")
    # At N0 = 12 the search frequency is 3.0625 GHz: 3.00 is 62.5 MHz off, 3.11 only 47.5 MHz
    middles = geometric_bands(1.0 * GHZ, 1.16)
    middles[5], middles[6] = 3.00 * GHZ, 3.11 * GHZ
    assert oscillator.choose_band(middles, 3.0e9) == 6


def test_choose_band_with_unequal_steps_in_either_order():
    print("oscillator: unequal bands, either side nearer")
    middles = geometric_bands(1.2 * GHZ, 1.15)
    middles[3], middles[4] = 2.0 * GHZ, 2.3 * GHZ
    # 2.0 GHz target: search at 2.0625 GHz, nearer band 3 (62.5 MHz) than band 4 (237.5 MHz)
    assert oscillator.choose_band(middles, 2.0e9) == 3
    middles[3], middles[4] = 1.7 * GHZ, 2.1 * GHZ
    assert oscillator.choose_band(middles, 2.0e9) == 4


def test_choose_band_refuses_garbled_tables():
    print("oscillator: band choice refuses garbled tables")
    with pytest.raises(TuningError):
        oscillator.choose_band(geometric_bands(1 * GHZ, 1.16)[:7], 3.0e9)
    bad = geometric_bands(1 * GHZ, 1.16)
    bad[2] = float("nan")
    with pytest.raises(TuningError):
        oscillator.choose_band(bad, 3.0e9)
    bad[2] = -1.0
    with pytest.raises(TuningError):
        oscillator.choose_band(bad, 3.0e9)


# vctrl and local gain

def test_vctrl_for_known_line():
    print("oscillator: vctrl and gain on a known line")
    vctrl = [0.40, 0.50, 0.60]
    frequency = [2.0 * GHZ, 3.0 * GHZ, 4.0 * GHZ]
    value, gain = oscillator.vctrl_for(vctrl, frequency, 3.5 * GHZ)
    assert value == pytest.approx(0.55)
    assert gain == pytest.approx(10 * GHZ)


def test_vctrl_for_takes_the_segment_that_holds_the_target():
    print("oscillator: gain from the right segment, points in either order")
    vctrl = [0.40, 0.50, 0.60]
    frequency = [2.0 * GHZ, 3.0 * GHZ, 5.0 * GHZ]
    low = oscillator.vctrl_for(vctrl, frequency, 2.5 * GHZ)
    high = oscillator.vctrl_for(vctrl[::-1], frequency[::-1], 4.0 * GHZ)
    assert low == pytest.approx((0.45, 10 * GHZ))
    assert high == pytest.approx((0.55, 20 * GHZ))


def test_vctrl_for_refuses_targets_outside_and_falling_curves():
    print("oscillator: vctrl refuses a target outside and a falling curve")
    with pytest.raises(TuningError):
        oscillator.vctrl_for([0.4, 0.6], [2 * GHZ, 3 * GHZ], 3.5 * GHZ)
    with pytest.raises(TuningError):
        oscillator.vctrl_for([0.4, 0.5, 0.6], [2 * GHZ, 1.9 * GHZ, 3 * GHZ], 2.5 * GHZ)
    with pytest.raises(TuningError):
        oscillator.vctrl_for([0.4, 0.4], [2 * GHZ, 3 * GHZ], 2.5 * GHZ)
    with pytest.raises(TuningError):
        oscillator.vctrl_for([0.4], [2 * GHZ], 2 * GHZ)


# vco bench figures

def known_table():
    """Bands stepping by 1.2 with each band tuning 2.0, 3.0, 4.0 GHz scaled."""
    return [[2.0 * 1.2**band * GHZ, 3.0 * 1.2**band * GHZ, 4.0 * 1.2**band * GHZ] for band in range(8)]


def test_band_figures_of_a_known_table():
    print("oscillator: vco figures from a known table")
    results = oscillator.band_figures([0.4, 0.5, 0.6], known_table())
    assert results["f_low_ghz"] == pytest.approx(2.0)
    assert results["f_high_ghz"] == pytest.approx(4.0 * 1.2**7)
    # high(b) / low(b + 1) = 4 / (2 x 1.2) = 1.667
    assert results["overlap_min_pct"] == pytest.approx(100 * (4 / 2.4 - 1))
    # (4 - 2) / (0.2 x 3) = 3.33 per volt
    assert results["gain_min_f0_per_v"] == pytest.approx(2 / 0.6)
    assert results["tuning_min_ratio"] == pytest.approx(2.0)


def test_band_figures_pick_the_worst_band_either_way():
    print("oscillator: worst overlap and gain wherever they fall")
    for weak in (1, 6):
        table = known_table()
        table[weak][2] = 2.9 * 1.2**weak * GHZ
        results = oscillator.band_figures([0.4, 0.5, 0.6], table)
        assert results["gain_min_f0_per_v"] == pytest.approx(0.9 / 0.6)
        assert results["overlap_min_pct"] == pytest.approx(100 * (2.9 / 2.4 - 1))


def test_band_figures_refuse_garbled_tables():
    print("oscillator: vco figures refuse garbled tables")
    with pytest.raises(TuningError):
        oscillator.band_figures([0.4, 0.5, 0.6], known_table()[:7])
    with pytest.raises(TuningError):
        oscillator.band_figures([0.6, 0.5, 0.4], known_table())
    table = known_table()
    table[3][1] = float("nan")
    with pytest.raises(TuningError):
        oscillator.band_figures([0.4, 0.5, 0.6], table)
    table = known_table()
    table[3][2] = table[3][0]
    with pytest.raises(TuningError):
        oscillator.band_figures([0.4, 0.5, 0.6], table)


def test_worst_duty_keeps_its_side():
    print("oscillator: worst duty cycle either side")
    assert oscillator.worst_duty([0.49, 0.53, 0.48]) == pytest.approx(0.53)
    assert oscillator.worst_duty([0.51, 0.46, 0.52]) == pytest.approx(0.46)
    with pytest.raises(TuningError):
        oscillator.worst_duty([])


def test_pushing_known_answer_and_sign():
    print("oscillator: supply pushing from two runs")
    # 0.2 % apart over a 2 % supply change is 0.1 %/%
    assert oscillator.pushing(3.003e9, 2.997e9, 0.01) == pytest.approx(0.1, rel=1e-3)
    assert oscillator.pushing(2.997e9, 3.003e9, 0.01) == pytest.approx(-0.1, rel=1e-3)
    with pytest.raises(TuningError):
        oscillator.pushing(3e9, -1.0, 0.01)


def test_intersect_both_orders():
    print("oscillator: window intersection")
    assert oscillator.intersect((0.1, 0.58), (0.40, 0.62)) == (0.40, 0.58)
    assert oscillator.intersect((0.40, 0.62), (0.1, 0.58)) == (0.40, 0.58)
    with pytest.raises(TuningError):
        oscillator.intersect((0.1, 0.3), (0.4, 0.6))


def test_window_points():
    assert oscillator.window_points((0.4, 0.6)) == pytest.approx([0.4, 0.5, 0.6])
    with pytest.raises(TuningError):
        oscillator.window_points((0.6, 0.4))


# Regulator input range

def regulator_sweep(low_knee=0.38, high_knee=0.60, points=121):
    """vreg that follows vctrl up to the upper knee, and a tail that saturates at the lower knee."""
    vctrl = np.linspace(0.1, 0.7, points)
    vreg = np.minimum(vctrl, high_knee)
    tail = 40e-6 * np.clip((vctrl - 0.1) / (low_knee - 0.1), 0, 1)
    return vctrl, vreg, tail


def test_follow_range_of_a_known_sweep():
    print("regulator: follower range from a known sweep")
    low, high = oscillator.follow_range(*regulator_sweep())
    # The tail reaches 90 % at 0.1 + 0.9 x 0.28 = 0.352, and vreg flattens at 0.60
    assert low == pytest.approx(0.352, abs=0.006)
    assert high == pytest.approx(0.60, abs=0.006)


def test_follow_range_either_knee_and_order():
    print("regulator: follower range, knees moved, sweep reversed")
    vctrl, vreg, tail = regulator_sweep(0.45, 0.55)
    forward = oscillator.follow_range(vctrl, vreg, tail)
    backward = oscillator.follow_range(vctrl[::-1], vreg[::-1], tail[::-1])
    assert forward == pytest.approx(backward)
    assert forward[1] == pytest.approx(0.55, abs=0.006)
    assert forward[0] == pytest.approx(0.1 + 0.9 * 0.35, abs=0.006)


def test_follow_range_may_reach_the_sweeps_end():
    print("regulator: a sweep cut just past the top keeps its last point")
    vctrl, vreg, tail = regulator_sweep(high_knee=0.75)
    assert oscillator.follow_range(vctrl, vreg, tail)[1] == pytest.approx(0.7)


def test_follow_range_refuses_garbled_sweeps():
    print("regulator: follower range refuses garbled sweeps")
    vctrl, vreg, tail = regulator_sweep()
    with pytest.raises(TuningError):
        oscillator.follow_range(vctrl[:3], vreg[:3], tail[:3])
    broken = vreg.copy()
    broken[10] = float("nan")
    with pytest.raises(TuningError):
        oscillator.follow_range(vctrl, broken, tail)
    with pytest.raises(TuningError):
        oscillator.follow_range(vctrl, vreg, np.zeros_like(tail))
    # A sweep that starts above the bottom has no measured bottom
    with pytest.raises(TuningError):
        oscillator.follow_range(vctrl[60:], vreg[60:], tail[60:])


# Loop gain, bandwidth and rejection

def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_loop_margin_of_a_known_two_pole_loop():
    print("regulator: phase margin of a known loop")
    frequency = np.logspace(3, 11, 2001)
    # Gain 100, poles 1 MHz and 1 GHz: crossover near 100 MHz, margin 90 - atan(0.1) = 84.3 deg
    loop = two_pole(frequency, 100, 1e6, 1e9)
    crossover, margin = oscillator.loop_margin(frequency, loop)
    magnitude_at = abs(two_pole(np.array([crossover]), 100, 1e6, 1e9)[0])
    assert magnitude_at == pytest.approx(1, abs=0.01)
    phase = np.degrees(np.angle(two_pole(np.array([crossover]), 100, 1e6, 1e9)[0]))
    assert margin == pytest.approx(180 + phase, abs=0.2)
    assert 80 < margin < 86


def test_loop_margin_falls_with_a_lower_second_pole():
    print("regulator: margin with the second pole near crossover")
    frequency = np.logspace(3, 11, 2001)
    _, wide = oscillator.loop_margin(frequency, two_pole(frequency, 100, 1e6, 1e9))
    _, narrow = oscillator.loop_margin(frequency, two_pole(frequency, 100, 1e6, 1e8))
    assert narrow < 60 < wide


def test_loop_margin_refuses_positive_feedback_and_garbled_input():
    print("regulator: margin refuses positive feedback and garbled input")
    frequency = np.logspace(3, 11, 200)
    with pytest.raises(TuningError):
        oscillator.loop_margin(frequency, -two_pole(frequency, 100, 1e6, 1e9))
    with pytest.raises(TuningError):
        oscillator.loop_margin(frequency, two_pole(frequency, 0.5, 1e6, 1e9))
    with pytest.raises(TuningError):
        oscillator.loop_margin(frequency[::-1], two_pole(frequency, 100, 1e6, 1e9))
    with pytest.raises(TuningError):
        oscillator.loop_margin(frequency, two_pole(frequency, 100, 1e6, 1e9)[:-1])


def test_bandwidth_of_a_single_pole():
    print("regulator: -3 dB bandwidth of a known pole")
    frequency = np.logspace(5, 11, 3001)
    response = 1 / (1 + 1j * frequency / 250e6)
    assert oscillator.bandwidth_3db(frequency, response) == pytest.approx(250e6, rel=0.01)
    assert oscillator.bandwidth_3db(frequency, 0.98 * response) == pytest.approx(250e6, rel=0.01)
    with pytest.raises(TuningError):
        oscillator.bandwidth_3db(frequency, np.ones_like(response))


def test_rejection_known_answer():
    print("regulator: supply rejection from two points")
    # 14 mV of supply moving vreg 0.14 mV is 40 dB
    assert oscillator.rejection_db(0.707, 0.693, 0.50007, 0.49993) == pytest.approx(40, abs=0.01)
    assert oscillator.rejection_db(0.707, 0.693, 0.49993, 0.50007) == pytest.approx(40, abs=0.01)
    with pytest.raises(TuningError):
        oscillator.rejection_db(0.693, 0.707, 0.5, 0.5001)
    with pytest.raises(TuningError):
        oscillator.rejection_db(0.707, 0.693, 0.5, 0.5)


# Regulator input range from ramps with the ring running

def test_ramp_drive_holds_then_rises():
    print("regulator: ramp source")
    drive, end = oscillator.ramp_drive(0.3, 0.7, 10e6, hold_s=3e-9)
    assert drive == "pwl(0.0000e+00 0.300000 3.0000e-09 0.300000 4.3000e-08 0.700000)"
    assert end == pytest.approx(43e-9)

    # Four times faster below the knee: 0.15 V in 3.75 ns, then 0.25 V in 25 ns
    drive, end = oscillator.ramp_drive(0.3, 0.7, 10e6, hold_s=3e-9, knee_v=0.45, speedup=4)
    assert drive == "pwl(0.0000e+00 0.300000 3.0000e-09 0.300000 6.7500e-09 0.450000 3.1750e-08 0.700000)"
    assert end == pytest.approx(31.75e-9)
    for start, stop, rate, knee in ((0.7, 0.3, 10e6, None), (0.3, 0.7, -1, None), (0, 0.7, 10e6, None),
                                    (0.3, 0.7, 10e6, 0.8), (0.3, 0.7, 10e6, 0.2)):
        with pytest.raises(TuningError):
            oscillator.ramp_drive(start, stop, rate, knee_v=knee)


def ripple_run(frequency=3e9, stop=20e-9, points=200001, vdd=0.7):
    """A ck square wave with vreg ramping and a ripple locked to ck's cycle."""
    t = np.linspace(0, stop, points)
    phase = (t * frequency) % 1
    ck = np.where(phase < 0.5, vdd, 0.0)
    vreg = 0.3 + 10e6 * t + 0.02 * np.sin(2 * np.pi * phase)
    return t, ck, vreg


def test_cycle_means_drop_the_ripple():
    print("regulator: cycle means of a rippling ramp")
    t, ck, vreg = ripple_run()
    means = oscillator.cycle_means(t, ck, 0.35, (vreg, 2 * vreg), after_s=2.9e-9)
    edges = np.arange(9, 60) / 3e9
    middle = (edges[1:] + edges[:-1]) / 2
    # The 20 mV ripple averages out, leaving the ramp at each cycle's middle
    assert means.shape[1] == 2
    assert means[:5, 0] == pytest.approx(0.3 + 10e6 * middle[:5], abs=2e-5)
    assert means[:, 1] == pytest.approx(2 * means[:, 0])


def test_cycle_means_take_repeated_time_points():
    print("regulator: cycle means with a breakpoint's repeated time point")
    t, ck, vreg = ripple_run()
    plain = oscillator.cycle_means(t, ck, 0.35, (vreg,), after_s=2.9e-9)
    repeated = np.insert(np.arange(t.size), 5000, 5000)
    doubled = oscillator.cycle_means(t[repeated], ck[repeated], 0.35, (vreg[repeated],), after_s=2.9e-9)
    assert doubled == pytest.approx(plain)


def test_cycle_means_refuse_garbled_runs():
    print("regulator: cycle means refuse garbled runs")
    t, ck, vreg = ripple_run()
    with pytest.raises(TuningError):
        oscillator.cycle_means(t, ck, 0.35, (vreg[:-1],), after_s=3e-9)
    broken = vreg.copy()
    broken[100] = np.nan
    with pytest.raises(TuningError):
        oscillator.cycle_means(t, ck, 0.35, (broken,), after_s=3e-9)
    with pytest.raises(TuningError):
        oscillator.cycle_means(t, np.zeros_like(ck), 0.35, (vreg,), after_s=3e-9)
    with pytest.raises(TuningError):
        oscillator.cycle_means(t[::-1], ck, 0.35, (vreg,), after_s=3e-9)


def test_static_curve_cancels_a_lag_in_proportion_to_rate():
    print("regulator: two ramps give the static curve")
    x = np.linspace(0.3, 0.7, 401)
    grid = np.linspace(0.35, 0.65, 61)
    static = np.minimum(x, 0.6)
    # The fast ramp lags twice as far as the slow one, and the lag grows near the top
    lag = 0.004 * (1 + 5 * np.clip(x - 0.5, 0, None))
    fast, slow = (x, static - 2 * lag), (x, static - lag)
    assert oscillator.static_curve(grid, fast, slow) == pytest.approx(np.minimum(grid, 0.6), abs=1e-12)

    # Swapping the two ramps doubles the lag instead
    swapped = oscillator.static_curve(grid, slow, fast)
    assert swapped[0] == pytest.approx(0.35 - 3 * 0.004, abs=1e-9)


def test_static_curve_refuses_short_or_falling_ramps():
    print("regulator: static curve refuses bad ramps")
    x = np.linspace(0.3, 0.7, 41)
    grid = np.linspace(0.35, 0.65, 7)
    with pytest.raises(TuningError):
        oscillator.static_curve(np.linspace(0.2, 0.65, 7), (x, x), (x, x))
    with pytest.raises(TuningError):
        oscillator.static_curve(grid, (x[::-1], x), (x, x))
    with pytest.raises(TuningError):
        oscillator.static_curve(grid, (x, x[:-1]), (x, x))
    with pytest.raises(TuningError):
        oscillator.static_curve(grid, (x, x), (x, x), rate_ratio=1.0)


# Oscillator waveform figures

def square_table(frequency, duty, vdd=0.7, stop=10e-9, points=40001):
    """Table in the oscillator deck's columns: ck, vreg and three meters."""
    t = np.linspace(0, stop, points)
    phase = (t * frequency) % 1
    ck = np.where(phase < duty, vdd, 0.0)
    vreg = np.full_like(t, 0.5)
    table = np.zeros((points, 10))
    table[:, 0::2] = t[:, None]
    table[:, 1] = ck
    table[:, 3] = vreg
    table[:, 5] = 300e-6
    table[:, 7] = 20e-6
    table[:, 9] = 280e-6
    return table


def test_point_figures_of_a_known_clock():
    print("oscillator: frequency, duty and currents of a known clock")
    point = oscillator.point_figures(square_table(3.0e9, 0.45), 0.7)
    assert point["frequency"] == pytest.approx(3.0e9, rel=1e-3)
    assert point["duty"] == pytest.approx(0.45, abs=0.01)
    assert point["supply_current"] == pytest.approx(320e-6)
    assert point["ring_current"] == pytest.approx(280e-6)
    assert point["vreg"] == pytest.approx(0.5)


def test_point_figures_need_cycles_after_settling():
    print("oscillator: too few cycles after settling fail")
    with pytest.raises(SimulationError):
        oscillator.point_figures(square_table(0.2e9, 0.5, stop=4e-9), 0.7)


# Netlist handling

NETLIST = """* cells
.subckt regulator vctrl vreg ibias vdd vss
N1 tail ibias vss vss nmos_lvt l=20n nfin=4 nf=4
N2 mirror vreg tail vss nmos_lvt l=20n nfin=4 nf=8
N3 amp vctrl tail vss nmos_lvt l=20n nfin=4 nf=8
N4 vreg pgate vdd vdd pmos_lvt l=20n nfin=4 nf=64
.ends
.subckt ring vreg band2 band1 band0 ck vdd vss
N1 ck vreg vss vss nmos_lvt l=20n nfin=2 nf=1
.ends
"""


def test_tail_device_and_broken_loop():
    print("regulator: tail device and loop break from a netlist")
    assert oscillator.tail_device(NETLIST) == "n1"
    broken = oscillator.broken_regulator(NETLIST)
    assert broken.splitlines()[0] == ".subckt regulator_broken vctrl vreg ibias vdd vss feedback"
    assert "N2 mirror feedback tail vss" in broken
    # The pass device keeps vreg at its drain
    assert "N4 vreg pgate vdd vdd" in broken
    assert broken.splitlines()[-1] == ".ends regulator_broken"


def test_netlist_handling_refuses_missing_parts():
    print("regulator: missing subcircuit or feedback device fails")
    with pytest.raises(SimulationError):
        oscillator.tail_device(NETLIST.replace("regulator", "other"))
    with pytest.raises(SimulationError):
        oscillator.broken_regulator(NETLIST.replace("N2 mirror vreg", "N2 mirror vctrl"))
    with pytest.raises(SimulationError):
        oscillator.subcircuit(NETLIST.rsplit(".ends", 1)[0], "ring")


# Settling

def test_settling_of_a_known_exponential():
    print("regulator: settling time of a known step response")
    t = np.linspace(0, 8e-9, 8001)
    step_at, tau = 3e-9, 0.2e-9
    vreg = 0.5 + 0.01 * np.where(t > step_at, 1 - np.exp(-(t - step_at) / tau), 0)
    # Within 2 % after tau ln 50 = 0.78 ns, give or take the 200 ps averaging
    settle = oscillator.settling_time(t, vreg, step_at, 0.01, 0.02)
    assert settle == pytest.approx(tau * np.log(50), abs=0.15e-9)

    # A step that never arrives fails
    with pytest.raises(TuningError):
        oscillator.settling_time(t, np.full_like(t, 0.5), step_at, 0.01, 0.02)


# Deck texts

def test_decks_render_with_and_without_device_saves(tmp_path):
    print("oscillator: deck texts")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt regulator vctrl vreg ibias vdd vss\nN3 tail ibias tail_stack vss nmos_lvt\n"
                       "N6 pair_fb vreg tail vss nmos_lvt\n.ends\n")
    plain = oscillator.oscillator_deck("* header", netlist, 7, 0.5, "plain", 10e-9, 5e-12)
    assert "\nsave " not in plain and "vset set 0 0.500000" in plain
    ramp = oscillator.oscillator_deck("* header", netlist, 7, 0.3, "ramp", 10e-9, 5e-12,
                                      drive="pwl(0 0.3 1e-9 0.6)", extra_saves="v(vctrl)")
    assert "\nsave v(ck) v(vreg) i(vmeter_regulator) i(vmeter_ring) i(vmeter_vreg) v(vctrl)\ntran" in ramp
    assert "vset set 0 pwl(0 0.3 1e-9 0.6)" in ramp
    tones = oscillator.small_signal_deck("* header", netlist, 7, 0.5, "tones", 10e-9, 5e-12, [75e6], [125e6])
    assert "{" not in tones.split(".control")[1] and "\ntran " in tones


def rejection_table(table, seen):
    def rejection_at(vctrl):
        seen.append(round(vctrl, 3))
        return table[round(vctrl, 3)]
    return rejection_at


def test_held_top_steps_down_to_the_first_rejecting_point():
    print("regulator: held search of the range's top, from above")
    table = {0.57: 29.1, 0.565: 31.0, 0.56: 33.4, 0.555: 35.0}
    seen = []
    assert oscillator.held_top(rejection_table(table, seen), 0.57, 0.38, 0.7) == pytest.approx(0.56)
    assert seen == pytest.approx([0.57, 0.555, 0.56, 0.565])


def test_held_top_steps_up_to_the_last_rejecting_point():
    print("regulator: held search of the range's top, from below")
    table = {0.55: 36.0, 0.555: 35.0, 0.56: 33.4, 0.565: 31.0}
    seen = []
    assert oscillator.held_top(rejection_table(table, seen), 0.55, 0.38, 0.7) == pytest.approx(0.56)
    assert seen == pytest.approx([0.55, 0.555, 0.565, 0.56])

    # A start just below the top needs one step up
    seen = []
    assert oscillator.held_top(rejection_table(table, seen), 0.56, 0.38, 0.7) == pytest.approx(0.56)
    assert seen == pytest.approx([0.56, 0.565])


def linear_rejection(top, slope_db, seen):
    """Rejection falling by slope_db a grid step, 33.5 dB at top."""
    def rejection_at(vctrl):
        seen.append(round(vctrl, 3))
        return 33.5 - slope_db * (vctrl - top) / oscillator.RANGE_GRID_V
    return rejection_at


def test_held_top_jumps_towards_a_far_top():
    print("regulator: held search from seven grid steps away, either side, at two slopes")
    for top, start, slope in ((0.605, 0.64, 1.5), (0.64, 0.605, 2.2), (0.605, 0.64, 2.2), (0.64, 0.605, 1.2)):
        seen = []
        found = oscillator.held_top(linear_rejection(top, slope, seen), start, 0.38, 0.7)
        print(f"  top {top:.3f} V from {start:.3f} V at {slope} dB a step: {len(seen)} readings {seen}")
        assert found == pytest.approx(top)
        assert len(seen) <= 4
        assert top in seen and round(top + oscillator.RANGE_GRID_V, 3) in seen


def test_top_guess_follows_temperature_and_supply():
    print("regulator: first guess of the range's top")
    assert oscillator.top_guess(0.70, 25.0) == pytest.approx(0.595)
    assert oscillator.top_guess(0.70, -40.0) == pytest.approx(0.600)
    assert oscillator.top_guess(0.70, 125.0) == pytest.approx(0.580)
    assert oscillator.top_guess(0.665, 125.0) == pytest.approx(0.555)
    assert oscillator.top_guess(0.735, 125.0) == pytest.approx(0.605)
    assert oscillator.top_guess(0.70, None) == pytest.approx(0.595)

    # Hotter sits deeper below the supply, on the grid
    guesses = [oscillator.top_guess(0.70, temp) for temp in (-40.0, 0.0, 60.0, 125.0)]
    assert guesses == sorted(guesses, reverse=True)
    assert all(abs(g / oscillator.RANGE_GRID_V - round(g / oscillator.RANGE_GRID_V)) < 1e-6 for g in guesses)


def test_header_temperature():
    print("regulator: temperature read from the corner's header")
    assert oscillator.header_temperature("* tt\n.include x.pm\n.temp 125.0\n.param vdd=0.7\n") == 125.0
    assert oscillator.header_temperature(".TEMP -40\n") == -40.0
    assert oscillator.header_temperature("* no temperature\n.param vdd=0.7\n") is None
    with pytest.raises(TuningError):
        oscillator.header_temperature(".temp hot\n")


def test_held_top_fails_without_an_edge():
    print("regulator: held search that finds no edge")
    with pytest.raises(TuningError):
        oscillator.held_top(lambda vctrl: 20.0, 0.57, 0.38, 0.7, steps=3)
    with pytest.raises(TuningError):
        oscillator.held_top(lambda vctrl: 20.0, 0.57, 0.56, 0.7)
    with pytest.raises(TuningError):
        oscillator.held_top(lambda vctrl: 40.0, 0.69, 0.38, 0.7)


# Run sizing from earlier runs

def test_edge_expectations_scale_by_band_sevens_ratios():
    print("oscillator: each band's edges expected at band 7's ratios of edge to middle")
    lows, highs = oscillator.edge_expectations([1.0 * GHZ, 2.0 * GHZ], 4.0 * GHZ, 2.0 * GHZ, 6.0 * GHZ)
    assert lows == pytest.approx([0.5 * GHZ, 1.0 * GHZ])
    assert highs == pytest.approx([1.5 * GHZ, 3.0 * GHZ])


@pytest.mark.parametrize("middles, top", [
    ([], (4e9, 2e9, 6e9)),
    ([1e9, float("nan")], (4e9, 2e9, 6e9)),
    ([1e9], (4e9, 6e9, 2e9)),
    ([1e9], (4e9, 5e9, 6e9)),
    ([-1e9], (4e9, 2e9, 6e9)),
])
def test_edge_expectations_refuse_garbled_input(middles, top):
    print(f"oscillator: edge expectations from {middles} and band 7's {top} fail")
    with pytest.raises(TuningError):
        oscillator.edge_expectations(middles, *top)


def test_first_highest_keeps_the_margin_unless_too_coarse():
    print("oscillator: the first step keeps its margin, or takes the expected frequency where too coarse")
    assert oscillator.first_highest(1.0 * GHZ, 1.5 * GHZ) == pytest.approx(oscillator.GUESS_MARGIN * GHZ)
    assert oscillator.first_highest(1.0 * GHZ, 3.0 * GHZ) == pytest.approx(3.0 * GHZ)
    with pytest.raises(TuningError):
        oscillator.first_highest(0.0, 3.0 * GHZ)
    with pytest.raises(TuningError):
        oscillator.first_highest(1.0 * GHZ, -3.0 * GHZ)


def test_first_sizing_keeps_the_guess_unless_its_step_is_too_coarse():
    print("oscillator: a run keeps its guess, or is sized from the expected frequency where its step is too coarse")
    margin = oscillator.GUESS_MARGIN
    assert oscillator.first_sizing(1.5 * GHZ) == pytest.approx((1.5 * GHZ, margin * 1.5 * GHZ))
    assert oscillator.first_sizing(1.5 * GHZ, 1.72 * GHZ) == pytest.approx((1.5 * GHZ, margin * 1.5 * GHZ))

    # A step for 2.7 GHz is more than 1.2 times the step for 4.5 GHz, and just within it for 3.2 GHz
    share = oscillator.EXPECTED_SHARE
    assert oscillator.first_sizing(1.5 * GHZ, 4.5 * GHZ) == pytest.approx((share * 4.5 * GHZ, 4.5 * GHZ))
    assert oscillator.first_sizing(1.5 * GHZ, 3.2 * GHZ) == pytest.approx((1.5 * GHZ, margin * 1.5 * GHZ))
    assert oscillator.first_sizing(1.5 * GHZ, 3.3 * GHZ) == pytest.approx((share * 3.3 * GHZ, 3.3 * GHZ))


@pytest.mark.parametrize("guess, expected", [(0.0, 3e9), (-1e9, 3e9), (float("nan"), 3e9),
                                             (1e9, 0.0), (1e9, -3e9), (1e9, float("nan"))])
def test_first_sizing_refuses_garbled_frequencies(guess, expected):
    print(f"oscillator: a run sized from a guess of {guess:g} Hz and {expected:g} Hz expected fails")
    with pytest.raises(TuningError):
        oscillator.first_sizing(guess, expected)


def test_operating_point_sizes_its_edges_from_the_middle(monkeypatch, tmp_path):
    print("oscillator: the operating point's edge runs start at the step their expected frequency needs")
    runs = {}

    def fake_point(header, netlist, folder, band, vctrl, vdd, guess, name=None, **options):
        runs[round(vctrl, 6)] = (guess, options.get("highest_hz"))
        return {"frequency": 3.2 * GHZ * (vctrl / 0.5) ** 2}

    # Band 6 at 3.2 GHz at mid-window is the one nearest the search frequency
    monkeypatch.setattr(oscillator, "run_point", fake_point)
    middles = [{"frequency": 3.2 * GHZ / 1.16 ** (6 - band)} for band in range(8)]
    band, vctrl, gain = oscillator.operating_point("", "", tmp_path, 3.0 * GHZ, 0.7, (0.4, 0.6), middles=middles)
    assert band == 6

    # The low edge keeps half the middle, the high edge is sized from 3.2 GHz times 1.2 ** 2.2
    margin, share = oscillator.GUESS_MARGIN, oscillator.EXPECTED_SHARE
    assert runs[0.4] == pytest.approx((1.6 * GHZ, margin * 1.6 * GHZ))
    high = 3.2 * GHZ * 1.2 ** oscillator.VCTRL_POWER
    assert runs[0.6] == pytest.approx((share * high, high))

    # The pair 10 mV apart about the estimate from the low edge and the middle keeps its guess of
    # 0.8 times the target, and its secant gives vctrl and the gain
    estimate = 0.4 + 0.1 * (3.0 - 2.048) / (3.2 - 2.048)
    near = sorted(value for value in runs if value not in (0.4, 0.6))
    assert near == pytest.approx([estimate - 0.005, estimate + 0.005])
    assert all(runs[value] == pytest.approx((2.4 * GHZ, margin * 2.4 * GHZ)) for value in near)
    assert gain == pytest.approx(2 * 12.8 * GHZ * estimate)
    first = 12.8 * GHZ * near[0] ** 2
    assert vctrl == pytest.approx(near[0] + (3.0 * GHZ - first) / gain)


def test_tuning_refuses_a_short_expectation_list(tmp_path):
    print("oscillator: a tuning run with fewer expected frequencies than points fails before it runs")
    with pytest.raises(TuningError):
        oscillator.tuning("", "", tmp_path, 3, [0.4, 0.6], 0.7, 1e9, [2e9])


def test_sized_point_refuses_a_missing_expectation(tmp_path):
    print("oscillator: a run sized from no frequency fails before it runs")
    for expected in (0.0, float("nan")):
        with pytest.raises(TuningError):
            oscillator.sized_point("", "", tmp_path, 3, 0.5, 0.7, expected, "nothing")


def test_tuning_points_size_every_run_from_the_runs_before(monkeypatch, tmp_path):
    print("oscillator: band 7 at mid-window first, its edges and the other middles, then the other edges")
    middles = geometric_bands(1.3 * GHZ, 1.16)
    ratios = {0.4: 0.55, 0.5: 1.0, 0.6: 1.41}
    runs = []

    def fake_point(header, netlist, folder, band, vctrl, vdd, guess, name=None, **options):
        runs.append((name, guess, options.get("highest_hz")))
        return {"frequency": middles[band] * ratios[vctrl], "duty": 0.5, "name": name}

    monkeypatch.setattr(oscillator, "run_point", fake_point)
    lows, centre, highs = oscillator.tuning_points("", "", tmp_path, [0.4, 0.5, 0.6], 0.7)
    assert runs[0][0] == "middle_band7"
    assert [point["name"] for point in lows] == [f"low_band{band}" for band in range(8)]
    assert [point["name"] for point in centre] == [f"middle_band{band}" for band in range(8)]
    assert [point["name"] for point in highs] == [f"high_band{band}" for band in range(8)]

    # Band 7's edges as before, the others from band 7's ratios
    sizes = {name: (guess, highest) for name, guess, highest in runs}
    assert sizes["low_band7"] == pytest.approx((0.45 * middles[7], 0.8 * middles[7]))
    assert sizes["high_band7"] == pytest.approx((1.0 * middles[7], 1.6 * middles[7]))
    expected = 1.41 * middles[2]
    assert sizes["high_band2"] == pytest.approx((oscillator.EXPECTED_SHARE * expected,
                                                 oscillator.SIZED_HIGHEST * expected))
    expected = 0.55 * middles[0]
    assert sizes["low_band0"] == pytest.approx((oscillator.EXPECTED_SHARE * expected,
                                                oscillator.SIZED_HIGHEST * expected))


def test_tuning_points_size_band_seven_from_the_window_top(monkeypatch, tmp_path):
    print("oscillator: band 7's runs sized from its frequency at the window's top")
    runs = {}

    def fake_point(header, netlist, folder, band, vctrl, vdd, guess, name=None, **options):
        runs[name] = (guess, options.get("highest_hz"))
        return {"frequency": 2 * GHZ * (vctrl / 0.5) ** 2 * 1.16 ** (band - 7), "duty": 0.5}

    monkeypatch.setattr(oscillator, "run_point", fake_point)
    oscillator.tuning_points("", "", tmp_path, [0.4, 0.5, 0.6], 0.7, high_edge_hz=2.9 * GHZ)
    middle = oscillator.MIDDLE_FROM_TOP * 2.9 * GHZ * (0.5 / 0.6) ** oscillator.VCTRL_POWER
    assert runs["middle_band7"] == pytest.approx((oscillator.EXPECTED_SHARE * middle, oscillator.SIZED_HIGHEST * middle))
    assert runs["high_band7"] == pytest.approx((oscillator.EXPECTED_SHARE * 2.9 * GHZ,
                                                oscillator.SIZED_HIGHEST * 2.9 * GHZ))
    low = 2 * GHZ * (0.4 / 0.5) ** oscillator.VCTRL_POWER
    assert runs["low_band7"] == pytest.approx((oscillator.EXPECTED_SHARE * low, oscillator.SIZED_HIGHEST * low))


def test_held_frequency_of_the_window_top():
    print("oscillator: band 7's mean frequency over both held steps, none where none ran")
    held = {0.595: ({"frequency": 5.2852e9}, {"frequency": 5.2810e9})}
    assert oscillator.held_frequency(held, 0.5950000001) == pytest.approx(5.2831e9)
    assert oscillator.held_frequency(held, 0.590) is None
    assert oscillator.held_frequency({}, 0.595) is None
    with pytest.raises(TuningError):
        oscillator.held_frequency({0.595: ({"frequency": float("nan")}, {"frequency": 5.2e9})}, 0.595)


def test_scaled_frequency_follows_the_power_of_vctrl():
    print("oscillator: a frequency moved along vctrl's power, both ways")
    assert oscillator.scaled_frequency(4e9, 0.6, 0.3) == pytest.approx(4e9 / 2 ** oscillator.VCTRL_POWER)
    assert oscillator.scaled_frequency(1e9, 0.3, 0.6) == pytest.approx(1e9 * 2 ** oscillator.VCTRL_POWER)
    with pytest.raises(TuningError):
        oscillator.scaled_frequency(-1e9, 0.3, 0.6)


def test_regulator_range_keeps_the_held_points(monkeypatch, tmp_path):
    print("regulator: the range's held steps are kept by vctrl for the bench")
    readings = {0.595: 33.6, 0.600: 31.7}

    def fake_steps(header, netlist, folder, vdd, vctrl):
        return {"frequency": 5.29e9}, {"frequency": 5.28e9}, readings[round(vctrl, 6)]

    monkeypatch.setattr(oscillator, "held_steps", fake_steps)
    monkeypatch.setattr(oscillator, "ramp_range", lambda *arguments: (0.385, 0.620))
    held = {}
    low, high = oscillator.regulator_range("* tt\n.temp 25\n", "", tmp_path, 0.70, held)
    assert (low, high) == (0.385, 0.595)
    assert sorted(held) == [0.595, 0.6]
    assert oscillator.held_frequency(held, high) == pytest.approx(5.285e9)
