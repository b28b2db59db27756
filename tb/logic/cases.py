"""Logic bench cases around the plant"""

import dataclasses
import functools
import json
import os

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from montile import driver, model
from montile.parameters import PRESET_HIGH, PRESET_LOW, default_parameters
from montile.plant import Plant
from tb.logic import plan
from tb.logic.simulate import SPACING_FROM
from tb.logic.harness import REF_PERIOD_FS, Bench, Case, LogicError, now_fs, probe, value_of
from tb.logic.measure import least_spacing, paired_count, pairing_differences, time_high

# Reference cycles allowed for a retune to lock or fail
SETTLE_LIMIT = 5000

# A declared lock must stay up this long to count
HOLD_CYCLES = 64

# A lock at the wrong N misses the frequency by at least 1/12
FREQUENCY_TOLERANCE = 0.01
PHASE_TOLERANCE_S = 0.5e-9

# Self-test tones, trim tone and the trim codes read
# Whole periods in a 256-cycle window, as the driver's prediction needs: two tones for the loop
# gain below the two that set tau_th/T_vco
BENCH_TONES_HZ = tuple(multiple * 250e6 / 256 for multiple in (2, 6, 11, 20))
TRIM_TONE_HZ = BENCH_TONES_HZ[0]
CODES_READ = (2, 6, 10)

# Self-test settings of the bench
# The readings that the driver fits use the driver's own settings. The trim reads over windows of
# 256 cycles with a count threshold of 32, half the driver's, so that the bench stays within its
# time, and the driver aims with those settings. With half windows for the fit as well, a single
# reading at 1.95 MHz and N = 12 came out 13 % above its prediction and the fit missed by 16 %.
BENCH_FIT_REGISTERS = dict(plan.FIT_REGISTERS)
BENCH_TRIM_REGISTERS = dict(plan.TRIM_REGISTERS, WINDOW=256, COUNT_THRESHOLD=32)

# The trim's settings with the gate widened to 1/16 VCO cycle, the widest the logic allows, for the case against the code
RESET_GATE_TRIM_REGISTERS = dict(BENCH_TRIM_REGISTERS, AMPLITUDE_BITS=BENCH_TRIM_REGISTERS["AMPLITUDE_BITS"] & 0xF)

# Fitted bandwidth against the model's, the project row on A* at N = 12, and the trimmed bandwidth
FIT_TOLERANCE = 0.15
A_STAR_LIMIT = 0.45
BANDWIDTH_RANGE_HZ = (7.5e6, 12.5e6)

# Feedback frequencies of the counter case: the ring's range divided by N
FB_RANGE_HZ = (0.1e9, 0.2e9, 0.5e9, 1.0e9, 1.25e9)

# Divider limit of the runaway cases, between band 6 and band 7 at mid-window, and the ring's
# speed-up that takes a lock at 12 in band 6 past it
RUNAWAY_LIMIT_HZ = 3.5e9
RUNAWAY_SPEED_UP = 1.25

# Longest retune that runaways end, in reference cycles at the reset settings (BAND_SETTLE 13,
# LOCK_TIMEOUT 512): two lock waits with their releases, the low preset, the search's request
# and five counts of the search, with 64 cycles for each request and 10 for the state changes
REQUEST_CYCLES = 64
RUNAWAY_BOUND_CYCLES = 3 * REQUEST_CYCLES + 2 * 512 + 13 + 5 * (13 + 64) + 10

# Leak into vctrl of the persistent runaway case
RUNAWAY_LEAK_A = 50e-6

# Losses of lock that a retune takes, the last of which ends it, and its longest busy time in
# reference cycles at the reset settings: a lock wait on the stored band that times out, then
# three searches, each with its request, five counts, its release and its lock wait, with 64
# cycles for each request and 10 for the state changes of each lock wait
LOCK_LOSSES = 3
LOCK_LOSS_BOUND_CYCLES = 7 * REQUEST_CYCLES + 4 * 512 + 3 * 5 * (13 + 64) + 4 * 10

# Reference cycles that the persistent case allows, several times the bound with short locks
LOCK_LOSS_LIMIT_CYCLES = 16000

# Factor on every band's frequency of the lock loss cases, a step that the loop can't follow
# without slipping cycles
LOCK_LOSS_SLOWED = 0.9

# fb_clk of the acknowledge case, twice the reference on its grid, so that every trial repeats
# the same timing, and the offsets of its second retune
ACKNOWLEDGE_FB_PERIOD_FS = REF_PERIOD_FS // 2
ACKNOWLEDGE_OFFSETS = range(1, 40)

# Reference cycles into the ramp of a short test at which fb_clk stops, about half its ten steps
RAMP_STOP_CYCLES = 120

# Short self-test settings for the cases that only need a test to run
SHORT_TEST_REGISTERS = {"WINDOW": 16, "SETTLE": 8, "TEST_SETTLE": 64, "AMPLITUDE_BITS": 3}

# Least fb edge spacing to a falling reference edge in the self-test cases
# Each case writes the spacing of the edges it recorded into the results, so that the summary
# can read them from cases run in other simulations, whose results files SPACING_FROM names.
spacing_edges = []


def bench_case(body):
    """A cocotb test that records its checks and turns an exception into a failed check."""

    @functools.wraps(body)
    async def test(dut):
        case = Case(dut, body.__name__)
        bench = Bench(dut, default_parameters())
        recorded = len(spacing_edges)
        error = None
        try:
            bench.idle_pins()
            await body(bench, case)
        except Exception as caught:
            error = caught
        finally:
            try:
                await bench.halt()
                for run in spacing_edges[recorded:]:
                    case.results.write({"case": case.name, "spacing_run": {
                        "edges": len(run), "spacing_ps": spacing_ps(run) if len(run) > 1 else None}})
            except Exception as caught:
                error = error or caught
        case.finish(error)

    return cocotb.test()(test)


# Common steps
async def power_up(bench, target=12, drift=None, parameters=None):
    """Reset the logic with the plant running, then ask for the target N.

    The reset starts on a falling reference edge, so that a case runs the same way
    whichever case ran before it. parameters, when given, replace the bench's in the plant.
    """
    await bench.halt()
    await FallingEdge(bench.dut.ref_clk)
    await bench.assert_reset()
    plant = Plant(parameters or bench.parameters, band=4, trim=6, divide=12)
    if drift is not None:
        plant.drift(drift)
    await bench.close_loop(plant)
    await bench.cycles(3)
    await bench.release_reset()
    start = bench.now_fs()
    if target != 12:
        start = await retune(bench, target)
    return plant, start


async def retune(bench, n):
    """Write TARGET and wait until busy rises and locked falls; the time of the edge that took the write.

    locked and cal_fail of the old state stay up for the output register's cycle, so a
    wait for lock must start once busy has risen.
    """
    await bench.write("TARGET", n)
    taken = bench.now_fs() - REF_PERIOD_FS // 2
    if await bench.until("busy", 1, 8) is None:
        raise LogicError(f"busy did not rise after TARGET = {n}")
    if await bench.until("locked", 0, 8) is None:
        raise LogicError(f"locked stayed up after TARGET = {n}")
    return taken


async def confirm_lock(bench, case, plant, n, label, start_fs, bands=None):
    """Wait for a lock that holds and check that the plant is locked at N in an expected band.

    Returns the time from start_fs to the rise of locked that held, in us, or None.
    """
    outcome, rises, held = await bench.held_lock(SETTLE_LIMIT, HOLD_CYCLES)
    first = "never" if not rises else f"first at {(rises[0] - start_fs) * 1e-9:.2f} us"
    if not case.check(f"{label}: locks", outcome == "locked", f"{outcome}, locked rose {len(rises)} times, {first}"):
        return None
    lock_us = (held - start_fs) * 1e-9
    case.check(f"{label}: the first lock declared holds for {HOLD_CYCLES} cycles", len(rises) == 1,
               f"locked rose {len(rises)} times, {first}, held from {lock_us:.2f} us")
    status = await bench.status()
    error = plant.frequency_hz / (n * plant.parameters.reference_hz) - 1
    low, high = plant.parameters.window_v
    band = value_of(bench.dut.band, "band")
    good = (status["locked"] == 1 and status["n"] == n and status["cal_fail"] == 0
            and abs(error) < FREQUENCY_TOLERANCE and abs(plant.phase_error_s) < PHASE_TOLERANCE_S
            and low <= plant.vctrl_v <= high and (bands is None or band in bands))
    case.check(f"{label}: locked at N {n} inside the window" + ("" if bands is None else " in an expected band"),
               good, f"N {status['n']}, band {band} (expected {sorted(bands) if bands else 'any'}), "
               f"frequency error {error * 100:+.3f} %, phase error {plant.phase_error_s * 1e12:+.1f} ps, "
               f"vctrl {plant.vctrl_v:.3f} V, locked {status['locked']}, cal_fail {status['cal_fail']}")
    return lock_us


def preset_cycles(driver_, start_fs, end_fs):
    """Reference cycles between two times during which preset was on."""
    changes = [(time, outputs[2]) for time, outputs in driver_.output_changes]
    total = 0
    for (time, preset), (next_time, _) in zip(changes, changes[1:] + [(end_fs, None)]):
        low, high = max(time, start_fs), min(next_time, end_fs)
        if preset != 0 and high > low:
            total += high - low
    return total / REF_PERIOD_FS


def presets_seen(driver_, start_fs):
    return {outputs[2] for time, outputs in driver_.output_changes if time >= start_fs}


async def until_state(bench, name, limit_cycles, step_cycles=16):
    """Poll STATUS until the sequencer reaches a state; the state reached."""
    wanted = bench.map.state(name)
    for _ in range(0, limit_cycles, step_cycles):
        status = await bench.status()
        if status["state"] == wanted:
            return status
        await bench.cycles(step_cycles)
    return await bench.status()


async def set_registers(bench, values):
    for name, value in values.items():
        await bench.write(name, value)


# Cold start
async def cold_start(bench, case, n):
    plant, start = await power_up(bench, n)
    bands = plan.expected_bands(bench.parameters, n)
    lock_us = await confirm_lock(bench, case, plant, n, f"cold start at {n}", start, bands)
    entry = await bench.entry(n)
    case.check(f"cold start at {n}: table entry valid with the band in use",
               entry["valid"] == 1 and entry["band"] == value_of(bench.dut.band, "band"), entry)
    if lock_us is not None:
        case.figure(f"cold_start_n{n}_us", round(lock_us, 3))


@bench_case
async def cold_start_n6(bench, case):
    await cold_start(bench, case, 6)


@bench_case
async def cold_start_n9(bench, case):
    await cold_start(bench, case, 9)


@bench_case
async def cold_start_n12(bench, case):
    await cold_start(bench, case, 12)


# Relock between every pair of N
async def relock_walk(bench, case, stored):
    plant, start = await power_up(bench, 6)
    await confirm_lock(bench, case, plant, 6, "start at 6", start)
    if stored:
        # Store every N once
        for n in range(7, 13):
            start = await retune(bench, n)
            await confirm_lock(bench, case, plant, n, f"store {n}", start)
    times = []
    for old, new in plan.euler_walk(range(6, 13)):
        if not stored:
            await bench.command("clear")
        start = await retune(bench, new)
        label = f"{old} to {new}"
        lock_us = await confirm_lock(bench, case, plant, new, label, start,
                                     None if stored else plan.expected_bands(bench.parameters, new))
        if lock_us is None:
            continue
        held = preset_cycles(bench.driver, start, start + lock_us * 1e9)
        if stored:
            case.check(f"{label}: skips the search", held < plan.SEARCH_COUNT, f"preset on for {held:.0f} cycles")
        else:
            case.check(f"{label}: searches", held >= 4 * plan.SEARCH_COUNT, f"preset on for {held:.0f} cycles")
        times.append(lock_us)
    prefix = "relock_stored" if stored else "relock_searched"
    if times:
        case.figure(f"{prefix}_max_us", round(max(times), 3))
        case.figure(f"{prefix}_mean_us", round(float(np.mean(times)), 3))


@bench_case
async def relock_searched(bench, case):
    await relock_walk(bench, case, stored=False)


@bench_case
async def relock_stored(bench, case):
    await relock_walk(bench, case, stored=True)


# A ring that drifts out of its stored band
@bench_case
async def drift_loses_lock(bench, case):
    plant, start = await power_up(bench, 9)
    await confirm_lock(bench, case, plant, 9, "lock at 9", start)
    stored = await bench.entry(9)
    await bench.clear_status()

    # Slow every band so that the stored one can no longer reach 9 x fref
    plant.drift(0.55)
    start = bench.now_fs()
    taken = await bench.until("locked", 0, 2000)
    case.check("drift: loss of lock", taken is not None, f"after {taken} cycles")
    await confirm_lock(bench, case, plant, 9, "drift: relock at 9", start,
                       plan.expected_bands(bench.parameters, 9, drift=0.55))
    status = await bench.status()
    entry = await bench.entry(9)
    case.check("drift: lost flagged, band searched again and stored",
               status["lost"] == 1 and entry["valid"] == 1 and entry["band"] != stored["band"],
               f"lost {status['lost']}, band {stored['band']} before, entry {entry}")


@bench_case
async def drift_stored_band_fails(bench, case):
    plant, start = await power_up(bench, 9)
    await confirm_lock(bench, case, plant, 9, "lock at 9", start)
    stored = await bench.entry(9)
    start = await retune(bench, 6)
    await confirm_lock(bench, case, plant, 6, "lock at 6", start)

    # Drift while at 6; the retune to 9 then waits on a stored band that no longer reaches
    plant.drift(0.55)
    await bench.held_lock(SETTLE_LIMIT, HOLD_CYCLES)
    await bench.clear_status()
    start = await retune(bench, 9)
    await confirm_lock(bench, case, plant, 9, "drift: relock at 9 with the stored band out of reach", start,
                       plan.expected_bands(bench.parameters, 9, drift=0.55))
    status = await bench.status()
    entry = await bench.entry(9)
    held = preset_cycles(bench.driver, start, bench.now_fs())
    # A ring too slow for its band counts under 24 in the first window, which the logic takes for a runaway
    case.check("drift: lock wait ended by a time-out or a runaway, band searched again and stored",
               (status["lost"] == 1 or status["runaway"] == 1) and entry["valid"] == 1
               and entry["band"] != stored["band"] and held >= 4 * plan.SEARCH_COUNT,
               f"lost {status['lost']}, runaway {status['runaway']}, band {stored['band']} before, entry {entry}, "
               f"preset on {held:.0f} cycles")


@bench_case
async def lock_wait_timeout(bench, case):
    plant, start = await power_up(bench, 9)
    await confirm_lock(bench, case, plant, 9, "lock at 9", start)
    start = await retune(bench, 6)
    await confirm_lock(bench, case, plant, 6, "lock at 6", start)

    # A time-out shorter than one lock window ends every lock wait
    await bench.write("LOCK_TIMEOUT", 24)
    await bench.clear_status()
    start = await retune(bench, 9)
    outcome, _ = await bench.until_settled(SETTLE_LIMIT)
    idle = await bench.until("busy", 0, 64)
    status = await bench.status()
    entry = await bench.entry(9)
    held = preset_cycles(bench.driver, start, bench.now_fs())
    case.check("time-out on the stored band: valid bit cleared and the bands searched",
               status["lost"] == 1 and entry["valid"] == 0 and held >= 4 * plan.SEARCH_COUNT,
               f"lost {status['lost']}, entry {entry}, preset on {held:.0f} cycles")
    case.check("time-out right after the search: cal_fail, stopped in failed",
               outcome == "cal_fail" and idle is not None and status["cal_fail"] == 1
               and status["state"] == bench.map.state("failed"),
               f"{outcome}, state {bench.state_name(status['state'])}, busy {status['busy']}")

    # Search again with the reset time-out
    await bench.write("LOCK_TIMEOUT", 512)
    await bench.clear_status()
    await bench.command("search")
    start = bench.now_fs()
    await bench.until("busy", 1, 8)
    await confirm_lock(bench, case, plant, 9, "search again from failed", start, plan.expected_bands(bench.parameters, 9))
    entry = await bench.entry(9)
    case.check("entry of 9 valid again", entry["valid"] == 1, entry)


# A target that no band reaches
async def unreachable(bench, case, n, drift, end_band, edge_preset):
    plant, start = await power_up(bench, n, drift=drift)
    outcome, _ = await bench.until_settled(SETTLE_LIMIT)
    idle = await bench.until("busy", 0, 64)
    status = await bench.status()
    entry = await bench.entry(n)
    case.check(f"N {n} with the ring x {drift}: cal_fail", outcome == "cal_fail" and status["cal_fail"] == 1,
               f"{outcome}, status {status}")
    case.check(f"N {n}: nearest band {end_band} kept at the window edge, stopped in failed, not busy",
               value_of(bench.dut.band, "band") == end_band and value_of(bench.dut.preset, "preset") == edge_preset
               and status["state"] == bench.map.state("failed") and status["busy"] == 0,
               f"band {value_of(bench.dut.band, 'band')}, preset {value_of(bench.dut.preset, 'preset')}, "
               f"state {bench.state_name(status['state'])}, busy {status['busy']} "
               f"{'after ' + format(idle, '.0f') + ' cycles' if idle is not None else 'for 64 cycles after cal_fail'}")
    case.check(f"N {n}: entry left invalid", entry["valid"] == 0, entry)
    case.check(f"N {n}: edge recount made", edge_preset in presets_seen(bench.driver, start),
               f"presets seen {sorted(presets_seen(bench.driver, start))}")


@bench_case
async def cal_fail_above_band7(bench, case):
    await unreachable(bench, case, 12, 0.5, 7, PRESET_HIGH)


@bench_case
async def cal_fail_below_band0(bench, case):
    await unreachable(bench, case, 6, 2.0, 0, PRESET_LOW)


# Window-edge recount reaches the target
async def window_edge(bench, case, n, drift, end_band, edge_preset):
    plant, start = await power_up(bench, n, drift=drift)
    counts = plan.search_counts(bench.parameters, n, drift)
    edge = plan.search_counts(bench.parameters, n, drift, preset=edge_preset)
    case.check(f"N {n} with the ring x {drift}: band {end_band} misses at mid-window, reaches at its edge",
               (counts[end_band] - 64) * (edge[end_band] - 64) < 0,
               f"counts {counts[end_band]:.1f} mid-window, {edge[end_band]:.1f} at the edge")
    await confirm_lock(bench, case, plant, n, f"N {n} at band {end_band}'s edge", start, {end_band})
    case.check(f"N {n}: edge recount made", edge_preset in presets_seen(bench.driver, start),
               f"presets seen {sorted(presets_seen(bench.driver, start))}")
    entry = await bench.entry(n)
    case.check(f"N {n}: band {end_band} stored", entry["valid"] == 1 and entry["band"] == end_band, entry)


@bench_case
async def window_edge_band7(bench, case):
    await window_edge(bench, case, 12, 0.7, 7, PRESET_HIGH)


@bench_case
async def window_edge_band0(bench, case):
    await window_edge(bench, case, 6, 1.4, 0, PRESET_LOW)


# Runaways past the divider's limit
def take_words_at_once(bench):
    """Hook the fb edges, so that the bench hands each word over right after its edge.

    A pulse that the divider drops must find no word still owed.
    """
    bench.driver.on_fb.append(lambda driver_, time_fs, word: None)


async def store_entry(bench, n, band, trim):
    await bench.write("TABLE_SELECT", n)
    await bench.write("TABLE_DATA", bench.map.place("TABLE_DATA", {"band": band, "trim": trim, "valid": 1}))


@bench_case
async def runaway_recovers(bench, case):
    plant, start = await power_up(bench, 12)
    plant.divider_limit_hz = RUNAWAY_LIMIT_HZ
    take_words_at_once(bench)
    await confirm_lock(bench, case, plant, 12, "lock at 12 below the divider's limit", start)
    await bench.clear_status()

    # Speed the ring past the limit until the logic pulls vctrl low, as a supply step would
    plant.drift(RUNAWAY_SPEED_UP)
    start = bench.now_fs()
    low = await bench.until("preset", PRESET_LOW, 400)
    plant.drift(1.0)
    case.check("speed-up past the divider's limit: pulses dropped and vctrl pulled to the low edge",
               low is not None and plant.dropped_pulses > 0,
               f"preset low after {low} cycles, {plant.dropped_pulses} pulses dropped")
    await confirm_lock(bench, case, plant, 12, "runaway: relock at 12", start, plan.expected_bands(bench.parameters, 12))
    status = await bench.status()
    entry = await bench.entry(12)
    held = preset_cycles(bench.driver, start, bench.now_fs())
    case.check("runaway flagged, the bands searched again and stored, no cal_fail",
               status["runaway"] == 1 and status["cal_fail"] == 0 and entry["valid"] == 1
               and held >= 4 * plan.SEARCH_COUNT,
               f"runaway {status['runaway']}, cal_fail {status['cal_fail']}, entry {entry}, preset on {held:.0f} cycles")


async def count_rises(signal, rises):
    while True:
        await RisingEdge(signal)
        rises.append(now_fs())


@bench_case
async def runaway_persistent(bench, case):
    plant, start = await power_up(bench, 12)
    plant.divider_limit_hz = RUNAWAY_LIMIT_HZ
    take_words_at_once(bench)
    await confirm_lock(bench, case, plant, 12, "lock at 12 below the divider's limit", start)
    stored = await bench.entry(12)
    await bench.clear_status()

    # Retune to the stored band with a leak into vctrl of twice the pump's current, which drives
    # the released ring past the divider's limit at once, after every release; the preset holds
    # vctrl against it
    start = await retune(bench, 12)
    plant.leak_a = RUNAWAY_LEAK_A
    rises = []
    watch = cocotb.start_soon(count_rises(bench.dut.locked, rises))
    failed = await bench.until("cal_fail", 1, 4 * RUNAWAY_BOUND_CYCLES)
    watch.kill()
    taken = (bench.now_fs() - start) / REF_PERIOD_FS
    idle = await bench.until("busy", 0, 8)
    status = await bench.status()
    entry = await bench.entry(12)
    held = preset_cycles(bench.driver, start, bench.now_fs())
    case.check(f"leak into vctrl: cal_fail within {RUNAWAY_BOUND_CYCLES} reference cycles",
               failed is not None and taken <= RUNAWAY_BOUND_CYCLES,
               f"cal_fail {'after ' + format(taken, '.0f') + ' cycles' if failed is not None else 'never came'}, "
               f"locked rose {len(rises)} times on the way, {plant.dropped_pulses} pulses dropped")
    case.check("leak into vctrl: runaway flagged, bands searched again, vctrl held low, stopped in failed, not busy",
               status["runaway"] == 1 and held >= 4 * plan.SEARCH_COUNT
               and value_of(bench.dut.preset, "preset") == PRESET_LOW
               and status["state"] == bench.map.state("failed") and idle is not None,
               f"runaway {status['runaway']}, preset on {held:.0f} cycles, preset {value_of(bench.dut.preset, 'preset')}, "
               f"state {bench.state_name(status['state'])}, busy {status['busy']}")
    case.check("leak into vctrl: a searched band kept, entry left invalid",
               value_of(bench.dut.band, "band") in plan.expected_bands(bench.parameters, 12) and entry["valid"] == 0,
               f"band {value_of(bench.dut.band, 'band')}, stored {stored['band']}, entry {entry}")
    if failed is not None:
        case.figure("runaway_persistent_cycles", round(taken))


# Losses of lock that repeat
async def load_with_lock(bench, plant, slowed, locks):
    """Slow every band while locked is up, as a load that the clock's users draw would.

    The users start on the rise of locked and stop on its fall, so each lock steps the ring
    down by the factor slowed and each loss of lock steps it back. locks takes the time of each rise.
    """
    while True:
        await RisingEdge(bench.dut.locked)
        plant.drift(slowed)
        locks.append(now_fs())
        await FallingEdge(bench.dut.locked)
        plant.drift(1.0)


async def watch_changes(signal, changes):
    while True:
        await signal.value_change
        changes.append((now_fs(), int(signal.value)))


async def step_down_once(bench, case, plant, label, slowed):
    """Slow every band until locked falls, then restore them and wait for a lock at 12."""
    plant.drift(slowed)
    start = bench.now_fs()
    taken = await bench.until("locked", 0, 2000)
    plant.drift(1.0)
    case.check(f"{label}: every band x {slowed}, lock lost", taken is not None, f"locked fell after {taken} cycles")
    await confirm_lock(bench, case, plant, 12, f"{label}: relock at 12", start, plan.expected_bands(bench.parameters, 12))


@bench_case
async def lock_loss_recovers(bench, case):
    plant, start = await power_up(bench, 12)
    await confirm_lock(bench, case, plant, 12, "lock at 12", start)
    await bench.clear_status()

    # Lose lock once and relock, as a supply step would
    await step_down_once(bench, case, plant, "first loss", LOCK_LOSS_SLOWED)
    status = await bench.status()
    entry = await bench.entry(12)
    case.check("first loss: lost flagged, the bands searched again and stored, no cal_fail",
               status["lost"] == 1 and status["cal_fail"] == 0 and status["runaway"] == 0 and entry["valid"] == 1,
               f"lost {status['lost']}, cal_fail {status['cal_fail']}, runaway {status['runaway']}, entry {entry}")

    # Lose it again before the lock has held for long, as a second step would
    await step_down_once(bench, case, plant, "second loss", LOCK_LOSS_SLOWED)
    status = await bench.status()
    entry = await bench.entry(12)
    case.check("second loss: still no cal_fail, entry valid",
               status["cal_fail"] == 0 and entry["valid"] == 1,
               f"cal_fail {status['cal_fail']}, state {bench.state_name(status['state'])}, entry {entry}")


@bench_case
async def lock_loss_persistent(bench, case):
    plant, start = await power_up(bench, 12)
    await confirm_lock(bench, case, plant, 12, "lock at 12", start)
    stored = await bench.entry(12)
    await bench.clear_status()

    # Retune to the stored band with a load that steps the ring down at each lock and lets it go
    # at each loss. Busy time counts from the write, a cycle or two before busy rises, which errs
    # on the safe side.
    start = await retune(bench, 12)
    rises = []
    busy = []
    watches = [cocotb.start_soon(load_with_lock(bench, plant, LOCK_LOSS_SLOWED, rises)),
               cocotb.start_soon(watch_changes(bench.dut.busy, busy))]
    failed = await bench.until("cal_fail", 1, LOCK_LOSS_LIMIT_CYCLES)
    for watch in watches:
        watch.kill()
    end = bench.now_fs()
    taken = (end - start) / REF_PERIOD_FS
    busy_cycles = time_high(busy, 1, start, end) / REF_PERIOD_FS
    case.progress(f"locked rose {len(rises)} times in {taken:.0f} cycles, busy for {busy_cycles:.0f}")
    idle = await bench.until("busy", 0, 8)
    status = await bench.status()
    entry = await bench.entry(12)
    case.check(f"load with each lock: cal_fail at the loss of lock {LOCK_LOSSES}, within {LOCK_LOSS_BOUND_CYCLES} "
               "busy reference cycles",
               failed is not None and busy_cycles <= LOCK_LOSS_BOUND_CYCLES and len(rises) == LOCK_LOSSES,
               f"cal_fail {'after ' + format(taken, '.0f') + ' cycles' if failed is not None else 'never came'}, "
               f"busy for {busy_cycles:.0f} of them, locked rose {len(rises)} times")
    case.check("load with each lock: lost flagged, vctrl held low, stopped in failed, not busy",
               status["lost"] == 1 and status["runaway"] == 0 and value_of(bench.dut.preset, "preset") == PRESET_LOW
               and status["state"] == bench.map.state("failed") and idle is not None,
               f"lost {status['lost']}, runaway {status['runaway']}, preset {value_of(bench.dut.preset, 'preset')}, "
               f"state {bench.state_name(status['state'])}, busy {status['busy']}")
    case.check("load with each lock: a searched band kept, entry left invalid",
               value_of(bench.dut.band, "band") in plan.expected_bands(bench.parameters, 12) and entry["valid"] == 0,
               f"band {value_of(bench.dut.band, 'band')}, stored {stored['band']}, entry {entry}")
    if failed is not None:
        case.figure("lock_loss_persistent_cycles", round(taken))
        case.figure("lock_loss_persistent_busy_cycles", round(busy_cycles))


# Acknowledge of an abandoned request
@bench_case
async def abandoned_acknowledge(bench, case):
    """A retune that comes as the modulator answers the request it abandons.

    Each trial retunes to 8 and, some cycles later, to 9, both stored, with fb_clk free at twice
    the reference. At one offset the answer to the request for 8 comes in the cycle that issues
    the request for 9. The logic must wait for the answer to its own request before it releases
    the filter, so no trial may release sooner than a lone retune to 9.
    """
    await bench.halt()
    await FallingEdge(bench.dut.ref_clk)
    await bench.assert_reset()
    await bench.free(ACKNOWLEDGE_FB_PERIOD_FS, fb_phase_fs=ACKNOWLEDGE_FB_PERIOD_FS // 3)
    await bench.cycles(4)
    await bench.release_reset()
    outcome, _ = await bench.until_settled(SETTLE_LIMIT)
    if await bench.until("busy", 0, 64) is None:
        raise LogicError(f"the first retune with a free fb_clk did not end ({outcome})")
    await store_entry(bench, 8, 3, 6)
    await store_entry(bench, 9, 4, 6)

    # Release as soon as the modulator answers, so that an answer taken early shows
    await bench.write("BAND_SETTLE", 1)

    # Record band and preset at every fb edge
    outputs = []
    bench.driver.on_fb.append(lambda driver_, time_fs, word: outputs.append(
        (time_fs, value_of(bench.dut.band, "band"), value_of(bench.dut.preset, "preset"))))

    # Release of the retune to 9, in reference cycles after its TARGET write
    # The band changes to 9's stored band 4 and preset to 1 when the retune to 9 starts, and
    # preset falls to 0 when it releases the filter.
    async def trial(offset):
        if offset is not None:
            await bench.write("TARGET", 8)
            await bench.cycles(offset)
        await bench.write("TARGET", 9)
        written = bench.now_fs() - REF_PERIOD_FS // 2
        await bench.cycles(120)
        changes = [(time, (band, 6, preset)) for time, band, preset in outputs if time >= written]
        started = next((time for time, outputs_ in changes if outputs_[0] == 4 and outputs_[2] == 1), None)
        released = next((time for time, outputs_ in changes if started is not None and time >= started
                         and outputs_[2] == 0), None)
        if released is None:
            raise LogicError(f"the retune to 9 at offset {offset} never released the filter")
        return (released - written) / REF_PERIOD_FS

    lone = await trial(None)
    releases = {offset: await trial(offset) for offset in ACKNOWLEDGE_OFFSETS}
    soonest = min(releases, key=releases.get)
    case.check("no retune releases the filter before the modulator answers its own request",
               releases[soonest] >= lone,
               f"lone retune releases after {lone:.0f} cycles; soonest {releases[soonest]:.0f} at offset {soonest}, "
               f"latest {max(releases.values()):.0f}")
    entry = await bench.entry(9)
    status = await bench.status()
    case.check("every trial ended in the lock wait at 9 with both entries kept",
               status["n"] == 9 and entry["valid"] == 1 and status["cal_fail"] == 0, f"{status}, entry {entry}")


# A fall into failed during a test
@bench_case
async def failed_turns_tone_off(bench, case):
    plant, start = await power_up(bench, 9)
    await confirm_lock(bench, case, plant, 9, "lock at 9", start)
    await set_registers(bench, SHORT_TEST_REGISTERS)
    step, _ = plan.tone_step(5e6, bench.parameters.reference_hz)
    await bench.write("TONE_STEP", step)
    await bench.clear_status()
    await bench.command("measure")
    await bench.until("busy", 1, 64)
    await until_state(bench, "test start", 500, step_cycles=2)

    # Stop fb_clk halfway through the ramp into the tone, where no lock window runs and the
    # modulator runs a fraction: the ramp's request goes unanswered
    await bench.cycles(RAMP_STOP_CYCLES)
    reached = await bench.status()
    await bench.halt()
    failed = await bench.until("cal_fail", 1, 2000)
    idle = await bench.until("busy", 0, 1200)
    status = await bench.status()
    case.check("fb stopped in the ramp into a test: cal_fail and timeout, stopped in failed",
               reached["state"] == bench.map.state("test start") and failed is not None and idle is not None
               and status["timeout"] == 1 and status["state"] == bench.map.state("failed"),
               f"reached {bench.state_name(reached['state'])}, cal_fail after {failed} cycles, "
               f"state {bench.state_name(status['state'])}, "
               f"{status}")

    # fb back: the open requests complete, the last one in mode 0
    await bench.free(REF_PERIOD_FS + REF_PERIOD_FS // 1000, fb_phase_fs=REF_PERIOD_FS // 3)
    await bench.cycles(200)
    words = []
    bench.driver.on_fb.append(lambda driver_, time_fs, word: words.append(word))
    await bench.cycles(128)
    case.check("fb back: the modulator left the tone, n_prog holds 9", len(words) > 100 and set(words) == {9},
               f"{len(words)} words, values {sorted(set(words))}")


# Lock after a test
@bench_case
async def lock_after_test(bench, case):
    plant, start = await power_up(bench, 9)
    await confirm_lock(bench, case, plant, 9, "lock at 9", start)
    stored = await bench.entry(9)
    await set_registers(bench, SHORT_TEST_REGISTERS)
    step, _ = plan.tone_step(5e6, bench.parameters.reference_hz)
    await bench.write("TONE_STEP", step)
    await bench.clear_status()
    await bench.command("measure")
    await bench.until("busy", 1, 64)

    # Slow every band while the ramp out of the tone runs, where no lock window is judged
    reached = await until_state(bench, "test stop", 20000, step_cycles=4)
    plant.drift(0.55)
    idle = await bench.until("busy", 0, SETTLE_LIMIT)
    error = plant.frequency_hz / (9 * plant.parameters.reference_hz) - 1
    dropped = await bench.until("locked", 0, HOLD_CYCLES)
    status = await bench.status()
    case.check("after the test the logic declares lock only on a fresh window, here once it has relocked",
               reached["state"] == bench.map.state("test stop") and idle is not None and abs(error) < FREQUENCY_TOLERANCE
               and dropped is None and status["locked"] == 1,
               f"reached {bench.state_name(reached['state'])}, busy fell after {idle} cycles with the ring "
               f"{error * 100:+.2f} % off 9 x fref, locked {'fell after ' + format(dropped, '.0f') + ' cycles' if dropped is not None else 'held'}")
    entry = await bench.entry(9)
    case.check("after the test: lost flagged, the bands searched again and stored",
               status["lost"] == 1 and entry["valid"] == 1 and entry["band"] != stored["band"],
               f"lost {status['lost']}, band {stored['band']} before, entry {entry}")


# Self-test and trim
def model_a_star(parameters, band, trim, n, tone_hz):
    """A* from the model's 1 - H at the test's mean divide ratio N + 1/2."""
    divide = n + 0.5
    error = model.error_transfer(parameters, band, trim, divide, None, tone_hz)
    tau_over_tvco = parameters.tau_th_s * divide * parameters.reference_hz
    return float(tau_over_tvco * 2 * np.sin(np.pi * tone_hz / parameters.reference_hz) / abs(error))


async def reading(bench, tone_hz):
    """One self-test reading; A* and the tone that the rounded step gives."""
    step, tone = plan.tone_step(tone_hz, bench.parameters.reference_hz)
    await bench.write("TONE_STEP", step)
    await bench.command("measure")
    if await bench.until("busy", 1, 64) is None:
        raise LogicError("measure did not start")
    if await bench.until("busy", 0, 200000) is None:
        raise LogicError("the reading did not finish")
    return tone, await bench.read("RESULT") / plan.AMPLITUDE_SCALE


def record_spacing(driver_):
    driver_.record_edges = True
    if not any(run is driver_.fb_rises_fs for run in spacing_edges):
        spacing_edges.append(driver_.fb_rises_fs)


def spacing_ps(edges_fs):
    edges_fs = np.array(edges_fs)
    falls = plan.grid_falls(edges_fs.min(), edges_fs.max(), REF_PERIOD_FS)
    return least_spacing(edges_fs * 1e-15, falls * 1e-15) * 1e12


async def selftest_and_trim(bench, case, n):
    parameters = bench.parameters
    plant, start = await power_up(bench, n)
    await confirm_lock(bench, case, plant, n, f"lock at {n}", start)
    await set_registers(bench, BENCH_FIT_REGISTERS)
    await bench.clear_status()
    record_spacing(bench.driver)
    band = value_of(bench.dut.band, "band")
    trim = value_of(bench.dut.trim, "trim")

    # Read A* at each tone
    readings = []
    for tone_hz in BENCH_TONES_HZ:
        tone, a_star = await reading(bench, tone_hz)
        ideal = model_a_star(parameters, band, trim, n, tone)
        case.check(f"N {n}, {tone / 1e6:.2f} MHz: A* found inside the modulator's range",
                   16 / plan.AMPLITUDE_SCALE <= a_star <= A_STAR_LIMIT,
                   f"A* {a_star:.5f}; with no quantisation left in gated cycles the model gives {ideal:.5f}")
        readings.append((tone, a_star))
        case.figure(f"a_star_n{n}_{tone / 1e6:.2f}mhz", round(a_star, 5))
    status = await bench.status()
    case.check(f"N {n}: lock held through the readings", status["lost"] == 0 and status["runaway"] == 0
               and status["locked"] == 1 and status["cal_fail"] == 0, status)

    # Fit and trim target from the driver
    try:
        fit = driver.fit(readings, n, parameters, registers=BENCH_FIT_REGISTERS)
    except driver.FitError as error:
        case.check(f"N {n}: the driver fits the readings", False, error)
        case.check(f"N {n}: trim towards the driver's target", False, "no fit, so no target")
        return
    truth = plan.test_bandwidth_hz(parameters, band, trim, n)
    case.check(f"N {n}: fitted bandwidth within {FIT_TOLERANCE:.0%} of the model's in the test",
               abs(fit.bandwidth_hz / truth - 1) <= FIT_TOLERANCE,
               f"fit {fit.bandwidth_hz / 1e6:.2f} MHz, model {truth / 1e6:.2f} MHz")
    step, tone = plan.tone_step(TRIM_TONE_HZ, parameters.reference_hz)
    target = driver.trim_target(fit, tone, n, parameters, band, registers=BENCH_TRIM_REGISTERS)
    await bench.write("TONE_STEP", step)
    await bench.write("TRIM_TARGET", target)
    await set_registers(bench, BENCH_TRIM_REGISTERS)
    await bench.command("trim")
    if await bench.until("busy", 1, 64) is None:
        raise LogicError("trim did not start")
    if await bench.until("busy", 0, 400000) is None:
        raise LogicError("the trim did not finish")
    code = value_of(bench.dut.trim, "trim")
    status = await bench.status()
    entry = await bench.entry(n)
    trimmed = model.bandwidth_hz(parameters, band, code, n)
    best = model.nearest_code(parameters, band, n)
    case.check(f"N {n}: trim code stored, lock held, no cal_fail",
               entry["trim"] == code and entry["valid"] == 1 and status["locked"] == 1 and status["cal_fail"] == 0
               and status["lost"] == 0, f"code {code}, entry {entry}, status {status}")
    case.check(f"N {n}: trimmed bandwidth within 10 MHz +-25 % and the code within one of the model's",
               BANDWIDTH_RANGE_HZ[0] <= trimmed <= BANDWIDTH_RANGE_HZ[1] and abs(code - best) <= 1,
               f"code {code} gives {trimmed / 1e6:.2f} MHz, model's nearest code {best}, target {target}")
    case.figure(f"trim_n{n}", code)
    case.figure(f"fit_bandwidth_n{n}_mhz", round(fit.bandwidth_hz / 1e6, 3))
    bench.driver.record_edges = False
    case.figure(f"spacing_n{n}_ps", round(spacing_ps(bench.driver.fb_rises_fs), 1))


@bench_case
async def selftest_trim_n6(bench, case):
    await selftest_and_trim(bench, case, 6)


@bench_case
async def selftest_trim_n12(bench, case):
    await selftest_and_trim(bench, case, 12)


# The trim's premise: A* at one tone rises with the pump code
async def reading_against_code(bench, case, n):
    plant, start = await power_up(bench, n)
    await confirm_lock(bench, case, plant, n, f"lock at {n}", start)
    gate_net = probe(bench.dut, "gate")
    amplitude_net = probe(bench.dut, "amplitude")
    readings = []
    for code in CODES_READ:
        entry = await bench.entry(n)
        await bench.write("TABLE_DATA", bench.map.place("TABLE_DATA", {"band": entry["band"], "trim": code, "valid": 1}))
        start = await retune(bench, n)
        await confirm_lock(bench, case, plant, n, f"trim code {code} at {n}", start)
        await set_registers(bench, RESET_GATE_TRIM_REGISTERS)

        # Record fb edges for the spacing only through the reading, not the retune before it
        record_spacing(bench.driver)
        edges = []

        def on_fb(driver_, time_fs, word):
            edges.append((value_of(gate_net, "gate"), value_of(amplitude_net, "amplitude"), plant.phase_error_s))

        bench.driver.on_fb.append(on_fb)
        tone, a_star = await reading(bench, TRIM_TONE_HZ)
        bench.driver.on_fb.remove(on_fb)
        bench.driver.record_edges = False
        band = value_of(bench.dut.band, "band")
        readings.append((code, a_star, model_a_star(bench.parameters, band, code, n, tone)))
        case.figure(f"a_star_n{n}_code{code}", round(a_star, 5))

        # Phase error of the gated edges at the search's first, smallest amplitude
        edges = np.array(edges)
        smallest = edges[:, 1][edges[:, 1] > 0].min()
        gated = edges[(edges[:, 0] == 1) & (edges[:, 1] == smallest), 2] * 1e12
        case.figure(f"gated_error_n{n}_code{code}", {
            "amplitude_code": int(smallest), "edges": int(gated.size), "rms_ps": round(float(gated.std()), 1),
            "max_ps": round(float(gated.max()), 1),
            "above_tau_share": round(float(np.mean(gated > bench.parameters.tau_th_s * 1e12)), 3)})
    detail = ", ".join(f"code {code}: A* {a_star:.4f} (linear model {ideal:.4f})" for code, a_star, ideal in readings)
    rising = all(later[1] > earlier[1] for earlier, later in zip(readings, readings[1:]))
    case.check(f"N {n}: A* at {TRIM_TONE_HZ / 1e6:g} MHz rises with the trim code", rising, detail)


@bench_case
async def reading_against_code_n6(bench, case):
    await reading_against_code(bench, case, 6)


# Writes of N outside 6 to 12
@bench_case
async def target_out_of_range(bench, case):
    plant, start = await power_up(bench, 12)
    await confirm_lock(bench, case, plant, 12, "lock at 12", start)
    before = await bench.entry(12)
    for wrong in (5, 13):
        await bench.clear_status()
        await bench.write("TARGET", wrong)
        await bench.cycles(100)
        status = await bench.status()
        target = await bench.read("TARGET")
        case.check(f"TARGET {wrong}: rejected with the error flag, N and lock kept",
                   status["error"] == 1 and target == 12 and status["n"] == 12 and status["locked"] == 1
                   and status["busy"] == 0 and value_of(bench.dut.n_prog, "n_prog") == 12,
                   f"TARGET reads {target}, status {status}")
    after = await bench.entry(12)
    case.check("table entry of 12 unchanged", after == before, f"{before} before, {after} after")


# A mode change in the middle of a test
@bench_case
async def mode_change_mid_test(bench, case):
    plant, start = await power_up(bench, 12)
    await confirm_lock(bench, case, plant, 12, "lock at 12", start)
    await set_registers(bench, {"WINDOW": 32, "SETTLE": 16, "TEST_SETTLE": 128, "AMPLITUDE_BITS": 3})
    step, _ = plan.tone_step(5e6, bench.parameters.reference_hz)
    await bench.write("TONE_STEP", step)
    await bench.clear_status()

    # A trim command while a reading runs is refused, and the reading ends normally
    await bench.command("measure")
    await bench.until("busy", 1, 64)
    await until_state(bench, "measure", 5000)
    await bench.cycles(100)
    await bench.command("trim")
    status = await bench.status()
    case.check("trim during a reading: refused with the error flag", status["error"] == 1
               and status["state"] == bench.map.state("measure"), f"state {bench.state_name(status['state'])}, {status}")
    done = await bench.until("busy", 0, 50000)
    status = await bench.status()
    case.check("the reading ends and lock returns", done is not None and status["locked"] == 1
               and status["cal_fail"] == 0 and await bench.read("RESULT") > 0, status)

    # A retune while a reading runs stops the tone and locks at the new N
    await bench.command("measure")
    await bench.until("busy", 1, 64)
    await until_state(bench, "measure", 5000)
    await bench.cycles(100)
    state = (await bench.status())["state"]
    start = await retune(bench, 8)
    case.check("retune during a reading: the reading was running", state == bench.map.state("measure"),
               bench.state_name(state))
    await confirm_lock(bench, case, plant, 8, "retune to 8 during a reading", start,
                       plan.expected_bands(bench.parameters, 8))
    words = []
    bench.driver.on_fb.append(lambda driver_, time_fs, word: words.append(word))
    await bench.cycles(64)
    case.check("tone stopped: n_prog holds 8", len(words) > 50 and set(words) == {8}, f"words {sorted(set(words))}")


# Reset in the middle of a run and with fb_clk stopped
RESET_VALUES = {"band": 4, "trim": 6, "preset": 1, "n_prog": 12, "locked": 0, "cal_fail": 0, "busy": 0}


def reset_outputs(bench):
    outputs = {}
    for name in RESET_VALUES:
        bits = getattr(bench.dut, name)._handle.get_signal_val_binstr()
        outputs[name] = int(bits, 2) if set(bits) <= {"0", "1"} else bits
    return outputs


@bench_case
async def reset_mid_run(bench, case):
    plant, start = await power_up(bench, 9)
    await confirm_lock(bench, case, plant, 9, "lock at 9", start)

    # Assert reset between edges, with both clocks running
    await FallingEdge(bench.dut.ref_clk)
    await Timer(700_000, "fs")
    await bench.assert_reset()
    outputs = reset_outputs(bench)
    case.check("reset mid-run: every output at its reset value at once", outputs == RESET_VALUES, outputs)
    await bench.cycles(10)
    outputs = reset_outputs(bench)
    case.check("reset mid-run: outputs hold their reset values", outputs == RESET_VALUES, outputs)
    await bench.release_reset()
    start = bench.now_fs()
    await confirm_lock(bench, case, plant, 12, "after reset: retune to 12 by itself", start,
                       plan.expected_bands(bench.parameters, 12))
    entry = await bench.entry(9)
    case.check("after reset: table cleared", entry["valid"] == 0, entry)


@bench_case
async def reset_fb_stopped(bench, case):
    plant, start = await power_up(bench, 12)
    await confirm_lock(bench, case, plant, 12, "lock at 12", start)

    # Stop both clocks, then reset
    await bench.halt()
    bench.dut.ref_enable.value = 0
    await Timer(10 * REF_PERIOD_FS, "fs")
    await bench.assert_reset()
    await Timer(10 * REF_PERIOD_FS, "fs")
    outputs = reset_outputs(bench)
    case.check("reset with no clock: every output at its reset value", outputs == RESET_VALUES, outputs)

    # Release with ref_clk running and fb_clk stopped
    bench.dut.ref_enable.value = 1
    await bench.cycles(4)
    await bench.release_reset()
    outcome, _ = await bench.until_settled(2000)
    await bench.cycles(8)
    status = await bench.status()
    case.check("fb stopped: the first request times out with cal_fail and timeout, stopped in failed",
               outcome == "cal_fail" and status["timeout"] == 1 and status["state"] == bench.map.state("failed")
               and status["busy"] == 0, f"{outcome}, state {bench.state_name(status['state'])}, {status}")
    outputs = reset_outputs(bench)
    case.check("fb stopped: no output unknown", all(isinstance(value, int) for value in outputs.values()), outputs)

    # Restart fb from the plant and retune
    plant = Plant(bench.parameters, band=4, trim=6, divide=12)
    await bench.close_loop(plant)
    await bench.cycles(64)
    await bench.clear_status()
    start = await retune(bench, 12)
    await confirm_lock(bench, case, plant, 12, "fb back: retune to 12", start, plan.expected_bands(bench.parameters, 12))


# fb_clk over the ring's range divided by N
@bench_case
async def fb_clock_range(bench, case):
    dut = bench.dut
    total = probe(dut, "fb_total")
    for frequency in FB_RANGE_HZ:
        # Run fb free, a little off the grid so that its edges walk through the reference cycle
        period_fs = int(round(1e15 / frequency * 1.0003))
        await bench.assert_reset()
        driver_ = await bench.free(period_fs, fb_phase_fs=period_fs // 3)
        await bench.cycles(4)
        await bench.release_reset()
        await bench.cycles(20)

        # Count the synchronised total against the fb edges driven, cycle by cycle
        samples = []
        for _ in range(200):
            await FallingEdge(dut.ref_clk)
            samples.append(value_of(total, "fb_total"))
        steps = np.diff(samples) % 1024
        per_cycle = 4e-9 * 1e15 / period_fs
        span = (samples[-1] - samples[0]) % 1024
        case.check(f"fb at {frequency / 1e9:.2f} GHz: every reference cycle counts {per_cycle:.2f} fb cycles to within one",
                   np.all(np.abs(steps - per_cycle) < 1.0) and abs(span - per_cycle * (len(samples) - 1)) <= 1.0,
                   f"steps {int(steps.min())} to {int(steps.max())}, {span} over {len(samples) - 1} cycles")

        # The retune after reset searches; a fixed fb ends at an end band with cal_fail
        outcome, _ = await bench.until_settled(SETTLE_LIMIT)
        status = await bench.status()
        count = plan.SEARCH_COUNT * frequency / bench.parameters.reference_hz
        end_band = 7 if count < plan.SEARCH_COUNT else 0
        case.check(f"fb at {frequency / 1e9:.2f} GHz: handshakes answered, search ends at band {end_band} with cal_fail",
                   outcome == "cal_fail" and status["timeout"] == 0 and value_of(dut.band, "band") == end_band,
                   f"{outcome}, band {value_of(dut.band, 'band')}, status {status}")
        await bench.halt()


# Pairing of late and the gate bit
async def pairing(bench, case, n):
    plant, start = await power_up(bench, n)
    await confirm_lock(bench, case, plant, n, f"lock at {n}", start)
    dut = bench.dut
    await set_registers(bench, {"WINDOW": 64, "SETTLE": 32, "TEST_SETTLE": 256, "AMPLITUDE_BITS": 2})
    step, _ = plan.tone_step(5e6, bench.parameters.reference_hz)
    await bench.write("TONE_STEP", step)
    gate_net = probe(dut, "gate")
    total_net = probe(dut, "count_total")

    # Inject a phase offset of tau_th at the sampler, so that late follows the sign of the phase error
    # The flag still changes when the plant's sampler decides, tau_th and its clock-to-q after
    # the reference edge, so a capture on the wrong edge would pair it with the wrong gate bit.
    parameters = bench.parameters
    offset_s = parameters.tau_th_s
    decision_fs = round((parameters.tau_th_s + parameters.sampler_delay_s) * 1e15)
    driver_ = bench.driver
    record_spacing(driver_)
    gates, lates, last_fb = {}, {}, {}

    def on_fb(driver_, time_fs, word):
        cycle = round(time_fs / REF_PERIOD_FS)
        gates[cycle] = value_of(gate_net, "gate")
        last_fb.update(cycle=cycle, error=plant.phase_error_s)

    def injected(edge):
        # An fb edge that has not come by the decision is later than the shifted threshold
        reference_fs = driver_.origin_fs + edge.time_fs - decision_fs
        cycle = round(reference_fs / REF_PERIOD_FS)
        if last_fb.get("cycle") == cycle:
            value = int(last_fb["error"] + offset_s > parameters.tau_th_s)
        else:
            value = 1
        lates[cycle] = value
        return edge._replace(value=value)

    driver_.on_fb.append(on_fb)
    original_next = driver_.stream.next

    def next_with_injected_late():
        edge = original_next()
        return injected(edge) if edge.kind == "late" else edge

    driver_.stream.next = next_with_injected_late

    # Sample the counter mid-cycle through one reading
    await bench.command("measure")
    totals = {}
    while True:
        await FallingEdge(dut.ref_clk)
        totals[round((bench.now_fs() - REF_PERIOD_FS // 2) / REF_PERIOD_FS)] = value_of(total_net, "count total")
        if dut.busy.value == 0 and len(totals) > 100:
            break
    driver_.on_fb.remove(on_fb)
    driver_.stream.next = original_next
    last_count = await bench.read("LAST_COUNT")

    # Counted cycles: every rising edge whose total went up
    first, last = min(gates), max(gates)
    cycles = range(first, last + 1)
    gate = np.array([gates.get(k, 0) for k in cycles])
    late = np.array([lates.get(k, 0) for k in cycles])
    # A reading starts its total from zero, which is no step
    increments = {k: totals[k] - totals[k - 1] for k in totals if k - 1 in totals and totals[k] != 0}
    counted = [k for k, step_ in increments.items() if step_ == 1 and first <= k - 2 <= last]
    case.check(f"N {n}: the counter rises by at most one a cycle", all(v in (0, 1) for v in increments.values()),
               f"increments {sorted(set(increments.values()))}")

    # Every count pairs the gate bit and late of one fb edge, two reference cycles back
    pairs = {k: gates.get(k, 0) & lates.get(k, 0) for k in cycles}
    wrong = [k for k in counted if pairs.get(k - 2, 0) != 1]
    case.check(f"N {n}: every counted cycle had gate and late of the same edge", len(counted) > 0 and not wrong,
               f"{len(counted)} counted, {len(wrong)} without a pair")

    # The patterns hold late neighbours, so a pairing off by one edge would count differently
    # Totals of two pairings can agree by chance while they differ edge by edge, so the check asks
    # for gated edges whose neighbour's late flag differs on each side.
    right = paired_count(gate, late)
    early = paired_count(gate, late, shift=-1)
    later = paired_count(gate, late, shift=1)
    before = pairing_differences(gate, late, shift=-1)
    after = pairing_differences(gate, late, shift=1)
    neighbours = int(np.sum(gate[1:-1] & (1 - late[1:-1]) & (late[:-2] | late[2:])))
    case.check(f"N {n}: patterns tell the pairings apart", neighbours > 0 and before > 0 and after > 0,
               f"{int(gate.sum())} gated edges, {int(late.sum())} late, {neighbours} gated edges with late neighbours "
               f"only, {before} and {after} gated edges whose late flag differs from the edge before and after, "
               f"pair counts {right} (same edge), {early} (edge before), {later} (edge after)")
    final = totals[max(totals)]
    case.check(f"N {n}: LAST_COUNT is the last reading's total", last_count == final and last_count > 0,
               f"LAST_COUNT {last_count}, total {final}, {len(counted)} counted over the run")
    driver_.record_edges = False
    case.figure(f"pairing_spacing_n{n}_ps", round(spacing_ps(driver_.fb_rises_fs), 1))


@bench_case
async def pairing_late_gate_n6(bench, case):
    await pairing(bench, case, 6)


@bench_case
async def pairing_late_gate_n12(bench, case):
    await pairing(bench, case, 12)


# Spacing over every self-test case
def spacing_runs(own_path):
    """The spacing records of every case run so far, here and in the simulations that SPACING_FROM names."""
    paths = [own_path] + [path for path in os.environ.get(SPACING_FROM, "").split(os.pathsep) if path]
    runs = []
    for path in paths:
        with open(path) as file:
            for line in file:
                record = json.loads(line)
                if "spacing_run" in record:
                    runs.append(record["spacing_run"])
    return runs


@bench_case
async def spacing_summary(bench, case):
    runs = spacing_runs(case.results.path)
    edges = sum(run["edges"] for run in runs)
    case.check("fb edges recorded in the self-test cases", edges > 1000, f"{edges} edges in {len(runs)} runs")
    spacing = min(run["spacing_ps"] for run in runs if run["edges"] > 1)
    case.figure("fb_ref_fall_spacing_ps", round(spacing, 1))
    case.check("least fb edge spacing to a falling reference edge at least 0.9 ns", spacing >= 900, f"{spacing:.1f} ps")
