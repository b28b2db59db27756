"""Settling run of the loop"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from montile.measure import MeasurementError

# Cells of montile_core that stay on transistors in the settling run
TRANSISTOR_CELLS = ("xbias", "xpfd", "xpump", "xfilter")

# Behavioural divider: slope of the tanh on the sine, and the ck cycles before its first rise at
# which it leaves its reset level
FB_STEEPNESS = 20
FB_RELEASE_CYCLES = 3

# Largest error of the fitted curve at a measured point
FIT_TOLERANCE = 2e-3


class SettlingError(ValueError):
    """A settling run that cannot be built or read"""


@dataclass(frozen=True)
class Curve:
    """A band's frequency against vreg: a polynomial inside the measured span, straight beyond it."""

    low_v: float
    high_v: float
    coefficients: tuple

    @property
    def centre(self):
        return 0.5 * (self.low_v + self.high_v)

    @property
    def half(self):
        return 0.5 * (self.high_v - self.low_v)

    def _inside(self, x):
        return float(np.polyval(self.coefficients, x))

    def _slope(self, x):
        return float(np.polyval(np.polyder(self.coefficients), x)) / self.half

    def frequency(self, v):
        """Frequency in Hz at v."""
        x = (float(v) - self.centre) / self.half
        edge = min(max(x, -1.0), 1.0)
        return self._inside(edge) + self._slope(edge) * (x - edge) * self.half

    def gain(self, v):
        """Slope in Hz/V at v."""
        x = (float(v) - self.centre) / self.half
        return self._slope(min(max(x, -1.0), 1.0))

    def expression(self, node):
        """The curve as an ngspice expression of a node voltage."""
        x = f"(v({node})-{self.centre:.9g})/{self.half:.9g}"
        edge = f"min(max({x},-1),1)"
        inside = _horner(self.coefficients, edge)
        slope = _horner(np.polyder(self.coefficients), edge)
        return f"({inside}+({slope})*({x}-{edge}))"


def _horner(coefficients, x):
    text = f"{coefficients[0]:.12g}"
    for value in coefficients[1:]:
        text = f"({text})*{x}+{value:.12g}"
    return text


def fit_curve(vctrl_v, frequency_hz):
    """A cubic through a band's measured points by least squares, a quadratic for three points."""
    vctrl = np.asarray(vctrl_v, dtype=float)
    frequency = np.asarray(frequency_hz, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or vctrl.size < 3:
        raise SettlingError("need at least three matching vctrl and frequency points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise SettlingError("a tuning point is not finite")
    order = np.argsort(vctrl)
    vctrl, frequency = vctrl[order], frequency[order]
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise SettlingError("frequency must be positive and rise with vctrl")
    low, high = float(vctrl[0]), float(vctrl[-1])
    x = (vctrl - 0.5 * (low + high)) / (0.5 * (high - low))
    degree = min(3, vctrl.size - 1)
    curve = Curve(low, high, tuple(float(value) for value in np.polyfit(x, frequency, degree)))

    # Reject a fit that misses a point or turns over inside the span
    if fit_error(curve, vctrl, frequency) > FIT_TOLERANCE:
        raise SettlingError(f"the fitted curve misses a measured point by {fit_error(curve, vctrl, frequency):.2%}")
    if min(curve.gain(v) for v in np.linspace(low, high, 41)) <= 0:
        raise SettlingError("the fitted curve does not rise over the measured span")
    return curve


def fit_error(curve, vctrl_v, frequency_hz):
    """Largest relative error of a curve at measured points."""
    errors = [abs(curve.frequency(v) / f - 1) for v, f in zip(vctrl_v, frequency_hz)]
    if not errors:
        raise SettlingError("no measured point to check")
    return float(max(errors))


def transistor_cells(core_text):
    """The bias, PFD, pump and filter instances of montile_core, as it connects them."""
    lines = core_text.splitlines()
    heads = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", "montile_core"]]
    ends = [k for k, line in enumerate(lines) if line.split()[:2] == [".ends", "montile_core"]]
    if len(heads) != 1 or len(ends) != 1:
        raise SettlingError("no single montile_core subcircuit")
    found = {}
    for line in lines[heads[0] + 1:ends[0]]:
        words = line.split()
        if words and words[0].lower() in TRANSISTOR_CELLS:
            if words[0].lower() in found:
                raise SettlingError(f"montile_core holds {words[0]} twice")
            found[words[0].lower()] = line.strip()
    missing = [name for name in TRANSISTOR_CELLS if name not in found]
    if missing:
        raise SettlingError(f"montile_core holds no {', '.join(missing)}")
    return [found[name] for name in TRANSISTOR_CELLS]


def regulator_input(netlist_text):
    """The regulator's bias input (its diode stack on ibias) as a subcircuit regulator_input ibias vss.

    The settling run has no transistor regulator, so the bias's regulator output would float;
    the regulator's own input devices load it instead, as in montile_core.
    """
    lines = netlist_text.splitlines()
    heads = [k for k, line in enumerate(lines) if line.split()[:2] in (["**.subckt", "regulator"], [".subckt", "regulator"])]
    if len(heads) != 1:
        raise SettlingError("the netlist holds no single regulator cell")
    words = lines[heads[0]].split()
    if words[2:] != ["vctrl", "vreg", "ibias", "vdd", "vss"]:
        raise SettlingError(f"the regulator's ports are {' '.join(words[2:])}")
    devices = []
    for line in lines[heads[0] + 1:]:
        if line.split()[:1] in (["**.ends"], [".ends"]):
            break
        if line.startswith("+") and devices:
            devices[-1] += "\n" + line
        elif line[:1].upper() == "N":
            devices.append(line)

    # Keep the diode on ibias and the devices stacked under it
    kept, sources = [], set()
    for device in devices:
        drain, gate, source = device.split()[1:4]
        if drain == gate == "ibias":
            kept.append(device)
            sources.add(source)
    while True:
        more = [device for device in devices if device not in kept and device.split()[1] in sources - {"vss"}]
        if not more:
            break
        kept += more
        sources |= {device.split()[3] for device in more}
    if not kept:
        raise SettlingError("the regulator has no diode on ibias")
    return ".subckt regulator_input ibias vss\n" + "\n".join(kept) + "\n.ends regulator_input\n"


def oscillator_lines(curve, target_hz, divide, pole_hz, divider_delay_s, first_fb_s, phase_cycles):
    """Behavioural regulator pole, ring phase and divider, with fb_source as their output.

    The node phase integrates only the ring's excess phase, f(vreg) - target, in ck cycles, so
    it stays within a few volts over the whole run. The divider's output follows the sine of the
    whole phase over divide, and it is held low until FB_RELEASE_CYCLES before its first rise.
    """
    if not (target_hz > 0 and pole_hz > 0 and divider_delay_s >= 0 and divide >= 1):
        raise SettlingError("the oscillator needs a positive target, pole and divide and a delay of zero or more")
    frequency = curve.expression("vreg_model")
    whole = (f"({target_hz:.9g}*(time-{first_fb_s:.9g})+v(phase)"
             f"-{divider_delay_s:.6g}*({frequency}-{target_hz:.9g}))")
    return f"""* Regulator pole on vctrl
Bfollow follow 0 V = v(vctrl)
Rpole follow vreg_model 1k
Cpole vreg_model 0 {1 / (2 * np.pi * 1e3 * pole_hz):.6g}

* Excess ring phase in ck cycles
Cphase phase 0 1p
Bphase 0 phase I = 1e-12*({frequency}-{target_hz:.9g})
.ic v(phase)={phase_cycles:.9g}

* Divider output, held low before its first rise
Bdivider fb_source 0 V = vdd/2*(1+tanh({FB_STEEPNESS}*sin(2*pi*max({whole},-{FB_RELEASE_CYCLES})/{divide})))
"""


def start_phase(curve, vctrl_v, target_hz, first_fb_s, divider_delay_s=0.0):
    """Excess phase at time zero that puts the first fb rise at first_fb_s with vreg held at vctrl."""
    deviation = curve.frequency(vctrl_v) - target_hz
    return deviation * (divider_delay_s - first_fb_s)


def residual(errors_s, hold_cycles, band_s):
    """Residual over the last hold_cycles edges, whether the run settled, and the settling edge.

    The run has settled when every error from some edge to the end lies within band_s and at
    least hold_cycles edges follow that edge. The settling edge is that edge, or None.
    """
    errors = np.asarray(errors_s, dtype=float)
    if errors.ndim != 1 or errors.size < hold_cycles + 1 or hold_cycles < 1:
        raise MeasurementError(f"{errors.size} errors, need {hold_cycles + 1}")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("an error is not finite")
    outside = np.flatnonzero(np.abs(errors) > band_s)
    start = int(outside[-1] + 1) if outside.size else 0
    settled = errors.size - start >= hold_cycles
    return float(np.max(np.abs(errors[-hold_cycles:]))), bool(settled), start if settled else None


def write_table(path, edges_s, errors_s, vctrl_v):
    """The settling run's edges, errors and vctrl, one row a reference edge."""
    np.savetxt(Path(path), np.column_stack([np.arange(len(errors_s)), np.asarray(edges_s) * 1e9,
                                            np.asarray(errors_s) * 1e12, np.asarray(vctrl_v) * 1e3]),
               fmt=["%d", "%.6f", "%.4f", "%.5f"],
               header="edge  reference_edge_ns  phase_error_ps (fb less ref)  vctrl_mv")


def read_table(path):
    """Reference edges, errors and vctrl of a settling table, in SI units."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing settling table {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"garbled settling table {path}: {error}") from error
    if data.shape[1] != 4 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} is not a settling table")
    return data[:, 1] * 1e-9, data[:, 2] * 1e-12, data[:, 3] * 1e-3
