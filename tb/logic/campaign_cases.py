"""Calibration campaign of the logic around the plant"""

import json
import os

import cocotb
from cocotb.triggers import FallingEdge

from montile import driver
from montile.parameters import Parameters
from montile.plant import Plant
from tb.logic import plan
from tb.logic.harness import REF_PERIOD_FS, Bench, Case, LogicError, value_of

DIVIDES = range(6, 13)
TEST_DIVIDES = (6, 12)
# Tones of whole periods in the readings' 256-cycle windows, about 2 to 20 MHz
TONE_GRID_HZ = 250e6 / 256
TONES_HZ = tuple(multiple * TONE_GRID_HZ for multiple in (2, 4, 6, 11, 20))

# The trim's tone is one of the fit's, so that the driver's target and the trim's reading share a
# tone. The lowest moves the reading 11 to 19 % a code near 10 MHz, against 4 to 7 % at 5.9 MHz,
# so that the scatter of single readings sways the trim's choices less.
TRIM_TONE_HZ = TONES_HZ[0]

FIT_REGISTERS = plan.FIT_REGISTERS
TRIM_REGISTERS = plan.TRIM_REGISTERS


def settings():
    """The self-test settings, with those of a settings file when the campaign was given one."""
    chosen = {"fit_registers": dict(FIT_REGISTERS), "trim_registers": dict(TRIM_REGISTERS),
              "tones_hz": list(TONES_HZ), "trim_tone_hz": TRIM_TONE_HZ}
    path = os.environ.get("MONTILE_CAMPAIGN_SETTINGS")
    if path:
        with open(path) as file:
            given = json.load(file)
        for key in ("fit_registers", "trim_registers"):
            chosen[key].update(given.get(key, {}))
        for key in ("tones_hz", "trim_tone_hz"):
            if key in given:
                chosen[key] = given[key]
    return chosen

# Reference cycles allowed for each step, and the time a declared lock must hold
LOCK_LIMIT = 5000
HOLD_CYCLES = 64
READING_LIMIT = 200000
TRIM_LIMIT = 1000000


class CampaignError(RuntimeError):
    """A step of the campaign that did not finish"""


async def lock_at(bench, n, results, label):
    """Retune to N and wait for a lock that holds; the time to the held lock in us from the write."""
    await bench.write("TARGET", n)
    taken = bench.now_fs() - REF_PERIOD_FS // 2
    if await bench.until("busy", 1, 8) is None or await bench.until("locked", 0, 8) is None:
        raise CampaignError(f"{label}: the retune to {n} did not start")
    outcome, rises, held = await bench.held_lock(LOCK_LIMIT, HOLD_CYCLES)
    if outcome == "cal_fail":
        results["cal_fail"]["search"][str(n)] = True
        raise CampaignError(f"{label}: the retune to {n} raised cal_fail")
    if outcome != "locked":
        raise CampaignError(f"{label}: no lock at {n} within {LOCK_LIMIT} reference cycles")
    if len(rises) > 1:
        results["lock_dropped"].append([label, n, len(rises) - 1])
    return (held - taken) * 1e-9


async def wait_idle(bench, limit, what):
    if await bench.until("busy", 1, 64) is None:
        raise CampaignError(f"{what} did not start")
    if await bench.until("busy", 0, limit) is None:
        raise CampaignError(f"{what} did not finish within {limit} reference cycles")
    status = await bench.status()
    if status["locked"] != 1:
        outcome, _, _ = await bench.held_lock(LOCK_LIMIT, HOLD_CYCLES)
        if outcome != "locked":
            raise CampaignError(f"{what}: no lock afterwards")
    return status


@cocotb.test()
async def campaign(dut):
    parameters = Parameters.from_json(os.environ["MONTILE_CAMPAIGN_PARAMETERS"])
    out = os.environ["MONTILE_CAMPAIGN_RESULTS"]
    bench = Bench(dut, parameters)
    log = Case(dut, "campaign")
    bench.idle_pins()
    chosen = settings()
    results = {"trim": {}, "band": {}, "readings": {}, "readings_trim": {}, "fits": {}, "targets": {},
               "relock_us": [], "cal_fail": {"search": {}, "trim": {}}, "lock_dropped": [], **chosen}

    def save():
        with open(out, "w") as file:
            json.dump(results, file, indent=1)

    try:
        # Power up and search every N once
        await FallingEdge(dut.ref_clk)
        await bench.assert_reset()
        plant = Plant(parameters, band=4, trim=6, divide=12)
        await bench.close_loop(plant)
        await bench.cycles(3)
        await bench.release_reset()
        for n in DIVIDES:
            await lock_at(bench, n, results, f"search at {n}")
            entry = await bench.entry(n)
            results["band"][str(n)] = entry["band"]
            results["cal_fail"]["search"][str(n)] = False
            log.progress(f"N {n}: band {entry['band']}")
        await write_registers(bench, chosen["fit_registers"])

        # Self-test readings and fits
        fits = {}
        for n in TEST_DIVIDES:
            await lock_at(bench, n, results, f"self-test at {n}")
            results["readings_trim"][str(n)] = value_of(dut.trim, "trim")
            readings = []
            for tone_hz in chosen["tones_hz"]:
                step, tone = plan.tone_step(tone_hz, parameters.reference_hz)
                await bench.write("TONE_STEP", step)
                await bench.command("measure")
                await wait_idle(bench, READING_LIMIT, f"the reading at {tone / 1e6:.2f} MHz, N = {n}")
                a_star = await bench.read("RESULT") / plan.AMPLITUDE_SCALE
                readings.append([tone, a_star])
                log.progress(f"N {n}, {tone / 1e6:.2f} MHz: A* {a_star:.5f}")
            results["readings"][str(n)] = readings
            save()
            # A fit that fails is recorded, and the trim takes its targets from the other fit
            try:
                fit = driver.fit(readings, n, parameters, registers=chosen["fit_registers"])
            except driver.FitError as error:
                results["fits"][str(n)] = {"error": str(error)}
                log.progress(f"N {n}: the driver cannot fit the readings: {error}")
                continue
            fits[n] = fit
            results["fits"][str(n)] = {"bandwidth_hz": fit.bandwidth_hz, "peaking_db": fit.peaking_db,
                                       "tau_over_tvco": fit.tau_over_tvco, "loop_gain": fit.loop_gain,
                                       "zero_hz": fit.zero_hz, "misfit": fit.misfit}
            log.progress(f"N {n}: fitted {fit.bandwidth_hz / 1e6:.2f} MHz")
        if not fits:
            raise CampaignError("the driver fits the readings at neither N = 6 nor N = 12")

        # Trim every N towards the target from the nearer fit
        step, tone = plan.tone_step(chosen["trim_tone_hz"], parameters.reference_hz)
        await write_registers(bench, chosen["trim_registers"])
        for n in DIVIDES:
            fit = fits[min(fits, key=lambda tested: (abs(tested - n), tested))]
            try:
                target = driver.trim_target(fit, tone, n, registers=chosen["trim_registers"])
            except driver.FitError as error:
                raise CampaignError(f"the driver gives no trim target at N = {n}: {error}") from error
            results["targets"][str(n)] = target
            await lock_at(bench, n, results, f"trim at {n}")
            await bench.write("TONE_STEP", step)
            await bench.write("TRIM_TARGET", target)
            await bench.command("trim")
            status = await wait_idle(bench, TRIM_LIMIT, f"the trim at N = {n}")
            entry = await bench.entry(n)
            results["trim"][str(n)] = entry["trim"]
            results["cal_fail"]["trim"][str(n)] = bool(status["cal_fail"])
            log.progress(f"N {n}: target {target}, trim {entry['trim']}, cal_fail {status['cal_fail']}")
            save()

        # Relock between every pair, each with a band search
        for old, new in plan.euler_walk(DIVIDES):
            await bench.command("clear")
            microseconds = await lock_at(bench, new, results, f"relock {old} to {new}")
            results["relock_us"].append([old, new, microseconds])
            log.progress(f"relock {old} to {new}: {microseconds:.3f} us")
        results["complete"] = True
    except (CampaignError, LogicError) as error:
        results["error"] = str(error)
        log.progress(f"stopped: {error}")
    finally:
        save()
        await bench.halt()
        log.finish()


async def write_registers(bench, values):
    for name, value in values.items():
        await bench.write(name, value)
