"""Divider cycle checking"""

from dataclasses import dataclass, field

import numpy as np

from montile.measure import crossings


class CycleError(ValueError):
    """Edges or program bits too garbled or sparse to check"""


@dataclass
class CycleReport:
    checked: int
    bad: int
    latency_errors: int
    mismatches: list = field(default_factory=list)


def _edges(name, values, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise CycleError(f"{name} edges are not a list of times")
    if not np.all(np.isfinite(values)):
        raise CycleError(f"{name} edges hold a value that is not finite")
    if values.size < least:
        raise CycleError(f"found {values.size} {name} edges, need {least}")
    if np.any(np.diff(values) <= 0):
        raise CycleError(f"{name} edges are not in time order")
    return values


def cycle_lengths(fb_edges, ck_edges):
    """Length of each interval between fb rising edges, in ck rising edges."""
    fb_edges = _edges("fb", fb_edges, 2)
    ck_edges = _edges("ck", ck_edges, 2)

    # Refuse fb edges outside the clocked span
    if fb_edges[0] < ck_edges[0] or fb_edges[-1] > ck_edges[-1]:
        raise CycleError("fb edges lie outside the span of the ck edges")

    # Count ck edges in each half-open interval
    index = np.searchsorted(ck_edges, fb_edges, side="right")
    return np.diff(index)


def launched_words(t, bits, fb_edges, vdd):
    """Word on the program bits in each interval after an fb edge, most significant bit first.

    Each bit is read halfway between two fb edges, and a bit that is not within
    a fifth of vdd of a rail fails.
    """
    t = np.asarray(t, dtype=float)
    fb_edges = _edges("fb", fb_edges, 2)
    if vdd <= 0:
        raise CycleError("vdd must be positive")
    if len(bits) == 0:
        raise CycleError("no program bits given")
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(t)):
        raise CycleError("time is not an increasing list of finite values")

    # Sample every bit at interval midpoints
    middle = 0.5 * (fb_edges[:-1] + fb_edges[1:])
    if middle[0] < t[0] or middle[-1] > t[-1]:
        raise CycleError("fb edges lie outside the waveform")
    words = np.zeros(middle.size, dtype=int)
    for bit in bits:
        bit = np.asarray(bit, dtype=float)
        if bit.shape != t.shape or not np.all(np.isfinite(bit)):
            raise CycleError("a program bit differs from time in shape or is not finite")
        level = np.interp(middle, t, bit)
        high = level > 0.8 * vdd
        low = level < 0.2 * vdd
        if not np.all(high | low):
            raise CycleError("a program bit sits between the rails at a read point")
        words = 2 * words + high.astype(int)
    return words


def check(lengths, words, latency=1, skip=0):
    """Compare each interval with the word that the load point assigns to it.

    words[k] is the word launched on fb edge k, and lengths[k] is the length of
    the interval from edge k to edge k+1. The word launched on edge k sets
    interval k + latency. The first skip intervals are left out, for start-up.
    """
    lengths = np.asarray(lengths)
    words = np.asarray(words)
    if lengths.ndim != 1 or words.ndim != 1:
        raise CycleError("lengths and words must be lists")
    if latency < 0 or skip < 0:
        raise CycleError("latency and skip must not be negative")

    # Pair each interval with its word
    first = max(skip, latency)
    last = min(lengths.size, words.size + latency)
    if last - first < 1:
        raise CycleError("no interval is left to check")

    bad = 0
    latency_errors = 0
    mismatches = []
    for k in range(first, last):
        expected = words[k - latency]
        if lengths[k] == expected:
            continue
        bad += 1
        mismatches.append((k, int(lengths[k]), int(expected)))

        # Flag lengths that follow a neighbouring word
        neighbours = [words[j] for j in (k - latency - 1, k - latency + 1) if 0 <= j < words.size]
        if lengths[k] in neighbours:
            latency_errors += 1
    return CycleReport(checked=last - first, bad=bad, latency_errors=latency_errors, mismatches=mismatches)


def high_times(t, v, level, period, after=None):
    """Each high pulse of v, from a rising to the next falling crossing, in periods."""
    if period <= 0:
        raise CycleError("period must be positive")
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if after is not None:
        rises = rises[rises >= after]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append((later[0] - rise) / period)
    if not widths:
        raise CycleError("no whole high pulse found")
    return np.asarray(widths)
