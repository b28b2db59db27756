"""Datasheet plots from a CI run"""

import json
import shutil
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import plot_lock  # noqa: E402
import plot_settling  # noqa: E402
import plot_tuning  # noqa: E402
import selftest_curves  # noqa: E402
from montile import noise, spice  # noqa: E402

CORNERS = selftest_curves.CORNERS
TYPICAL = CORNERS[0]
SUPPLY_V = {"tt_0v70_25c": 0.70, "ss_0v665_125c": 0.665, "ff_0v735_m40c": 0.735}
TEMPERATURE_C = {"tt_0v70_25c": 25, "ss_0v665_125c": 125, "ff_0v735_m40c": -40}

# Colours kept in an optimised plot, enough for the lines and the antialiasing of the text
PALETTE_COLOURS = 64

# Plots of the page, in its order
NAMES = ("selftest_curves.png", "tuning_corners.png", "settling_tt.png", "lock_tt.png", "model_tt.png",
         "phase_noise_by_source.png")


class PlotError(ValueError):
    """A run folder that cannot give a plot"""


def progress(message):
    print(f"[datasheet_plots] {message}", file=sys.stderr, flush=True)


def need(path):
    """A file the plot reads, or PlotError."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no file {path}")
    return path


def optimise(path):
    """Rewrite a PNG with a small palette, which keeps a line plot legible at a third of its size."""
    before = path.stat().st_size
    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=PALETTE_COLOURS, method=Image.Quantize.MEDIANCUT)
    small.save(path, optimize=True)
    progress(f"optimised {path.name}: {before // 1024} to {path.stat().st_size // 1024} kB")


def draw_selftest(curves_by_corner, folder):
    output = folder / "selftest_curves.png"
    selftest_curves.draw(curves_by_corner, output)
    return output


def draw_tuning(build, folder):
    """Tuning curves of every band at each corner's own temperature, vco bench."""
    tables = {}
    for corner in CORNERS:
        path = need(build / "spec" / "vco" / f"{corner}_temp_{TEMPERATURE_C[corner]}" / "tuning.csv")
        try:
            tables[corner] = plot_tuning.read_curves(path)
        except (SystemExit, ValueError) as error:
            raise PlotError(f"{path}: {error}") from None
        if not tables[corner]:
            raise PlotError(f"{path} holds no curve")

    # One panel a corner, window edges and the range ends
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(11, 3.6), sharey=True)
    for panel, corner in zip(axes, CORNERS):
        curves = tables[corner]
        for band, points in sorted(curves.items()):
            vctrl, frequency = zip(*points)
            panel.plot(vctrl, frequency, marker="o", markersize=2.5, linewidth=1, label=f"band {band}")
        first = curves[min(curves)]
        for edge in (first[0][0], first[-1][0]):
            panel.axvline(edge, color="grey", linestyle="--", linewidth=0.8)
        for level in (1.5, 3.2):
            panel.axhline(level, color="black", linestyle=":", linewidth=0.8)
        panel.set_xlabel("vctrl (V)")
        panel.set_title(f"{corner}, {TEMPERATURE_C[corner]} °C, schematic", fontsize=9)
        panel.grid(True, linewidth=0.3)
    axes[0].set_ylabel("ck frequency (GHz)")
    axes[0].legend(fontsize=7, ncol=2, loc="upper left")
    output = folder / "tuning_corners.png"
    plot_lock.save_figure(figure, output)
    return output


def draw_loop(build, folder):
    """Acquisition of the settling run, lock transient of the transistor run and the model against it."""
    run = build / "spec" / "loop" / TYPICAL
    need(run / "settling" / "settling_errors.txt")
    need(run / "loop.txt")
    need(run / "model_errors.txt")
    outputs = [folder / "settling_tt.png", folder / "lock_tt.png", folder / "model_tt.png"]
    plot_settling.settling_plot(run, outputs[0], TYPICAL)
    plot_lock.lock_plot(run, SUPPLY_V[TYPICAL], outputs[1], TYPICAL)
    plot_lock.model_plot(run, outputs[2], TYPICAL)
    return outputs


def worst_noise_corner(estimates):
    """Corner whose total jitter estimate is the largest."""
    return max(estimates, key=lambda corner: estimates[corner]["jitter_rms_s"])


def read_noise(path):
    """Spectra by source of one model bench's noise.json."""
    try:
        data = json.loads(need(path).read_text())
        frequency = np.asarray(data["frequency_hz"], dtype=float)
        spectra = {name: np.asarray(data["spectra"][name], dtype=float) for name in noise.SOURCES}
        rms = {name: float(data["source_rms_s"][name]) for name in noise.SOURCES}
        rms["total"] = float(data["jitter_rms_s"])
        estimate = {"frequency_hz": frequency, "spectra": spectra, "rms_s": rms, "jitter_rms_s": rms["total"],
                    "band": int(data["band"]), "trim": int(data["trim"]),
                    "bandwidth_hz": float(data["bandwidth_hz"]), "carrier_hz": float(data["carrier_hz"])}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise PlotError(f"garbled {path}: {error!r}") from None
    if not all(np.isfinite(value) and value > 0 for value in rms.values()):
        raise PlotError(f"{path} holds a jitter that is not positive")
    return estimate


def draw_noise(build, folder):
    """Phase noise by source at the corner with the largest jitter estimate."""
    estimates = {corner: read_noise(build / "spec" / "model" / corner / "noise" / "noise.json") for corner in CORNERS}
    corner = worst_noise_corner(estimates)
    estimate = estimates[corner]
    title = (f"Phase noise at {estimate['carrier_hz'] / 1e9:.1f} GHz by source, {corner}, estimate\n"
             f"model on schematic figures, band {estimate['band']}, trim {estimate['trim']}, "
             f"{estimate['bandwidth_hz'] / 1e6:.1f} MHz")
    output = folder / "phase_noise_by_source.png"
    try:
        noise.plot_sources(estimate["frequency_hz"], estimate["spectra"], output, title, estimate["rms_s"])
    except noise.NoiseError as error:
        raise PlotError(f"{corner}: {error}") from None
    return output, corner


def draw_all(build, curves_by_corner, folder):
    """Every plot of the page into folder, optimised; the corner of the phase-noise plot."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        paths = [draw_selftest(curves_by_corner, folder), draw_tuning(build, folder)]
        paths += draw_loop(build, folder)
        path, noise_corner = draw_noise(build, folder)
    except PlotError:
        raise
    except (ArithmeticError, LookupError, OSError, ValueError, spice.SimulationError) as error:
        raise PlotError(f"a plot failed: {error!r}") from error
    paths.append(path)
    for path in paths:
        optimise(path)
    return noise_corner


def install(scratch, folder):
    """Move the plots drawn in scratch into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in NAMES:
        shutil.move(str(scratch / name), str(folder / name))
        progress(f"wrote {folder / name}")
