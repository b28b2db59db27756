"""Self-test jitter transfer curves"""

import argparse
import dataclasses
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from montile import driver, loop, model  # noqa: E402
from montile.parameters import ParameterError, Parameters  # noqa: E402

CORNERS = ("tt_0v70_25c", "ss_0v665_125c", "ff_0v735_m40c")
TEST_DIVIDES = (6, 12)
DIVIDES = range(6, 13)
OUTPUT = ROOT / "doc" / "plots" / "selftest_curves.png"

# Largest difference between a stored fit's bandwidth and the one rebuilt from its loop gain and zero
REBUILD_TOLERANCE = 0.005

# Frequencies of the H curves
CURVE_HZ = np.geomspace(0.3e6, 100e6, 400)


class CurveError(ValueError):
    """A run folder whose campaign or parameters are missing, garbled or disagree"""


@dataclasses.dataclass
class Curves:
    """One self-test: the logic's readings, the driver's fitted loop and the model's loop under test."""

    corner: str
    divide: int
    band: int
    trim: int
    tones_hz: np.ndarray
    readings: np.ndarray
    fit: driver.Fit
    model_loop: loop.Loop
    model_as_fit: driver.Fit

    @property
    def fitted_bandwidth_hz(self):
        return self.fit.bandwidth_hz

    @property
    def model_bandwidth_hz(self):
        return loop.bandwidth(self.model_loop)

    @property
    def error(self):
        """Fitted bandwidth against the model's, as a signed share."""
        return self.fitted_bandwidth_hz / self.model_bandwidth_hz - 1


def progress(message):
    print(f"[selftest_curves] {message}", file=sys.stderr, flush=True)


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"no file {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CurveError(f"garbled {path}: {error}") from error
    if not isinstance(data, dict):
        raise CurveError(f"{path} holds no table")
    return data


def read_corner(folder):
    """Parameters and campaign results of one model bench run folder."""
    folder = Path(folder)
    try:
        parameters = Parameters.from_json(folder / "parameters.json")
    except ParameterError as error:
        raise CurveError(str(error)) from error
    campaign = read_json(folder / "campaign.json")
    if campaign.get("complete") is not True:
        raise CurveError(f"{folder / 'campaign.json'} is not marked complete")
    return parameters, campaign


def entry(campaign, key, divide):
    """One N's entry of a campaign table."""
    table = campaign.get(key)
    if not isinstance(table, dict) or str(divide) not in table:
        raise CurveError(f"campaign has no {key!r} entry for N = {divide}")
    return table[str(divide)]


def integer_entry(campaign, key, divide, high):
    value = entry(campaign, key, divide)
    if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= high:
        raise CurveError(f"campaign {key!r} at N = {divide} is {value!r}, not a code of 0 to {high}")
    return value


def tested_loop(parameters, band, trim, divide):
    """The loop during a self-test: mean divide N0 + 1/2, at the vctrl where the ring runs there."""
    vctrl = parameters.vctrl_for(band, (divide + 0.5) * parameters.reference_hz)
    operating = model.operating_loop(parameters, band, trim, divide, vctrl)
    return dataclasses.replace(operating, divide=divide + 0.5)


def as_fit(parameters, divide, loop_gain, zero_hz, tau_over_tvco, registers, misfit=0.0):
    """A driver Fit with the parameters' fixed C2 pole, regulator pole and delays."""
    try:
        procedure = driver.Procedure.from_registers(registers)
    except driver.FitError as error:
        raise CurveError(str(error)) from error
    return driver.Fit(loop_gain=float(loop_gain), zero_hz=float(zero_hz), tau_over_tvco=float(tau_over_tvco),
                      divide=int(divide), cap_ratio=parameters.filter_c1_f / parameters.filter_c2_f,
                      regulator_pole_hz=parameters.regulator_pole(), delay_s=model.loop_delay_s(parameters),
                      reference_hz=parameters.reference_hz, misfit=float(misfit),
                      sampling_delay_s=parameters.pfd_delay_s + parameters.divider_delay_s, procedure=procedure)


def stored_fit(parameters, campaign, divide):
    """The driver's fit that the campaign stored, rebuilt and checked against its own bandwidth."""
    record = entry(campaign, "fits", divide)
    registers = campaign.get("fit_registers")
    if not isinstance(registers, dict):
        raise CurveError("campaign has no table 'fit_registers'")
    try:
        values = [float(record[key]) for key in ("loop_gain", "zero_hz", "tau_over_tvco", "bandwidth_hz")]
    except (KeyError, TypeError, ValueError) as error:
        raise CurveError(f"garbled fit at N = {divide}: {error}") from error
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise CurveError(f"fit at N = {divide} holds a value that is not positive")
    loop_gain, zero_hz, tau_over_tvco, bandwidth_hz = values
    fit = as_fit(parameters, divide, loop_gain, zero_hz, tau_over_tvco, registers, record.get("misfit", 0.0))

    # A rebuilt loop that misses the stored bandwidth means other parameters than the fit's
    rebuilt = fit.bandwidth_hz
    if abs(rebuilt / bandwidth_hz - 1) > REBUILD_TOLERANCE:
        raise CurveError(f"fit at N = {divide} stores {bandwidth_hz / 1e6:.3f} MHz, "
                         f"but its loop gives {rebuilt / 1e6:.3f} MHz with these parameters")
    return fit


def readings_of(campaign, divide):
    """Tones and A* of one self-test, sorted by tone."""
    readings = entry(campaign, "readings", divide)
    try:
        table = np.array([(float(tone), float(amplitude)) for tone, amplitude in readings], dtype=float)
    except (TypeError, ValueError) as error:
        raise CurveError(f"garbled readings at N = {divide}: {error}") from error
    if table.ndim != 2 or table.shape[0] < driver.LEAST_TONES or not np.all(np.isfinite(table)):
        raise CurveError(f"need at least {driver.LEAST_TONES} finite readings at N = {divide}")
    if np.any(table <= 0):
        raise CurveError(f"a tone or reading at N = {divide} is not positive")
    table = table[np.argsort(table[:, 0])]
    return table[:, 0], table[:, 1]


def corner_curves(parameters, campaign, divide):
    """Readings, fitted loop and the model's loop of the self-test at N0 = divide."""
    band = integer_entry(campaign, "band", divide, 7)
    trim = integer_entry(campaign, "readings_trim", divide, 15)
    tones, readings = readings_of(campaign, divide)
    fit = stored_fit(parameters, campaign, divide)
    model_loop = tested_loop(parameters, band, trim, divide)

    # The model's loop in the driver's form: gain scaled to C1 + C2 = 1 F, tau_th over the mean VCO period
    loop_gain = model_loop.pump_a * model_loop.gain_hz_per_v / (model_loop.divide * (model_loop.c1_f + model_loop.c2_f))
    zero_hz = 1 / (2 * np.pi * model_loop.r_ohm * model_loop.c1_f)
    tau_over_tvco = parameters.tau_th_s * model_loop.divide * parameters.reference_hz
    model_as_fit = as_fit(parameters, divide, loop_gain, zero_hz, tau_over_tvco, campaign["fit_registers"])
    return Curves(parameters.corner, divide, band, trim, tones, readings, fit, model_loop, model_as_fit)


def trim_rows(parameters, campaign):
    """N, band, trim code and the model's bandwidth of each trimmed loop."""
    rows = []
    for divide in DIVIDES:
        band = integer_entry(campaign, "band", divide, 7)
        trim = integer_entry(campaign, "trim", divide, 15)
        rows.append((divide, band, trim, model.bandwidth_hz(parameters, band, trim, divide)))
    return rows


def draw(curves_by_corner, output):
    """Readings and H, a column a corner, two rows for each N0."""
    columns = len(curves_by_corner)
    figure, axes = plt.subplots(2 * len(TEST_DIVIDES), columns, figsize=(4.0 * columns, 11.5), squeeze=False)
    for column, (corner, curves) in enumerate(curves_by_corner.items()):
        for row, test in enumerate(curves):
            progress(f"{corner}, N0 = {test.divide}: predicting the readings of both loops")

            # Readings against each loop's predicted readings
            top = axes[2 * row, column]
            predicted_fit = [test.fit.reading(tone) for tone in test.tones_hz]
            predicted_model = [test.model_as_fit.reading(tone) for tone in test.tones_hz]
            top.loglog(test.tones_hz / 1e6, test.readings, "ko", label="logic's readings")
            top.loglog(test.tones_hz / 1e6, predicted_fit, "s--", color="tab:blue", mfc="none", label="fitted loop")
            top.loglog(test.tones_hz / 1e6, predicted_model, "^:", color="tab:red", mfc="none", label="model's loop")
            top.set_title(f"{corner}, N0 = {test.divide}, band {test.band}, trim {test.trim}", fontsize=9)
            top.set_ylabel("A*")
            top.xaxis.set_major_locator(ticker.FixedLocator([2, 4, 6, 11, 20]))
            top.xaxis.set_major_formatter(ticker.ScalarFormatter())
            top.xaxis.set_minor_formatter(ticker.NullFormatter())
            top.yaxis.set_major_formatter(ticker.FormatStrFormatter("%.2f"))
            top.yaxis.set_minor_formatter(ticker.FormatStrFormatter("%.2f"))
            top.grid(True, which="both", alpha=0.3)
            top.legend(fontsize=7)

            # Fitted and model H with their bandwidths
            bottom = axes[2 * row + 1, column]
            fitted_db = 20 * np.log10(np.abs(test.fit.h(CURVE_HZ)))
            model_db = 20 * np.log10(np.abs(loop.closed_loop(test.model_loop, CURVE_HZ)))
            bottom.semilogx(CURVE_HZ / 1e6, fitted_db, color="tab:blue",
                            label=f"fitted H, {test.fitted_bandwidth_hz / 1e6:.2f} MHz")
            bottom.semilogx(CURVE_HZ / 1e6, model_db, color="tab:red", linestyle="--",
                            label=f"model's H, {test.model_bandwidth_hz / 1e6:.2f} MHz")
            bottom.axhline(-3, color="grey", linewidth=0.8)
            bottom.set_ylim(-15, 3)
            bottom.set_ylabel("|H| (dB)")
            bottom.xaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
            bottom.set_title(f"bandwidth read {100 * test.error:+.1f} %", fontsize=9)
            bottom.grid(True, which="both", alpha=0.3)
            bottom.legend(fontsize=7, loc="lower left")
        axes[-1, column].set_xlabel("frequency (MHz)")
    figure.tight_layout()
    figure.savefig(output, dpi=64)
    plt.close(figure)


def print_trim_table(rows_by_corner):
    """The trim codes across N as reStructuredText list-table rows."""
    for corner, rows in rows_by_corner.items():
        cells = ", ".join(f"{trim} ({bandwidth / 1e6:.2f})" for _, _, trim, bandwidth in rows)
        bands = ", ".join(str(band) for _, band, _, _ in rows)
        print(f"{corner}: trim (MHz by the model) {cells}")
        print(f"{corner}: band {bands}")


def main():
    parser = argparse.ArgumentParser(description="Draw the self-test's readings, fitted H and model H at N0 = 6 and 12")
    parser.add_argument("run", type=Path, help="a model bench's spec folder holding one run folder a corner")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    curves_by_corner, rows_by_corner = {}, {}
    try:
        for corner in CORNERS:
            folder = arguments.run / corner
            progress(f"reading {folder}")
            parameters, campaign = read_corner(folder)
            if parameters.corner != corner or campaign.get("corner") != corner:
                raise CurveError(f"{folder} holds corner {parameters.corner} and campaign {campaign.get('corner')}")
            curves_by_corner[corner] = [corner_curves(parameters, campaign, divide) for divide in TEST_DIVIDES]
            for test in curves_by_corner[corner]:
                progress(f"{corner}, N0 = {test.divide}: fitted {test.fitted_bandwidth_hz / 1e6:.2f} MHz, "
                         f"model {test.model_bandwidth_hz / 1e6:.2f} MHz ({100 * test.error:+.1f} %)")
            rows_by_corner[corner] = trim_rows(parameters, campaign)
    except (CurveError, ParameterError) as error:
        progress(f"failed: {error}")
        sys.exit(1)

    draw(curves_by_corner, arguments.output)
    progress(f"wrote {arguments.output} ({arguments.output.stat().st_size // 1024} kB)")
    print_trim_table(rows_by_corner)


if __name__ == "__main__":
    main()
