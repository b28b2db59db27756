"""Oscillator tuning and operating point"""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from montile import measure
from montile.loop import FILTER_C2_F, FILTER_R_OHM
from montile.spice import SimulationError, progress, read_table, run_ngspice

BANDS = range(8)
REFERENCE_HZ = 250e6

# Band search runs at N0 + 1/4 so that N0 and a self-test at N0 + 1/2 both stay near the band's middle
SEARCH_OFFSET = 0.25

# Loop filter resistor and shunt capacitor, which drive vctrl in the benches
FILTER_R = f"{FILTER_R_OHM:g}*res_spread"
FILTER_C2 = f"{FILTER_C2_F:g}*cap_spread"

# Time before cycles count, for the ring to start and the regulator to settle
SETTLE_S = 2.0e-9
CYCLES = 4

# Time steps a cycle: 60 keep the frequency within about 0.2 %
STEPS_PER_CYCLE = 60
STEP_RANGE_S = (1.5e-12, 10e-12)

# Highest ratio of true frequency to a run's guess that its first step allows for
GUESS_MARGIN = 1.8

# Nominal frequency ratio of adjacent bands, and the power of vctrl that the frequency follows
# roughly, for sizing runs only
BAND_STEP = 1.16
VCTRL_POWER = 2.2

# Retries after a step failure, each with tighter charge and current control
RETRY_OPTIONS = ("", " chgtol=1e-15", " chgtol=1e-15 abstol=1e-13")

# ngspice runs at a time, one thread each
WORKERS = 4

# Regulator input range: where the input pair's tail keeps 90 % of its current, vreg follows vctrl
# with a slope within 10 % of one, and a static supply step is rejected by at least 33 dB, which
# leaves 3 dB for the lighter loads of the lower bands
RANGE_TAIL = 0.9
RANGE_SLOPE = 0.1
RANGE_REJECTION_DB = 33
SUPPLY_STEP = 0.01

# Internal net of the regulator that the input pair's tail device drains
TAIL_NET = "tail"

# Start the bias near its diode voltage and vreg at vctrl, and shunt every node to ground through
# 10 GOhm (60 pA at most, against microamperes in every branch): from ngspice's own start the
# operating point fails at -40 C in the low bands, where the devices sit in deep weak inversion
START_OPTIONS = " rshunt=1e10"


def start_nodeset(vctrl, nodes=("vreg",)):
    """A .nodeset line with ibias near its diode voltage and the given nodes at vctrl."""
    guesses = " ".join(f"v({node})={vctrl:.4f}" for node in nodes)
    return f".nodeset v(ibias)={{0.5*vdd}} {guesses}"


# Regulator input range, with band 7's ring running on vreg. Its top comes from held supply
# steps alone: the highest point of a 5 mV grid whose step is rejected by RANGE_REJECTION_DB,
# with the point above it rejected less. The search reads at most HELD_STEPS points after its
# first.
RANGE_BAND = 7
RANGE_GRID_V = 0.005
HELD_STEPS = 8

# First guess of the top, as its depth below the supply against temperature at tt_0v70_25c,
# where the top lay 100, 105 and 120 mV down at -40, 25 and 125 C. It lay 10 mV less deep at
# ss_0v665_125c and 10 mV deeper at ff_0v735_m40c at every temperature, so the depth also
# follows the supply by TOP_DEPTH_PER_SUPPLY. A poor guess costs held steps, never a
# different top.
TOP_DEPTH_V = ((-40.0, 0.100), (25.0, 0.105), (125.0, 0.120))
TOP_DEPTH_PER_SUPPLY = 0.29
NOMINAL_SUPPLY_V = 0.70
NOMINAL_TEMP_C = 25.0

# Near the top the held step's rejection falls by 1.2 to 2.4 dB a grid step at every corner.
# The search jumps by this nominal slope until two readings give their own, and never by more
# than HELD_JUMP grid points at once.
HELD_SLOPE_DB = 1.8
HELD_SLOPE_RANGE_DB = (0.5, 5.0)
HELD_JUMP = 6

# Held steps of the top's search: 5 ns of settling and 40 steps a cycle of the guessed
# frequency read 33.60 dB at 0.595 V at tt_0v70_25c and 25 C, against 33.54 dB with the reg
# bench's 8 ns and 60 steps, at less than half the CPU
HELD_SETTLE_S = 5e-9
HELD_STEPS_PER_CYCLE = 40

# Its bottom and the slope test come from vctrl rising from RAMP_START_V to RAMP_TOP_MARGIN_V
# below the supply at the nominal supply, at two rates. The lag of vreg behind a ramp is
# proportional to its rate, so the two rates cancel it to first order. Rates of 15 and 7.5 mV/ns
# give the same range as 10 and 5 at tt_0v70_25c, to the 5 mV grid.
RAMP_START_V = 0.30
RAMP_TOP_MARGIN_V = 0.02
RAMP_HOLD_S = 3e-9
RAMP_SKIP_V = 0.01
RAMP_RATES_V_PER_S = (15e6, 7.5e6)
RAMP_PACES = ("fast", "slow")

# Below RAMP_KNEE_V the regulator follows closely and only the tail test binds, so the ramps run
# 2.5 times faster there; both rates change at the knee, so the lag still cancels. A faster start
# moved the tail's edge down by a grid step.
RAMP_KNEE_V = 0.45
RAMP_SPEEDUP = 2.5

# A 10 ps step gives the same cycle means as 5 ps at 6 GHz, to 0.1 mV
RAMP_STEP_S = 10e-12

# Static supply steps with the ring running: settle well past the loop's own settling, then
# average vreg over whole ring cycles
SUPPLY_STEP_SETTLE_S = 8e-9
SUPPLY_STEP_CYCLES = 10

# Share of an expected frequency that sizes a run, so that a ring up to 10 % slower still makes
# its cycles
EXPECTED_SHARE = 0.9

CLOCK_LOAD = """* Clock load: the divider's and the buffer's input inverters, each with its next stage
.subckt clock_load in vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej={1*34n*2*27n} adej={1*34n*2*27n} psej={1*68n+1*2*27n} pdej={1*68n+1*2*27n}
Nn out in vss vss nmos_lvt l=20n nfin=2 nf=1 asej={1*34n*2*27n} adej={1*34n*2*27n} psej={1*68n+1*2*27n} pdej={1*68n+1*2*27n}
Cout out vss {1f*cap_spread}
.ends
"""


class TuningError(ValueError):
    """A tuning or regulator table that gives no answer"""


class BeyondTones(TuningError):
    """A loop or follower faster than the highest tone that the running ring leaves readable"""


def band_levels(band):
    """Logic levels of band2, band1 and band0 as 0 or 1."""
    if band not in BANDS:
        raise TuningError(f"band {band} is outside 0 to 7")
    return [(band >> bit) & 1 for bit in (2, 1, 0)]


def step_for(frequency_hz, steps_per_cycle=STEPS_PER_CYCLE, step_range=STEP_RANGE_S):
    """Largest time step for a frequency, within the allowed range."""
    if not frequency_hz > 0:
        raise TuningError("frequency must be positive")
    return float(np.clip(1 / (frequency_hz * steps_per_cycle), *step_range))


def oscillator_deck(header_text, netlist_path, band, vctrl, name, stop_s, step_s,
                    options="", vdd_scale=1.0, drive=None, extra_saves=""):
    """Regulator and ring with vctrl through the filter's R, ck into its loads.

    drive replaces the held vctrl with a source value (a pwl ramp starting at vctrl), and
    extra_saves adds vectors after the usual ones.
    """
    band_lines = []
    for bit, level in zip((2, 1, 0), band_levels(band)):
        band_lines += [f"vband{bit} band{bit}_set 0 {{{level}*vdd*{vdd_scale}}}",
                       f"rband{bit} band{bit}_set band{bit} {{1k*res_spread}}"]
    saved = f"v(ck) v(vreg) i(vmeter_regulator) i(vmeter_ring) i(vmeter_vreg) {extra_saves}".strip()
    drive = drive or f"{vctrl:.6f}"

    # Name every vector when a device's own figure is wanted, which ngspice keeps only on request
    save_line = f"save {saved}\n" if extra_saves else ""
    return f"""* montile oscillator, band {band}, vctrl {vctrl:.4f} V
{header_text}
.include {Path(netlist_path).resolve()}
.option itl1=500{START_OPTIONS}{options}

* Supplies, with a meter into each block and one on vreg
vdd vdd 0 {{vdd*{vdd_scale}}}
vmeter_regulator vdd vdd_regulator 0
vmeter_ring vdd vdd_ring 0
ibias vdd ibias 10u

* vctrl through the loop filter's R, with its shunt capacitor
vset set 0 {drive}
rfilter set vctrl {{{FILTER_R}}}
cfilter vctrl 0 {{{FILTER_C2}}}

* Band code, static logic through a source resistance
{chr(10).join(band_lines)}

xregulator vctrl vreg ibias vdd_regulator 0 regulator
vmeter_vreg vreg vreg_ring 0
xring vreg_ring band2 band1 band0 ck vdd_ring 0 ring

{CLOCK_LOAD}
xdivider_input ck vdd 0 clock_load
xbuffer_input ck vdd 0 clock_load

* Start the ring from one defined state
.ic v(xring.phase0)=0 v(xring.phase1)={vctrl:.4f}
{start_nodeset(vctrl, ("vreg", "vreg_ring"))}

.control
{save_line}tran {step_s:.3e} {stop_s:.4e} 0 {step_s:.3e}
wrdata {name}.txt {saved}
echo montile run complete
.endc
.end
"""


def simulate_point(header_text, netlist_path, folder, band, vctrl, frequency_guess_hz, name,
                   vdd_scale=1.0, cycles=CYCLES, settle_s=SETTLE_S, step_s=None):
    """Run one point and return its table, retrying after a step failure.

    The guess sets the run's length and, unless given, the step. Each retry tightens charge
    and current control, and the last one also halves the step.
    """
    stop_s = settle_s + (cycles + 1.5) / frequency_guess_hz
    step_s = step_s or step_for(frequency_guess_hz)
    last_error = None
    for attempt, options in enumerate(RETRY_OPTIONS):
        step = step_s / 2 if attempt == len(RETRY_OPTIONS) - 1 else step_s
        deck = oscillator_deck(header_text, netlist_path, band, vctrl, name, stop_s, step, options, vdd_scale)
        try:
            run_ngspice(deck, folder, name)
            return read_table(Path(folder) / f"{name}.txt", columns=10)
        except SimulationError as error:
            last_error = error
            progress(f"{name}: run failed, retrying with tighter step control")
    raise SimulationError(f"{name}: every step setting failed, last: {last_error}")


def point_figures(table, vdd, settle_s=SETTLE_S):
    """Frequency, duty, vreg and currents from an oscillator table."""
    t = table[:, 0]
    ck = table[:, 1]
    level = vdd / 2

    # Count whole cycles after the settling time only
    rises = measure.crossings(t, ck, level, "rise")
    rises = rises[rises >= settle_s]
    if rises.size < 3:
        raise SimulationError(f"ck made {rises.size} rising edges after {settle_s * 1e9:g} ns, need 3")
    start, stop = rises[0], rises[-1]
    window = (t >= start) & (t <= stop)

    # Average over whole cycles
    def mean(column):
        return measure.average_power(t, table[:, column], 1.0, start, stop)

    return {
        "frequency": measure.frequency(rises),
        "duty": measure.duty_cycle(t[window], ck[window], level),
        "vreg": mean(3),
        "supply_current": mean(5) + mean(7),
        "ring_current": mean(9),
        "swing": float(np.max(ck[window]) - np.min(ck[window])),
        "cycles": rises.size - 1,
    }


def run_point(header_text, netlist_path, folder, band, vctrl, vdd, frequency_guess_hz, name=None, **options):
    """Simulate and measure one band at one vctrl.

    The guess should lie below the true frequency: it sets the run's length, and the first step
    allows for a frequency up to GUESS_MARGIN times higher, or up to highest_hz where that is
    given. A run too short for three whole cycles
    after settling, or too coarse for the frequency it found, is repeated, at most twice.
    """
    name = name or f"band{band}_{vctrl * 1000:.0f}mv"
    level_vdd = vdd * options.pop("vdd_scale", 1.0)
    fixed_step = options.pop("step_s", None)
    highest = options.pop("highest_hz", None)
    guess = frequency_guess_hz
    step = fixed_step or step_for(highest or GUESS_MARGIN * guess)
    for attempt in range(3):
        table = simulate_point(header_text, netlist_path, folder, band, vctrl, guess, name,
                               vdd_scale=level_vdd / vdd, step_s=step, **options)
        try:
            point = point_figures(table, level_vdd, options.get("settle_s", SETTLE_S))
        except SimulationError:
            if attempt == 2:
                raise
            guess = 0.7 * rough_frequency(table, level_vdd, guess)
            step = fixed_step or step_for(GUESS_MARGIN * guess)
            progress(f"{name}: too few cycles, running again for {guess / 1e9:.3f} GHz")
            continue
        if fixed_step or step <= 1.2 * step_for(point["frequency"]) or attempt == 2:
            break
        guess = point["frequency"]
        step = step_for(guess)
        progress(f"{name}: step too coarse for {guess / 1e9:.3f} GHz, running again")
    progress(f"{name}: {point['frequency'] / 1e9:.4f} GHz, vreg {point['vreg']:.4f} V")
    return point


def rough_frequency(table, vdd, guess):
    """Frequency from every rising edge of ck, or a third of the guess with too few edges."""
    rises = measure.crossings(table[:, 0], table[:, 1], vdd / 2, "rise")
    rises = rises[rises > 0.3e-9]
    if rises.size < 2:
        return guess / 3
    return measure.frequency(rises)


def run_points(jobs):
    """Run (function, arguments) or (function, arguments, keywords) jobs, results in job order."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(job[0], *job[1], **(job[2] if len(job) > 2 else {})) for job in jobs]
        return [future.result() for future in futures]


def tuning(header_text, netlist_path, folder, band, vctrl_values, vdd, frequency_guess_hz=0.8e9, expected_hz=None):
    """Frequency of ck in Hz at each vctrl, in the given band.

    expected_hz, where given, holds the frequency that earlier runs lead to expect at each vctrl,
    and sizes the run there where the guess would leave its first step too coarse (first_sizing).
    """
    if expected_hz is None:
        expected_hz = [None] * len(vctrl_values)
    if len(expected_hz) != len(vctrl_values):
        raise TuningError("need one expected frequency for each vctrl")
    jobs = []
    for vctrl, expected in zip(vctrl_values, expected_hz):
        guess, highest = first_sizing(frequency_guess_hz, expected)
        jobs.append((run_point, (header_text, netlist_path, folder, band, vctrl, vdd, guess), {"highest_hz": highest}))
    return [point["frequency"] for point in run_points(jobs)]


def first_sizing(guess_hz, expected_hz=None):
    """Guess and highest frequency that size a run's first try.

    The run keeps its guess, with a first step for GUESS_MARGIN times it, unless that step is too
    coarse for the expected frequency, where run_point would run it again. The run is then sized
    from the expected frequency as that second run would be, its length from EXPECTED_SHARE of it.
    """
    if not guess_hz > 0:
        raise TuningError("the guess must be positive")
    highest = GUESS_MARGIN * guess_hz
    if expected_hz is None or first_highest(guess_hz, expected_hz) == highest:
        return guess_hz, highest
    return EXPECTED_SHARE * expected_hz, expected_hz


def search_frequency(f_target_hz, reference_hz=REFERENCE_HZ):
    """Frequency at which the band search counts: f_target (N0 + 1/4) / N0."""
    divide = round(f_target_hz / reference_hz)
    if divide < 1 or abs(divide * reference_hz - f_target_hz) > 1e-6 * f_target_hz:
        raise TuningError(f"{f_target_hz:g} Hz is not a whole multiple of the reference")
    return f_target_hz * (divide + SEARCH_OFFSET) / divide


def choose_band(middle_frequencies, f_target_hz, reference_hz=REFERENCE_HZ):
    """Band whose mid-window frequency lies nearest the search frequency."""
    middle = np.asarray(middle_frequencies, dtype=float)
    if middle.shape != (len(BANDS),):
        raise TuningError(f"need one mid-window frequency for each of {len(BANDS)} bands")
    if not np.all(np.isfinite(middle)) or np.any(middle <= 0):
        raise TuningError("mid-window frequencies must be positive and finite")
    goal = search_frequency(f_target_hz, reference_hz)
    return int(np.argmin(np.abs(middle - goal)))


def vctrl_for(vctrl_values, frequencies, f_target_hz):
    """vctrl that gives f_target in one band, and the local gain there in Hz/V.

    The curve is interpolated linearly between its points, and the gain is the slope of the
    segment that holds the target.
    """
    vctrl = np.asarray(vctrl_values, dtype=float)
    frequency = np.asarray(frequencies, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or vctrl.size < 2:
        raise TuningError("need at least two matching vctrl and frequency points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise TuningError("tuning table holds a value that is not finite")
    order = np.argsort(vctrl)
    vctrl, frequency = vctrl[order], frequency[order]
    if np.any(np.diff(vctrl) <= 0):
        raise TuningError("vctrl repeats a value")
    if np.any(np.diff(frequency) <= 0):
        raise TuningError("frequency does not rise with vctrl")
    if not frequency[0] <= f_target_hz <= frequency[-1]:
        raise TuningError(f"{f_target_hz / 1e9:.4f} GHz lies outside {frequency[0] / 1e9:.4f} to "
                          f"{frequency[-1] / 1e9:.4f} GHz")
    index = int(np.clip(np.searchsorted(frequency, f_target_hz) - 1, 0, vctrl.size - 2))
    gain = (frequency[index + 1] - frequency[index]) / (vctrl[index + 1] - vctrl[index])
    return float(vctrl[index] + (f_target_hz - frequency[index]) / gain), float(gain)


def window_points(window):
    """Low edge, middle and high edge of a vctrl window."""
    low, high = (float(edge) for edge in window)
    if not (np.isfinite(low) and np.isfinite(high)) or not low < high:
        raise TuningError(f"window {low:g} to {high:g} V is empty")
    return [low, (low + high) / 2, high]


def operating_point(header_text, netlist_path, folder, f_target_hz, vdd, window, middles=None):
    """Band, vctrl and local gain in Hz/V for f_target, chosen as the band search chooses.

    Every band is run at mid-window, the band nearest f_target (N0 + 1/4) / N0 is kept, its
    curve is found at the window's edges, and vctrl is then refined with two runs 10 mV apart
    about the first estimate, whose slope is the local gain. middles, where given, are the
    caller's own points_at runs of every band at mid-window, which are then not run again.
    """
    folder = Path(folder)
    low, middle, high = window_points(window)
    goal = search_frequency(f_target_hz)

    # Mid-window frequency of every band
    if middles is None:
        progress(f"operating point for {f_target_hz / 1e9:g} GHz: every band at mid-window {middle:.3f} V")
        middles = points_at(header_text, netlist_path, folder, middle, vdd, "search")
    middles = [point["frequency"] for point in middles]
    band = choose_band(middles, f_target_hz)
    progress(f"operating point: band {band}, mid-window {middles[band] / 1e9:.4f} GHz against {goal / 1e9:.4f} GHz")

    # Edges of the chosen band, each sized from its middle moved along the power of vctrl, then a
    # pair 10 mV apart about the estimate
    expected = [scaled_frequency(middles[band], middle, edge) for edge in (low, high)]
    edges = tuning(header_text, netlist_path, folder, band, [low, high], vdd, 0.5 * middles[band], expected)
    estimate, _ = vctrl_for([low, middle, high], [edges[0], middles[band], edges[1]], f_target_hz)
    near = [estimate - 0.005, estimate + 0.005]
    near_frequencies = tuning(header_text, netlist_path, folder, band, near, vdd, 0.8 * f_target_hz)
    gain = (near_frequencies[1] - near_frequencies[0]) / (near[1] - near[0])
    if not gain > 0:
        raise TuningError(f"band {band} does not tune upwards at {estimate:.3f} V")
    vctrl = near[0] + (f_target_hz - near_frequencies[0]) / gain
    return band, float(vctrl), float(gain)


def guess_frequency(band, vctrl):
    """A frequency a little below the ring's at any corner, for a run's length and first step."""
    return 0.6 * 2.3e9 * (max(vctrl, 0.3) / 0.4) ** VCTRL_POWER / BAND_STEP ** (7 - band)


def points_at(header_text, netlist_path, folder, vctrl, vdd, tag):
    """Every band at one vctrl, band 0 first, as measured points.

    Band 7 runs first, and the other bands' runs are sized from it by the nominal band step.
    """
    top = run_point(header_text, netlist_path, folder, 7, vctrl, vdd, guess_frequency(7, vctrl), f"{tag}_band7")
    jobs = []
    for band in BANDS[:-1]:
        estimate = top["frequency"] / BAND_STEP ** (7 - band)
        jobs.append((run_point, (header_text, netlist_path, folder, band, vctrl, vdd, 0.8 * estimate, f"{tag}_band{band}"),
                     {"highest_hz": 1.25 * estimate}))
    return run_points(jobs) + [top]


# A run sized from a frequency that an earlier run of the same bench leads it to expect: its
# length from EXPECTED_SHARE of that frequency and its first step for SIZED_HIGHEST times it, so
# that a ring up to 10 % slower still makes its cycles and one up to 30 % faster needs no rerun
SIZED_HIGHEST = 1.1

# Band 7's edge runs, sized from its mid-window frequency, which says little about the edges
LOW_EDGE_SIZE = (0.45, 0.8)
HIGH_EDGE_SIZE = (1.0, 1.6)

# From band 7's frequency at the window's top, which the range's held steps measure, band 7 at
# mid-window runs 1.0 to 1.21 times and at the low edge 0.83 to 1.12 times what VCTRL_POWER
# gives, at the nine corners and temperatures of the CI run of commit 0744544
MIDDLE_FROM_TOP = 1.1


def held_frequency(held, vctrl):
    """Band 7's mean frequency over the held supply steps at vctrl, or None where none ran there."""
    points = held.get(round(vctrl, 6)) if held else None
    if points is None:
        return None
    frequency = float(np.mean([point["frequency"] for point in points]))
    if not (np.isfinite(frequency) and frequency > 0):
        raise TuningError(f"the held steps at {vctrl:.3f} V give no frequency")
    return frequency


def scaled_frequency(frequency_hz, from_v, to_v):
    """A frequency moved from one vctrl to another along VCTRL_POWER."""
    if not (frequency_hz > 0 and from_v > 0 and to_v > 0):
        raise TuningError("frequency and vctrl must be positive")
    return frequency_hz * (to_v / from_v) ** VCTRL_POWER


def sized_point(header_text, netlist_path, folder, band, vctrl, vdd, expected_hz, name):
    """One band at one vctrl, its run sized from the frequency that an earlier run leads to expect."""
    if not (np.isfinite(expected_hz) and expected_hz > 0):
        raise TuningError(f"{name}: the expected frequency must be positive and finite")
    return run_point(header_text, netlist_path, folder, band, vctrl, vdd, EXPECTED_SHARE * expected_hz, name,
                     highest_hz=SIZED_HIGHEST * expected_hz)


def edge_expectations(middles_hz, top_middle_hz, top_low_hz, top_high_hz):
    """Expected low-edge and high-edge frequency of every band from its mid-window frequency and
    band 7's ratios of edge to middle, which differ by a few per cent between bands."""
    middles = np.asarray(middles_hz, dtype=float)
    values = np.array([top_middle_hz, top_low_hz, top_high_hz], dtype=float)
    if middles.ndim != 1 or middles.size == 0:
        raise TuningError("need the bands' mid-window frequencies")
    if not (np.all(np.isfinite(middles)) and np.all(np.isfinite(values))) or np.any(middles <= 0):
        raise TuningError("frequencies must be positive and finite")
    if not 0 < values[1] < values[0] < values[2]:
        raise TuningError("band 7 must run slower at the window's low edge and faster at its high edge")
    return middles * values[1] / values[0], middles * values[2] / values[0]


def tuning_points(header_text, netlist_path, folder, points, vdd, high_edge_hz=None):
    """Every band at the window's low edge, middle and high edge, as lists of points, band 0 first.

    Band 7 at mid-window runs first. The other bands at mid-window are sized from it by the
    nominal band step. The other bands' edges are then sized from their own middle and band 7's
    ratios of edge to middle. high_edge_hz, where given, is band 7's frequency at the window's
    high edge from an earlier run, and sizes band 7's runs; without it they are sized from
    guesses as before.
    """
    low_v, middle_v, high_v = (float(value) for value in points)
    if not low_v < middle_v < high_v:
        raise TuningError("need the window's low edge, middle and high edge in order")
    if high_edge_hz is None:
        top = run_point(header_text, netlist_path, folder, 7, middle_v, vdd, guess_frequency(7, middle_v),
                        "middle_band7")
    else:
        top = sized_point(header_text, netlist_path, folder, 7, middle_v, vdd,
                          MIDDLE_FROM_TOP * scaled_frequency(high_edge_hz, high_v, middle_v), "middle_band7")
    top_hz = top["frequency"]

    # Other middles and band 7's edges side by side
    jobs = [(sized_point, (header_text, netlist_path, folder, band, middle_v, vdd,
                           top_hz / BAND_STEP ** (7 - band), f"middle_band{band}"))
            for band in BANDS[:-1]]
    if high_edge_hz is None:
        for edge, vctrl, (share, highest) in (("low", low_v, LOW_EDGE_SIZE), ("high", high_v, HIGH_EDGE_SIZE)):
            jobs.append((run_point, (header_text, netlist_path, folder, 7, vctrl, vdd, share * top_hz,
                                     f"{edge}_band7"), {"highest_hz": highest * top_hz}))
    else:
        jobs.append((sized_point, (header_text, netlist_path, folder, 7, low_v, vdd,
                                   scaled_frequency(top_hz, middle_v, low_v), "low_band7")))
        jobs.append((sized_point, (header_text, netlist_path, folder, 7, high_v, vdd, high_edge_hz, "high_band7")))
    found = run_points(jobs)
    middles = found[:-2] + [top]
    top_low, top_high = found[-2:]

    # Other edges from their middles and band 7's ratios
    lows_hz, highs_hz = edge_expectations([point["frequency"] for point in middles[:-1]], top_hz,
                                          top_low["frequency"], top_high["frequency"])
    jobs = []
    for band in BANDS[:-1]:
        jobs.append((sized_point, (header_text, netlist_path, folder, band, low_v, vdd, lows_hz[band], f"low_band{band}")))
        jobs.append((sized_point, (header_text, netlist_path, folder, band, high_v, vdd, highs_hz[band],
                                   f"high_band{band}")))
    edges = run_points(jobs)
    return edges[0::2] + [top_low], middles, edges[1::2] + [top_high]


def band_figures(vctrl_values, table):
    """The vco bench's figures from a table of frequencies, one row a band (0 to 7).

    Each row holds the frequencies at the window's low edge, middle and high edge.
    """
    vctrl = np.asarray(vctrl_values, dtype=float)
    table = np.asarray(table, dtype=float)
    if vctrl.shape != (3,) or not vctrl[0] < vctrl[1] < vctrl[2]:
        raise TuningError("need the window's low edge, middle and high edge in order")
    if table.shape != (len(BANDS), 3):
        raise TuningError(f"need a {len(BANDS)} by 3 table of frequencies")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise TuningError("frequencies must be positive and finite")
    low, middle, high = table[:, 0], table[:, 1], table[:, 2]
    if np.any(high <= low):
        raise TuningError("a band does not tune upwards over the window")
    width = vctrl[2] - vctrl[0]
    overlaps = high[:-1] / low[1:] - 1
    gains = (high - low) / (width * middle)
    return {
        "f_low_ghz": low[0] / 1e9,
        "f_high_ghz": high[-1] / 1e9,
        "overlap_min_pct": 100 * float(np.min(overlaps)),
        "gain_min_f0_per_v": float(np.min(gains)),
        "tuning_min_ratio": float(np.min(high / low)),
        "overlaps": overlaps,
        "gains": gains,
    }


def worst_duty(duties):
    """Duty cycle furthest from one half, keeping its side."""
    duties = np.asarray(duties, dtype=float)
    if duties.size == 0 or not np.all(np.isfinite(duties)):
        raise TuningError("need finite duty cycles")
    return float(duties[np.argmax(np.abs(duties - 0.5))])


def pushing(frequency_high, frequency_low, supply_step):
    """Relative frequency change over relative supply change, from a +step and a -step run."""
    if not supply_step > 0:
        raise TuningError("supply step must be positive")
    if not (np.isfinite(frequency_high) and np.isfinite(frequency_low)) or frequency_high <= 0 or frequency_low <= 0:
        raise TuningError("frequencies must be positive and finite")
    centre = (frequency_high + frequency_low) / 2
    return float((frequency_high - frequency_low) / centre / (2 * supply_step))


def intersect(first, second):
    """Common part of two (low, high) ranges."""
    low = max(first[0], second[0])
    high = min(first[1], second[1])
    if not low < high:
        raise TuningError(f"ranges {tuple(first)} and {tuple(second)} do not overlap")
    return float(low), float(high)


def tail_device(netlist_text):
    """Name of the regulator's device whose drain is the tail net."""
    found = [line.split()[0] for line in subcircuit(netlist_text, "regulator")
             if line[:1].upper() == "N" and len(line.split()) > 4 and line.split()[1] == TAIL_NET]
    if len(found) != 1:
        raise SimulationError(f"the regulator has {len(found)} devices draining net {TAIL_NET}, need one")
    return found[0].lower()


def subcircuit(netlist_text, name):
    """Lines of one subcircuit, from its .subckt line to its .ends line."""
    lines = netlist_text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise SimulationError(f"the netlist holds {len(starts)} subcircuits named {name}")
    for stop in range(starts[0] + 1, len(lines)):
        if lines[stop].split()[:1] == [".ends"]:
            return lines[starts[0]:stop + 1]
    raise SimulationError(f"subcircuit {name} has no .ends")


def ramp_drive(start_v, stop_v, rate_v_per_s, hold_s=RAMP_HOLD_S, knee_v=None, speedup=RAMP_SPEEDUP):
    """A pwl source value that holds start_v, then rises to stop_v at a fixed rate.

    Below knee_v, where given, it rises speedup times faster. Returns the value and its end time.
    """
    knee_v = start_v if knee_v is None else knee_v
    if not (0 < start_v <= knee_v < stop_v and rate_v_per_s > 0 and hold_s > 0 and speedup >= 1):
        raise TuningError("a ramp needs 0 < start <= knee < stop, a positive rate and hold, and a speedup of 1 or more")
    knee_s = hold_s + (knee_v - start_v) / (speedup * rate_v_per_s)
    end_s = knee_s + (stop_v - knee_v) / rate_v_per_s
    points = [(0, start_v), (hold_s, start_v), (knee_s, knee_v), (end_s, stop_v)]
    if knee_v == start_v:
        del points[2]
    return "pwl(" + " ".join(f"{time:.4e} {value:.6f}" for time, value in points) + ")", end_s


def ramp_run(header_text, netlist_path, folder, vdd, vdd_scale, rate_v_per_s, stop_v, name):
    """One rising ramp of vctrl up to stop_v with band 7's ring on the regulator; returns the run's table.

    The table's columns are time, ck, vreg, the three meters, vctrl and the tail current.
    """
    start_v = RAMP_START_V
    drive, end_s = ramp_drive(start_v, stop_v, rate_v_per_s, knee_v=RAMP_KNEE_V)
    tail = f"@n.xregulator.{tail_device(Path(netlist_path).read_text())}[ids]"

    # Start with tight charge control, which the ramp's top needs at -40 C, and retry a step
    # failure with tight current control, the last time at half the step
    last_error = None
    attempts = ((RETRY_OPTIONS[1], RAMP_STEP_S), (RETRY_OPTIONS[2], RAMP_STEP_S), (RETRY_OPTIONS[2], RAMP_STEP_S / 2))
    for options, step in attempts:
        deck = oscillator_deck(header_text, netlist_path, RANGE_BAND, start_v, name, end_s, step, options,
                               vdd_scale=vdd_scale, drive=drive, extra_saves=f"v(vctrl) {tail}")
        try:
            run_ngspice(deck, folder, name)
            return read_table(Path(folder) / f"{name}.txt", columns=14)[:, [0, 1, 3, 5, 7, 9, 11, 13]]
        except SimulationError as error:
            last_error = error
            progress(f"{name}: run failed, retrying with tighter step control")
    raise SimulationError(f"{name}: every step setting failed, last: {last_error}")


def cycle_means(t, ck, level, columns, after_s):
    """Mean of each column over every whole ck cycle that starts after after_s.

    Returns an array [cycle, column]. The means integrate the waveform exactly between rising
    edges, so the ring's ripple on vreg drops out.
    """
    t = np.asarray(t, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in columns]
    if t.ndim != 1 or t.size < 3 or any(column.shape != t.shape for column in columns):
        raise TuningError("need matching time and value arrays")
    if not all(np.all(np.isfinite(values)) for values in [t] + columns) or np.any(np.diff(t) < 0):
        raise TuningError("time must not fall and every value must be finite")

    # Drop the repeated time points that ngspice writes at a source's breakpoints
    keep = np.concatenate([np.diff(t) > 0, [True]])
    t, ck, columns = t[keep], np.asarray(ck, dtype=float)[keep], [values[keep] for values in columns]
    edges = measure.crossings(t, ck, level, "rise")
    edges = edges[edges >= after_s]
    if edges.size < 3:
        raise TuningError(f"ck made {edges.size} rising edges after {after_s * 1e9:g} ns, need 3")
    means = []
    for values in columns:
        integral = np.concatenate([[0.0], np.cumsum(np.diff(t) * (values[1:] + values[:-1]) / 2)])
        means.append(np.diff(np.interp(edges, t, integral)) / np.diff(edges))
    return np.column_stack(means)


def static_curve(grid, fast, slow, rate_ratio=2.0):
    """A quasi-static curve from two ramps, the slow one rate_ratio times slower.

    fast and slow are (x, y) cycle means against the ramped input. A ramp's lag moves y in
    proportion to the rate, so y_static = (r y_slow - y_fast) / (r - 1) cancels it to first order.
    """
    curves = []
    for x, y in (fast, slow):
        x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape or x.size < 2:
            raise TuningError("need matching ramp arrays of two or more cycles")
        if np.any(np.diff(x) <= 0):
            raise TuningError("the ramped input must rise from cycle to cycle")
        if grid[0] < x[0] or grid[-1] > x[-1]:
            raise TuningError(f"the ramp covers {x[0]:.3f} to {x[-1]:.3f} V, not the grid's "
                              f"{grid[0]:.3f} to {grid[-1]:.3f} V")
        curves.append(np.interp(grid, x, y))
    if not rate_ratio > 1:
        raise TuningError("the slow ramp must be slower than the fast one")
    return (rate_ratio * curves[1] - curves[0]) / (rate_ratio - 1)


def follow_range(vctrl, vreg, tail_current):
    """Range of vctrl where the input pair works and vreg follows vctrl, from a rising sweep.

    A point qualifies when the tail current is at least RANGE_TAIL of its largest value and the
    slope of vreg lies within RANGE_SLOPE of one. The range is the widest run of qualifying
    points, which must start inside the sweep and may reach its end.
    """
    arrays = [np.asarray(values, dtype=float) for values in (vctrl, vreg, tail_current)]
    vctrl, vreg, tail_current = arrays
    if vctrl.ndim != 1 or any(values.shape != vctrl.shape for values in arrays) or vctrl.size < 5:
        raise TuningError("need at least five matching vctrl and vreg points")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise TuningError("regulator table holds a value that is not finite")
    order = np.argsort(vctrl)
    vctrl, vreg, tail_current = (values[order] for values in arrays)
    if np.any(np.diff(vctrl) <= 0):
        raise TuningError("vctrl repeats a value")
    if not np.max(tail_current) > 0:
        raise TuningError("tail current is never positive")

    # Slope at each point from its neighbours
    slope = np.gradient(vreg, vctrl)
    good = (tail_current >= RANGE_TAIL * np.max(tail_current)) & (np.abs(slope - 1) <= RANGE_SLOPE)
    if not np.any(good[1:]):
        raise TuningError("vreg never follows vctrl with the input pair working")

    # Longest run of good points
    runs, start = [], None
    for index, flag in enumerate(good):
        if flag and start is None:
            start = index
        if not flag and start is not None:
            runs.append((start, index - 1))
            start = None
    if start is not None:
        runs.append((start, good.size - 1))
    first, last = max(runs, key=lambda run: vctrl[run[1]] - vctrl[run[0]])
    if first == 0:
        raise TuningError("the sweep starts inside the regulator's range, so its bottom is not measured")
    return float(vctrl[first]), float(vctrl[last])


def regulator_range(header_text, netlist_path, folder, vdd, held=None):
    """The regulator's input range with band 7's transistor ring running on vreg, in volts.

    The top comes from held supply steps, the bottom from two ramps of vctrl, which run beside
    the steps. Every run is made in folder, by the bench that asks. held, where given, is a dict
    that takes the two points of each held step by its vctrl, rounded to the microvolt.
    """
    folder = Path(folder)
    start = top_guess(vdd, header_temperature(header_text))
    held = {} if held is None else held

    # Keep each held step's points for the bench that asks
    def rejection_at(vctrl):
        high, low, rejection = held_steps(header_text, netlist_path, folder, vdd, vctrl)
        held[round(vctrl, 6)] = (high, low)
        return rejection

    with ThreadPoolExecutor(max_workers=1) as pool:
        ramps = pool.submit(ramp_range, header_text, netlist_path, folder, vdd)
        top = held_top(rejection_at, start, RAMP_START_V + RAMP_SKIP_V, vdd - RAMP_TOP_MARGIN_V)
        low, follows = ramps.result()
    high = min(top, follows)
    if not low < high:
        raise TuningError(f"the regulator follows from {low:.3f} V, above the held steps' top of {top:.3f} V")
    progress(f"regulator range {low:.3f} to {high:.3f} V: bottom from the ramps, top from held supply steps"
             + ("" if follows >= top else f", cut to where the slope leaves 1 +- {RANGE_SLOPE:g}"))
    return low, high


def header_temperature(header_text):
    """Temperature in C that a header's .temp line sets, or None where it sets none."""
    found = re.findall(r"^\s*\.temp\s+(\S+)", header_text, flags=re.MULTILINE | re.IGNORECASE)
    if not found:
        return None
    try:
        return float(found[-1])
    except ValueError as error:
        raise TuningError(f"the header's temperature {found[-1]!r} is not a number") from error


def top_guess(vdd, temp_c=None):
    """Grid point where the search for the range's top starts, from the supply and temperature."""
    if temp_c is None:
        progress(f"the header sets no temperature, so the top's search starts from its {NOMINAL_TEMP_C:g} C guess")
        temp_c = NOMINAL_TEMP_C
    temps, depths = zip(*TOP_DEPTH_V)
    depth = float(np.interp(temp_c, temps, depths)) + TOP_DEPTH_PER_SUPPLY * (vdd - NOMINAL_SUPPLY_V)
    return round(round((vdd - depth) / RANGE_GRID_V) * RANGE_GRID_V, 6)


def ramp_range(header_text, netlist_path, folder, vdd):
    """Bottom of the regulator's range and the end of its slope test, from two ramps of vctrl.

    vctrl rises at two rates with band 7's ring running and the nominal supply. Cycle means of
    vctrl, vreg and the tail current give each ramp's curve, and the two rates give the
    quasi-static curve.
    """
    folder = Path(folder)
    stop_v = vdd - RAMP_TOP_MARGIN_V
    with ThreadPoolExecutor(max_workers=len(RAMP_PACES)) as pool:
        futures = [pool.submit(ramp_run, header_text, netlist_path, folder, vdd, 1.0, rate, stop_v, f"ramp_{pace}")
                   for pace, rate in zip(RAMP_PACES, RAMP_RATES_V_PER_S)]
        tables = [future.result() for future in futures]

    # Cycle means of vctrl, vreg and the tail after the hold
    means = [cycle_means(table[:, 0], table[:, 1], vdd / 2, (table[:, 6], table[:, 2], table[:, 7]), RAMP_HOLD_S)
             for table in tables]

    # Grid of vctrl that both ramps cover
    low = max(cycles[0, 0] for cycles in means) + RAMP_SKIP_V
    high = min(cycles[-1, 0] for cycles in means)
    grid = np.arange(np.ceil(low / RANGE_GRID_V) * RANGE_GRID_V, high, RANGE_GRID_V)

    # Quasi-static vreg and tail
    ratio = RAMP_RATES_V_PER_S[0] / RAMP_RATES_V_PER_S[1]
    fast, slow = means
    vreg = static_curve(grid, fast[:, :2].T, slow[:, :2].T, ratio)
    tail = static_curve(grid, fast[:, [0, 2]].T, slow[:, [0, 2]].T, ratio)
    np.savetxt(folder / "range.txt", np.column_stack([grid, vreg, tail]),
               header="vctrl vreg tail_current (quasi-static, ring running, nominal supply)")
    bottom, follows = follow_range(grid, vreg, tail)
    progress(f"ramps: the regulator follows from {bottom:.3f} to {follows:.3f} V")
    return bottom, follows


def supply_steps(header_text, netlist_path, folder, band, vctrl, vdd, prefix, settle_s=SUPPLY_STEP_SETTLE_S,
                 step_s=None, frequency_hz=None):
    """Settled points with vdd raised and lowered by SUPPLY_STEP and vctrl held, and the rejection in dB.

    step_s, where given, fixes the time step of both runs. frequency_hz, where given, is the
    ring's expected frequency at vctrl and sizes the runs' length, while their first step stays
    the one that guess_frequency sets unless that step is too coarse for it (first_highest).
    """
    guess = guess_frequency(band, vctrl)
    options = {"settle_s": settle_s, "cycles": SUPPLY_STEP_CYCLES}
    if step_s is not None:
        options["step_s"] = step_s
    if frequency_hz is not None:
        if not frequency_hz > 0:
            raise TuningError("the expected frequency must be positive")
        options["highest_hz"] = first_highest(guess, frequency_hz)
        guess = EXPECTED_SHARE * frequency_hz
    high, low = run_points([
        (run_point, (header_text, netlist_path, folder, band, vctrl, vdd, guess, f"{prefix}_{sign}"),
         {"vdd_scale": scale, **options})
        for sign, scale in (("high", 1 + SUPPLY_STEP), ("low", 1 - SUPPLY_STEP))])
    rejection = rejection_db(vdd * (1 + SUPPLY_STEP), vdd * (1 - SUPPLY_STEP), high["vreg"], low["vreg"])
    return high, low, rejection


def first_highest(guess_hz, expected_hz):
    """Highest frequency that the first step of a run sized from an expected frequency allows for.

    It stays GUESS_MARGIN times the guess, unless that step would be too coarse for the expected
    frequency, where run_point would run again at the step that the frequency found sets. The
    expected frequency then sets the step at once, which saves that second run at the fast corner.
    """
    if not (guess_hz > 0 and expected_hz > 0):
        raise TuningError("the guess and the expected frequency must be positive")
    highest = GUESS_MARGIN * guess_hz
    return highest if step_for(highest) <= 1.2 * step_for(expected_hz) else expected_hz


def held_rejection(header_text, netlist_path, folder, vdd, vctrl):
    """DC supply rejection in dB with band 7's ring on vreg and vctrl held, from settled runs."""
    return held_steps(header_text, netlist_path, folder, vdd, vctrl)[2]


def held_steps(header_text, netlist_path, folder, vdd, vctrl):
    """The top search's held supply steps at vctrl: both points and the rejection in dB."""
    step = 1 / (HELD_STEPS_PER_CYCLE * GUESS_MARGIN * guess_frequency(RANGE_BAND, vctrl))
    return supply_steps(header_text, netlist_path, folder, RANGE_BAND, vctrl, vdd, f"held_{vctrl * 1000:.0f}mv",
                        settle_s=HELD_SETTLE_S, step_s=step)


def held_top(rejection_at, start, low, high, steps=HELD_STEPS):
    """The range's top: the highest grid point whose held supply step is rejected enough, with
    the point above it rejected less.

    rejection_at(vctrl) gives the rejection in dB at a held vctrl. From start the search reads
    the grid point where the readings so far put the top, or the point above it when that one
    is read, until a passing point has a failing one just above it. Every reading after the
    first lies between the highest passing and the lowest failing point so far. It fails when
    it would pass low or high, or when it needs more than the given number of readings after
    the first.
    """
    start = round(start, 6)
    readings = {}
    lowest = int(np.floor((low - start) / RANGE_GRID_V + 1e-6)) + 1
    highest = int(np.ceil((high - start) / RANGE_GRID_V - 1e-6)) - 1

    def grid_point(index):
        return round(start + index * RANGE_GRID_V, 6)

    index = 0
    for _ in range(steps + 1):
        if not lowest <= index <= highest or index in readings:
            break
        readings[index] = rejection_at(grid_point(index))
        progress(f"held supply step at {grid_point(index):.3f} V: rejection {readings[index]:.1f} dB")

        # Stop at a passing point with a failing one just above it
        passed = sorted(k for k, value in readings.items() if value >= RANGE_REJECTION_DB)
        failed = sorted(k for k, value in readings.items() if value < RANGE_REJECTION_DB)
        if passed and failed and failed[0] - passed[-1] == 1:
            return float(grid_point(passed[-1]))
        index = next_held_point(readings, passed, failed, lowest, highest)
    rising = all(value >= RANGE_REJECTION_DB for value in readings.values())
    side = "every point rejects" if rising else "no point rejects"
    raise TuningError(f"held supply steps from {start:.3f} V: {side} the supply by {RANGE_REJECTION_DB} dB "
                      f"within {steps} grid steps inside {low:.3f} to {high:.3f} V")


def next_held_point(readings, passed, failed, lowest, highest):
    """Grid index that the top search reads next, from its readings so far.

    The crossing of RANGE_REJECTION_DB is found on the line through the passing and failing
    points nearest it, or through the two readings nearest the threshold while every reading
    lies on one side, or with HELD_SLOPE_DB from a single reading. The estimate of the top is
    the grid point below the crossing, and the point above it once that one is read.
    """
    if passed and failed:
        pair = (passed[-1], failed[0])
    else:
        pair = tuple(sorted(readings, key=lambda k: abs(readings[k] - RANGE_REJECTION_DB))[:2])
    base = pair[0]
    slope = HELD_SLOPE_DB
    if len(pair) == 2:
        slope = (readings[min(pair)] - readings[max(pair)]) / (max(pair) - min(pair))
        slope = float(np.clip(slope, *HELD_SLOPE_RANGE_DB))

    # Grid point below the crossing, or the one above it once read, not far from the base
    estimate = int(np.floor(base + (readings[base] - RANGE_REJECTION_DB) / slope + 1e-9))
    index = estimate if estimate not in readings else estimate + 1
    index = int(np.clip(index, base - HELD_JUMP, base + HELD_JUMP))

    # Keep inside the bracket and the allowed span
    if passed:
        index = max(index, passed[-1] + 1)
    if failed:
        index = min(index, failed[0] - 1)
    return int(np.clip(index, lowest, highest))


def usable_window(header_text, netlist_path, folder, vdd, pump_window=None, held=None):
    """The vctrl window: the pump's compliance within the regulator's input range.

    The regulator's range is taken with band 7's ring running on vreg, the heaviest load at the
    top of the window. Returns the window and the regulator's range. held, where given, takes
    the points of the range's held supply steps (regulator_range).
    """
    folder = Path(folder)
    if pump_window is None:
        from montile import window as pump
        pump_window = pump.pump_window(header_text, netlist_path, folder, vdd)
    progress(f"pump window {pump_window[0]:.3f} to {pump_window[1]:.3f} V")
    input_low, input_high = regulator_range(header_text, netlist_path, folder, vdd, held)
    progress(f"regulator input range {input_low:.3f} to {input_high:.3f} V, band 7's ring running")
    return intersect(pump_window, (input_low, input_high)), (input_low, input_high)


def loop_margin(frequency, loop_gain):
    """Crossover frequency and phase margin in degrees of a complex loop gain.

    The loop gain is T = -v(return)/v(injected side), positive at low frequency for negative
    feedback. The crossover is the first fall of |T| through 1, found on a log scale.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or frequency.size < 3:
        raise TuningError("need matching frequency and loop gain arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise TuningError("loop gain table holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise TuningError("frequency must be positive and rising")
    if loop_gain[0].real <= 0:
        raise TuningError("loop gain is not positive at low frequency: the feedback is not negative")
    magnitude = np.log(np.abs(loop_gain))
    phase = np.unwrap(np.angle(loop_gain))
    if magnitude[0] <= 0:
        raise TuningError("loop gain is below one at the lowest frequency")
    falls = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    if falls.size == 0:
        raise TuningError("loop gain never falls through one")
    k = falls[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    log_f = np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k]))
    crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
    return float(np.exp(log_f)), float(180 + np.degrees(crossing_phase))


def bandwidth_3db(frequency, response):
    """Frequency at which |response| first falls 3 dB below its low-frequency value."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 3:
        raise TuningError("need matching frequency and response arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise TuningError("response table holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise TuningError("frequency must be positive and rising")
    level = 20 * np.log10(np.abs(response)) - 20 * np.log10(np.abs(response[0])) + 3.0103
    below = np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0))
    if below.size == 0:
        raise TuningError("response never falls 3 dB")
    k = below[0]
    share = level[k] / (level[k] - level[k + 1])
    return float(np.exp(np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k]))))


def rejection_db(supply_high, supply_low, vreg_high, vreg_low):
    """DC supply rejection in dB from two operating points."""
    change = abs(vreg_high - vreg_low)
    if not supply_high > supply_low:
        raise TuningError("supply points must differ, higher first")
    if not np.isfinite(change):
        raise TuningError("vreg is not finite")
    if change == 0:
        raise TuningError("vreg did not move at all, so the run did not reach the regulator")
    return float(20 * np.log10((supply_high - supply_low) / change))


def broken_regulator(netlist_text):
    """The regulator subcircuit with its feedback gates moved from vreg to a new port, feedback."""
    lines = subcircuit(netlist_text, "regulator")
    moved = 0
    out = [lines[0] + " feedback"]
    for line in lines[1:]:
        fields = line.split()
        if line[:1].upper() == "N" and len(fields) > 4 and fields[2] == "vreg":
            fields[2] = "feedback"
            line = " ".join(fields)
            moved += 1
        out.append(line)
    if moved == 0:
        raise SimulationError("no regulator device takes vreg at its gate, so the loop cannot be broken there")
    out[0] = out[0].replace(".subckt regulator", ".subckt regulator_broken", 1)
    out[-1] = ".ends regulator_broken"
    return "\n".join(out)


def settling_time(t, vreg, step_at, step_v, share):
    """Time from the step until vreg's cycle average stays within share of its final move."""
    before = measure.average_power(t, vreg, 1.0, step_at - 1e-9, step_at)
    after = measure.average_power(t, vreg, 1.0, t[-1] - 1e-9, t[-1])
    move = after - before
    if abs(move) < 0.2 * step_v:
        raise TuningError(f"vreg moved {move * 1e3:.2f} mV for a {step_v * 1e3:g} mV step")

    # Average over a sliding 200 ps so that the ring's ripple does not count
    grid = np.arange(step_at, t[-1] - 200e-12, 10e-12)
    running = np.array([measure.average_power(t, vreg, 1.0, start, start + 200e-12) for start in grid])
    outside = np.flatnonzero(np.abs(running - after) > share * abs(move))
    if outside.size == 0:
        return 0.0
    if outside[-1] == grid.size - 1:
        raise TuningError("vreg had not settled by the end of the step run")
    return float(grid[outside[-1] + 1] + 100e-12 - step_at)


# Small-signal tones with the ring running. The window holds an odd number of ring cycles, and
# every tone is an odd multiple of the window's reciprocal, so that the sum or difference of any
# two, which the ring's square-law current makes, and each tone's alias about the ring's frequency
# are even multiples and fall on no tone. The loop's tones are the multiples 5, 9, 13 ... and the
# response's 3, 7, 11 ..., roughly evenly spaced in log; the lowest multiple makes one cycle only
# and is left out.
TONE_WINDOW_S = 40e-9
TONE_SETTLE_S = 6e-9
TONES_EACH = 12

# Keep every tone small: ten tones of 2.5 mV slew vreg at light load, where only the ring's
# and the standing current pull it down, and the loop then reads wrongly at its low tones
TONE_V = 0.25e-3

# A slower ring gets a window twice as long, for finer tones below its lower limit
SLOW_RING_HZ = 1.5e9

# Highest tone as a share of the ring's frequency. The ring's five stages draw their current in
# five pulses a cycle, so it acts as its cycle average well past half its frequency: at tt in
# band 0 the tones agree with an AC run on the fitted load within 10 % up to 0.67 of it. The
# ring's own ripple and the tones' aliases are fitted beside the tones.
TONE_LIMIT = 0.7

# Points of the uniform grid that the tones are read on
TONE_POINTS = 32768

# Time steps a ring cycle in the tone runs. Against 60, 40 moved band 7's crossover, phase
# margin and bandwidth at the window's top by 0.03 % at most at tt_0v70_25c and 25 C, for 30 %
# less CPU.
TONE_STEPS_PER_CYCLE = 40

# A ring below 2.5 GHz reaches the points' longest step of 10 ps before its 40 steps a cycle. At
# 15 ps the light load's tones read the crossover, phase margin and bandwidth within 0.3 % at
# ss_0v665_125c and tt_0v70_25c at 125 C, for a fifth to a quarter less CPU, where 20 ps moved
# the bandwidth by 0.8 %.
TONE_STEP_RANGE_S = (STEP_RANGE_S[0], 15e-12)


def tone_step(ring_frequency_hz):
    """Largest time step of a tone run for a ring frequency, within the allowed range."""
    return step_for(ring_frequency_hz, TONE_STEPS_PER_CYCLE, TONE_STEP_RANGE_S)


def tone_plan(ring_frequency_hz):
    """Window and the loop's and the response's tones for a ring frequency."""
    if not ring_frequency_hz > 0:
        raise TuningError("ring frequency must be positive")
    nominal = TONE_WINDOW_S if ring_frequency_hz >= SLOW_RING_HZ else 2 * TONE_WINDOW_S
    cycles = 2 * int(ring_frequency_hz * nominal / 2) + 1
    window = cycles / ring_frequency_hz
    base = 1 / window
    top = TONE_LIMIT * ring_frequency_hz
    targets = np.geomspace(3 * base, top, TONES_EACH) / base

    # Snap each target to the nearest multiple of the set's kind below the limit
    def snapped(residue):
        multiples = set()
        for target in targets:
            k = max(residue, int(4 * round((target - residue) / 4) + residue))
            while k * base >= top:
                k -= 4
            if k >= residue:
                multiples.add(k)
        return np.array([k * base for k in sorted(multiples)])

    loop_tones, response_tones = snapped(5), snapped(3)
    if loop_tones.size < 3 or response_tones.size < 3:
        raise TuningError(f"a ring at {ring_frequency_hz / 1e9:.3f} GHz leaves fewer than three tones of each kind")
    return window, loop_tones, response_tones


def tone_chain(first, last, tones, prefix, dc=0.0):
    """Series sources from node first to node last, one tone each, with the DC in the first."""
    nodes = [first] + [f"{prefix}_{k}" for k in range(1, len(tones))] + [last]
    lines = []
    for k, frequency in enumerate(tones):
        offset = dc if k == 0 else 0.0
        # Spread the phases so that the tones never add up at one instant
        phase = (37 * k) % 360
        lines.append(f"v{prefix}{k} {nodes[k + 1]} {nodes[k]} sin({offset:.6f} {TONE_V:g} {frequency:.10g} 0 0 {phase})")
    return "\n".join(lines)


def small_signal_deck(header_text, netlist_path, band, vctrl, name, stop_s, step_s, loop_tones, response_tones,
                      vdd_scale=1.0, options=""):
    """Regulator and running ring with tones at vctrl and in series with the feedback gates.

    The loop is broken at the feedback gates, which draw no current, and closed again through
    the injection sources, so the operating point is the closed loop's and T = -v(vreg)/v(feedback)
    at each injected tone.
    """
    netlist_text = Path(netlist_path).read_text()
    band_lines = []
    for bit, level in zip((2, 1, 0), band_levels(band)):
        band_lines += [f"vband{bit} band{bit}_set 0 {{{level}*vdd*{vdd_scale}}}",
                       f"rband{bit} band{bit}_set band{bit} {{1k*res_spread}}"]
    saved = "v(ck) v(vreg) v(feedback) v(vctrl) i(vmeter_regulator) i(vmeter_ring)"
    return f"""* montile regulator small signal, band {band}, vctrl {vctrl:.4f} V
{header_text}
.include {Path(netlist_path).resolve()}
{broken_regulator(netlist_text)}
.option itl1=500{START_OPTIONS}{options}

* Supplies, with a meter into each block
vdd vdd 0 {{vdd*{vdd_scale}}}
vmeter_regulator vdd vdd_regulator 0
vmeter_ring vdd vdd_ring 0
ibias vdd ibias 10u

* vctrl with the response tones
{tone_chain("0", "vctrl", response_tones, "response", vctrl)}

* Injection between vreg and the feedback gates
{tone_chain("vreg", "feedback", loop_tones, "loop")}

* Band code, static logic through a source resistance
{chr(10).join(band_lines)}

xregulator vctrl vreg ibias vdd_regulator 0 feedback regulator_broken
xring vreg band2 band1 band0 ck vdd_ring 0 ring

{CLOCK_LOAD}
xdivider_input ck vdd 0 clock_load
xbuffer_input ck vdd 0 clock_load

* Start the ring from one defined state
.ic v(xring.phase0)=0 v(xring.phase1)={vctrl:.4f}
{start_nodeset(vctrl, ("vreg", "feedback"))}

.control
tran {step_s:.3e} {stop_s:.4e} 0 {step_s:.3e}
wrdata {name}.txt {saved}
echo montile run complete
.endc
.end
"""


def phasors(t, v, frequencies, start, window=TONE_WINDOW_S, points=TONE_POINTS, nuisance=()):
    """Complex peak amplitude of v at each frequency, over a window of whole cycles of each.

    Every tone is fitted at once with a constant and a straight line, so that a slow drift of the
    operating point reads as no tone and no tone leaks into another. Nuisance frequencies, such
    as the ring's own and the tones' aliases about it, are fitted too and not returned.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    cycles = frequencies * window
    if frequencies.ndim != 1 or frequencies.size == 0 or np.any(frequencies <= 0):
        raise TuningError("need positive tone frequencies")
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-6):
        raise TuningError("every tone must make a whole number of cycles in the window")
    if np.unique(frequencies).size != frequencies.size:
        raise TuningError("tones must differ")
    grid, samples = measure.uniform(t, v, start, start + window, points)

    # Least squares on a constant, a line and a cosine and sine a tone, weighted by a Hann
    # window so that the ring's ripple and its sidebands, which fall between tones, leak little
    fitted = np.concatenate([frequencies, np.asarray(nuisance, dtype=float)])
    phase = 2 * np.pi * np.outer(grid - start, fitted)
    basis = np.hstack([np.ones((points, 1)), (grid - start)[:, None] / window, np.cos(phase), np.sin(phase)])
    taper = np.sqrt(np.hanning(points))[:, None]
    weights = np.linalg.lstsq(taper * basis, taper[:, 0] * samples, rcond=None)[0]
    count, total = frequencies.size, fitted.size
    return weights[2:2 + count] - 1j * weights[2 + total:2 + total + count]


def tone_margin(frequency, loop_gain):
    """Crossover and phase margin from a loop gain known at a few tones.

    At the lowest tone a negative-feedback loop above its dominant pole lags by 0 to 180 degrees,
    so its loop gain has a negative imaginary part there.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or frequency.size < 3:
        raise TuningError("need at least three matching tones and loop gains")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise TuningError("loop gain holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise TuningError("tones must be positive and rising")
    if not loop_gain[0].imag < 0:
        raise TuningError("loop gain does not lag at the lowest tone: the feedback is not negative")
    magnitude = np.log(np.abs(loop_gain))
    phase = np.unwrap(np.angle(loop_gain))
    if magnitude[0] <= 0:
        raise TuningError(f"loop gain is below one at the lowest tone, {frequency[0] / 1e6:g} MHz")
    falls = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    if falls.size == 0:
        raise BeyondTones(f"loop gain stays above one up to the highest tone, {frequency[-1] / 1e6:g} MHz")
    k = falls[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    log_f = np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k]))
    crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
    return float(np.exp(log_f)), float(180 + np.degrees(crossing_phase))


def tone_bandwidth(frequency, response):
    """Frequency at which a follower's |vreg/vctrl| first falls below 1/sqrt(2), from tones.

    The reference is a gain of exactly one rather than the follower's own DC gain (0.97 to 0.99),
    which reads the bandwidth a little low.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 3:
        raise TuningError("need at least three matching tones and responses")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise TuningError("response holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise TuningError("tones must be positive and rising")
    level = 20 * np.log10(np.abs(response)) + 10 * np.log10(2)
    if level[0] <= 0:
        raise TuningError(f"response is already 3 dB down at the lowest tone, {frequency[0] / 1e6:g} MHz")
    below = np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0))
    if below.size == 0:
        raise BeyondTones(f"response stays within 3 dB up to the highest tone, {frequency[-1] / 1e6:g} MHz")
    k = below[0]
    share = level[k] / (level[k] - level[k + 1])
    return float(np.exp(np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k]))))


def small_signal_figures(table, vdd, loop_tones, response_tones, start=TONE_SETTLE_S, window=TONE_WINDOW_S):
    """Ring frequency, mean vreg, loop gain and response at the tones from a small-signal table."""
    t = table[:, 0]
    ck, vreg, feedback, vctrl = (table[:, column] for column in (1, 3, 5, 7))
    rises = measure.crossings(t, ck, vdd / 2, "rise")
    rises = rises[(rises >= start) & (rises <= start + window)]
    if rises.size < 3:
        raise SimulationError(f"ck made {rises.size} rising edges in the tone window, need 3")
    ring_frequency = measure.frequency(rises)
    if max(np.max(loop_tones), np.max(response_tones)) >= 1.1 * TONE_LIMIT * ring_frequency:
        raise TuningError(f"a tone lies above {TONE_LIMIT:g} of the ring's {ring_frequency / 1e9:.3f} GHz")

    # Every tone fitted at once with the ring's ripple and the tones' aliases about it
    tones = np.concatenate([loop_tones, response_tones])
    split = len(loop_tones)
    nuisance = np.concatenate([[ring_frequency], ring_frequency - tones])
    vreg_tones, feedback_tones, vctrl_tones = (phasors(t, values, tones, start, window, nuisance=nuisance)
                                               for values in (vreg, feedback, vctrl))
    return {
        "ring_frequency": ring_frequency,
        "vreg": measure.average_power(t, vreg, 1.0, start, start + window),
        "window": window,
        "loop_tones": np.asarray(loop_tones, dtype=float),
        "loop_gain": -vreg_tones[:split] / feedback_tones[:split],
        "response_tones": np.asarray(response_tones, dtype=float),
        "response": vreg_tones[split:] / vctrl_tones[split:],
    }


def small_signal(header_text, netlist_path, folder, band, vctrl, vdd, ring_frequency_hz, name, vdd_scale=1.0):
    """Run the small-signal deck with the tones that the ring's frequency allows, and read it.

    Tones above the limit are left out of the deck itself, because their products with the
    ring's switching fall onto the low tones.
    """
    window, loop_tones, response_tones = tone_plan(ring_frequency_hz)
    stop_s = TONE_SETTLE_S + window + 0.2e-9
    step_s = tone_step(ring_frequency_hz)
    last_error = None
    for attempt, options in enumerate(RETRY_OPTIONS):
        step = step_s / 2 if attempt == len(RETRY_OPTIONS) - 1 else step_s
        deck = small_signal_deck(header_text, netlist_path, band, vctrl, name, stop_s, step, loop_tones,
                                 response_tones, vdd_scale, options)
        try:
            run_ngspice(deck, folder, name)
            table = read_table(Path(folder) / f"{name}.txt", columns=12)
            break
        except SimulationError as error:
            last_error = error
            progress(f"{name}: run failed, retrying with tighter step control")
    else:
        raise SimulationError(f"{name}: every step setting failed, last: {last_error}")
    return small_signal_figures(table, vdd * vdd_scale, loop_tones, response_tones, window=window)


# Output noise of the regulator at these frequencies, on a grid that holds them exactly
NOISE_FREQUENCIES_HZ = (1e6, 10e6)
NOISE_SWEEP = "dec 10 1e5 1e9"


def noise_deck(header_text, netlist_path, band, vctrl, name):
    """Regulator loaded by the ring, .noise at vreg about the operating point with vctrl held.

    The ring has no DC operating point of its own while it runs, so the analysis takes the one
    that ngspice finds with every stage at its switching threshold. Far below the ring's
    frequency the regulator's noise at vreg is its amplifier's input noise times the closed-loop
    gain, which is one while the loop gain is large, so the ring's share of the operating point
    matters only through the loop gain.
    """
    band_lines = []
    for bit, level in zip((2, 1, 0), band_levels(band)):
        band_lines += [f"vband{bit} band{bit}_set 0 {{{level}*vdd}}",
                       f"rband{bit} band{bit}_set band{bit} {{1k*res_spread}}"]
    return f"""* montile regulator noise, band {band}, vctrl {vctrl:.4f} V
{header_text}
.include {Path(netlist_path).resolve()}
.option{START_OPTIONS}

vdd vdd 0 {{vdd}}
ibias vdd ibias 10u
vset vctrl 0 dc {vctrl:.6f} ac 1

* Band code, static logic through a source resistance
{chr(10).join(band_lines)}

xregulator vctrl vreg ibias vdd 0 regulator
xring vreg band2 band1 band0 ck vdd 0 ring

{CLOCK_LOAD}
xdivider_input ck vdd 0 clock_load
xbuffer_input ck vdd 0 clock_load
{start_nodeset(vctrl)}

.control
op
print v(vreg) v(xring.phase0) v(xring.phase1)
noise v(vreg) vset {NOISE_SWEEP}
setplot noise1
wrdata {name}.txt onoise_spectrum
echo montile run complete
.endc
.end
"""


def noise_at(frequency, density, wanted=NOISE_FREQUENCIES_HZ):
    """Noise density at each wanted frequency, which must be a point of the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise TuningError("need matching frequency and noise arrays")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise TuningError("noise density must be positive and finite")
    values = []
    for target in wanted:
        k = int(np.argmin(np.abs(np.log(frequency / target))))
        if abs(frequency[k] / target - 1) > 1e-3:
            raise TuningError(f"the noise sweep holds no point at {target:g} Hz")
        values.append(float(density[k]))
    return values


def regulator_noise(header_text, netlist_path, folder, band, vctrl, name):
    """Output noise density at vreg in V/rtHz at NOISE_FREQUENCIES_HZ, and the operating point.

    This is the density at the ring's DC trip point, which the running ring never rests at. The
    regulator bench takes its row from regulator_noise.cycle_noise, the average over the bias
    points of one cycle, and prints this one beside it for comparison.
    """
    log = run_ngspice(noise_deck(header_text, netlist_path, band, vctrl, name), folder, name)
    table = read_table(Path(folder) / f"{name}.txt", columns=2)
    operating = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("v(vreg)", "v(xring.phase0)", "v(xring.phase1)"):
            operating[parts[0].strip()] = float(parts[1])
    if len(operating) != 3:
        raise SimulationError(f"{name}: the operating point was not printed")
    return noise_at(table[:, 0], table[:, 1]), operating


def operating_point_ac_deck(header_text, netlist_path, band, vctrl, name):
    """Loop gain and closed-loop response by AC about the operating point with the ring as load.

    One copy has its loop broken at the feedback gates with voltage injection there, the other is
    closed and driven at vctrl. Each ring sits at the operating point that ngspice finds, with
    every stage at its switching threshold.
    """
    netlist_text = Path(netlist_path).read_text()
    lines = [f"* montile regulator AC about the operating point, band {band}, vctrl {vctrl:.4f} V", header_text,
             f".include {Path(netlist_path).resolve()}", f".option{START_OPTIONS}",
             broken_regulator(netlist_text), CLOCK_LOAD,
             "vdd vdd 0 {vdd}"]
    for copy in ("open", "closed"):
        for bit, level in zip((2, 1, 0), band_levels(band)):
            lines.append(f"vband{bit}_{copy} band{bit}_{copy} 0 {{{level}*vdd}}")
        lines += [f"ibias_{copy} vdd ibias_{copy} 10u",
                  f"xring_{copy} vreg_{copy} band2_{copy} band1_{copy} band0_{copy} ck_{copy} vdd 0 ring",
                  f"xdivider_{copy} ck_{copy} vdd 0 clock_load",
                  f"xbuffer_{copy} ck_{copy} vdd 0 clock_load",
                  f".nodeset v(ibias_{copy})={{0.5*vdd}} v(vreg_{copy})={vctrl:.4f}"]
    lines += [f"vset_open vctrl_open 0 {vctrl:.6f}",
              "xopen vctrl_open vreg_open ibias_open vdd 0 feedback regulator_broken",
              "vinject feedback vreg_open dc 0 ac 1",
              f"vset_closed vctrl_closed 0 dc {vctrl:.6f} ac 1",
              "xclosed vctrl_closed vreg_closed ibias_closed vdd 0 regulator",
              ".control", "ac dec 50 1e5 1e10",
              "let loop = -v(vreg_open)/v(feedback)", "let response = v(vreg_closed)",
              f"wrdata {name}.txt real(loop) imag(loop) real(response) imag(response)",
              "echo montile run complete", ".endc", ".end", ""]
    return "\n".join(lines)


def operating_point_ac(header_text, netlist_path, folder, band, vctrl, name):
    """Crossover, phase margin and bandwidth from the AC run about the operating point."""
    run_ngspice(operating_point_ac_deck(header_text, netlist_path, band, vctrl, name), folder, name)
    table = read_table(Path(folder) / f"{name}.txt", columns=8)
    frequency = table[:, 0]
    crossover, margin = loop_margin(frequency, table[:, 1] + 1j * table[:, 3])
    return crossover, margin, bandwidth_3db(frequency, table[:, 5] + 1j * table[:, 7])
