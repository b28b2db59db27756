"""Loop model bench"""

import dataclasses
import json
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from montile import characterise, driver, loop, model, noise, ring_noise  # noqa: E402
from montile.parameters import ParameterError  # noqa: E402
from montile.spice import SimulationError, background, figure, progress, signoff_inputs  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CAMPAIGN = ROOT / "tb" / "logic" / "campaign.py"
DIVIDES = range(6, 13)
TEST_DIVIDES = (6, 12)
RELOCK_PAIRS = 42

# Random jitter at 3.0 GHz
JITTER_DIVIDE = 12


class CampaignError(RuntimeError):
    """The logic campaign did not run, or left results that cannot be read"""


def run_campaign(parameters_path, folder):
    """Run the logic around the plant and return its results."""
    out = folder / "campaign.json"
    command = [sys.executable, str(CAMPAIGN), "--parameters", str(parameters_path), "--out", str(out),
               "--folder", str(folder / "campaign")]
    progress(f"running {' '.join(command[1:])}")
    # Leave the time limit to the bench's own minutes, so that a loaded machine doesn't fail a sound run
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "campaign.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CampaignError(f"the campaign exited {result.returncode}, see {folder / 'campaign.log'}")
    if not out.is_file():
        raise CampaignError(f"the campaign wrote no {out}")
    try:
        return json.loads(out.read_text())
    except json.JSONDecodeError as error:
        raise CampaignError(f"garbled campaign results: {error}") from error


def per_divide(results, key, divides, kind=int):
    """One entry for each N from a campaign table, refusing a missing or garbled one."""
    table = results.get(key)
    if not isinstance(table, dict):
        raise CampaignError(f"campaign results have no table {key!r}")
    values = {}
    for divide in divides:
        if str(divide) not in table:
            raise CampaignError(f"campaign table {key!r} has no entry for N = {divide}")
        try:
            values[divide] = kind(table[str(divide)])
        except (TypeError, ValueError) as error:
            raise CampaignError(f"campaign table {key!r} at N = {divide}: {error}") from error
    return values


def relock_times(results):
    pairs = results.get("relock_us")
    if not isinstance(pairs, list) or len(pairs) != RELOCK_PAIRS:
        raise CampaignError(f"need {RELOCK_PAIRS} relock pairs, got {len(pairs) if isinstance(pairs, list) else 0}")
    found = set()
    times = []
    for entry in pairs:
        try:
            start, stop, microseconds = int(entry[0]), int(entry[1]), float(entry[2])
        except (TypeError, ValueError, IndexError) as error:
            raise CampaignError(f"garbled relock pair {entry!r}") from error
        if start == stop or start not in DIVIDES or stop not in DIVIDES or not np.isfinite(microseconds) or microseconds <= 0:
            raise CampaignError(f"relock pair {entry!r} is not a change between two N of 6 to 12 with a time")
        found.add((start, stop))
        times.append(microseconds)
    if len(found) != RELOCK_PAIRS:
        raise CampaignError("relock pairs repeat")
    return times


def test_loop(parameters, band, trim, divide):
    """The loop during a self-test: mean divide N0 + 1/2, at the vctrl where the ring runs there."""
    vctrl = parameters.vctrl_for(band, (divide + 0.5) * parameters.reference_hz)
    operating = model.operating_loop(parameters, band, trim, divide, vctrl)
    return dataclasses.replace(operating, divide=divide + 0.5)


def trimmed_rows(parameters, results):
    bands = per_divide(results, "band", DIVIDES)
    trims = per_divide(results, "trim", DIVIDES)
    bandwidths, peaks = [], []
    for divide in DIVIDES:
        bandwidth = model.bandwidth_hz(parameters, bands[divide], trims[divide], divide)
        peak = model.peaking_db(parameters, bands[divide], trims[divide], divide)
        bandwidths.append(bandwidth)
        peaks.append(peak)
        progress(f"N = {divide}: band {bands[divide]}, trim {trims[divide]} from the logic, "
                 f"{bandwidth / 1e6:.2f} MHz, peaking {peak:.2f} dB")
    return bandwidths, peaks, bands, trims


def selftest_rows(parameters, results, bands):
    """The driver's fitted bandwidth from the logic's readings against the model's H of the tested loop.

    Returns the larger error over N = 6 and 12, or None with the reason when a set of readings
    can't be fitted.
    """
    readings = per_divide(results, "readings", TEST_DIVIDES, kind=list)
    tested_trims = per_divide(results, "readings_trim", TEST_DIVIDES)
    registers = results.get("fit_registers")
    if not isinstance(registers, dict):
        raise CampaignError("campaign results have no table 'fit_registers', so the readings' settings are unknown")
    errors = []
    for divide in TEST_DIVIDES:
        truth = loop.bandwidth(test_loop(parameters, bands[divide], tested_trims[divide], divide))
        try:
            fitted = driver.fit(readings[divide], divide, parameters, registers=registers)
        except driver.FitError as error:
            return None, f"N = {divide}: {error}"
        error = fitted.bandwidth_hz / truth - 1
        errors.append(error)
        progress(f"N = {divide}: self-test reads {fitted.bandwidth_hz / 1e6:.2f} MHz at trim {tested_trims[divide]}, "
                 f"model {truth / 1e6:.2f} MHz ({100 * error:+.1f} %), tau_th/T_vco {fitted.tau_over_tvco:.3f}")
    return max(abs(error) for error in errors), None


def top_amplitude(results):
    """Largest A* that the logic read at N0 = 12."""
    readings = per_divide(results, "readings", (12,), kind=list)[12]
    try:
        return max(float(amplitude) for _, amplitude in readings)
    except (TypeError, ValueError) as error:
        raise CampaignError(f"garbled readings at N = 12: {error}") from error


def ring_noise_at(inputs, folder, parameters, band):
    """The ring's ISF and device noise in a band at its lock point for N = 12, measured in this run."""
    vctrl = round(model.lock_vctrl(parameters, band, JITTER_DIVIDE), 6)
    return ring_noise.measure(inputs.header, inputs.netlist_path, folder / f"ring_noise_band{band}", band, vctrl,
                              inputs.vdd)


def jitter_rows(inputs, folder, parameters, band, trim, searched):
    """The random jitter estimate of the trimmed loop at N = 12, by source.

    searched is (band, future) of the ring's noise run started in the band that the model's search
    picks; where the logic kept another band, the ring is measured again in that one.
    """
    searched_band, ring_run = searched
    ring = ring_run.result()
    if band != searched_band:
        progress(f"the logic kept band {band} at N = {JITTER_DIVIDE}, not {searched_band}, so the ring runs again")
        ring = ring_noise_at(inputs, folder, parameters, band)
    return noise.estimate(inputs, folder / "noise", parameters, band, trim, JITTER_DIVIDE, ring)


def main():
    background()
    inputs = signoff_inputs()
    folder = inputs.folder
    start_wall = time.monotonic()
    progress(f"model bench at {inputs.corner}")

    # Block parameters at this corner
    parameters = characterise.measure(inputs, folder / "blocks")
    parameters_path = folder / "parameters.json"
    parameters.to_json(parameters_path)
    progress(f"parameters in {parameters_path}")

    # Measure the ring's noise beside the logic's run, which it does not depend on
    searched_band = model.search_band(parameters, JITTER_DIVIDE)
    noise_pool = ThreadPoolExecutor(max_workers=1)
    searched = (searched_band, noise_pool.submit(ring_noise_at, inputs, folder, parameters, searched_band))

    # Rows that need the logic around the plant; their rows fail for want of a figure until it exists
    if not CAMPAIGN.is_file():
        progress(f"{CAMPAIGN.relative_to(ROOT)} does not exist, so the logic has not run around the plant")
        progress("not printed: bw_min_mhz, bw_max_mhz, peaking_db, selftest_error_pct, relock_max_us, astar_max")
        return
    try:
        results = run_campaign(parameters_path, folder)
        bandwidths, peaks, bands, trims = trimmed_rows(parameters, results)
        amplitude = top_amplitude(results)
        relock = relock_times(results)
        selftest_error, reason = selftest_rows(parameters, results, bands)
    except CampaignError as error:
        progress(f"model bench failed: {error}")
        progress("not printed: bw_min_mhz, bw_max_mhz, peaking_db, selftest_error_pct, relock_max_us, astar_max")
        sys.exit(1)
    figure("bw_min_mhz", min(bandwidths) / 1e6)
    figure("bw_max_mhz", max(bandwidths) / 1e6)
    figure("peaking_db", max(peaks))
    figure("astar_max", amplitude)
    figure("relock_max_us", max(relock))

    # A self-test whose readings can't be fitted leaves its row without a figure
    if selftest_error is None:
        progress(f"the self-test's readings give no bandwidth, {reason}; not printed: selftest_error_pct")
    else:
        figure("selftest_error_pct", 100 * selftest_error)

    # Random jitter in the band and at the trim that the logic left at N = 12, an estimate; a noise
    # run that fails leaves the row without a figure
    try:
        estimate = jitter_rows(inputs, folder, parameters, bands[JITTER_DIVIDE], trims[JITTER_DIVIDE], searched)
    except (ValueError, SimulationError) as error:
        progress(f"the jitter estimate failed: {error}; not printed: jitter_rms_ps")
    else:
        figure("jitter_rms_ps", 1e12 * estimate.jitter_rms_s)
        for name, value in estimate.source_rms_s.items():
            figure(f"jitter_{name}_ps", 1e12 * value)
    noise_pool.shutdown()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"model bench done in {time.monotonic() - start_wall:.0f} s, "
             f"{cpu.ru_utime + cpu.ru_stime:.0f} s of child CPU")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ParameterError, characterise.CharacteriseError, ValueError) as error:
        progress(f"model bench failed: {error}")
        sys.exit(1)
