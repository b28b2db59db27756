"""Loop model parameters"""

import bisect
import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

REFERENCE_HZ = 250e6
BANDS = 8
CODES = 16

# Preset codes: middle, low edge and high edge of the window
PRESET_MIDDLE = 1
PRESET_LOW = 2
PRESET_HIGH = 3


# Figures of the sampler, which benches that measure no sampler leave as None
SAMPLER_FIGURES = ("tau_th_s", "sampler_delay_s")


class ParameterError(ValueError):
    """A parameter set that is incomplete, garbled or unphysical"""


@dataclass
class Parameters:
    """Block figures of one corner, every value in SI units."""

    corner: str
    vdd_v: float
    temp_c: float
    res_spread: float
    cap_spread: float
    window_v: tuple
    band_vctrl_v: list
    band_frequency_hz: list
    pump_up_a: np.ndarray
    pump_down_a: np.ndarray
    preset_v: dict
    regulator_pole_hz: tuple
    pfd_reset_s: float
    pfd_delay_s: float
    divider_delay_s: float
    tau_th_s: float
    fb_high_cycles: float
    filter_r_ohm: float
    filter_c1_f: float
    filter_c2_f: float
    preset_ohm: float = 155.0
    sampler_delay_s: float = 60e-12
    reference_hz: float = REFERENCE_HZ
    sources: dict = field(default_factory=dict)

    def __post_init__(self):
        self.window_v = tuple(float(edge) for edge in self.window_v)
        self.regulator_pole_hz = tuple(float(pole) for pole in self.regulator_pole_hz)
        self.band_vctrl_v = [np.asarray(values, dtype=float) for values in self.band_vctrl_v]
        self.band_frequency_hz = [np.asarray(values, dtype=float) for values in self.band_frequency_hz]
        self.pump_up_a = np.asarray(self.pump_up_a, dtype=float)
        self.pump_down_a = np.asarray(self.pump_down_a, dtype=float)
        self.preset_v = {int(code): float(value) for code, value in self.preset_v.items()}
        self.check()
        self._curves = [_Curve(v, f) for v, f in zip(self.band_vctrl_v, self.band_frequency_hz)]

    def check(self):
        """Raise ParameterError on a missing, garbled or unphysical value.

        The sampler's figures may be None where a bench measured no sampler, since its rows
        don't use them; the plant then refuses the parameters.
        """
        scalars = ("vdd_v", "temp_c", "res_spread", "cap_spread", "pfd_reset_s", "pfd_delay_s", "divider_delay_s",
                   "tau_th_s", "fb_high_cycles", "filter_r_ohm", "filter_c1_f", "filter_c2_f", "preset_ohm",
                   "sampler_delay_s", "reference_hz")
        unmeasured = [name for name in SAMPLER_FIGURES if getattr(self, name) is None]
        if unmeasured and len(unmeasured) != len(SAMPLER_FIGURES):
            raise ParameterError(f"{unmeasured[0]} is missing while the other sampler figures are given")
        scalars = tuple(name for name in scalars if name not in unmeasured)
        for name in scalars:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not np.isfinite(value):
                raise ParameterError(f"{name} is {value!r}, not a finite number")
        positive = [name for name in scalars if name != "temp_c" and not getattr(self, name) > 0]
        if positive:
            raise ParameterError(f"{', '.join(positive)} must be positive")
        low, high = self.window_v
        if not 0 < low < high < self.vdd_v:
            raise ParameterError(f"window {low:g} to {high:g} V is not inside the supply")
        if len(self.band_vctrl_v) != BANDS or len(self.band_frequency_hz) != BANDS:
            raise ParameterError(f"need a tuning curve for each of {BANDS} bands")
        for band, (vctrl, frequency) in enumerate(zip(self.band_vctrl_v, self.band_frequency_hz)):
            if vctrl.ndim != 1 or vctrl.shape != frequency.shape or vctrl.size < 2:
                raise ParameterError(f"band {band}: need matching vctrl and frequency arrays of two or more points")
            if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
                raise ParameterError(f"band {band}: tuning curve holds a value that is not finite")
            if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
                raise ParameterError(f"band {band}: frequency must be positive and rise with vctrl")
        for name in ("pump_up_a", "pump_down_a"):
            current = getattr(self, name)
            if current.shape != (CODES,) or not np.all(np.isfinite(current)) or np.any(current <= 0):
                raise ParameterError(f"{name} needs {CODES} positive currents")
        if set(self.preset_v) != {PRESET_MIDDLE, PRESET_LOW, PRESET_HIGH}:
            raise ParameterError(f"preset_v needs codes 1, 2 and 3, not {sorted(self.preset_v)}")
        if not self.preset_v[PRESET_LOW] < self.preset_v[PRESET_MIDDLE] < self.preset_v[PRESET_HIGH]:
            raise ParameterError("presets must rise from the low edge through the middle to the high edge")
        poles = self.regulator_pole_hz
        if len(poles) != 2 or not 0 < poles[0] <= poles[1] or not np.all(np.isfinite(poles)):
            raise ParameterError(f"regulator_pole_hz must be (lowest, highest), not {poles}")

    # Tuning curves
    def frequency_hz(self, band, vctrl_v):
        """Ring frequency of a band at vctrl, linear beyond the measured ends."""
        return float(self._curves[_band(band)](vctrl_v)[0])

    def gain_hz_per_v(self, band, vctrl_v):
        """Slope of a band's tuning curve at vctrl."""
        return float(self._curves[_band(band)](vctrl_v)[1])

    def vctrl_for(self, band, frequency_hz):
        """vctrl at which a band runs at frequency_hz, found on its curve."""
        curve = self._curves[_band(band)]
        return curve.inverse(frequency_hz)

    def pump_a(self, code):
        """Mean of the up and down current at a trim code."""
        code = _code(code)
        return 0.5 * float(self.pump_up_a[code] + self.pump_down_a[code])

    def pump_gain_a(self, code):
        """The pump's small-signal current at a trim code: the smaller of up and down.

        With the PFD's reset overlap the loop settles where the stronger side's overlap charge is
        balanced by a longer pulse of the weaker side, so a small phase change only moves the
        weaker side's pulse.
        """
        code = _code(code)
        return float(min(self.pump_up_a[code], self.pump_down_a[code]))

    @property
    def has_sampler(self):
        """Whether the sampler's figures were measured."""
        return all(getattr(self, name) is not None for name in SAMPLER_FIGURES)

    def regulator_pole(self):
        """The lower regulator pole, where the loop loses the most phase."""
        return self.regulator_pole_hz[0]

    # Storage
    def to_json(self, path):
        data = asdict(self)
        data["band_vctrl_v"] = [list(map(float, values)) for values in self.band_vctrl_v]
        data["band_frequency_hz"] = [list(map(float, values)) for values in self.band_frequency_hz]
        data["pump_up_a"] = list(map(float, self.pump_up_a))
        data["pump_down_a"] = list(map(float, self.pump_down_a))
        data["preset_v"] = {str(code): value for code, value in self.preset_v.items()}
        data["window_v"] = list(self.window_v)
        data["regulator_pole_hz"] = list(self.regulator_pole_hz)
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"no parameter file {path}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ParameterError(f"garbled parameter file {path}: {error}") from error
        if not isinstance(data, dict):
            raise ParameterError(f"{path} holds no parameter table")
        known = set(cls.__dataclass_fields__)
        unknown = set(data) - known
        if unknown:
            raise ParameterError(f"{path}: unknown keys {sorted(unknown)}")
        try:
            return cls(**data)
        except TypeError as error:
            raise ParameterError(f"{path}: {error}") from error


class _Curve:
    """Monotone cubic interpolation of one band, extended by its end slopes.

    The cubic pieces are evaluated in plain Python, because the time-domain plant calls this
    several times a reference cycle.
    """

    def __init__(self, vctrl, frequency):
        self.vctrl = vctrl
        self.frequency = frequency
        inner = PchipInterpolator(vctrl, frequency, extrapolate=False)
        self.breaks = [float(v) for v in inner.x]
        self.pieces = [[float(inner.c[k, i]) for k in range(4)] for i in range(len(self.breaks) - 1)]
        self.low_slope = self.pieces[0][2]
        last = self.pieces[-1]
        width = self.breaks[-1] - self.breaks[-2]
        self.high_slope = 3 * last[0] * width * width + 2 * last[1] * width + last[2]
        self.low = self.breaks[0]
        self.high = self.breaks[-1]
        self.first = float(frequency[0])
        self.last = float(frequency[-1])

    def __call__(self, v):
        """Frequency and slope at v."""
        if v < self.low:
            return self.first + self.low_slope * (v - self.low), self.low_slope
        if v >= self.high:
            return self.last + self.high_slope * (v - self.high), self.high_slope
        index = bisect.bisect_right(self.breaks, v) - 1
        a, b, c, d = self.pieces[index]
        x = v - self.breaks[index]
        return ((a * x + b) * x + c) * x + d, (3 * a * x + 2 * b) * x + c

    def inverse(self, frequency):
        """vctrl for a frequency, by bisection on the monotone curve."""
        low, high = self.vctrl[0] - 0.5, self.vctrl[-1] + 0.5
        if not self(low)[0] <= frequency <= self(high)[0]:
            raise ParameterError(f"{frequency / 1e9:.4f} GHz lies far outside the band")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self(middle)[0] < frequency:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def _band(band):
    if int(band) != band or not 0 <= band < BANDS:
        raise ParameterError(f"band {band} is outside 0 to {BANDS - 1}")
    return int(band)


def _code(code):
    if int(code) != code or not 0 <= code < CODES:
        raise ParameterError(f"trim code {code} is outside 0 to {CODES - 1}")
    return int(code)


def default_parameters(corner="tt_0v70_25c"):
    """A Parameters from a recorded characterisation, for unit tests and the logic bench.

    Every figure comes from one run of montile.characterise.measure on the schematic: the model
    bench, `signoff sim signoff/montile.toml model --corner tt_0v70_25c -j 2`, run folder
    build/sim/trim/a1-tt (its parameters.json). Figures are rounded to four or five digits.
    """
    if corner not in _TABLES:
        raise ParameterError(f"no recorded figures for corner {corner!r}")
    return Parameters(**_TABLES[corner])


# Figures typed in from a model bench run, one table a corner
_TABLES = {
    "tt_0v70_25c": dict(
        corner="tt_0v70_25c", vdd_v=0.7, temp_c=25.0, res_spread=1.0, cap_spread=1.0,
        window_v=(0.3850, 0.5950),
        band_vctrl_v=[[0.3850, 0.4900, 0.5950]] * BANDS,
        band_frequency_hz=[
            [0.68816e9, 1.30075e9, 1.89624e9],
            [0.79998e9, 1.50770e9, 2.19272e9],
            [0.93029e9, 1.74796e9, 2.53518e9],
            [1.08499e9, 2.02921e9, 2.93401e9],
            [1.26903e9, 2.36099e9, 3.39969e9],
            [1.48635e9, 2.74907e9, 3.93869e9],
            [1.74680e9, 3.20518e9, 4.56537e9],
            [2.06446e9, 3.74817e9, 5.30159e9],
        ],
        pump_up_a=[10.070e-6, 12.578e-6, 15.083e-6, 17.585e-6, 20.083e-6, 22.578e-6, 25.070e-6, 27.559e-6,
                   30.045e-6, 32.527e-6, 35.006e-6, 37.482e-6, 39.955e-6, 42.425e-6, 44.891e-6, 47.355e-6],
        pump_down_a=[10.037e-6, 12.538e-6, 15.036e-6, 17.533e-6, 20.027e-6, 22.521e-6, 25.013e-6, 27.503e-6,
                     29.993e-6, 32.481e-6, 34.968e-6, 37.453e-6, 39.938e-6, 42.421e-6, 44.904e-6, 47.385e-6],
        preset_v={1: 0.49941, 2: 0.42157, 3: 0.56732},
        regulator_pole_hz=(421.2e6, 724.6e6),
        pfd_reset_s=50.1e-12, pfd_delay_s=40.0e-12, divider_delay_s=83.4e-12,
        tau_th_s=85.7e-12, fb_high_cycles=2.017,
        filter_r_ohm=1850, filter_c1_f=131.00015e-12, filter_c2_f=1.310e-12,
        preset_ohm=122.1, sampler_delay_s=45.7e-12,
        sources={"run": "model bench at tt_0v70_25c, build/sim/trim/a1-tt", "kind": "schematic"},
    ),
}
