"""Charge pump window and pump measurements"""

from pathlib import Path

import numpy as np

from montile.spice import SimulationError, progress, read_table, run_ngspice

# Share of the mid-supply current that the window tolerates
TOLERANCE = 0.10

# Trim code at which the window is taken
WINDOW_CODE = 6

# Zones for the preset voltages, as shares of the window width from its low edge
PRESET_ZONES = {
    "low": (0.0, 0.25),
    "mid": (0.35, 0.65),
    "high": (0.75, 1.0),
}


class WindowError(ValueError):
    """A current table that gives no window"""


def trim_levels(code):
    """Rail names for trim3 to trim0 at a code."""
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} is outside 0 to 15")
    return " ".join("vdd" if code >> bit & 1 else "vss" for bit in (3, 2, 1, 0))


def window_from_table(vctrl, up_current, down_current, vdd):
    """Range about vdd/2 where both currents stay within 10 % of their mid-supply value.

    Currents are magnitudes in A: up flows into vctrl, down flows out of it.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    up_current = np.asarray(up_current, dtype=float)
    down_current = np.asarray(down_current, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != up_current.shape or vctrl.shape != down_current.shape:
        raise WindowError("vctrl and the currents differ in shape")
    if vctrl.size < 3:
        raise WindowError("need at least three points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(up_current)) and np.all(np.isfinite(down_current))):
        raise WindowError("table holds a value that is not finite")

    # Accept either sweep direction
    order = np.argsort(vctrl)
    vctrl, up_current, down_current = vctrl[order], up_current[order], down_current[order]
    if np.any(np.diff(vctrl) <= 0):
        raise WindowError("vctrl repeats a value")
    middle = vdd / 2
    if not vctrl[0] < middle < vctrl[-1]:
        raise WindowError(f"the sweep {vctrl[0]:g} to {vctrl[-1]:g} V misses mid-supply {middle:g} V")

    # Normalise each current to its value at mid-supply
    edges = []
    for name, current in (("up", up_current), ("down", down_current)):
        reference = float(np.interp(middle, vctrl, current))
        if reference <= 0:
            raise WindowError(f"{name} current at mid-supply is {reference:g} A, not positive")
        deviation = np.abs(current / reference - 1) - TOLERANCE
        edges.append(_edges_about(vctrl, deviation, middle, name))
    lows = [edge[0] for edge in edges if edge[0] is not None]
    highs = [edge[1] for edge in edges if edge[1] is not None]
    if not lows or not highs:
        raise WindowError("both currents stay within 10 % to an end of the sweep")
    return max(lows), min(highs)


def _edges_about(vctrl, deviation, middle, name):
    """Nearest points below and above middle where deviation rises through zero.

    A side on which the current never leaves the tolerance gives None there.
    """
    inside = deviation <= 0
    start = int(np.searchsorted(vctrl, middle))
    if not (inside[start - 1] and inside[start]):
        raise WindowError(f"{name} current is already off by more than 10 % at mid-supply")

    # Walk down, then up, to the first point outside
    below = start - 1
    while below >= 0 and inside[below]:
        below -= 1
    above = start
    while above < vctrl.size and inside[above]:
        above += 1
    low = _root(vctrl, deviation, below) if below >= 0 else None
    high = _root(vctrl, deviation, above - 1) if above < vctrl.size else None
    return low, high


def _root(vctrl, deviation, index):
    """Linear zero of deviation between index and index + 1."""
    v0, v1 = vctrl[index], vctrl[index + 1]
    d0, d1 = deviation[index], deviation[index + 1]
    return float(v0 + (0 - d0) * (v1 - v0) / (d1 - d0))


def window_deck(header_text, netlist_path, vdd, code=WINDOW_CODE, step=0.005):
    """DC deck: one pump with up on and one with dn on, vctrl forced on both."""
    levels = trim_levels(code)
    return f"""* montile pump window at code {code}
{header_text}
.include {Path(netlist_path).resolve()}

* Supplies and bias
vdd vdd 0 {{vdd}}
vss vss 0 0
ibias_up vdd ibias_up 10u
ibias_down vdd ibias_down 10u

* Logic levels through inverters, as the PFD drives them
.subckt window_inverter in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=4 nf=1 asej={{1*34n*4*27n}} adej={{1*34n*4*27n}} psej={{1*68n+1*4*27n}} pdej={{1*68n+1*4*27n}}
Np out in vdd vdd pmos_lvt l=20n nfin=4 nf=1 asej={{1*34n*4*27n}} adej={{1*34n*4*27n}} psej={{1*68n+1*4*27n}} pdej={{1*68n+1*4*27n}}
.ends
xhigh_a vss high vdd vss window_inverter
xlow_a vdd low vdd vss window_inverter

* Forced vctrl, with an ammeter into each pump
vforce force 0 {{vdd/2}}
vmeter_up force vctrl_up 0
vmeter_down force vctrl_down 0
xpump_up high low low high {levels} vss vss vctrl_up ibias_up vdd vss chargepump
xpump_down low high high low {levels} vss vss vctrl_down ibias_down vdd vss chargepump

.control
dc vforce {0.05:.4f} {vdd - 0.02:.4f} {step}
let up_current = -i(vmeter_up)
let down_current = i(vmeter_down)
wrdata window.txt up_current down_current
echo montile run complete
.endc
.end
"""


def window_table(header_text, netlist_path, folder, vdd, code=WINDOW_CODE):
    """Simulate the pump and return vctrl, up current and down current."""
    folder = Path(folder)
    progress(f"pump currents against vctrl at code {code}, {vdd:g} V")
    run_ngspice(window_deck(header_text, netlist_path, vdd, code), folder, "pump_window")

    # wrdata writes a sweep column before each vector
    table = read_table(folder / "window.txt", columns=4)
    if not np.allclose(table[:, 0], table[:, 2]):
        raise SimulationError("window table columns disagree on vctrl")
    return table[:, 0], table[:, 1], table[:, 3]


def pump_window(header_text, netlist_path, folder, vdd):
    """Simulate the pump at code 6 and return the window (low_v, high_v)."""
    vctrl, up_current, down_current = window_table(header_text, netlist_path, folder, vdd)
    return window_from_table(vctrl, up_current, down_current, vdd)


def worst_mismatch(vctrl, up_current, down_current, low, high):
    """Largest |up - down| over their mean within [low, high], signed, as a fraction."""
    vctrl = np.asarray(vctrl, dtype=float)
    up_current = np.asarray(up_current, dtype=float)
    down_current = np.asarray(down_current, dtype=float)
    if vctrl.shape != up_current.shape or vctrl.shape != down_current.shape:
        raise WindowError("vctrl and the currents differ in shape")
    if not (np.all(np.isfinite(up_current)) and np.all(np.isfinite(down_current))):
        raise WindowError("current holds a value that is not finite")
    if not low < high:
        raise WindowError("window edges are out of order")
    inside = (vctrl >= low) & (vctrl <= high)
    if np.count_nonzero(inside) < 2:
        raise WindowError("fewer than two points inside the window")
    mean = (up_current[inside] + down_current[inside]) / 2
    if np.any(mean <= 0):
        raise WindowError("pump current is not positive inside the window")
    share = (up_current[inside] - down_current[inside]) / mean
    return float(share[np.argmax(np.abs(share))])


def cycle_charges(t, current, edges):
    """Charge delivered between successive edges, one value a cycle."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 2:
        raise WindowError("time and current differ in shape or are too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise WindowError("current holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise WindowError("time does not increase")
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise WindowError("need at least two edges in time order")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise WindowError("an edge lies outside the waveform")

    # Integrate the running charge, then difference it at the edges
    running = np.concatenate(([0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)))
    return np.diff(np.interp(edges, t, running))


def balance_offset(offset_zero, charge_zero, offset_early, charge_early, offset_late, charge_late):
    """Offset at which the net charge per cycle is zero.

    The charge is piecewise linear in the offset, with the up current as slope on one side of
    zero offset and the down current on the other, so the side that holds the root is used.
    """
    values = np.array([offset_zero, charge_zero, offset_early, charge_early, offset_late, charge_late], dtype=float)
    if not np.all(np.isfinite(values)):
        raise WindowError("an offset or charge is not finite")
    if not offset_early < offset_zero < offset_late:
        raise WindowError("offsets must run early, zero, late")
    slope_early = (charge_zero - charge_early) / (offset_zero - offset_early)
    slope_late = (charge_late - charge_zero) / (offset_late - offset_zero)
    if slope_early <= 0 or slope_late <= 0:
        raise WindowError("net charge does not grow with the offset")

    # Pick the side on which the charge changes sign
    slope = slope_late if charge_zero < 0 else slope_early
    return float(offset_zero - charge_zero / slope)


def preset_zone_misses(window_low, window_high, presets):
    """Count presets outside their zones; presets maps low, mid and high to volts."""
    if not window_low < window_high:
        raise WindowError("window edges are out of order")
    if set(presets) != set(PRESET_ZONES):
        raise WindowError(f"need presets {sorted(PRESET_ZONES)}, got {sorted(presets)}")
    width = window_high - window_low
    misses = 0
    for name, (start, stop) in PRESET_ZONES.items():
        value = float(presets[name])
        if not np.isfinite(value):
            raise WindowError(f"preset {name} is not finite")
        if not window_low + start * width <= value <= window_low + stop * width:
            misses += 1
    return misses


def zone_edges(window_low, window_high):
    """Each preset zone in volts, for the report."""
    width = window_high - window_low
    return {name: (window_low + start * width, window_low + stop * width) for name, (start, stop) in PRESET_ZONES.items()}
