"""Calibration campaign parts of the logic around the plant"""

import json
import os

import cocotb
from cocotb.triggers import FallingEdge

from montile.parameters import Parameters
from montile.plant import Plant
from tb.logic import plan
from tb.logic.harness import REF_PERIOD_FS, Bench, Case, LogicError, value_of

# Reference cycles allowed for each step, and the time a declared lock must hold
LOCK_LIMIT = 5000
HOLD_CYCLES = 64
READING_LIMIT = 200000
TRIM_LIMIT = 1000000

# Read the self-test at a low pump code. Near code 6 the readings at N = 6 flatten at high loop
# gain (band 0 at the fast corner), so the fit trades the gain against tau_th / T_vco there.
SELFTEST_CODE = 3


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


async def write_registers(bench, values):
    for name, value in values.items():
        await bench.write(name, value)


async def write_table(bench, entries):
    """Store a band and a trim code for each N, marked valid as a search would leave them.

    The logic starts a retune of its own after reset, and takes table writes only once that
    sequence has ended.
    """
    if await bench.until("busy", 0, LOCK_LIMIT) is None:
        raise CampaignError(f"the logic stayed busy for {LOCK_LIMIT} reference cycles after reset")
    for n, entry in sorted(entries.items(), key=lambda item: int(item[0])):
        word = bench.map.place("TABLE_DATA", {"band": entry["band"], "trim": entry["trim"], "valid": 1})
        await bench.write("TABLE_SELECT", int(n))
        await bench.write("TABLE_DATA", word)
    status = await bench.status()
    if status["error"]:
        raise CampaignError("the logic refused a table write")


async def search(bench, steps, results, log):
    """Retune to each N in turn from power-up, recording the band that its search keeps."""
    for n in steps:
        await lock_at(bench, n, results, f"search at {n}")
        entry = await bench.entry(n)
        results["band"][str(n)] = entry["band"]
        results["cal_fail"]["search"][str(n)] = False
        log.progress(f"N {n}: band {entry['band']}")


async def self_test(bench, dut, steps, chosen, parameters, results, log):
    """Self-test readings at each N over the tones, with the fit's registers."""
    await write_registers(bench, chosen["fit_registers"])
    for n in steps:
        await write_table(bench, {str(n): {"band": results["band"][str(n)], "trim": SELFTEST_CODE}})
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


async def trim(bench, targets, chosen, parameters, results, log):
    """Trim each N towards its target reading."""
    step, _ = plan.tone_step(chosen["trim_tone_hz"], parameters.reference_hz)
    await write_registers(bench, chosen["trim_registers"])
    for n, target in sorted(targets.items(), key=lambda item: int(item[0])):
        await lock_at(bench, int(n), results, f"trim at {n}")
        await bench.write("TONE_STEP", step)
        await bench.write("TRIM_TARGET", target)
        await bench.command("trim")
        status = await wait_idle(bench, TRIM_LIMIT, f"the trim at N = {n}")
        entry = await bench.entry(int(n))
        results["trim"][str(n)] = entry["trim"]
        results["trim_band"][str(n)] = entry["band"]
        results["cal_fail"]["trim"][str(n)] = bool(status["cal_fail"])
        log.progress(f"N {n}: target {target}, trim {entry['trim']}, cal_fail {status['cal_fail']}")


async def relock(bench, pairs, results, log):
    """Relock between each pair of N, clearing the table first so that each retune searches."""
    await lock_at(bench, pairs[0][0], results, f"lock at {pairs[0][0]}")
    for old, new in pairs:
        await bench.command("clear")
        microseconds = await lock_at(bench, new, results, f"relock {old} to {new}")
        results["relock_us"].append([old, new, microseconds])
        log.progress(f"relock {old} to {new}: {microseconds:.3f} us")


@cocotb.test()
async def campaign_part(dut):
    """One part of the campaign from power-up, its steps read from a plan file."""
    parameters = Parameters.from_json(os.environ["MONTILE_CAMPAIGN_PARAMETERS"])
    out = os.environ["MONTILE_CAMPAIGN_RESULTS"]
    with open(os.environ["MONTILE_CAMPAIGN_PLAN"]) as file:
        steps = json.load(file)
    bench = Bench(dut, parameters)
    log = Case(dut, f"campaign {steps['name']}")
    bench.idle_pins()
    results = {"band": {}, "readings": {}, "readings_trim": {}, "trim": {}, "trim_band": {}, "relock_us": [],
               "cal_fail": {"search": {}, "trim": {}}, "lock_dropped": []}

    def save():
        with open(out, "w") as file:
            json.dump(results, file, indent=1)

    try:
        # Power up with the loop closed around the plant
        await FallingEdge(dut.ref_clk)
        await bench.assert_reset()
        plant = Plant(parameters, band=4, trim=6, divide=12)
        await bench.close_loop(plant)
        await bench.cycles(3)
        await bench.release_reset()

        # Steps in the order that a driver takes them
        if steps.get("table"):
            await write_table(bench, steps["table"])
        await search(bench, steps.get("search", []), results, log)
        if steps.get("self_test"):
            await self_test(bench, dut, steps["self_test"], steps, parameters, results, log)
        if steps.get("trims"):
            await trim(bench, steps["trims"], steps, parameters, results, log)
        if steps.get("relock"):
            await relock(bench, steps["relock"], results, log)
        results["complete"] = True
    except (CampaignError, LogicError) as error:
        results["error"] = str(error)
        log.progress(f"stopped: {error}")
    finally:
        save()
        await bench.halt()
        log.finish()
