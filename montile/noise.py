"""Phase noise and random jitter estimate"""

import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np

from montile import loop, model, pump_noise, regulator_noise
from montile.pump_noise import Density, check_solver
from montile.spice import progress

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BOLTZMANN_J_PER_K = 1.380649e-23
ZERO_CELSIUS_K = 273.15

# Integration band of the jitter row
LOW_HZ = 10e3
HIGH_HZ = 125e6

# Evaluation grid, 100 points a decade over the band
FREQUENCIES_HZ = np.logspace(np.log10(LOW_HZ), np.log10(HIGH_HZ), 411)

# Reference phase noise, an assumed floor: the reference comes from outside the IP
REFERENCE_DBC_PER_HZ = -150.0

# Regulator sweep, from the band's bottom to 1 GHz, holding 1 and 10 MHz
REGULATOR_SWEEP = "dec 10 1e4 1e9"

# Largest distance of the ring's noise run from the carrier
RING_FREQUENCY_TOLERANCE = 0.05

# Largest share by which the noise run's pump current may miss the loop model's
PUMP_TOLERANCE = 0.15

SOURCES = ("ring", "regulator", "pump", "resistor", "reference")

NOTE = ("Estimate from the linear loop model and .noise densities. The kit's model cards set no noise "
        "parameters, so BSIM-CMG's defaults stand.")


class NoiseError(ValueError):
    """A noise input or spectrum that is missing, garbled or unphysical"""


# Spectra by source
def _density(function, f, name):
    """A density callable evaluated on f, refused unless finite, non-negative and of f's shape."""
    if not callable(function):
        raise NoiseError(f"{name} is missing or not a function of frequency")
    values = np.asarray(function(f), dtype=float)
    if values.shape != f.shape:
        raise NoiseError(f"{name} returned shape {values.shape} for {f.shape} frequencies")
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} holds a value that is not finite")
    if np.any(values < 0):
        raise NoiseError(f"{name} holds a negative density")
    return values


def _grid(f, least=2):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size < least:
        raise NoiseError(f"need a one-dimensional frequency grid of {least} or more points")
    if not (np.all(np.isfinite(f)) and f[0] > 0 and np.all(np.diff(f) > 0)):
        raise NoiseError("frequency must be positive, finite and rising")
    return f


def sources(parameters, band, trim, divide, ring, regulator_v2_per_hz, pump_a2_per_hz, f):
    """Output phase noise by source at N fref in rad^2/Hz, single-sided, each through its own transfer.

    The trimmed loop is the linear model's at the band's lock point, with loop gain G,
    H = G / (1 + G) and 1 - H = 1 / (1 + G). K is the band's tuning slope in Hz/V, so a
    voltage v on vreg gives the phase K v / (j f) in radians.

    ring: the loop corrects a phase added at the ring below its bandwidth, so S = S_ring |1 - H|^2.
    regulator: vreg noise is a phase (K / f)^2 S_v that the loop corrects likewise, x |1 - H|^2.
    pump: a current i while both sources are on reads as the input phase 2 pi i / Icp. The sources
        are on for the PFD's reset overlap t_r in each period, so S = N^2 |H|^2 (2 pi / Icp)^2 t_r fref S_i.
    resistor: 4 k T R in series with R reaches vctrl through C1 / ((C1 + C2)(1 + s R C1 C2 / (C1 + C2)))
        with the pump open, and the loop divides that by 1 + G. The regulator pole and (K / f)^2 follow.
    reference: an assumed floor L = -150 dBc/Hz, S = 2 x 10^(L/10), through N^2 |H|^2.

    The ring's gain from vreg is taken as the band's slope against vctrl, which assumes that vreg
    follows vctrl with unit gain (the regulator's input range keeps that slope within 10 % of one).
    The pump's on-time weighting holds for white noise. Its sources conduct all the time and are
    only steered, so their flicker, slow against the reference period, enters as (t_r fref)^2,
    and the weighting errs high there. When the ring's noise run reports its frequency, its phase
    noise is scaled to the carrier by the square of the frequency ratio. The PFD's and the
    divider's own noise are left out.
    """
    f = _grid(f, least=1)
    if ring is None or not hasattr(ring, "phase_noise"):
        raise NoiseError("the ring's noise is missing: need an object with phase_noise(f)")
    operating = model.operating_loop(parameters, band, trim, divide)
    carrier_hz = divide * parameters.reference_hz

    # Loop transfers
    s = 2j * np.pi * f
    gain = loop.open_loop(operating, f)
    through_h = np.abs(gain / (1 + gain)) ** 2
    through_error = np.abs(1 / (1 + gain)) ** 2
    volts_to_phase = (operating.gain_hz_per_v / f) ** 2
    regulator_pole = np.abs(1 / (1 + s / (2 * np.pi * operating.regulator_pole_hz))) ** 2

    # Ring
    ring_free = _density(ring.phase_noise, f, "the ring's phase noise")
    ring_hz = getattr(ring, "frequency_hz", None)
    if ring_hz is not None:
        if not abs(ring_hz / carrier_hz - 1) <= RING_FREQUENCY_TOLERANCE:
            raise NoiseError(f"the ring's noise run is at {ring_hz / 1e9:.3f} GHz, not near {carrier_hz / 1e9:.3f} GHz")
        ring_free = ring_free * (carrier_hz / ring_hz) ** 2
    ring_out = ring_free * through_error

    # Regulator
    regulator_v2 = _density(regulator_v2_per_hz, f, "the regulator's noise at vreg")
    regulator_out = volts_to_phase * regulator_v2 * through_error

    # Pump, on for the reset overlap
    on_share = parameters.pfd_reset_s * parameters.reference_hz
    pump_a2 = _density(pump_a2_per_hz, f, "the pump's noise")
    pump_input = (2 * np.pi / operating.pump_a) ** 2 * on_share * pump_a2
    pump_out = divide ** 2 * through_h * pump_input

    # Filter resistor
    r, c1, c2 = operating.r_ohm, operating.c1_f, operating.c2_f
    temperature_k = parameters.temp_c + ZERO_CELSIUS_K
    resistor_v2 = 4 * BOLTZMANN_J_PER_K * temperature_k * r
    to_vctrl = np.abs(c1 / ((c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))) ** 2
    resistor_out = resistor_v2 * to_vctrl * through_error * regulator_pole * volts_to_phase

    # Reference floor
    reference_input = 2 * 10 ** (REFERENCE_DBC_PER_HZ / 10) * np.ones_like(f)
    reference_out = divide ** 2 * through_h * reference_input

    return {"ring": ring_out, "regulator": regulator_out, "pump": pump_out, "resistor": resistor_out,
            "reference": reference_out}


# Integrated jitter
def jitter_rms_s(f, s_phi, carrier_hz, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """rms jitter in seconds of a single-sided phase noise S_phi (rad^2/Hz) over low_hz to high_hz.

    The integral of S df is taken as the trapezoid of S f over ln f, so it is linear in S and the
    sources' variances add up to the total's. Band edges between grid points are interpolated.
    """
    f = np.asarray(f, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if f.ndim != 1 or f.shape != s_phi.shape or f.size < 2:
        raise NoiseError("need matching one-dimensional frequency and density arrays of two or more points")
    if not (np.all(np.isfinite(f)) and f[0] > 0 and np.all(np.diff(f) > 0)):
        raise NoiseError("frequency must be positive, finite and rising")
    if not np.all(np.isfinite(s_phi)):
        raise NoiseError("the phase noise holds a value that is not finite")
    if np.any(s_phi < 0):
        raise NoiseError("the phase noise holds a negative density")
    if not (carrier_hz > 0 and 0 < low_hz < high_hz):
        raise NoiseError("carrier and band edges must be positive, the band's low edge below its high edge")

    # Refuse a grid that does not reach both band edges, allowing for rounding of a log grid
    slack = 1e-9
    if f[0] > low_hz * (1 + slack) or f[-1] < high_hz * (1 - slack):
        raise NoiseError(f"the grid {f[0]:.4g} to {f[-1]:.4g} Hz does not cover {low_hz:.4g} to {high_hz:.4g} Hz")

    # Integrate S f over ln f within the band
    log_f = np.log(f)
    weighted = s_phi * f
    edges = np.log([max(low_hz, f[0]), min(high_hz, f[-1])])
    inside = (log_f > edges[0]) & (log_f < edges[1])
    points = np.concatenate(([edges[0]], log_f[inside], [edges[1]]))
    values = np.interp(points, log_f, weighted)
    variance = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))
    return float(np.sqrt(variance) / (2 * np.pi * carrier_hz))


# Regulator spectrum
def regulator_spectrum(header_text, netlist_path, folder, band, vctrl_v, vdd, frequency_hz, name="regulator_noise"):
    """Output noise density at vreg in V^2/Hz over the running ring's cycle, the ring as load, vctrl held.

    regulator_noise.cycle_noise holds the ring's stage outputs at its bias points over one cycle
    of a run at frequency_hz and averages the power of .noise at vreg over them, here at every
    point of REGULATOR_SWEEP. Returns a Density over 10 kHz to 1 GHz (see pump_noise.Density for
    the extension outside it). The kit's model cards set no noise parameters, so BSIM-CMG's
    defaults stand.
    """
    folder = Path(folder)
    progress(f"regulator noise at vreg over the ring's cycle, band {band}, vctrl {vctrl_v:.3f} V, "
             "with BSIM-CMG's default noise parameters since the kit's cards set none")

    # Refuse a header that selects KLU, which breaks .noise
    check_solver(header_text)

    cycle = regulator_noise.cycle_noise(header_text, netlist_path, folder, band, vctrl_v, vdd, frequency_hz, name,
                                        sweep=REGULATOR_SWEEP)
    density = Density(cycle["frequency_hz"], np.square(cycle["spectrum"]), "V^2/Hz",
                      {"band": band, "vctrl_v": vctrl_v, "vreg_v": list(cycle["vreg"]),
                       "points": regulator_noise.BIAS_POINTS,
                       "density_1mhz_v": cycle["average"][0], "density_10mhz_v": cycle["average"][1],
                       "density_10mhz_half_v": cycle["every_other"][1]})
    progress(f"regulator noise over the cycle {1e9 * np.sqrt(density(1e6)):.2f} nV/rtHz at 1 MHz, "
             f"{1e9 * np.sqrt(density(10e6)):.2f} at 10 MHz ({1e9 * cycle['every_other'][1]:.2f} from every other "
             f"point), vreg {cycle['vreg'][0]:.4f} to {cycle['vreg'][1]:.4f} V")
    return density


# Plot
def plot_sources(f, sources, path, title, rms_s=None):
    """Phase noise L = S_phi / 2 by source and in total, in dBc/Hz over the jitter band, a small PNG.

    rms_s, when given, maps each source and "total" to its rms jitter in seconds for the legend.
    """
    f = _grid(f)
    if not sources:
        raise NoiseError("no spectra to plot")
    spectra = {}
    for name, values in sources.items():
        values = np.asarray(values, dtype=float)
        if values.shape != f.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise NoiseError(f"the spectrum of {name} is garbled or does not match the grid")
        spectra[name] = values
    total = np.sum(list(spectra.values()), axis=0)

    # Draw each source, then the total on top
    def label(name):
        if rms_s is None:
            return name
        if name not in rms_s:
            raise NoiseError(f"no rms jitter given for {name}")
        return f"{name}, {rms_s[name] * 1e12:.2f} ps"

    figure, axes = plt.subplots(figsize=(5.6, 3.6))
    floor = 1e-30
    for name, values in spectra.items():
        axes.semilogx(f, 10 * np.log10(np.maximum(values / 2, floor)), linewidth=1.0, label=label(name))
    axes.semilogx(f, 10 * np.log10(total / 2), color="black", linewidth=1.8, label=label("total"))
    axes.set_xlim(LOW_HZ, HIGH_HZ)
    peak = 10 * np.log10(np.max(total) / 2)
    axes.set_ylim(10 * np.floor(peak / 10) - 60, 10 * np.ceil(peak / 10) + 5)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="major", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, loc="lower left", title=None if rms_s is None else "rms, 10 kHz to 125 MHz",
                title_fontsize=7)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)
    progress(f"wrote {path}")
    return path


# Estimate for the model bench
@dataclass
class Estimate:
    """Random jitter estimate of one trimmed loop, every time in seconds."""

    jitter_rms_s: float
    source_rms_s: dict
    frequency_hz: np.ndarray
    spectra: dict
    carrier_hz: float
    bandwidth_hz: float
    band: int
    trim: int
    divide: int
    vctrl_v: float
    pump: dict
    regulator: dict

    def to_dict(self):
        return {"note": NOTE, "jitter_rms_s": self.jitter_rms_s, "source_rms_s": self.source_rms_s,
                "carrier_hz": self.carrier_hz, "bandwidth_hz": self.bandwidth_hz, "band": self.band,
                "trim": self.trim, "divide": self.divide, "vctrl_v": self.vctrl_v,
                "low_hz": LOW_HZ, "high_hz": HIGH_HZ, "reference_dbc_per_hz": REFERENCE_DBC_PER_HZ,
                "pump": self.pump, "regulator": self.regulator,
                "frequency_hz": self.frequency_hz.tolist(),
                "spectra": {name: values.tolist() for name, values in self.spectra.items()}}


def estimate(inputs, folder, parameters, band, trim, divide, ring):
    """Random jitter of the trimmed loop at N fref, by source, from .noise runs at its operating point.

    inputs is the bench's signoff_inputs(), ring an object with phase_noise(f) measured at the
    same band and vctrl. The pump's and the regulator's noise run in folder, side by side, the
    regulator's averaged over the cycle of the ring running at the carrier. The
    result is an estimate: ngspice has no periodic noise analysis and its devices are silent in
    transient. The spectra go to folder/noise.json and a plot to folder/phase_noise_sources.png.
    """
    folder = Path(folder)
    if inputs.corner != parameters.corner:
        raise NoiseError(f"parameters of {parameters.corner} do not belong to the corner {inputs.corner}")
    vctrl_v = model.lock_vctrl(parameters, band, divide)
    carrier_hz = divide * parameters.reference_hz
    operating = model.operating_loop(parameters, band, trim, divide)
    bandwidth_hz = loop.bandwidth(operating)
    progress(f"jitter estimate at {carrier_hz / 1e9:.2f} GHz: band {band}, trim {trim}, vctrl {vctrl_v:.3f} V, "
             f"bandwidth {bandwidth_hz / 1e6:.2f} MHz")

    # Run the pump and the regulator side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        pump_run = pool.submit(pump_noise.measure, inputs.header, inputs.netlist_path, folder / "pump", trim,
                               vctrl_v, inputs.vdd)
        regulator_run = pool.submit(regulator_spectrum, inputs.header, inputs.netlist_path, folder / "regulator",
                                    band, vctrl_v, inputs.vdd, carrier_hz)
        pump_a2, regulator_v2 = pump_run.result(), regulator_run.result()

    # Check that the noise run's pump carries the model's current
    measured = min(pump_a2.operating["up_a"], pump_a2.operating["down_a"])
    if abs(measured / operating.pump_a - 1) > PUMP_TOLERANCE:
        raise NoiseError(f"the pump's noise run carries {measured * 1e6:.2f} uA, "
                         f"the model {operating.pump_a * 1e6:.2f} uA at code {trim}")

    # Spectra and rms by source
    f = FREQUENCIES_HZ
    spectra = sources(parameters, band, trim, divide, ring, regulator_v2, pump_a2, f)
    source_rms = {name: jitter_rms_s(f, values, carrier_hz) for name, values in spectra.items()}
    total_rms = jitter_rms_s(f, np.sum(list(spectra.values()), axis=0), carrier_hz)
    for name in SOURCES:
        progress(f"{name}: {source_rms[name] * 1e12:.3f} ps rms (estimate)")
    progress(f"total: {total_rms * 1e12:.3f} ps rms from {LOW_HZ / 1e3:g} kHz to {HIGH_HZ / 1e6:g} MHz (estimate)")

    # Keep the spectra and the plot in the run folder
    result = Estimate(total_rms, source_rms, f, spectra, carrier_hz, bandwidth_hz, band, trim, divide, vctrl_v,
                      pump_a2.operating, regulator_v2.operating)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "noise.json").write_text(json.dumps(result.to_dict(), indent=1) + "\n")
    title = (f"Phase noise at {carrier_hz / 1e9:.1f} GHz by source, {parameters.corner}\n"
             f"model estimate on schematic figures, band {band}, trim {trim}, {bandwidth_hz / 1e6:.1f} MHz")
    plot_sources(f, spectra, folder / "phase_noise_sources.png", title, dict(source_rms, total=total_rms))
    return result
