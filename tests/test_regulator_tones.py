"""Regulator small-signal and noise measurement tests"""

import numpy as np
import pytest

from montile import oscillator
from montile.oscillator import TuningError

WINDOW = oscillator.TONE_WINDOW_S
START = oscillator.TONE_SETTLE_S


def waveform(tones, amplitudes, dc=0.5, drift=0.0, ripple_hz=None, points=6000):
    """A nonuniform time grid with tones of complex amplitude, a drift and a ring ripple."""
    t = np.sort(np.random.default_rng(7).uniform(0, START + WINDOW + 0.2e-9, points))
    v = dc + drift * t
    for frequency, amplitude in zip(tones, amplitudes):
        v = v + (amplitude * np.exp(2j * np.pi * frequency * (t - START))).real
    if ripple_hz:
        v = v + 2e-3 * np.sin(2 * np.pi * ripple_hz * t)
    return t, v


# Tone plan

def test_tone_plan_uses_odd_multiples_below_the_limit():
    print("regulator: tones are odd multiples of the window's reciprocal, below the limit, off every alias")
    for ring in (0.56e9, 1.0e9, 3.4e9, 7.3e9):
        window, loop_tones, response_tones = oscillator.tone_plan(ring)
        multiples = np.concatenate([loop_tones, response_tones]) * window
        assert np.allclose(multiples, np.round(multiples))
        assert np.all(np.round(multiples) % 2 == 1)
        assert np.all(np.round(loop_tones * window) % 4 == 1)
        assert np.all(np.round(response_tones * window) % 4 == 3)
        assert max(loop_tones.max(), response_tones.max()) < oscillator.TONE_LIMIT * ring
        assert loop_tones.size >= 3 and response_tones.size >= 3

        # An odd number of ring cycles, so that every alias f_ring - f is an even multiple
        cycles = ring * window
        assert cycles == pytest.approx(round(cycles)) and round(cycles) % 2 == 1
        aliases = (ring - np.concatenate([loop_tones, response_tones])) * window
        assert np.all(np.round(aliases) % 2 == 0)

    # A slow ring gets the long window, a fast one the short
    assert oscillator.tone_plan(0.8e9)[0] == pytest.approx(2 * WINDOW, rel=0.03)
    assert oscillator.tone_plan(3.0e9)[0] == pytest.approx(WINDOW, rel=0.03)


def test_tone_plan_refuses_a_ring_too_slow():
    print("regulator: a ring too slow for three tones of each kind fails")
    with pytest.raises(TuningError):
        oscillator.tone_plan(0.1e9)
    with pytest.raises(TuningError):
        oscillator.tone_plan(0.0)


# Phasors

def test_phasors_of_known_tones_with_drift_and_ripple():
    print("regulator: phasors of known tones beside a drift and a ring ripple")
    tones = np.array([75e6, 125e6, 175e6, 325e6])
    amplitudes = np.array([1e-3, 0.5e-3 * np.exp(-1j), 2e-3j, 0.25e-3])
    t, v = waveform(tones, amplitudes, drift=2e5, ripple_hz=3.1e9)
    found = oscillator.phasors(t, v, tones, START)
    assert np.allclose(found, amplitudes, atol=2e-5)

    # A sine read as a cosine would turn the phase by 90 degrees: catch a swapped sign
    assert np.angle(found[2]) == pytest.approx(np.pi / 2, abs=0.02)


def test_phasors_refuse_tones_off_the_grid():
    print("regulator: a tone that is not a whole number of cycles fails")
    t, v = waveform([75e6], [1e-3])
    with pytest.raises(TuningError):
        oscillator.phasors(t, v, [80e6], START)
    with pytest.raises(TuningError):
        oscillator.phasors(t, v, [75e6, 75e6], START)
    with pytest.raises(TuningError):
        oscillator.phasors(t, v, [], START)


# Margin and bandwidth from tones

def one_pole_loop(frequency, gain, pole, delay=0.0):
    s = 2j * np.pi * np.asarray(frequency)
    return gain / (1 + s / (2 * np.pi * pole)) * np.exp(-s * delay)


def test_tone_margin_of_a_known_loop():
    print("regulator: crossover and margin of a known loop at a few tones")
    tones = np.array([75e6, 125e6, 225e6, 325e6, 525e6])
    # Gain 100, pole 2 MHz: crossover at 200 MHz; 1 ns of delay takes 72 deg there
    loop = one_pole_loop(tones, 100, 2e6, delay=1e-9)
    crossover, margin = oscillator.tone_margin(tones, loop)
    assert crossover == pytest.approx(200e6, rel=0.03)
    assert margin == pytest.approx(180 - 90.6 - 72, abs=2.5)


def test_tone_margin_refuses_positive_feedback_and_no_crossing():
    print("regulator: margin refuses positive feedback and a loop that never crosses")
    tones = np.array([75e6, 125e6, 225e6, 325e6])
    with pytest.raises(TuningError):
        oscillator.tone_margin(tones, -one_pole_loop(tones, 100, 2e6))
    with pytest.raises(TuningError):
        oscillator.tone_margin(tones, one_pole_loop(tones, 1000, 2e6))
    with pytest.raises(TuningError):
        oscillator.tone_margin(tones, one_pole_loop(tones, 10, 2e6))
    with pytest.raises(TuningError):
        oscillator.tone_margin(tones[::-1], one_pole_loop(tones, 100, 2e6))


def test_tone_bandwidth_of_a_known_follower():
    print("regulator: closed-loop bandwidth at a few tones, both orders of neighbours")
    tones = np.array([75e6, 175e6, 275e6, 375e6, 575e6])
    response = 1 / (1 + 1j * tones / 300e6)
    assert oscillator.tone_bandwidth(tones, response) == pytest.approx(300e6, rel=0.05)
    # Between tones far apart the log interpolation reads a few per cent low
    assert oscillator.tone_bandwidth(tones, 1 / (1 + 1j * tones / 150e6)) == pytest.approx(150e6, rel=0.1)
    with pytest.raises(TuningError):
        oscillator.tone_bandwidth(tones, 1 / (1 + 1j * tones / 30e6))
    with pytest.raises(TuningError):
        oscillator.tone_bandwidth(tones, np.ones(tones.size))
    with pytest.raises(TuningError):
        oscillator.tone_bandwidth(tones[:-1], response)


def test_small_signal_figures_of_a_synthetic_run():
    print("regulator: loop gain and response read back from a synthetic small-signal table")
    ring = 3.4e9
    window, loop_tones, response_tones = oscillator.tone_plan(ring)
    t = np.linspace(0, START + window + 0.2e-9, 60001)

    # vreg = -T feedback at loop tones, vreg = H vctrl at response tones
    injected = 0.25e-3
    gain = one_pole_loop(loop_tones, 80, 3e6)
    feedback_amplitude = injected / (1 + gain)
    vreg_loop = -gain * feedback_amplitude
    response = 1 / (1 + 1j * response_tones / 400e6)
    ck = np.where((t * ring) % 1 < 0.5, 0.7, 0.0)

    def tones_of(frequencies, amplitudes, dc):
        return dc + sum((a * np.exp(2j * np.pi * f * (t - START))).real for f, a in zip(frequencies, amplitudes))

    vreg = tones_of(loop_tones, vreg_loop, 0.5) + tones_of(response_tones, injected * response, 0)
    feedback = tones_of(loop_tones, feedback_amplitude, 0.5) + tones_of(response_tones, injected * response, 0)
    vctrl = tones_of(response_tones, np.full(response_tones.size, injected), 0.5)
    table = np.zeros((t.size, 12))
    table[:, 0::2] = t[:, None]
    table[:, 1], table[:, 3], table[:, 5], table[:, 7] = ck, vreg, feedback, vctrl
    found = oscillator.small_signal_figures(table, 0.7, loop_tones, response_tones, window=window)
    assert found["ring_frequency"] == pytest.approx(ring, rel=1e-3)
    assert np.allclose(found["loop_gain"], gain, rtol=0.02)
    assert np.allclose(found["response"], response, rtol=0.02)
    assert found["vreg"] == pytest.approx(0.5, abs=1e-4)

    # A tone above the ring's limit fails
    with pytest.raises(TuningError):
        oscillator.small_signal_figures(table, 0.7, np.append(loop_tones, 2.975e9), response_tones, window=window)


# Noise

def test_noise_at_known_points():
    print("regulator: noise density read at 1 and 10 MHz")
    frequency = 1e5 * 10 ** (np.arange(41) / 10)
    density = 4e-9 * (1 + 1e6 / frequency)
    assert oscillator.noise_at(frequency, density) == pytest.approx([8e-9, 4.4e-9])

    # Unequal values in either order are each read at their own frequency
    assert oscillator.noise_at(frequency, density[::-1])[0] != oscillator.noise_at(frequency, density)[0]


def test_noise_at_refuses_missing_points_and_garbled_input():
    print("regulator: noise without the wanted points, or garbled, fails")
    frequency = np.geomspace(2e5, 5e6, 20)
    with pytest.raises(TuningError):
        oscillator.noise_at(frequency, np.full(20, 4e-9))
    frequency = 1e5 * 10 ** (np.arange(41) / 10)
    with pytest.raises(TuningError):
        oscillator.noise_at(frequency, np.full(41, np.nan))
    with pytest.raises(TuningError):
        oscillator.noise_at(frequency, np.full(40, 4e-9))


# Decks

def test_noise_deck_keeps_the_sparse_solver(tmp_path):
    print("regulator: the noise deck runs .noise at vreg without KLU")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt regulator vctrl vreg ibias vdd vss\n.ends\n.subckt ring vreg b2 b1 b0 ck vdd vss\n.ends\n")
    deck = oscillator.noise_deck("* header", netlist, 0, 0.4, "noise")
    assert "noise v(vreg) vset dec 10 1e5 1e9" in deck
    assert "klu" not in deck.lower()
    assert "vset vctrl 0 dc 0.400000 ac 1" in deck


def test_start_nodeset_puts_nodes_at_vctrl():
    print("oscillator: operating-point guess at vctrl")
    assert oscillator.start_nodeset(0.4, ("vreg", "feedback")) == \
        ".nodeset v(ibias)={0.5*vdd} v(vreg)=0.4000 v(feedback)=0.4000"


def test_tone_step_of_known_rings():
    print("regulator tones: 40 steps a ring cycle, within the tones' own range of steps")
    assert oscillator.tone_step(5e9) == pytest.approx(5e-12)
    assert oscillator.tone_step(2e9) == pytest.approx(12.5e-12)
    assert oscillator.tone_step(0.5e9) == pytest.approx(15e-12)
    assert oscillator.tone_step(100e9) == pytest.approx(oscillator.STEP_RANGE_S[0])
    assert oscillator.step_for(0.5e9) == pytest.approx(10e-12)
    with pytest.raises(TuningError):
        oscillator.tone_step(0.0)
