"""Untrimmed loop model bench"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from montile import characterise, model  # noqa: E402
from montile.parameters import ParameterError  # noqa: E402
from montile.spice import SimulationError, background, figure, progress, signoff_inputs  # noqa: E402

DIVIDES = range(6, 13)
CODES = range(16)


def untrimmed_rows(parameters):
    """Bandwidth at codes 0 and 15 at every N, in the band the search picks, and the least phase margin."""
    slowest, fastest, margins = [], [], []
    for divide in DIVIDES:
        band = model.search_band(parameters, divide)
        slowest.append(model.bandwidth_hz(parameters, band, 0, divide))
        fastest.append(model.bandwidth_hz(parameters, band, 15, divide))
        margins += [model.phase_margin_deg(parameters, band, code, divide) for code in CODES]
        progress(f"N = {divide}: band {band}, code 0 {slowest[-1] / 1e6:.2f} MHz, code 15 {fastest[-1] / 1e6:.2f} MHz")
    return max(slowest), min(fastest), min(margins)


def main():
    background()
    inputs = signoff_inputs()
    started = time.monotonic()
    progress(f"untrimmed loop model at {inputs.corner}")

    # Block parameters at this corner, measured in this run, without the sampler, which the rows don't use
    parameters = characterise.measure(inputs, inputs.folder / "blocks", sampler=False)
    parameters.to_json(inputs.folder / "parameters.json")

    # Rows on the model alone, before any trim
    code0_max, code15_min, margin_min = untrimmed_rows(parameters)
    figure("bw_code0_max_mhz", code0_max / 1e6)
    figure("bw_code15_min_mhz", code15_min / 1e6)
    figure("pm_min_deg", margin_min)
    progress(f"untrimmed bench done in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ParameterError, characterise.CharacteriseError, ValueError) as error:
        progress(f"untrimmed bench failed: {error}")
        sys.exit(1)
