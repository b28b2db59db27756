"""Calibration campaign of the logic around the plant"""

import argparse
import json
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from montile import driver  # noqa: E402
from montile.measure import MeasurementError  # noqa: E402
from montile.parameters import ParameterError, Parameters  # noqa: E402
from tb.logic import plan, registers, simulate  # noqa: E402

DIVIDES = [str(n) for n in range(6, 13)]
TEST_DIVIDES = ["6", "12"]
RELOCK_PAIRS = 42

# Tones of whole periods in the readings' 256-cycle windows, about 2 to 20 MHz
TONE_GRID_HZ = 250e6 / 256
TONES_HZ = tuple(multiple * TONE_GRID_HZ for multiple in (2, 4, 6, 11, 20))

# The trim's tone is one of the fit's, so that the driver's target and the trim's reading share a
# tone. The lowest moves the reading 11 to 19 % a code near 10 MHz, against 4 to 7 % at 5.9 MHz,
# so that the scatter of single readings sways the trim's choices less.
TRIM_TONE_HZ = TONES_HZ[0]

# Trims run in this many simulations, each from its own power-up
TRIM_PARTS = 7

# Simulations run at once, since the model bench shares the machine with other benches
PARALLEL_PARTS = 2


class CampaignError(RuntimeError):
    """A campaign that did not finish or left incomplete results"""


def complete(results):
    """Refuse results that lack a table, an N or a relock pair."""
    if results.get("error"):
        raise CampaignError(f"the campaign stopped: {results['error']}")
    if not results.get("complete"):
        raise CampaignError("the campaign did not reach its end")
    for key, divides in (("trim", DIVIDES), ("band", DIVIDES), ("targets", DIVIDES), ("readings", TEST_DIVIDES),
                         ("readings_trim", TEST_DIVIDES), ("fits", TEST_DIVIDES)):
        missing = [n for n in divides if n not in results.get(key, {})]
        if missing:
            raise CampaignError(f"no {key} for N = {', '.join(missing)}")
    pairs = {(int(start), int(stop)) for start, stop, _ in results.get("relock_us", [])}
    if len(pairs) != RELOCK_PAIRS or len(results["relock_us"]) != RELOCK_PAIRS:
        raise CampaignError(f"{len(pairs)} relock pairs of {RELOCK_PAIRS}")
    return results


def check_settings(path, reference_hz):
    """Refuse a settings file with an unknown key, register or value."""
    try:
        given = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CampaignError(f"cannot read settings {path}: {error}") from error
    if not isinstance(given, dict):
        raise CampaignError(f"{path} holds no settings table")
    unknown = set(given) - {"fit_registers", "trim_registers", "tones_hz", "trim_tone_hz"}
    if unknown:
        raise CampaignError(f"{path}: unknown keys {sorted(unknown)}")
    names = registers.load()
    for key in ("fit_registers", "trim_registers"):
        table = given.get(key, {})
        if not isinstance(table, dict):
            raise CampaignError(f"{path}: {key} is not a table")
        for name, value in table.items():
            try:
                names.address(name)
            except MeasurementError as error:
                raise CampaignError(f"{path}: {error}") from error
            if not isinstance(value, int) or not 0 <= value < 65536:
                raise CampaignError(f"{path}: {key}.{name} = {value!r} is not a 16-bit register value")
    tones = given.get("tones_hz", [2e6, 4e6, 8e6, 16e6])
    if (not isinstance(tones, list) or len(tones) < 4
            or not all(isinstance(tone, (int, float)) and 0 < tone < reference_hz / 2 for tone in tones)):
        raise CampaignError(f"{path}: tones_hz must list four or more tones below half the reference")
    tone = given.get("trim_tone_hz", 5e6)
    if not isinstance(tone, (int, float)) or not 0 < tone < reference_hz / 2:
        raise CampaignError(f"{path}: trim_tone_hz {tone!r} lies outside the test's range")
    return given


def settings(given=None):
    """The self-test settings, with those of a settings file where one was given."""
    chosen = {"fit_registers": dict(plan.FIT_REGISTERS), "trim_registers": dict(plan.TRIM_REGISTERS),
              "tones_hz": list(TONES_HZ), "trim_tone_hz": TRIM_TONE_HZ}
    for key in ("fit_registers", "trim_registers"):
        chosen[key].update((given or {}).get(key, {}))
    for key in ("tones_hz", "trim_tone_hz"):
        if key in (given or {}):
            chosen[key] = given[key]
    return chosen


def nearer_fit(fits, n):
    """The fit at the tested N nearest n, the lower one on a tie."""
    return fits[min(fits, key=lambda tested: (abs(int(tested) - int(n)), int(tested)))]


def trim_groups(divides, parts=TRIM_PARTS):
    """Spread the N over the trim simulations in turn."""
    return [divides[start::parts] for start in range(min(parts, len(divides)))]


class Parts:
    """Runs parts of the campaign, each a simulation from power-up, in one build of the logic."""

    def __init__(self, parameters_path, folder):
        self.parameters_path = Path(parameters_path).resolve()
        self.folder = Path(folder).resolve()
        self.build = None

    def run(self, name, steps):
        part = self.folder / name
        part.mkdir(parents=True, exist_ok=True)
        plan_path = part / "plan.json"
        plan_path.write_text(json.dumps({"name": name, **steps}, indent=1))
        raw = part / "part.json"
        raw.unlink(missing_ok=True)
        environment = {"MONTILE_CAMPAIGN_PARAMETERS": str(self.parameters_path),
                       "MONTILE_CAMPAIGN_RESULTS": str(raw), "MONTILE_CAMPAIGN_PLAN": str(plan_path)}
        simulate.run("tb.logic.campaign_cases", part, environment=environment, build_dir=self.build)
        if not raw.is_file():
            raise CampaignError(f"{name} wrote no {raw}")
        try:
            results = json.loads(raw.read_text())
        except json.JSONDecodeError as error:
            raise CampaignError(f"garbled results in {raw}: {error}") from error
        if results.get("error"):
            raise CampaignError(f"{name} stopped: {results['error']}")
        if not results.get("complete"):
            raise CampaignError(f"{name} did not reach its end")
        return results

    def run_all(self, named_steps):
        """Run several parts, PARALLEL_PARTS at a time; their results by name."""
        with ThreadPoolExecutor(max_workers=min(PARALLEL_PARTS, len(named_steps))) as pool:
            futures = {name: pool.submit(self.run, name, steps) for name, steps in named_steps.items()}
            return {name: future.result() for name, future in futures.items()}


def campaign(parts, parameters, chosen, log=print):
    """Search, self-test, trim and relock, as parts in parallel where one doesn't need another.

    Each self-test part searches every N from power-up, as the logic does after power-up,
    and then reads at its own N. Each trim part and the relock part start with the table that
    the searches (and then the trims) left, written through the register block.
    """
    results = {"trim": {}, "band": {}, "readings": {}, "readings_trim": {}, "fits": {}, "targets": {},
               "relock_us": [], "cal_fail": {"search": {}, "trim": {}}, "lock_dropped": [], **chosen}
    divides = [int(n) for n in DIVIDES]

    # Search every N and read the self-test at N = 6 and 12
    tests = parts.run_all({f"test{n}": {"search": divides, "self_test": [int(n)], **chosen} for n in TEST_DIVIDES})
    for name, part in tests.items():
        if results["band"] and part["band"] != results["band"]:
            raise CampaignError(f"the searches from power-up kept different bands: {results['band']} and {part['band']}")
        results["band"] = part["band"]
        results["cal_fail"]["search"].update(part["cal_fail"]["search"])
        results["readings"].update(part["readings"])
        results["readings_trim"].update(part["readings_trim"])
        results["lock_dropped"] += part["lock_dropped"]

    # Fit each self-test; a fit that fails is recorded, and the trim takes the other
    fits = {}
    for n in TEST_DIVIDES:
        try:
            fit = driver.fit(results["readings"][n], int(n), parameters, registers=chosen["fit_registers"])
        except driver.FitError as error:
            results["fits"][n] = {"error": str(error)}
            log(f"N {n}: the driver cannot fit the readings: {error}")
            continue
        fits[n] = fit
        results["fits"][n] = {"bandwidth_hz": fit.bandwidth_hz, "peaking_db": fit.peaking_db,
                              "tau_over_tvco": fit.tau_over_tvco, "loop_gain": fit.loop_gain,
                              "zero_hz": fit.zero_hz, "misfit": fit.misfit}
        log(f"N {n}: fitted {fit.bandwidth_hz / 1e6:.2f} MHz")
    if not fits:
        raise CampaignError("the driver fits the readings at neither N = 6 nor N = 12")

    # Trim every N towards the target from the nearer fit
    _, tone = plan.tone_step(chosen["trim_tone_hz"], parameters.reference_hz)
    for n in DIVIDES:
        try:
            results["targets"][n] = driver.trim_target(nearer_fit(fits, n), tone, int(n), parameters,
                                                       results["band"][n], registers=chosen["trim_registers"])
        except driver.FitError as error:
            raise CampaignError(f"the driver gives no trim target at N = {n}: {error}") from error
    table = {n: {"band": results["band"][n], "trim": 6} for n in DIVIDES}
    trims = parts.run_all({f"trim{'_'.join(group)}": {"table": table, "trims": {n: results["targets"][n] for n in group},
                                                      **chosen}
                           for group in trim_groups(DIVIDES)})
    for part in trims.values():
        results["trim"].update(part["trim"])
        results["cal_fail"]["trim"].update(part["cal_fail"]["trim"])
        results["lock_dropped"] += part["lock_dropped"]
        for n, band in part["trim_band"].items():
            if band != results["band"][n]:
                log(f"N {n}: the trim ended in band {band}, not the searched {results['band'][n]}")
                results["band"][n] = band
    for n in DIVIDES:
        log(f"N {n}: target {results['targets'].get(n)}, trim {results['trim'].get(n)}")

    # Relock between every pair, each with a band search, with the trimmed table
    table = {n: {"band": results["band"][n], "trim": results["trim"][n]} for n in DIVIDES}
    walk = [list(pair) for pair in plan.euler_walk(divides)]
    relocks = parts.run("relock", {"table": table, "relock": walk, **chosen})
    results["relock_us"] = relocks["relock_us"]
    results["lock_dropped"] += relocks["lock_dropped"]
    results["complete"] = True
    return results


def main():
    parser = argparse.ArgumentParser(description="Run the logic around the plant with a corner's parameters.")
    parser.add_argument("--parameters", required=True, type=Path, help="parameter file (Parameters.to_json)")
    parser.add_argument("--out", required=True, type=Path, help="results JSON to write")
    parser.add_argument("--folder", required=True, type=Path, help="run folder")
    parser.add_argument("--settings", type=Path, help="self-test registers and tones in place of the campaign's own")
    arguments = parser.parse_args()
    started = time.monotonic()

    # Read the parameters before building anything
    try:
        parameters = Parameters.from_json(arguments.parameters)
        given = check_settings(arguments.settings, parameters.reference_hz) if arguments.settings is not None else None
    except (ParameterError, CampaignError) as error:
        print(f"campaign failed: {error}", flush=True)
        return 2
    print(f"campaign at {parameters.corner} with {arguments.parameters}", flush=True)

    # Build the logic once, then run the parts around the plant
    parts = Parts(arguments.parameters, arguments.folder)
    try:
        parts.build = simulate.build(arguments.folder.resolve())
        results = complete(campaign(parts, parameters, settings(given), log=lambda text: print(text, flush=True)))
    except (simulate.SimulationError, CampaignError) as error:
        print(f"campaign failed: {error}", flush=True)
        return 1

    # Write the results for the model bench
    results["corner"] = parameters.corner
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(json.dumps(results, indent=1) + "\n")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    for n in DIVIDES:
        print(f"N {n}: band {results['band'][n]}, trim {results['trim'][n]}, target {results['targets'][n]}", flush=True)
    print(f"relock: longest {max(us for _, _, us in results['relock_us']):.3f} us", flush=True)
    print(f"campaign done in {time.monotonic() - started:.0f} s, "
          f"{cpu.ru_utime + cpu.ru_stime:.0f} s of simulator CPU, results in {arguments.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
