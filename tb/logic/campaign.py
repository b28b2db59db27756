"""Calibration campaign of the logic around the plant"""

import argparse
import json
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from montile.measure import MeasurementError  # noqa: E402
from montile.parameters import ParameterError, Parameters  # noqa: E402
from tb.logic import registers, simulate  # noqa: E402

DIVIDES = [str(n) for n in range(6, 13)]
TEST_DIVIDES = ["6", "12"]
RELOCK_PAIRS = 42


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
        if arguments.settings is not None:
            check_settings(arguments.settings, parameters.reference_hz)
    except (ParameterError, CampaignError) as error:
        print(f"campaign failed: {error}", flush=True)
        return 2
    print(f"campaign at {parameters.corner} with {arguments.parameters}", flush=True)

    # Run the logic around the plant
    raw = arguments.folder.resolve() / "campaign_raw.json"
    raw.unlink(missing_ok=True)
    environment = {"MONTILE_CAMPAIGN_PARAMETERS": str(arguments.parameters.resolve()),
                   "MONTILE_CAMPAIGN_RESULTS": str(raw)}
    if arguments.settings is not None:
        environment["MONTILE_CAMPAIGN_SETTINGS"] = str(arguments.settings.resolve())
    try:
        simulate.run("tb.logic.campaign_cases", arguments.folder, environment=environment)
        if not raw.is_file():
            raise CampaignError(f"the simulation wrote no {raw}")
        try:
            results = json.loads(raw.read_text())
        except json.JSONDecodeError as error:
            raise CampaignError(f"garbled results in {raw}: {error}") from error
        results = complete(results)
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
