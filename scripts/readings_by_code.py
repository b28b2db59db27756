"""Self-test readings against the trim code"""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import selftest_curves  # noqa: E402
from montile import driver  # noqa: E402
from montile.parameters import ParameterError  # noqa: E402
from selftest_curves import CurveError  # noqa: E402

TEST_DIVIDES = (6, 12)
CODES = np.arange(16)
OUTPUT = ROOT / "doc" / "plots" / "readings_by_code.png"


def progress(message):
    print(f"[readings_by_code] {message}", file=sys.stderr, flush=True)


def readings_by_code(parameters, campaign, divide):
    """The driver's predicted reading at each fit tone for every trim code, in the band the search kept."""
    band = selftest_curves.integer_entry(campaign, "band", divide, 7)
    tones, _ = selftest_curves.readings_of(campaign, divide)
    registers = campaign.get("fit_registers")
    if not isinstance(registers, dict):
        raise CurveError("campaign has no table 'fit_registers'")
    table = np.zeros((tones.size, CODES.size))
    for column, code in enumerate(CODES):
        tested = selftest_curves.tested_loop(parameters, band, int(code), divide)
        gain = tested.pump_a * tested.gain_hz_per_v / (tested.divide * (tested.c1_f + tested.c2_f))
        zero = 1 / (2 * np.pi * tested.r_ohm * tested.c1_f)
        tau_over_tvco = parameters.tau_th_s * tested.divide * parameters.reference_hz
        fit = selftest_curves.as_fit(parameters, divide, gain, zero, tau_over_tvco, registers)
        table[:, column] = [fit.reading(tone) for tone in tones]
    return band, tones, table


def draw(panels, output):
    """A column a corner, a row for each N0."""
    corners = list(dict.fromkeys(corner for corner, _ in panels))
    figure, axes = plt.subplots(len(TEST_DIVIDES), len(corners), figsize=(3.6 * len(corners), 6.4), squeeze=False)
    for (corner, divide), panel in panels.items():
        axis = axes[TEST_DIVIDES.index(divide), corners.index(corner)]
        for row, tone in enumerate(panel["tones"]):
            style = "-" if row < panel["tones"].size - driver.TAU_TONES else ":"
            axis.semilogy(CODES, panel["table"][row], style, marker=".", label=f"{tone / 1e6:.2f} MHz")
        axis.plot([panel["tested"]] * panel["tones"].size, panel["measured"], "ko", mfc="none", label="logic")
        axis.axhline(panel["target"] / driver.AMPLITUDE_SCALE, color="grey", linestyle="--", linewidth=0.8,
                     label="trim target")
        axis.set_title(f"{corner}, N0 = {divide}, band {panel['band']}", fontsize=8)
        axis.set_xlabel("trim code", fontsize=8)
        axis.set_ylabel("A*", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="both", alpha=0.3)
    axes[0, 0].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(output, dpi=60)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Draw the predicted self-test readings against the trim code at N0 = 6 and 12")
    parser.add_argument("runs", nargs="+", type=Path, help="model bench run folders, one a corner, each with parameters.json and campaign.json")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    panels = {}
    try:
        for folder in arguments.runs:
            progress(f"reading {folder}")
            parameters, campaign = selftest_curves.read_corner(folder)
            if campaign.get("corner") != parameters.corner:
                raise CurveError(f"{folder} holds parameters of {parameters.corner} and a campaign of {campaign.get('corner')}")
            for divide in TEST_DIVIDES:
                band, tones, table = readings_by_code(parameters, campaign, divide)
                _, measured = selftest_curves.readings_of(campaign, divide)
                tested = selftest_curves.integer_entry(campaign, "readings_trim", divide, 15)
                target = selftest_curves.entry(campaign, "targets", divide)
                if not isinstance(target, int) or not 0 < target < driver.AMPLITUDE_CODES:
                    raise CurveError(f"campaign target at N = {divide} is {target!r}")
                panels[(parameters.corner, divide)] = dict(band=band, tones=tones, table=table, measured=measured,
                                                           tested=tested, target=target)
                rises = np.all(np.diff(table[:-driver.TAU_TONES, :13], axis=1) > 0)
                progress(f"{parameters.corner}, N0 = {divide}: band {band}, readings at the gain tones "
                         f"{'rise' if rises else 'do not rise'} at every code from 0 to 12")
    except (CurveError, ParameterError, driver.FitError) as error:
        progress(f"failed: {error}")
        sys.exit(1)

    draw(panels, arguments.output)
    progress(f"wrote {arguments.output} ({arguments.output.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
