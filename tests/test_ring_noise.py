"""Ring ISF and noise tests"""

import json
import re
from pathlib import Path

import numpy as np
import pytest

from montile import ring_noise
from montile.ring_noise import LinearityError, RingNoise, RingNoiseError
from montile.spice import SimulationError

PERIOD = 1 / 3.0e9
Q_MAX = 10e-15
CHARGE = 0.2e-15


def known_gamma(x):
    """An ISF with unequal lobes and a mean, so that a sign or a factor shows."""
    return 0.6 * np.sin(x) + 0.25 * np.cos(2 * x) + 0.08


def synthetic_runs(kick_times, cycles=400, drift=0.0):
    """Reference and kicked rising edges for kicks that follow known_gamma.

    Each kick delays every later edge by -Gamma (dq / q_max) T / (2 pi), the phase measured
    from the kicked run's own last edge.
    """
    reference = 1e-9 + PERIOD * np.arange(cycles) + drift * np.arange(cycles) ** 2
    kicked = reference.copy()
    expected = []
    for time in kick_times:
        last = np.flatnonzero(kicked < time)[-1]
        x = 2 * np.pi * (time - kicked[last]) / (reference[last + 1] - reference[last])
        gamma = known_gamma(x)
        expected.append((x, gamma))
        kicked[last + 1:] += -gamma * (CHARGE / Q_MAX) * PERIOD / (2 * np.pi)
    return reference, kicked, expected


# Edges

def test_rising_edges_of_a_sine():
    print("ring noise: cubic edge times on a sampled sine")
    t = np.linspace(0, 10 * PERIOD, 2001)
    v = 0.3 + 0.3 * np.sin(2 * np.pi * t / PERIOD)
    edges = ring_noise.rising_edges(t, v, 0.3)
    expected = PERIOD * np.arange(1, 10)
    assert edges.size == expected.size
    assert np.max(np.abs(edges - expected)) < 1e-17


def test_rising_edges_refuse_garbled_waveforms():
    print("ring noise: edges refuse NaN, short and mismatched waveforms")
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(RingNoiseError):
        ring_noise.rising_edges(t, np.full(100, np.nan), 0.3)
    with pytest.raises(RingNoiseError):
        ring_noise.rising_edges([], [], 0.3)
    with pytest.raises(RingNoiseError):
        ring_noise.rising_edges(t, t[:-1], 0.3)


# Kick plan

def test_kick_order_covers_every_phase_once_a_node():
    print("ring noise: kick order")
    order = ring_noise.kick_order(5, 20)
    assert len(order) == 100
    for node in range(5):
        assert sorted(index for n, index in order if n == node) == list(range(20))


def test_kick_schedule_leaves_a_settled_edge_between_kicks():
    print("ring noise: kick schedule on ideal edges")
    edges = 1e-9 + PERIOD * np.arange(400)
    order = ring_noise.kick_order(5, 20)
    kicks = ring_noise.kick_schedule(edges, order, 20, CHARGE, double=(0, 7), start_s=2e-9)
    assert len(kicks) == 101
    doubled = [number for number, kick in enumerate(kicks) if kick.charge_c > 1.5 * CHARGE]
    assert len(doubled) == 1
    twin, double = kicks[doubled[0] - 1], kicks[doubled[0]]
    assert (twin.node, twin.index, double.node, double.index) == (0, 7, 0, 7)
    assert double.charge_c == pytest.approx(2 * CHARGE) and twin.charge_c == pytest.approx(CHARGE)
    for first, second in zip(kicks, kicks[1:]):
        settled = first.time_s + ring_noise.KICK_HALF_WIDTH_S + ring_noise.SETTLE_FRACTION * PERIOD
        between = edges[(edges >= settled) & (edges < second.time_s - ring_noise.KICK_HALF_WIDTH_S)]
        assert between.size >= 1
    phases = [((kick.time_s - 1e-9) / PERIOD % 1) * 20 for kick in kicks]
    assert np.allclose(phases, [kick.index for kick in kicks], atol=1e-6)


def test_extrapolated_edges_continue_the_fitted_line():
    print("ring noise: planned edges from a short run's last edges")
    edges = 1e-9 + PERIOD * np.arange(30) - 2e-12 * np.exp(-np.arange(30) / 3)
    planned = ring_noise.extrapolated_edges(edges, edges[22], 100)
    assert planned.size == 100
    assert np.array_equal(planned[:30], edges)
    assert np.allclose(planned[30:], 1e-9 + PERIOD * np.arange(30, 100), rtol=0, atol=2e-14)
    assert np.all(np.diff(planned) > 0)


def test_extrapolated_edges_refuse_garbled_edges():
    print("ring noise: planned edges refuse NaN and too few edges")
    edges = 1e-9 + PERIOD * np.arange(30)
    with pytest.raises(RingNoiseError):
        ring_noise.extrapolated_edges(np.append(edges, np.nan), 0.0, 50)
    with pytest.raises(RingNoiseError):
        ring_noise.extrapolated_edges(edges, edges[-2], 50)
    with pytest.raises(RingNoiseError):
        ring_noise.extrapolated_edges(edges[::-1], 0.0, 50)


def test_kick_schedule_fails_on_a_short_run():
    print("ring noise: too short a reference run fails")
    edges = 1e-9 + PERIOD * np.arange(20)
    with pytest.raises(RingNoiseError):
        ring_noise.kick_schedule(edges, ring_noise.kick_order(5, 20), 20, CHARGE)


# ISF from edge times

def test_isf_from_synthetic_edges_has_known_size_and_sign():
    print("ring noise: Gamma from synthetic edge times against the known ISF")
    edges = 1e-9 + PERIOD * np.arange(400)
    order = [(0, index) for _, index in ring_noise.kick_order(1, 24)]
    kicks = ring_noise.kick_schedule(edges, order, 24, CHARGE, start_s=2e-9)
    times = [kick.time_s for kick in kicks]
    reference, kicked, expected = synthetic_runs(times)
    shifts, phases = ring_noise.kick_shifts(reference, kicked, times, ring_noise.SETTLE_FRACTION * PERIOD)
    gamma = ring_noise.phase_shift(shifts, PERIOD) * Q_MAX / CHARGE
    x, truth = np.array(expected).T
    assert np.allclose(np.angle(np.exp(1j * (phases - x))), 0, atol=1e-9)
    assert np.allclose(gamma, truth, rtol=1e-6, atol=1e-6)

    # Interpolate onto the grid, which the lag moves the kicks off by a little
    grid = ring_noise.isf_on_grid(phases, gamma, 24)
    assert np.allclose(grid, known_gamma(2 * np.pi * np.arange(24) / 24), atol=1e-2)


def test_isf_on_grid_from_nine_kicks_of_a_known_isf():
    print("ring noise: Gamma on the bias grid from nine kicks off the grid")
    phases = 2 * np.pi * (np.arange(9) + 0.3) / 9
    grid = ring_noise.isf_on_grid(phases, known_gamma(phases), 20)
    assert np.allclose(grid, known_gamma(2 * np.pi * np.arange(20) / 20), atol=1e-9)

    # Kicks in any order give the same grid
    order = np.array([4, 0, 8, 2, 6, 1, 5, 3, 7])
    again = ring_noise.isf_on_grid(phases[order], known_gamma(phases[order]), 20)
    assert np.allclose(again, grid, atol=1e-12)


def test_isf_on_grid_keeps_the_plateaus_of_a_square_isf():
    print("ring noise: Gamma_rms of a square ISF from nine kicks")
    x = 2 * np.pi * np.arange(2000) / 2000
    square = np.tanh(4 * np.sin(x))
    phases = 2 * np.pi * (np.arange(9) + 0.5) / 9
    grid = ring_noise.isf_on_grid(phases, np.tanh(4 * np.sin(phases)), 20)
    truth = np.sqrt(np.mean(square**2))
    assert np.sqrt(np.mean(grid**2)) == pytest.approx(truth, rel=0.02)


def test_isf_on_grid_refuses_too_few_phases():
    print("ring noise: Gamma from two distinct phases fails")
    with pytest.raises(RingNoiseError):
        ring_noise.isf_on_grid([0.1, 0.1, 2.0], [0.2, 0.2, -0.3], 20)
    with pytest.raises(RingNoiseError):
        ring_noise.isf_on_grid([0.1, 1.0, 2.0], [0.2, float("nan"), -0.3], 20)


def test_measurement_plan_holds_20_to_50_kicks():
    print("ring noise: the measurement's kick plan, with the doubled kick off the kick grid")
    order = ring_noise.kick_order(len(ring_noise.NODES), ring_noise.KICK_POINTS)
    edges = 1e-9 + PERIOD * np.arange(400)
    double = 17 * ring_noise.KICK_POINTS / ring_noise.PHASE_POINTS
    kicks = ring_noise.kick_schedule(edges, order, ring_noise.KICK_POINTS, CHARGE, double=(0, double), start_s=2e-9)
    assert 20 <= len(kicks) <= 50
    assert len(kicks) == len(order) + 2
    for node in range(1, len(ring_noise.NODES)):
        assert sorted(kick.index for kick in kicks if kick.node == node) == list(range(ring_noise.KICK_POINTS))

    # A single kick and its doubled twin, next to each other at 17/20 of a period
    doubled = [number for number, kick in enumerate(kicks) if kick.charge_c > 1.5 * CHARGE]
    assert len(doubled) == 1
    twin, double_kick = kicks[doubled[0] - 1], kicks[doubled[0]]
    assert (twin.node, double_kick.node) == (0, 0)
    assert twin.index == pytest.approx(double) and double_kick.index == pytest.approx(double)
    assert twin.charge_c == pytest.approx(CHARGE)
    assert ((double_kick.time_s - 1e-9) / PERIOD) % 1 == pytest.approx(17 / 20)


def test_kick_schedule_refuses_a_double_on_a_node_never_kicked():
    print("ring noise: a doubled kick on a node outside the order fails")
    edges = 1e-9 + PERIOD * np.arange(400)
    with pytest.raises(RingNoiseError):
        ring_noise.kick_schedule(edges, ring_noise.kick_order(2, 9), 9, CHARGE, double=(4, 3.6))


def test_isf_survives_a_drifting_period():
    print("ring noise: Gamma with both runs drifting alike")
    edges = 1e-9 + PERIOD * np.arange(400)
    kicks = ring_noise.kick_schedule(edges, [(0, index) for _, index in ring_noise.kick_order(1, 20)],
                                     20, CHARGE, start_s=2e-9)
    times = [kick.time_s for kick in kicks]
    reference, kicked, expected = synthetic_runs(times, drift=2e-17)
    shifts, _ = ring_noise.kick_shifts(reference, kicked, times, ring_noise.SETTLE_FRACTION * PERIOD)
    gamma = ring_noise.phase_shift(shifts, PERIOD) * Q_MAX / CHARGE
    assert np.allclose(gamma, np.array(expected)[:, 1], rtol=1e-3, atol=1e-3)


def test_blank_run_cancels_the_breakpoint_steps():
    print("ring noise: Gamma against a blank run that shares the kicks' breakpoint steps")
    edges = 1e-9 + PERIOD * np.arange(400)
    kicks = ring_noise.kick_schedule(edges, [(0, index) for _, index in ring_noise.kick_order(1, 20)],
                                     20, CHARGE, start_s=2e-9)
    times = np.array([kick.time_s for kick in kicks])
    plain, kicked, expected = synthetic_runs(times)

    # Move every later edge of both runs by a step of up to 30 fs at each kick
    steps = 30e-15 * np.sin(np.arange(times.size) * 2.3)
    offsets = np.array([np.sum(steps[times < edge]) for edge in plain])
    blank = plain + offsets
    kicked = kicked + offsets

    shifts, _ = ring_noise.kick_shifts(blank, kicked, times, ring_noise.SETTLE_FRACTION * PERIOD)
    gamma = ring_noise.phase_shift(shifts, PERIOD) * Q_MAX / CHARGE
    assert np.allclose(gamma, np.array(expected)[:, 1], rtol=1e-6, atol=1e-6)

    # Against the plain run the steps show as Gamma errors near 0.03
    shifts, _ = ring_noise.kick_shifts(plain, kicked, times, ring_noise.SETTLE_FRACTION * PERIOD)
    wrong = ring_noise.phase_shift(shifts, PERIOD) * Q_MAX / CHARGE
    assert np.max(np.abs(wrong - np.array(expected)[:, 1])) > 0.02


def test_phase_shift_sign():
    print("ring noise: a later edge is a phase lag")
    assert ring_noise.phase_shift(1e-12, 1e-9) == pytest.approx(-2 * np.pi * 1e-3)
    assert ring_noise.phase_shift(-1e-12, 1e-9) == pytest.approx(2 * np.pi * 1e-3)


def test_kick_shifts_refuse_garbled_edges():
    print("ring noise: kick shifts refuse empty, NaN, unordered and crowded inputs")
    edges = 1e-9 + PERIOD * np.arange(50)
    with pytest.raises(RingNoiseError):
        ring_noise.kick_shifts([], edges, [2e-9], 0.5 * PERIOD)
    with pytest.raises(RingNoiseError):
        ring_noise.kick_shifts(edges, np.where(edges > 5e-9, np.nan, edges), [2e-9], 0.5 * PERIOD)
    with pytest.raises(RingNoiseError):
        ring_noise.kick_shifts(edges, edges[::-1], [2e-9], 0.5 * PERIOD)
    with pytest.raises(RingNoiseError):
        ring_noise.kick_shifts(edges, edges, [2e-9, 2.1e-9], 0.5 * PERIOD)
    with pytest.raises(RingNoiseError):
        ring_noise.kick_shifts(edges, edges + 0.3 * PERIOD, [2e-9], 0.5 * PERIOD)


# Linearity

def test_linearity_passes_a_doubled_shift():
    print("ring noise: twice the charge, twice the shift")
    assert ring_noise.check_linearity(-400e-15, -806e-15) == pytest.approx(2.015)


@pytest.mark.parametrize("single, double", [(-400e-15, -600e-15), (-400e-15, -1000e-15),
                                            (-400e-15, 800e-15), (40e-15, 80e-15)])
def test_linearity_failure_raises(single, double):
    print(f"ring noise: single {single * 1e15:.0f} fs, doubled {double * 1e15:.0f} fs must fail")
    with pytest.raises(LinearityError):
        ring_noise.check_linearity(single, double)


def test_linearity_refuses_nan():
    print("ring noise: a NaN shift fails")
    with pytest.raises(RingNoiseError):
        ring_noise.check_linearity(np.nan, 1e-12)


# Noise fit and capacitance

def test_fit_recovers_thermal_and_flicker():
    print("ring noise: S = A + K / f from a synthetic spectrum")
    f = ring_noise.noise_frequencies()
    thermal, flicker = 2.0e-23, 1.0e-18
    a, k = ring_noise.fit_noise(f, thermal + flicker / f)
    assert a == pytest.approx(thermal, rel=1e-6)
    assert k == pytest.approx(flicker, rel=1e-6)

    # Swap the sizes, so that a fit that mixes the parts shows
    a, k = ring_noise.fit_noise(f, 5.0e-24 + 3.0e-17 / f)
    assert a == pytest.approx(5.0e-24, rel=1e-6, abs=0)
    assert k == pytest.approx(3.0e-17, rel=1e-6, abs=0)


@pytest.mark.parametrize("frequency, density", [([], []), ([1e3, 1e4, 1e5, np.nan], [1, 1, 1, 1]),
                                                ([1e3, 1e4, 1e5, 1e6], [1, 1, 1]),
                                                ([1e3, 1e4, 1e5, 1e6], [1, -1, 1, 1]),
                                                ([1e3, 1e4, 1e5, 1e6], [1e-20, 1e-24, 1e-18, 1e-26])])
def test_fit_refuses_garbled_spectra(frequency, density):
    print("ring noise: the fit refuses empty, NaN, mismatched, negative and ragged spectra")
    with pytest.raises(RingNoiseError):
        ring_noise.fit_noise(frequency, density)


def test_node_capacitance_from_admittance():
    print("ring noise: C from |Y| at a low and a high frequency")
    conductance, capacitance = 1e-4, 30e-15
    high = np.hypot(conductance, 2 * np.pi * 1e10 * capacitance)
    assert ring_noise.node_capacitance(conductance, high, 1e10) == pytest.approx(capacitance, rel=1e-9)
    with pytest.raises(RingNoiseError):
        ring_noise.node_capacitance(high, conductance, 1e10)


def test_full_swing_charge_of_a_triangle():
    print("ring noise: q_max of a node swinging 0.5 V on 20 fF")
    voltage = np.concatenate([np.linspace(0, 0.5, 50), np.linspace(0.5, 0, 50)[1:]])
    assert ring_noise.full_swing_charge(voltage, np.full(voltage.size, 20e-15)) == pytest.approx(10e-15, rel=1e-6, abs=0)
    with pytest.raises(RingNoiseError):
        ring_noise.full_swing_charge(voltage, np.zeros(voltage.size))


def test_read_noise_refuses_a_garbled_file(tmp_path):
    print("ring noise: a garbled or short noise table fails")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e3 oops 1e3 2\n1e4 1 1e4 2\n")
    with pytest.raises(SimulationError):
        ring_noise.read_noise(garbled)
    short = tmp_path / "short.txt"
    short.write_text("1e3 1e-11 1e3 1e-7\n1e4 1e-11 1e4 1e-7\n")
    with pytest.raises(RingNoiseError):
        ring_noise.read_noise(short)


# Phase noise

def sinusoidal_ring(points=2000, nodes=5, gamma0=0.5, mean=0.1, thermal=2e-23, flicker=0.0):
    """A ring whose nodes share Gamma = gamma0 sin x + mean, white noise, pull-up in the first half."""
    phase = 2 * np.pi * np.arange(points) / points
    isf = np.tile(gamma0 * np.sin(phase) + mean, (nodes, 1))
    return RingNoise(3.0e9, [f"phase{k}" for k in range(nodes)], phase, isf, np.full(nodes, Q_MAX),
                     np.full((nodes, points), thermal), np.full((nodes, points), flicker),
                     np.tile(phase < np.pi, (nodes, 1)), run="synthetic")


def test_thermal_phase_noise_matches_the_closed_form():
    print("ring noise: thermal S_phi against Gamma_rms^2 A / (q_max^2 omega^2)")
    gamma0, mean, thermal = 0.5, 0.1, 2e-23
    ring = sinusoidal_ring(gamma0=gamma0, mean=mean, thermal=thermal)
    f = np.array([1e6, 1e7])
    closed = 5 * (gamma0**2 / 2 + mean**2) * thermal / (Q_MAX**2 * (2 * np.pi * f) ** 2)
    assert np.allclose(ring.phase_noise(f), closed, rtol=1e-9)
    assert np.allclose(ring.gamma_rms(), np.sqrt(gamma0**2 / 2 + mean**2))
    assert np.allclose(ring.gamma_dc(), mean)


def test_flicker_phase_noise_matches_the_closed_form():
    print("ring noise: flicker S_phi through each pair's effective Gamma_dc")
    gamma0, mean, flicker = 0.5, 0.1, 1e-18
    ring = sinusoidal_ring(gamma0=gamma0, mean=mean, thermal=0.0, flicker=flicker)
    f = np.array([1e5, 1e6])
    pairs = (gamma0 / np.pi + mean / 2) ** 2 + (-gamma0 / np.pi + mean / 2) ** 2
    closed = 5 * pairs * flicker / (Q_MAX**2 * (2 * np.pi * f) ** 2 * f)
    assert np.allclose(ring.phase_noise(f), closed, rtol=1e-3)


def test_ring_noise_round_trip_and_refusals():
    print("ring noise: JSON round trip, and mismatched or missing fields fail")
    ring = sinusoidal_ring(points=32, flicker=1e-18)
    again = RingNoise.from_dict(json.loads(json.dumps(ring.to_dict())))
    assert np.allclose(again.phase_noise(1e6), ring.phase_noise(1e6))
    data = ring.to_dict()
    with pytest.raises(RingNoiseError):
        RingNoise.from_dict({key: value for key, value in data.items() if key != "isf"})
    with pytest.raises(RingNoiseError):
        RingNoise.from_dict({**data, "isf": np.zeros((5, 31)).tolist()})
    with pytest.raises(RingNoiseError):
        RingNoise.from_dict({**data, "thermal_a2_per_hz": np.full((5, 32), np.nan).tolist()})
    with pytest.raises(RingNoiseError):
        RingNoise.from_dict({**data, "phase": []})
    with pytest.raises(RingNoiseError):
        ring.phase_noise([0.0, 1e6])


# Decks

def test_kick_deck_carries_each_kick_as_a_triangle(tmp_path):
    print("ring noise: kick sources in the transient deck")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring vreg band2 band1 band0 ck vdd vss\n.ends\n")
    kicks = [ring_noise.Kick(2, 3, 3e-9, CHARGE), ring_noise.Kick(2, 4, 4e-9, 2 * CHARGE)]
    deck = ring_noise.transient_deck("* nokit header", netlist, 7, 0.49, "kicked", 6e-9, 1.6e-12, kicks=kicks)
    assert "ikick_phase2 0 xring.phase2 pwl(" in deck
    assert f"{3e-9:.9e} {CHARGE / ring_noise.KICK_HALF_WIDTH_S:.6e}" in deck
    assert f"{4e-9:.9e} {2 * CHARGE / ring_noise.KICK_HALF_WIDTH_S:.6e}" in deck
    assert "wrdata kicked.txt v(ck)\n" in deck
    assert "method=trap" in deck


def test_blank_deck_keeps_every_breakpoint_at_zero_charge(tmp_path):
    print("ring noise: the blank deck has the kicked deck's source corners")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring vreg band2 band1 band0 ck vdd vss\n.ends\n")
    kicks = [ring_noise.Kick(0, 3, 3e-9, CHARGE), ring_noise.Kick(4, 4, 4e-9, 2 * CHARGE)]
    blank_kicks = [ring_noise.Kick(kick.node, kick.index, kick.time_s, 0.0) for kick in kicks]
    kicked = ring_noise.transient_deck("* nokit header", netlist, 7, 0.49, "kicked", 6e-9, 1.6e-12, kicks=kicks)
    blank = ring_noise.transient_deck("* nokit header", netlist, 7, 0.49, "blank", 6e-9, 1.6e-12, kicks=blank_kicks)

    def corners(deck):
        values = re.findall(r"([0-9.]+e[-+][0-9]+) ([-0-9.e+]+)", deck.split("* Charge kicks")[1].split(".control")[0])
        return [float(time) for time, _ in values], [float(current) for _, current in values]

    kicked_times, kicked_currents = corners(kicked)
    blank_times, blank_currents = corners(blank)
    assert kicked_times == blank_times and len(blank_times) == 6
    assert max(kicked_currents) == pytest.approx(2 * CHARGE / ring_noise.KICK_HALF_WIDTH_S)
    assert all(current == 0 for current in blank_currents)
    assert "ikick_phase0 0 xring.phase0 pwl(" in blank and "ikick_phase4 0 xring.phase4 pwl(" in blank


def test_noise_deck_holds_every_output_and_keeps_the_sparse_solver(tmp_path):
    print("ring noise: noise deck")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring vreg band2 band1 band0 ck vdd vss\n.ends\n")
    bias = [(0.49, [0.0, 0.5, 0.1, 0.4, 0.25]), (0.49, [0.5, 0.0, 0.4, 0.1, 0.25])]
    deck = ring_noise.noise_deck("* nokit header", netlist, 7, bias)
    assert deck.count("noise v(sense_") == 10
    for node in ring_noise.NODES:
        assert f"hsense_{node} sense_{node} 0 vhold_{node} 1" in deck
    assert "klu" not in deck.lower()
    options = [line.split()[1:] for line in deck.splitlines() if line.startswith(".option")]
    assert len(options) == 1 and "noopiter" in options[0] and "rshunt=1e10" in options[0]


# Operating point

CASES = Path(__file__).resolve().parent / "cases" / "operating_point"


# vreg held at the case logs' 20 bias points, from the alter lines of their deck
CASE_VREG = (0.511879, 0.511850, 0.511866, 0.511897, 0.511879, 0.511850, 0.511868, 0.511898, 0.511881, 0.511851,
             0.511868, 0.511899, 0.511882, 0.511853, 0.511870, 0.511901, 0.511884, 0.511855, 0.511872, 0.511901)


def ring_case(name):
    """A ring noise log of the case folder, band 5 at tt_0v70_25c, and its bias points' vreg."""
    return (CASES / name).read_text(), [(vreg, [0.0] * 5) for vreg in CASE_VREG]


@pytest.mark.parametrize("band", range(8))
def test_decoder_switches_off_one_plate_a_band(band):
    print(f"ring noise: band {band} turns off plates 0 to {band - 1} and leaves the rest on")
    levels = ring_noise.decoder_levels(band)
    for k in range(7):
        assert levels[f"off{k}"] == ("vdd", int(k < band))
        assert levels[f"load{k}"] == ("vreg", int(k >= band))
    assert ("any10_p1" in levels) == (band in (0, 1, 4, 5))


def test_decoder_windows_follow_each_rail():
    print("ring noise: a load driver's window follows vreg, a gate's follows vdd")
    windows = ring_noise.decoder_windows(5, 0.7, 0.5)
    tolerance = ring_noise.DECODER_TOLERANCE_V
    assert windows["load6"] == pytest.approx((0.5 - tolerance, 0.5 + tolerance))
    assert windows["off0"] == pytest.approx((0.7 - tolerance, 0.7 + tolerance))
    assert windows["load0"] == pytest.approx((-tolerance, tolerance))
    with pytest.raises(ring_noise.OperatingPointError):
        ring_noise.decoder_windows(5, 0.7, float("nan"))


def test_noise_log_on_the_intended_solution_passes():
    print("ring noise: the band decoder of a real log sits on its rails at every point")
    log, bias = ring_case("ring_intended.log")
    assert len(bias) == ring_noise.PHASE_POINTS
    readings = ring_noise.check_noise_log(log, 5, 0.7, bias)
    assert readings[3]["any10_p1"] == pytest.approx(0.7, abs=1e-3)


def test_noise_log_on_another_solution_fails():
    print("ring noise: any10_p1 0.63 V from vdd at one point must fail and be named")
    log, bias = ring_case("ring_other_solution.log")
    with pytest.raises(ring_noise.OperatingPointError, match="point 3.*any10_p1"):
        ring_noise.check_noise_log(log, 5, 0.7, bias)

    # The same log read at another band code puts other gates on the wrong rail
    good, bias = ring_case("ring_intended.log")
    with pytest.raises(ring_noise.OperatingPointError, match="off5"):
        ring_noise.check_noise_log(good, 6, 0.7, bias)


def test_noise_log_without_its_check_fails():
    print("ring noise: a missing or garbled decoder line, or a missing point, must fail")
    log, bias = ring_case("ring_intended.log")
    with pytest.raises(ring_noise.OperatingPointError, match="lacks"):
        ring_noise.check_noise_log(re.sub(r"^point07_off3 = .*$", "", log, flags=re.MULTILINE), 5, 0.7, bias)
    with pytest.raises(ring_noise.OperatingPointError, match="unreadable"):
        ring_noise.check_noise_log(re.sub(r"^(point07_off3 = )\S+$", r"\g<1>7.0e-0Note:", log, flags=re.MULTILINE),
                                   5, 0.7, bias)
    with pytest.raises(ring_noise.OperatingPointError, match="lacks"):
        ring_noise.check_noise_log(log, 5, 0.7, bias + [bias[0]])
    with pytest.raises(ring_noise.OperatingPointError):
        ring_noise.check_noise_log("", 5, 0.7, bias)


def test_noise_deck_prints_the_decoder_at_every_point(tmp_path):
    print("ring noise: one operating point and its decoder lines a bias point")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring vreg band2 band1 band0 ck vdd vss\n.ends\n")
    bias = [(0.49, [0.0, 0.5, 0.1, 0.4, 0.25]), (0.49, [0.5, 0.0, 0.4, 0.1, 0.25])]
    deck = ring_noise.noise_deck("* nokit header", netlist, 5, bias)
    assert deck.count("\nop\n") == 2
    assert "let point01_any10_p1 = v(xring.any10_p1)" in deck
    assert "print point01_band2_n" in deck
