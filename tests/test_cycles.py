"""Divider cycle checking tests"""

import numpy as np
import pytest

from montile import cycles
from montile.cycles import CycleError

SEQUENCE = [7, 8, 5, 8, 6, 8, 15, 4] * 2
PERIOD = 200e-12
DELAY = 55e-12


def divider_edges(words, latency=1, first=12, period=PERIOD):
    """ck and fb rising edges of an ideal divider obeying the given latency."""
    lengths = [first] * latency + list(words)
    starts = np.concatenate([[0], np.cumsum(lengths)]) + 3
    ck = np.arange(starts[-1] + 4) * period
    fb = starts * period + DELAY
    return ck, fb


def waveforms(words, latency=1, vdd=0.7, step=5e-12):
    """Sampled ck, fb and program bits, the bits launched 80 ps after each fb edge."""
    ck_edges, fb_edges = divider_edges(words, latency)
    t = np.arange(0.0, ck_edges[-1], step)
    ck = np.where((t % PERIOD) < PERIOD / 2, vdd, 0.0)
    fb = np.zeros_like(t)
    for edge in fb_edges:
        fb[(t >= edge) & (t < edge + 2 * PERIOD)] = vdd
    launched = list(words) + [words[-1]] * 2
    word = np.full(t.shape, launched[0])
    for k, edge in enumerate(fb_edges):
        word[t >= edge + 80e-12] = launched[min(k, len(launched) - 1)]
    bits = [vdd * ((word >> b) & 1) for b in (3, 2, 1, 0)]
    return t, ck, fb, bits, fb_edges


def test_known_sequence_passes():
    print("checking an ideal divider on the test sequence")
    ck, fb = divider_edges(SEQUENCE)
    lengths = cycles.cycle_lengths(fb, ck)
    report = cycles.check(lengths, SEQUENCE)
    assert report.bad == 0
    assert report.latency_errors == 0
    assert report.checked == len(SEQUENCE)


def test_lengths_count_ck_cycles():
    ck, fb = divider_edges([4, 15, 9])
    assert list(cycles.cycle_lengths(fb, ck)) == [12, 4, 15, 9]


def test_swapped_pair_is_caught():
    print("checking a divider that swaps two words")
    swapped = list(SEQUENCE)
    swapped[5], swapped[6] = swapped[6], swapped[5]
    ck, fb = divider_edges(swapped)
    report = cycles.check(cycles.cycle_lengths(fb, ck), SEQUENCE)
    assert report.bad == 2
    assert [k for k, _, _ in report.mismatches] == [6, 7]


def test_early_latency_is_caught():
    print("checking a divider that applies each word one cycle early")
    ck, fb = divider_edges(SEQUENCE, latency=0)
    report = cycles.check(cycles.cycle_lengths(fb, ck), SEQUENCE, latency=1)
    assert report.bad > len(SEQUENCE) // 2
    assert report.latency_errors == report.bad


def test_late_latency_is_caught():
    print("checking a divider that applies each word one cycle late")
    ck, fb = divider_edges(SEQUENCE, latency=2)
    report = cycles.check(cycles.cycle_lengths(fb, ck), SEQUENCE, latency=1, skip=2)
    assert report.bad > len(SEQUENCE) // 2
    assert report.latency_errors == report.bad


def test_missing_fb_edge_is_caught():
    print("checking a run with one fb edge lost")
    ck, fb = divider_edges(SEQUENCE)
    fb = np.delete(fb, 5)
    report = cycles.check(cycles.cycle_lengths(fb, ck), SEQUENCE)
    assert report.bad >= 1


def test_extra_fb_edge_is_caught():
    ck, fb = divider_edges(SEQUENCE)
    fb = np.sort(np.append(fb, fb[4] + 2 * PERIOD))
    report = cycles.check(cycles.cycle_lengths(fb, ck), SEQUENCE)
    assert report.bad >= 1


def test_garbled_edges_fail():
    ck, fb = divider_edges(SEQUENCE)
    with pytest.raises(CycleError):
        cycles.cycle_lengths(fb[::-1], ck)
    with pytest.raises(CycleError):
        cycles.cycle_lengths(np.append(fb, np.nan), ck)
    with pytest.raises(CycleError):
        cycles.cycle_lengths(fb[:1], ck)
    with pytest.raises(CycleError):
        cycles.cycle_lengths(fb, ck[:10])
    with pytest.raises(CycleError):
        cycles.check([], [])


def test_words_read_from_waveforms():
    print("reading launched words from sampled program bits")
    t, ck, fb, bits, fb_edges = waveforms(SEQUENCE)
    words = cycles.launched_words(t, bits, fb_edges, 0.7)
    assert list(words[: len(SEQUENCE)]) == SEQUENCE


def test_whole_waveform_passes_and_pulse_is_two_cycles():
    t, ck, fb, bits, _ = waveforms(SEQUENCE)
    ck_edges = cycles.crossings(t, ck, 0.35, "rise")
    fb_edges = cycles.crossings(t, fb, 0.35, "rise")
    lengths = cycles.cycle_lengths(fb_edges, ck_edges)
    words = cycles.launched_words(t, bits, fb_edges, 0.7)
    report = cycles.check(lengths, words, skip=1)
    assert report.bad == 0
    assert cycles.high_times(t, fb, 0.35, PERIOD).min() == pytest.approx(2.0, abs=0.05)


def test_half_level_bit_fails():
    t, ck, fb, bits, fb_edges = waveforms(SEQUENCE)
    bits[2] = np.full(t.shape, 0.35)
    with pytest.raises(CycleError):
        cycles.launched_words(t, bits, fb_edges, 0.7)


def test_shortest_pulse_either_order():
    t = np.arange(0, 4e-9, 1e-12)
    first_short = np.where(((t > 0.5e-9) & (t < 0.9e-9)) | ((t > 2e-9) & (t < 2.6e-9)), 0.7, 0.0)
    first_long = np.where(((t > 0.5e-9) & (t < 1.1e-9)) | ((t > 2e-9) & (t < 2.4e-9)), 0.7, 0.0)
    assert cycles.high_times(t, first_short, 0.35, PERIOD).min() == pytest.approx(2.0, abs=0.02)
    assert cycles.high_times(t, first_long, 0.35, PERIOD).min() == pytest.approx(2.0, abs=0.02)
    assert cycles.high_times(t, first_long, 0.35, PERIOD).max() == pytest.approx(3.0, abs=0.02)


def test_flat_fb_fails():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(CycleError):
        cycles.high_times(t, np.zeros_like(t), 0.35, PERIOD)
